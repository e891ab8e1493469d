from pathlib import Path

import jinja2

from drubank import kit, models
from drubank.corners import Corner

DECKS = Path(__file__).resolve().parent.parent / "decks"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

HEADER_SETTINGS = ["slews", "load_min", "load_points", "constraint_slews", "constraint_load", "constraint_unseen", "pulse_unseen", "energy_unseen", "capacitance_slew", "leakage_stop", "leakage_tmax", "leakage_gmin",
                   "reltol", "trtol", "tstep", "tmax", "scale"]


def header(corner, includes, scale=1, full_lib=False, bench=None):
    # full_lib loads the whole .lib section of the kit and serves comparison runs only
    context = {"corner": corner, "includes": [str(path) for path in includes], "scale": scale, "full_lib": full_lib,
               "bench": bench,
               "models": str(kit.models()), "model_cards": [] if full_lib else list(models.kept(corner.process).cards)}
    module = _environment.get_template("header.sp").make_module(context)
    settings = {name: getattr(module, name) for name in HEADER_SETTINGS}
    return str(module).strip("\n"), settings


def settings():
    module = _environment.get_template("header.sp").make_module(
        {"corner": Corner("settings", "tt", 1.8, 27), "includes": [], "scale": 1, "full_lib": False,
         "bench": None, "models": "", "model_cards": []})
    return {name: getattr(module, name) for name in HEADER_SETTINGS}


def render(bench, corner, includes, scale=1, full_lib=False, **context):
    text, values = header(corner, includes, scale, full_lib, bench)
    deck = _environment.get_template(f"bench/{bench}.sp").render(
        header=text, corner=corner, **values, **context)
    if not deck.startswith("*") and not deck.split("\n", 1)[0].strip():
        raise ValueError(f"bench {bench} renders without a title line")
    return deck
