import copy
import json

import pytest

from drubank import cli
from drubank.corners import corner

CORNER = corner("tt_027C_1v80")
MODEL = {
    "cell": "sky130_fd_sc_hd__dlclkp_4",
    "pins": {
        "GCLK": {"direction": "output",
                 "timing": [{"related_pin": "CLK", "timing_type": "combinational"}],
                 "internal_power": [{"related_pin": "CLK"}]},
        "GATE": {"direction": "input",
                 "internal_power": [{"when": "!CLK"}, {"when": "CLK&!GCLK"}, {"when": "CLK&GCLK"}]},
    },
}


def record(missed, size=0.5):
    return {"missed": missed, "points": [12, 7],
            "worst": {"cell_rise": {"size": size, "error": 3e-12}, "cell_fall": {"size": size / 2, "error": 1e-12}}}


def power(missed):
    return {"missed": missed, "points": [12], "worst": {"rise_energy": {"size": 1.4, "error": 2e-15}}}


def test_passing_tables_stay():
    model = copy.deepcopy(MODEL)
    refinement = {"GCLK": record(False), "GATE": [power(False)] * 3}
    assert cli.leave_out_missed(model, refinement, CORNER) == []
    assert model == MODEL


def test_missed_arc_is_left_out_with_its_error():
    model = copy.deepcopy(MODEL)
    [(key, text)] = cli.leave_out_missed(model, {"GCLK": record(True, 1.8)}, CORNER)
    assert key == "design:missed:sky130_fd_sc_hd__dlclkp_4/tt_027C_1v80/GCLK/CLK"
    assert "1.80 times on cell_rise" in text and "3e-12" in text
    assert "timing" not in model["pins"]["GCLK"] and "internal_power" not in model["pins"]["GCLK"]


def test_missed_power_group_is_left_out_alone():
    model = copy.deepcopy(MODEL)
    [(key, _)] = cli.leave_out_missed(model, {"GATE": [power(False), power(True), power(False)]}, CORNER)
    assert key.endswith("/GATE/power/CLK&!GCLK")
    assert [group["when"] for group in model["pins"]["GATE"]["internal_power"]] == ["!CLK", "CLK&GCLK"]


def write_tables(build, refinement):
    folder = build / "tables" / CORNER.name
    folder.mkdir(parents=True)
    (folder / f"{MODEL['cell']}.json").write_text(json.dumps({"model": MODEL, "refinement": refinement}))


def test_unlisted_miss_fails_and_writes_nothing(tmp_path):
    write_tables(tmp_path, {"GCLK": record(True, 1.8)})
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    with pytest.raises(RuntimeError, match="GCLK/CLK"):
        cli.write_cells_library(CORNER, {}, tmp_path, ["dlclkp_4"], pending)
    assert not (tmp_path / "lib").exists()


def test_missing_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="characterise dlclkp_4"):
        cli.write_cells_library(CORNER, {}, tmp_path, ["dlclkp_4"], tmp_path / "pending")


def test_pending_keys_read_first_word(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\ndesign:missed:a/b/c/d  reason words\n  drubank:liberty:x/present  more\n")
    assert cli.pending_keys(pending) == {"design:missed:a/b/c/d", "drubank:liberty:x/present"}
