from pathlib import Path

import jinja2

from drubank import kit
from drubank.corners import Corner

DECKS = Path(__file__).resolve().parent.parent / "decks"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

HEADER_SETTINGS = ["slews", "load_min", "load_points", "constraint_slews", "capacitance_slew", "leakage_stop", "leakage_tmax", "leakage_gmin",
                   "reltol", "trtol", "tstep", "tmax", "scale"]


def header(corner, includes, scale=1):
    context = {"corner": corner, "includes": [str(path) for path in includes],
               "models": str(kit.models()), "scale": scale}
    module = _environment.get_template("header.sp").make_module(context)
    settings = {name: getattr(module, name) for name in HEADER_SETTINGS}
    return str(module).strip("\n"), settings


def settings():
    module = _environment.get_template("header.sp").make_module(
        {"corner": Corner("settings", "tt", 1.8, 27), "includes": [], "models": "", "scale": 1})
    return {name: getattr(module, name) for name in HEADER_SETTINGS}


def render(bench, corner, includes, scale=1, **context):
    text, values = header(corner, includes, scale)
    deck = _environment.get_template(f"bench/{bench}.sp").render(
        header=text, corner=corner, **values, **context)
    if not deck.startswith("*") and not deck.split("\n", 1)[0].strip():
        raise ValueError(f"bench {bench} renders without a title line")
    return deck
