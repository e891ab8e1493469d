import pytest

from drubank import cli, library


# CONSTRAINT GROUPS

def test_only_picks_named_groups():
    assert cli.constraint_groups(["sdlclkp_1", "dlclkp_4"], ["dlclkp_4/GATE/hold_rising", "sdlclkp_1/CLK/min_pulse_width"]) == [
        "sky130_fd_sc_hd__sdlclkp_1.CLK.min_pulse_width", "sky130_fd_sc_hd__dlclkp_4.GATE.hold_rising"]
    assert len(cli.constraint_groups(["sdlclkp_1"])) == 5


@pytest.mark.parametrize("only, message", [(["sdlclkp_1/GATE"], "not cell/pin/timing_type"),
                                           (["dlclkp_4/SCE/setup_rising"], "--only names no constraint group"),
                                           (["dlclkp_4/GATE/setup_rising"], "--only names no constraint group")])
def test_only_rejects_unknown_groups(only, message):
    cells = ["dlclkp_4"] if only[0].startswith("dlclkp_4/SCE") else ["sdlclkp_1"]
    with pytest.raises(ValueError, match=message):
        cli.constraint_groups(cells, only)


def test_leave_drops_named_groups():
    chosen = cli.constraint_groups(["sdlclkp_1", "dlclkp_4"], leave=["sdlclkp_1/SCE/setup_rising",
                                                                     "sdlclkp_1/SCE/hold_rising"])
    assert len(chosen) == 6 and not any(".SCE." in name for name in chosen)
    with pytest.raises(ValueError, match="--leave names no constraint group"):
        cli.constraint_groups(["dlclkp_4"], leave=["dlclkp_4/SCE/setup_rising"])


def test_characterise_needs_a_cell_or_a_macro(tmp_path, capsys):
    assert cli.main(["characterise", "--cells", "--macros", "--build", str(tmp_path)]) == 1
    assert "needs at least one cell or macro" in capsys.readouterr().err


def test_sample_macros_needs_committed_tables(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli.library, "COMMITTED", tmp_path / "lib")
    assert cli.main(["characterise", "--cells", "--macros", "drubank_flop8", "--sample-macros",
                     "--build", str(tmp_path / "build")]) == 1
    assert "--sample-macros needs committed tables of drubank_flop8.CLK.rising_edge" in capsys.readouterr().err


# MACRO GROUPS

def test_macro_groups_picks_the_named_entry():
    assert cli.macro_groups(["drubank_flop8"], ["drubank_flop8/SCE/setup_rising/GATE1"]) == [
        "drubank_flop8.SCE.setup_rising.GATE1"]
    assert cli.macro_groups(["drubank_flop8", "drubank_latch8"]) == [
        "drubank_flop8.CLK.rising_edge", "drubank_flop8.D.setup_rising", "drubank_flop8.D.hold_rising",
        "drubank_flop8.SCD.setup_rising", "drubank_flop8.SCD.hold_rising", "drubank_flop8.GATE.setup_rising",
        "drubank_flop8.GATE.hold_rising", "drubank_flop8.CLK.min_pulse_width", "drubank_flop8.internal_power"]
    named = [name.replace(".", "/") for name in library.macro_groups("drubank_flop8", measured=True)]
    every = cli.macro_groups(["drubank_flop8"], named)
    assert len(every) == 13 and every[0] == "drubank_flop8.CLK.rising_edge"
    assert {"drubank_flop8.SCE.hold_rising.GATE0", "drubank_flop8.D.setup_rising",
            "drubank_flop8.CLK.min_pulse_width", "drubank_flop8.internal_power"} <= set(every)
    assert cli.macro_groups(["drubank_flop8"], ["drubank_flop8/internal_power"]) == ["drubank_flop8.internal_power"]


@pytest.mark.parametrize("macros, named", [(["drubank_flop8"], ["drubank_flop8/SCE/setup_rising"]),
                                           (["drubank_flop8"], ["drubank_flop8/Q/setup_rising"]),
                                           (["drubank_latch8"], ["drubank_flop8/D/hold_rising"])])
def test_macro_groups_rejects_unknown_names(macros, named):
    with pytest.raises(ValueError, match=f"--macro-groups names no measured group of these macros: {named[0]}"):
        cli.macro_groups(macros, named)


def test_sample_macros_needs_the_committed_group_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli.library, "COMMITTED", tmp_path / "lib")
    assert cli.main(["characterise", "--cells", "--macros", "drubank_flop8", "--sample-macros", "--macro-groups",
                     "drubank_flop8/D/hold_rising", "--build", str(tmp_path / "build")]) == 1
    message = capsys.readouterr().err.strip()
    assert message.endswith("--sample-macros needs committed tables of drubank_flop8.D.hold_rising")
