import math
import shutil
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from drubank import decks, kit, models, runner
from drubank.corners import Corner
from drubank.models import ModelError

CASES = Path(__file__).parent / "cases" / "models"
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
CORNERS = {"tt": Corner("tt_027C_1v80", "tt", 1.8, 27.0),
           "ss": Corner("ss_027C_1v60", "ss", 1.6, 27.0),
           "ff": Corner("ff_027C_1v95", "ff", 1.95, 27.0)}


# FAKE KIT
# Files named in copies are copied into tmp_path so a test can edit them, and
# everything else links to the kit. Includes are resolved through the links,
# so a copied file is only read if the file naming it is copied as well.

def mirror(source, target, copies):
    target.mkdir(parents=True, exist_ok=True)
    for entry in source.iterdir():
        inside = [path for path in copies if path == entry or entry in path.parents]
        if not inside:
            (target / entry.name).symlink_to(entry)
        elif entry.is_dir():
            mirror(entry, target / entry.name, inside)
        else:
            shutil.copyfile(entry, target / entry.name)


def fake_kit(tmp_path, *copies):
    root = tmp_path / "pdk" / "sky130A"
    mirror(kit.pdk_root(), root, [kit.pdk_root() / path for path in (LIBRARY,) + copies])
    return root


def edit_section(path, process, old, new):
    text = path.read_text()
    start = text.index(f".lib {process}\n")
    end = text.index(f".endl {process}\n", start)
    section = text[start:end]
    assert section.count(old) == 1, f"{old!r} is not in section {process} of {path} exactly once"
    path.write_text(text[:start] + section.replace(old, new) + text[end:])


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {path} exactly once"
    path.write_text(text.replace(old, new))


# KEPT LIST

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_kept_cards_of_the_kit(process):
    root = kit.pdk_root()
    expected = []
    for line in (CASES / f"kept_{process}.txt").read_text().splitlines():
        keyword, rest = line.split(" ", 1)
        expected.append(f".include {(root / rest).resolve()}" if keyword == ".include" else line)
    kept = models.kept(process)
    assert list(kept.cards) == expected
    assert [f".include {path}" for path in kept.files] == [line for line in expected if line.startswith(".include")]


def test_header_writes_kept_cards_in_place_of_lib():
    text, _ = decks.header(CORNERS["ff"], ["/cells/sky130_fd_sc_hd__dlxtp_1.sp"])
    lines = text.splitlines()
    kept = list(models.kept("ff").cards)
    assert lines[:len(kept) + 1] == kept + [".include /cells/sky130_fd_sc_hd__dlxtp_1.sp"]
    assert not any(line.startswith(".lib") for line in lines)


def test_full_lib_only_on_request():
    text, _ = decks.header(CORNERS["ss"], [], full_lib=True)
    assert text.splitlines()[0] == f".lib {kit.models()} ss"
    assert not any(line in text.splitlines() for line in models.kept("ss").cards)


# SECTION AND CORNER CARDS

@pytest.mark.parametrize("old, new, reason", [
    (".include corners/tt/specialized_cells.spice\n",
     ".include corners/tt/specialized_cells.spice\n.include corners/tt/discrete.spice\n", "neither the keep list"),
    (".include rescap/res_typical__cap_typical__lin.spice\n",
     ".include rescap/res_typical__cap_typical__lin.spice\n* extra models\n.include continuous/models_extra.spice\n",
     "neither the keep list"),
    (".include continuous/models_fet.spice\n", ".inclde continuous/models_fet.spice\n", "neither the keep list"),
    (".param corner_factor=1\n", ".param corner_factor\n", "neither the keep list"),
    (".param mismatch_factor=1\n", ".param mismatch_factor=1\n.option scale=1.0u\n", "neither the keep list"),
    (".param MC_PR_SWITCH=0\n", ".param MC_PR_SWITCH=0\n.param MC_PR_SWITCH=1\n", "mc_pr_switch appears 2 times"),
    (".include continuous/models_bjt.spice\n", "", "models_bjt.spice appears 0 times"),
    (".include corners/tt.spice\n", ".include corners/ss.spice\n", "neither the keep list"),
])
def test_unexpected_section_card_fails(tmp_path, old, new, reason):
    root = fake_kit(tmp_path)
    edit_section(root / LIBRARY, "tt", old, new)
    with pytest.raises(ModelError, match=reason):
        models.kept("tt", root / LIBRARY)


@pytest.mark.parametrize("old, new, reason", [
    ('.include "all.spice"\n', '.include "all.spice"\n.include "tt/discrete.spice"\n', "neither the keep list"),
    ("special_nfet_01v8__tt.pm3", "special_nfet_01v8__ss.pm3", "neither the keep list"),
    ('.include "tt/rf.spice"\n', '.include "tt/rf.spice"\n.option scale=1.0u\n', "neither the keep list"),
    ('.include "tt/legacy.spice"\n', "", "legacy.spice appears 0 times"),
])
def test_unexpected_corner_card_fails(tmp_path, old, new, reason):
    corner = Path("libs.tech/combined/corners/tt.spice")
    root = fake_kit(tmp_path, corner)
    edit(root / corner, old, new)
    with pytest.raises(ModelError, match=reason):
        models.kept("tt", root / LIBRARY)


def test_fake_kit_without_edits_keeps_the_same_files(tmp_path):
    corner = Path("libs.tech/combined/corners/ff.spice")
    root = fake_kit(tmp_path, corner)
    assert models.kept("ff", root / LIBRARY) == models.kept("ff")


def test_missing_section_fails(tmp_path):
    root = fake_kit(tmp_path)
    edit(root / LIBRARY, ".lib ss\n", ".lib slow\n")
    with pytest.raises(ModelError, match="no .lib section ss"):
        models.kept("ss", root / LIBRARY)


# OVERLAP GUARD

DROPPED = Path("libs.tech/combined/rescap/res_typical__cap_typical.spice")


@pytest.mark.parametrize("planted, reason, kept_file", [
    (".param sw_tox_lv_nom = 4.148E-09", r"\.param sw_tox_lv_nom is defined", "models_global.spice"),
    (".param\n+ rcn=182\n+ corner_factor = 1", r"\.param corner_factor is defined", "sky130.lib.spice"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\nr1 d s 1\n.ends", r"\.subckt sky130_fd_pr__nfet_01v8 is defined",
     "models_fet.spice"),
    (".model mrcn r res=1", r"\.model mrcn is defined", "models_resistors.spice"),
    (".option gmin=1e-15 scale=1.0u", r"\.option scale is defined", "models_global.spice"),
])
def test_planted_overlap_fails(tmp_path, planted, reason, kept_file):
    root = fake_kit(tmp_path, DROPPED)
    with open(root / DROPPED, "a") as dropped:
        dropped.write(f"\n{planted}\n")
    with pytest.raises(ModelError, match=reason) as error:
        models.kept("tt", root / LIBRARY)
    assert str((root / DROPPED).resolve()) in str(error.value)
    assert kept_file in str(error.value)


def test_scale_of_another_value_fails(tmp_path):
    root = fake_kit(tmp_path, Path("libs.tech/combined/corners/tt.spice"), Path("libs.tech/combined/corners/all.spice"))
    edit(root / "libs.tech/combined/corners/all.spice", ".options parser scale=1.0u", ".options parser scale=1.0m")
    with pytest.raises(ModelError, match="scale card '.options parser scale=1.0m'.*all.spice.*differs.*models_global.spice"):
        models.kept("tt", root / LIBRARY)


def test_local_subcircuit_parameters_are_not_definitions(tmp_path):
    root = fake_kit(tmp_path, DROPPED)
    with open(root / DROPPED, "a") as dropped:
        dropped.write("\n.subckt planted a b\n.param sw_tox_lv_nom = 1\n.model mrcn r res=1\nr1 a b mrcn\n.ends\n")
    assert models.kept("tt", root / LIBRARY) == models.kept("tt")


def test_param_names_beside_expressions(tmp_path):
    path = tmp_path / "cards.spice"
    path.write_text(".param\n* a comment inside the card\n+ first = {a==b ? 1 : 2} second='3*4' ; note\n"
                    "+ third=first\n.func fourth(x) {x*2}\n.global vdd vss\n")
    definitions = [models._definitions(card) for card in models.cards(path)]
    assert definitions == [[(".param", "first"), (".param", "second"), (".param", "third")],
                           [(".func", "fourth")], [(".global", "vdd"), (".global", "vss")]]


# FULL AGAINST KEPT
# Each deck runs once with the whole .lib section and once with the kept
# cards, two processes at a time, and must give the same raw data.

THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_on_rise": 0.5, "output_on_fall": 0.5,
              "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8}
CLOCK_GATE = {"cell": "sky130_fd_sc_hd__sdlclkp_1", "output": "GCLK",
              "ports": ["CLK", "GATE", "SCE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"]}
LATCH_GATE = {"cell": "sky130_fd_sc_hd__dlclkp_4", "output": "GCLK", "inputs": ("CLK", "GATE"),
              "ports": ["CLK", "GATE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"]}
CHARGES = ["charge_rise_from_0", "charge_rise_to_0", "charge_fall_from_0", "charge_fall_to_0"]
BENCHES = {
    "delay": ({**CLOCK_GATE, "related": "CLK", "sides": ["GATE", "SCE"], "thresholds": THRESHOLDS,
               "edge_on_rise": "RISE", "edge_on_fall": "FALL",
               "trials": [{"slew": 10e-12, "load": 5e-15, "start": 1e-10, "ramp": 2e-11, "width": 2e-9,
                           "period": 4.2e-9, "stop": 4.2e-9, "rise_from": 5e-11, "rise_to": 2.1e-9,
                           "fall_from": 2.1e-9, "fall_to": 4.2e-9, "side": {"GATE": 1.8, "SCE": 0.0},
                           "when": "GATE&!SCE"}]},
              ["delay_inrise_0", "delay_infall_0", "slew_rise_0", "slew_fall_0"] + CHARGES),
    "pin_energy": ({**CLOCK_GATE, "inputs": ("CLK", "GATE", "SCE"),
                    "trials": [{"pin": "GATE", "state": "CLK&GCLK&!SCE", "slew": 10e-12, "stop": 2.304e-08,
                                "rise_from": 2.95e-09, "rise_to": 1.302e-08, "fall_from": 1.302e-08,
                                "fall_to": 2.304e-08,
                                "pwl": {"CLK": "0 0 1e-09 0 1.05e-09 1.8 2.304e-08 1.8",
                                        "GATE": "0 1.8 2e-09 1.8 2.05e-09 0 3e-09 0 3.02e-09 1.8 1.302e-08 1.8 "
                                                "1.304e-08 0 2.304e-08 0",
                                        "SCE": "0 0.0 2.304e-08 0.0"}}]},
                   CHARGES + ["output_low_0", "output_high_0"]),
    "capacitance": ({**LATCH_GATE,
                     "trials": [{"pin": "GATE", "side": "!CLK", "stop": 7.43e-09, "rise_from": 9.5e-10,
                                 "rise_to": 4.17e-09, "fall_from": 4.17e-09, "fall_to": 7.33e-09,
                                 "pwl": {"CLK": "0 0 7.43e-09 0",
                                         "GATE": "0 0 1e-09 0 1.17e-09 1.8 4.17e-09 1.8 4.33e-09 0"}}]},
                    CHARGES + ["output_0"]),
    "leakage": ({**LATCH_GATE,
                 "trials": [{"when": "!CLK&GATE&!GCLK", "pwl": {"CLK": "0 0 1e-4 0", "GATE": "0 1.8 1e-4 1.8"}}]},
                ["current_0", "earlier_0", "output_0"]),
}
LATCH_MEASURES = ["d_to_q", "gate_to_q", "q_held", "supply_charge"]


def latch_deck(process, full_lib):
    corner = CORNERS[process]
    header, _ = decks.header(corner, [kit.cell_spice()], full_lib=full_lib)
    body = string.Template((CASES / "dlxtp_1.sp").read_text())
    return f"* dlxtp_1 at {process}\n{header}\n" + body.substitute(half=corner.vdd / 2)


def bench_deck(bench, full_lib):
    context, _ = BENCHES[bench]
    deck = decks.render(bench, CORNERS["tt"], [kit.cell_spice()], full_lib=full_lib,
                        title=f"* {bench} at tt", **context)
    lines = deck.split("\n")
    end = max(n for n, line in enumerate(lines) if line.strip() == ".endc")
    lines[end:end] = ["set filetype=binary", f"write {bench}.raw"]
    return "\n".join(lines)


def raw_parts(path):
    text = path.read_bytes()
    marker = b"Binary:\n"
    assert marker in text, f"{path} is not a binary raw file"
    header, data = text.split(marker, 1)
    variables = header.split(b"Variables:", 1)[1]
    assert data, f"{path} holds no data"
    return variables, data


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    jobs = {}
    for process in CORNERS:
        for full_lib in (True, False):
            jobs[("dlxtp_1", process, full_lib)] = (latch_deck(process, full_lib), LATCH_MEASURES, "dlxtp_1.raw")
    for bench, (_, measures) in BENCHES.items():
        for full_lib in (True, False):
            jobs[(bench, "tt", full_lib)] = (bench_deck(bench, full_lib), measures, f"{bench}.raw")

    def run(key):
        deck, measures, raw = jobs[key]
        run_folder = folder / "-".join(str(part) for part in key)
        try:
            values, usage = runner.simulate(runner.Job(deck, measures, label="-".join(map(str, key))), run_folder,
                                            keep=True)
        except runner.RunError as error:
            return error
        return values, usage, run_folder / raw

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def check_pair(pairs, name, process, measures):
    outcomes = {full_lib: pairs[(name, process, full_lib)] for full_lib in (True, False)}
    for full_lib, outcome in outcomes.items():
        if isinstance(outcome, Exception):
            raise outcome
        values = outcome[0]
        assert sorted(values) == sorted(measures)
        assert all(math.isfinite(value) for value in values.values()), values
    (full, _, full_raw), (kept, _, kept_raw) = outcomes[True], outcomes[False]
    assert kept == full
    assert raw_parts(kept_raw) == raw_parts(full_raw)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_latch_with_special_fet_matches_full_lib(pairs, process):
    check_pair(pairs, "dlxtp_1", process, LATCH_MEASURES)


@pytest.mark.parametrize("bench", list(BENCHES))
def test_bench_matches_full_lib(pairs, bench):
    check_pair(pairs, bench, "tt", BENCHES[bench][1])
