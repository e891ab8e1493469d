import re

import pytest

from test_bank_constraint import BENCH, BOUNDARIES, drive
from test_bank_pulse_width import BENCH as PULSE_BENCH, drive as drive_pulses
from test_library import made_up_constraint, made_up_entries, made_up_pulse_width

from drubank import bank_constraint, decks, library, search
from drubank.constraint import TABLES
from drubank.corners import corner, kit_header
from drubank.liberty.writer import write_library
from drubank.pulse_width import SENSES
from drubank.runner import Runner
from drubank.verify import bank_constraints
from drubank.verify import bank_pulse_width as pulse
from drubank.verify.bank_constraints import Confirmation, Outcome, Table, Verdict
from drubank.verify.constraints import CheckError, exceeds


@pytest.fixture(autouse=True)
def written_constraints(monkeypatch):
    """The libraries as they will be once the flop bank's setup, hold and pulse width are committed."""
    monkeypatch.setattr(library, "MACRO_GROUPS", library.MEASURED_GROUPS)

CORNER = corner("tt_027C_1v80")
PS = 1e-12
MACRO = "drubank_flop8"
NAMES = list(bank_constraint.entries())
TABLE_NAMES = list(TABLES.values())
SETTINGS = decks.settings()
UNSEEN = SETTINGS["constraint_unseen"]
SLEWS = SETTINGS["constraint_slews"]
BUS = "drubank_flop8.D.setup_rising"
ENTRY = pulse.ENTRY
PULSE_UNSEEN = SETTINGS["pulse_unseen"]
LOW_SENSES = [sense for sense in SENSES if sense != "high"]


@pytest.fixture(scope="module")
def header():
    return kit_header(CORNER)


def write(path, header, entries, edit=None):
    """The macros library written by our writer; edit changes the flop pins first. Returns the groups left out."""
    models, missed = library.macro_models(entries, CORNER)
    flop = next(model for model in models if model["cell"] == MACRO)
    if edit:
        edit(flop["pins"])
    write_library(path, f"drubank_macros_{CORNER.name}", header, models, "Generated for a test, run 0123456789ab")
    return missed


def with_index(entries, name, index_1, index_2):
    # test values only, every entry different
    group = entries[name]["group"]
    group.update(index_1=list(index_1), index_2=list(index_2))
    for n, table in enumerate(TABLE_NAMES):
        group[table] = [[(20 + 5 * n + 3 * a + 7 * b) * PS for b in range(len(index_2))] for a in range(len(index_1))]
    return entries


def bus_timing(pins, bit):
    [timing] = [timing for timing in pins[f"D[{bit}]"]["timing"] if timing["timing_type"] == "setup_rising"]
    return timing


# LIBRARY

def test_every_group_is_read_from_each_pin_that_carries_it(tmp_path, header):
    entries = made_up_entries()

    def edit(pins):
        bus_timing(pins, 6)["rise_constraint"][1][0] += 1 * PS

    write(tmp_path / "macros.lib", header, entries, edit)
    identifier, found, notes = bank_constraints.written_tables(tmp_path / "macros.lib", NAMES)
    assert notes == []
    assert identifier == "0123456789ab"
    assert [(table.entry, table.table) for table in found] == [(name, table) for name in NAMES for table in TABLE_NAMES]
    for table in found:
        group = entries[table.entry]["group"]
        assert list(table.values) == library.constraint_pins(table.entry)
        assert table.index_1 == pytest.approx(group["index_1"], abs=1e-18)
        assert table.index_2 == pytest.approx(group["index_2"], abs=1e-18)
        for pin, rows in table.values.items():
            expected = [list(row) for row in group[table.table]]
            if (table.entry, table.table, pin) == (BUS, "rise_constraint", "D[6]"):
                expected[1][0] += 1 * PS
            assert rows == [pytest.approx(row, abs=1e-18) for row in expected]
    assert {pin for table in found for pin in table.values} == {*(f"D[{i}]" for i in range(8)), "SCD", "SCE", "GATE"}
    sce = [(table.entry, table.group.when) for table in found if table.group.pin == "SCE"]
    assert {when for _, when in sce} == {"GATE", "!GATE"} and len(sce) == 8


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        bank_constraints.written_tables(tmp_path / "none.lib", NAMES)


def test_pin_with_two_groups_of_the_same_when_fails(tmp_path, header):
    path = tmp_path / "macros.lib"
    write(path, header, made_up_entries())
    text = path.read_text()
    start = text.index('pin ("SCE")')
    changed = text.index('when : "!GATE";', start)
    path.write_text(text[:changed] + 'when : "GATE";' + text[changed + len('when : "!GATE";'):])
    with pytest.raises(CheckError, match="SCE has 2 hold_rising timing groups when GATE, expected one"):
        bank_constraints.written_tables(path, NAMES)


def test_bus_bit_with_another_index_fails(tmp_path, header):
    def edit(pins):
        bus_timing(pins, 3)["index_1"] = [10 * PS, 200 * PS]

    write(tmp_path / "macros.lib", header, made_up_entries(), edit)
    with pytest.raises(CheckError, match=r"D\[3\] setup_rising .* rise_constraint has another index than D\[0\]"):
        bank_constraints.written_tables(tmp_path / "macros.lib", NAMES)


def test_group_listed_as_left_out_but_written_fails(tmp_path, header):
    write(tmp_path / "macros.lib", header, made_up_entries())
    with pytest.raises(CheckError, match=r"D\[0\], .*, D\[7\] hold_rising when GATE&!SCE is written, but "
                                         r"signoff/pending lists it as left out"):
        bank_constraints.written_tables(tmp_path / "macros.lib", NAMES, {"drubank_flop8.D.hold_rising"})


def test_group_left_out_and_absent_is_skipped(tmp_path, header):
    name = "drubank_flop8.SCE.setup_rising.GATE1"
    entries = made_up_entries()
    entries[name] = made_up_constraint(name, missed=True)
    missed = write(tmp_path / "macros.lib", header, entries)
    left_out = bank_constraints.left_out_groups([key for key, _ in missed], CORNER)
    assert left_out == {name}
    _, found, _ = bank_constraints.written_tables(tmp_path / "macros.lib", NAMES, left_out)
    assert [table.entry for table in found] == [entry for entry in NAMES if entry != name for _ in TABLE_NAMES]
    with pytest.raises(CheckError, match="SCE has 0 setup_rising timing groups when GATE, expected one"):
        bank_constraints.written_tables(tmp_path / "macros.lib", NAMES)


def test_left_out_groups_follow_the_pending_keys():
    keys = {"design:missed:drubank_flop8/tt_027C_1v80/SCE/setup_rising/GATE1",
            "design:missed:drubank_flop8/tt_027C_1v80/D/hold_rising",
            "design:missed:drubank_flop8/ss_027C_1v60/GATE/setup_rising",
            "design:missed:sky130_fd_sc_hd__sdlclkp_1/tt_027C_1v80/GATE/setup_rising",
            "design:check:mapping"}
    assert bank_constraints.left_out_groups(keys, CORNER) == {"drubank_flop8.SCE.setup_rising.GATE1",
                                                              "drubank_flop8.D.hold_rising"}


# UNSEEN POINTS

def bus_table(value=40 * PS):
    return Table(BUS, "rise_constraint", [10 * PS, 250 * PS], [10 * PS, 250 * PS],
                 {pin: [[value] * 2] * 2 for pin in library.constraint_pins(BUS)})


def outcome(written, lanes):
    return Outcome(bus_table(), UNSEEN[0][0], UNSEEN[0][1], written, lanes, 9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("shifts, error", [([0, 1, -3, 0, 2, 0, 0, -0.5], 3), ([0, -1, 0, 4, 0, 0, 0.5, 0], 4)])
def test_error_is_the_farthest_pin_from_the_strictest_lane(order, shifts, error):
    lanes = [search.seconds(b) for b in BOUNDARIES][::order]
    written = [(f"D[{i}]", (40 + shift) * PS) for i, shift in enumerate(shifts)][::order]
    found = outcome(dict(written), lanes)
    assert found.strictest == 40 * PS
    assert found.error == pytest.approx(error * PS, abs=1e-18)


@pytest.mark.parametrize("value, fails", [(45, False), (35, False), (45.001, True), (34.999, True)])
def test_five_ps_from_the_strictest_lane_passes_and_just_past_fails(value, fails):
    found = outcome({"D[0]": 40 * PS, "D[5]": value * PS}, [search.seconds(b) for b in BOUNDARIES])
    assert exceeds(found.error) is fails
    verdict = Verdict("0123456789ab", [found], [])
    assert verdict.unseen_failing == (["D setup_rising rise_constraint"] if fails else [])
    assert ("EXCEEDS 5 ps" in bank_constraints.class_lines(verdict.worst)[0]) is fails


# WRITTEN ENTRIES

def confirmation(safe, unsafe, entry=BUS):
    """Every pin written 40 ps, with the same lane outcomes on each pin's sides."""
    table = Table(entry, "rise_constraint", [10 * PS], [10 * PS], {})
    pins = library.constraint_pins(entry)
    return Confirmation(table, 10 * PS, 10 * PS, {pin: 40 * PS for pin in pins}, {pin: safe for pin in pins},
                        {pin: unsafe for pin in pins})


@pytest.mark.parametrize("order", [1, -1])
def test_confirmed_when_every_lane_passes_safe_and_one_fails_unsafe(order):
    unsafe = [True, True, False, True, True, True, True, True][::order]
    assert confirmation([True] * 8, unsafe).confirmed
    assert confirmation([True], [False], "drubank_flop8.SCE.hold_rising.GATE0").confirmed


@pytest.mark.parametrize("order, named", [(1, "d1"), (-1, "d6")])
def test_one_lane_failing_safe_does_not_confirm(order, named):
    safe = [True, False, True, True, True, True, True, True][::order]
    found = confirmation(safe, [False] * 8)
    assert not found.confirmed
    assert found.text().endswith(f"D[7] 40 ps: {named} FAIL 2 ps on the safe side")


def test_every_lane_passing_unsafe_does_not_confirm():
    found = confirmation([True] * 8, [True] * 8)
    assert not found.confirmed
    assert found.text() == ("D setup_rising rise_constraint at 10 ps, 10 ps: " + "; ".join(
        f"D[{i}] 40 ps: every lane passes 3 ps on the unsafe side" for i in range(8)))
    single = confirmation([False], [False], "drubank_flop8.SCE.setup_rising.GATE1")
    assert not single.confirmed and "when GATE at 10 ps" in single.text() and "SCE 40 ps: sce FAIL" in single.text()


# WITH A FAKE BANK
# Each lane passes at and above its made-up boundary, at every slew pair, so a table written at the strictest lane
# is flat and every pin of the bus carries it.

LANES = {BUS: {"rise_constraint": BOUNDARIES, "fall_constraint": BOUNDARIES[::-1]},
         "drubank_flop8.SCD.hold_rising": {"rise_constraint": [23], "fall_constraint": [-61]}}


def at_the_boundaries():
    entries = made_up_entries()
    for name, lanes in LANES.items():
        group = with_index(entries, name, SLEWS, SLEWS)[name]["group"]
        for table in TABLE_NAMES:
            group[table] = [[search.seconds(max(lanes[table]))] * len(SLEWS) for _ in SLEWS]
    return entries


def fake_bank(table, plan):
    case = bank_constraint.case(table.group, table.kind, bank_constraints.EDGE_OF[table.table])
    return drive(plan, {case.name: case}, {case.name: LANES[table.entry][table.table]})


def moved_bit(bit, shift, entry=None):
    """Moves the D setup rise table of one bit, whole or at one entry."""
    def edit(pins):
        rows = bus_timing(pins, bit)["rise_constraint"]
        for i, row in enumerate(rows):
            for j in range(len(row)):
                if entry in (None, (i, j)):
                    row[j] += shift
    return edit


@pytest.mark.parametrize("name", list(LANES))
def test_table_at_the_boundaries_confirms_and_searches_back_to_it(tmp_path, header, name):
    write(tmp_path / "macros.lib", header, at_the_boundaries())
    _, found, _ = bank_constraints.written_tables(tmp_path / "macros.lib", [name])
    for table in found:
        points = bank_constraints.ENTRY_LISTS["all"](table.index_1, table.index_2)
        confirmations = [fake_bank(table, bank_constraints.confirm_plan(BENCH, table, i, j)) for i, j in points]
        assert len(confirmations) == 25 and all(c.confirmed for c in confirmations)
        for x, y in UNSEEN:
            searched = fake_bank(table, bank_constraints.search_plan(BENCH, table, x, y))
            assert searched.lanes == [search.seconds(b) for b in LANES[name][table.table]]
            assert searched.error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("bit, shift", [(2, -10), (2, 10), (3, -10), (3, 10)])
def test_table_ten_ps_off_on_one_bit_fails(tmp_path, header, bit, shift):
    write(tmp_path / "macros.lib", header, at_the_boundaries(), moved_bit(bit, shift * PS))
    _, [rise, _], _ = bank_constraints.written_tables(tmp_path / "macros.lib", [BUS])
    errors = [fake_bank(rise, bank_constraints.search_plan(BENCH, rise, x, y)).error for x, y in UNSEEN]
    assert errors == [pytest.approx(10 * PS, abs=1e-18)] * 2 and all(exceeds(error) for error in errors)

    # bit 2 is the strictest lane of the rise table
    if bit == 2:
        assert not fake_bank(rise, bank_constraints.confirm_plan(BENCH, rise, 0, 0)).confirmed


@pytest.mark.parametrize("shift", [-10, 10])
def test_entry_ten_ps_off_the_strictest_lane_on_another_bit_does_not_confirm(tmp_path, header, shift):
    write(tmp_path / "macros.lib", header, at_the_boundaries(), moved_bit(3, shift * PS, (0, 0)))
    _, [rise, _], _ = bank_constraints.written_tables(tmp_path / "macros.lib", [BUS])
    assert rise.values["D[3]"][0][0] == pytest.approx((40 + shift) * PS, abs=1e-18)
    assert not fake_bank(rise, bank_constraints.confirm_plan(BENCH, rise, 0, 0)).confirmed


# ENTRIES AND GROUPS

def test_chosen_entries_in_slash_form():
    chosen = bank_constraints.chosen_entries(["drubank_flop8/SCE/setup_rising/GATE0", "drubank_flop8/D/hold_rising"])
    assert chosen == ["drubank_flop8.D.hold_rising", "drubank_flop8.SCE.setup_rising.GATE0"]
    assert bank_constraints.chosen_entries() == bank_constraints.chosen_entries([]) == [*NAMES, ENTRY]
    assert len(NAMES) == 10
    assert bank_constraints.chosen_entries(["drubank_flop8/CLK/min_pulse_width"]) == [ENTRY]


@pytest.mark.parametrize("text", ["drubank_flop8/SCE/setup_rising", "drubank_flop8/D/setup_falling",
                                  "drubank_latch8/D/setup_rising"])
def test_unknown_entry_fails(text):
    with pytest.raises(CheckError, match=f"{text} names no constraint group of drubank_flop8"):
        bank_constraints.chosen_entries(["drubank_flop8/GATE/hold_rising", text])


def test_ci_confirms_the_first_point_and_all_every_point():
    index_1, index_2 = SLEWS[:3], SLEWS[:2]
    assert bank_constraints.ENTRY_LISTS["ci"](index_1, index_2) == [(0, 0)]
    assert sorted(bank_constraints.ENTRY_LISTS["all"](index_1, index_2)) == [(i, j) for i in range(3) for j in range(2)]
    assert bank_constraints.ENTRY_LISTS["ci"](index_1) == [(0, 0)]
    assert bank_constraints.ENTRY_LISTS["all"](index_1) == [(i, 0) for i in range(3)]


# COMMAND

@pytest.fixture
def no_runner(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the check started a runner")
    monkeypatch.setattr(bank_constraints, "Runner", refuse)


@pytest.mark.parametrize("axis, index_1, index_2", [(1, sorted([*SLEWS, UNSEEN[0][0]]), SLEWS),
                                                    (2, SLEWS, sorted([*SLEWS, UNSEEN[1][1]]))])
def test_index_holding_an_unseen_slew_is_refused(tmp_path, header, no_runner, axis, index_1, index_2):
    entries = with_index(made_up_entries(), "drubank_flop8.GATE.hold_rising", index_1, index_2)
    write(tmp_path / "macros.lib", header, entries)
    with pytest.raises(CheckError, match=f"GATE.hold_rising rise_constraint: the unseen slew [0-9]+ ps is a point of "
                                         f"index_{axis}"):
        bank_constraints.check(CORNER, tmp_path / "build", ["drubank_flop8.GATE.hold_rising"],
                               path=tmp_path / "macros.lib")


@pytest.mark.parametrize("index", [[10 * PS, 60 * PS, 250 * PS], [60 * PS, 250 * PS, 1500 * PS]])
def test_index_that_does_not_span_the_unseen_slews_is_refused(tmp_path, header, no_runner, index):
    entries = with_index(made_up_entries(), "drubank_flop8.GATE.hold_rising", index, SLEWS)
    write(tmp_path / "macros.lib", header, entries)
    with pytest.raises(CheckError, match="lies outside index_1, so the check would test extrapolation"):
        bank_constraints.check(CORNER, tmp_path / "build", ["drubank_flop8.GATE.hold_rising"],
                               path=tmp_path / "macros.lib")


def test_library_without_a_bank_constraint_table_is_refused(tmp_path, header, no_runner):
    entries = made_up_entries()
    entries.update((name, made_up_constraint(name, missed=True)) for name in NAMES)
    missed = write(tmp_path / "macros.lib", header, entries)
    left_out = bank_constraints.left_out_groups([key for key, _ in missed], CORNER)
    assert set(NAMES) <= left_out
    with pytest.raises(CheckError, match="holds no drubank_flop8 constraint table to check"):
        bank_constraints.check(CORNER, tmp_path / "build", NAMES, path=tmp_path / "macros.lib", left_out=left_out)


# PULSE WIDTH
# made_up_pulse_width writes CLK slews of 10, 250 and 1500 ps, high pulses of 115, 131 and 402 ps and low pulses of
# 158, 171 and 455 ps.

def edit_pulse(path, change):
    """Rewrites the text of the min_pulse_width timing group."""
    text = path.read_text()
    middle = text.index("timing_type : min_pulse_width;")
    start = text.rindex("timing () {", 0, middle)
    indent = text[text.rindex("\n", 0, start) + 1:start]
    end = text.index(f"\n{indent}}}", start) + len(indent) + 2
    path.write_text(text[:start] + change(text[start:end]) + text[end:])


def written_pulse(tmp_path, header, change=None, entries=None):
    path = tmp_path / "macros.lib"
    write(path, header, entries or made_up_entries())
    if change:
        edit_pulse(path, change)
    return path


def not_carried(monkeypatch):
    groups = tuple(name for name in library.MEASURED_GROUPS[MACRO] if name != ENTRY)
    monkeypatch.setattr(library, "MACRO_GROUPS", {MACRO: groups})


def pulse_tables(found):
    return [table for table in found if isinstance(table, pulse.Table)]


def test_pulse_group_is_read_from_clk(tmp_path, header):
    path = written_pulse(tmp_path, header)
    _, found, notes = bank_constraints.written_tables(path, [*NAMES, ENTRY])
    group = made_up_pulse_width()["group"]
    assert notes == [] and len(found) == 2 * len(NAMES) + 2
    assert [table.table for table in pulse_tables(found)] == TABLE_NAMES
    for table in pulse_tables(found):
        assert table.index == pytest.approx(group[f"{table.table}_index_1"], abs=1e-18)
        assert table.values == pytest.approx(group[table.table], abs=1e-18)
        assert table.arc_class == f"min_pulse_width {table.table}"


@pytest.mark.parametrize("carried", [True, False])
def test_absent_pulse_group_fails_once_the_libraries_carry_it(tmp_path, header, monkeypatch, carried):
    path = written_pulse(tmp_path, header, lambda block: "")
    if not carried:
        not_carried(monkeypatch)
    message = f"library {path} drubank_flop8 has no min_pulse_width group on CLK"
    if carried:
        with pytest.raises(CheckError, match=f"^{re.escape(message)}$"):
            pulse.absent(f"library {path} drubank_flop8")
        with pytest.raises(CheckError, match=f"^{re.escape(message)}$"):
            bank_constraints.written_tables(path, [*NAMES, ENTRY])
        return
    note = f"{message}, which is not judged because the libraries do not carry it yet"
    assert pulse.absent(f"library {path} drubank_flop8") == note
    _, found, notes = bank_constraints.written_tables(path, [*NAMES, ENTRY])
    assert notes == [note] and len(found) == 2 * len(NAMES) and pulse_tables(found) == []


def test_pulse_table_left_out_is_not_judged_and_must_be_absent(tmp_path, header):
    entries = made_up_entries()
    entries[ENTRY] = made_up_pulse_width(missed=True)
    path = tmp_path / "left_out.lib"
    missed = write(path, header, entries)
    left_out = bank_constraints.left_out_groups([key for key, _ in missed], CORNER)
    assert left_out == {f"{ENTRY}.fall_constraint"}
    _, found, notes = bank_constraints.written_tables(path, [*NAMES, ENTRY], left_out)
    assert len(found) == 2 * len(NAMES) + 1 and [table.table for table in pulse_tables(found)] == ["rise_constraint"]
    assert notes == [f"library {path} drubank_flop8 CLK min_pulse_width fall_constraint is not judged, since "
                     f"signoff/pending lists it as left out"]
    with pytest.raises(CheckError, match="CLK min_pulse_width fall_constraint is written, but signoff/pending lists"):
        bank_constraints.written_tables(written_pulse(tmp_path, header), [ENTRY], left_out)


def test_pulse_group_left_out_whole_is_not_judged_and_must_be_absent(tmp_path, header):
    left_out = {ENTRY}
    path = written_pulse(tmp_path, header, lambda block: "")
    _, found, notes = bank_constraints.written_tables(path, [*NAMES, ENTRY], left_out)
    assert len(found) == 2 * len(NAMES) and pulse_tables(found) == []
    assert notes == [f"library {path} drubank_flop8 CLK min_pulse_width is not judged, since signoff/pending lists it "
                     f"as left out"]
    with pytest.raises(CheckError, match="CLK min_pulse_width is written, but signoff/pending lists it as left out"):
        bank_constraints.written_tables(written_pulse(tmp_path, header), [ENTRY], left_out)
    assert pulse.left_out_tables(ENTRY, {ENTRY}) == frozenset(TABLE_NAMES)
    assert pulse.left_out_tables(ENTRY, {f"{ENTRY}.rise_constraint"}) == {"rise_constraint"}


def without_fall_table(block):
    return re.sub(r"\s*fall_constraint \(.*?\}", "", block, flags=re.DOTALL)


@pytest.mark.parametrize("change, message", [
    (lambda block: block.replace("min_pulse_width;", 'min_pulse_width;\n when : "GATE";'),
     "CLK min_pulse_width has a when, but the bank's pulse width holds in every state"),
    (lambda block: block.replace("min_pulse_width;", "min_pulse_width;\n sdf_cond : \"GATE == 1'b1\";"),
     "CLK min_pulse_width has a sdf_cond, but"),
    (lambda block: block.replace('related_pin : "CLK";', 'related_pin : "GATE";'),
     "CLK min_pulse_width is related to GATE, not CLK"),
    (lambda block: f"{block}\n{block}", "CLK has 2 min_pulse_width timing groups, expected one"),
    (lambda block: block.replace("0.131", "0.1x1"), "rise_constraint values holds '0.1x1', not a number"),
    (lambda block: block.replace('values ("0.158, 0.171, 0.455")', 'values ("0.158, 0.171")'),
     "fall_constraint values are 1 rows of 2, where the index gives 1 of 3"),
    (without_fall_table, "CLK min_pulse_width has 0 fall_constraint tables, expected one"),
])
def test_wrong_or_garbled_pulse_group_is_refused(tmp_path, header, change, message):
    path = written_pulse(tmp_path, header, change)
    with pytest.raises(CheckError, match=re.escape(message)):
        bank_constraints.written_tables(path, [ENTRY])


def test_pulse_width_on_another_pin_is_refused(tmp_path, header):
    def edit(pins):
        pins["GATE"]["timing"].append(dict(made_up_pulse_width()["group"]))

    write(tmp_path / "macros.lib", header, made_up_entries(), edit)
    with pytest.raises(CheckError, match="carries constraint groups no search made: GATE min_pulse_width$"):
        bank_constraints.written_tables(tmp_path / "macros.lib", NAMES)


@pytest.mark.parametrize("index, message", [
    ([10, 37, 250, 1500], "the unseen slew 37 ps is a point of index_1"),
    ([10, 250, 1230, 1500], "the unseen slew 1230 ps is a point of index_1"),
    ([60, 250, 1500], "the unseen slew 37 ps lies outside index_1, so the check would test extrapolation"),
    ([10, 250, 700], "the unseen slew 1230 ps lies outside index_1, so the check would test extrapolation"),
])
def test_pulse_index_holding_or_missing_an_unseen_slew_is_refused(tmp_path, header, no_runner, index, message):
    entries = made_up_entries()
    group = entries[ENTRY]["group"]
    group["fall_constraint_index_1"] = [slew * PS for slew in index]
    group["fall_constraint"] = [(150 + 10 * k) * PS for k in range(len(index))]
    write(tmp_path / "macros.lib", header, entries)
    with pytest.raises(CheckError, match=re.escape(f"drubank_flop8.CLK.min_pulse_width fall_constraint: {message}")):
        bank_constraints.check(CORNER, tmp_path / "build", [ENTRY], path=tmp_path / "macros.lib")


# PULSE WIDTH AT THE UNSEEN SLEWS

def pulse_table(value=150 * PS, table="fall_constraint"):
    return pulse.Table(table, [10 * PS, 250 * PS, 1500 * PS], [value] * 3)


def pulse_outcome(searched, written=150 * PS):
    return pulse.Outcome(pulse_table(written), PULSE_UNSEEN[0], written, searched, {}, 9)


@pytest.mark.parametrize("searched, fails", [(155, False), (145, False), (155.001, True), (144.999, True)])
def test_pulse_width_five_ps_from_its_search_passes_and_just_past_fails(searched, fails):
    found = pulse_outcome(searched * PS)
    assert exceeds(found.error) is fails
    verdict = Verdict("0123456789ab", [found], [])
    assert verdict.unseen_failing == (["min_pulse_width fall_constraint"] if fails else [])
    [line] = bank_constraints.class_lines(verdict.worst)
    assert line.startswith("min_pulse_width fall_constraint ") and ("EXCEEDS 5 ps" in line) is fails
    assert bank_constraints.outcome_row(found).split() == ["min_pulse_width", "fall_constraint", "37",
                                                           f"{searched:g}", "150.000", f"{abs(searched - 150):.3f}"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pulse_outcome_of_a_class_is_kept_in_either_order(order):
    outcomes = [pulse_outcome(153 * PS), pulse_outcome(144 * PS), pulse_outcome(148 * PS)][::order]
    worst = Verdict("0123456789ab", outcomes, []).worst
    assert worst["min_pulse_width fall_constraint"].searched == 144 * PS


def with_boundaries(boundaries):
    return lambda sense, trial: boundaries[sense]


@pytest.mark.parametrize("lows", [(72, 81, 125), (125, 81, 72), (81, 125, 72)])
def test_search_takes_the_longest_sense_in_either_order(lows):
    boundaries = {"high": 137, **dict(zip(LOW_SENSES, lows))}
    for slew in PULSE_UNSEEN:
        found = drive_pulses(pulse.search_plan(PULSE_BENCH, pulse_table(125 * PS), slew), with_boundaries(boundaries))
        assert found.searched == search.seconds(125) and found.error == pytest.approx(0.0, abs=1e-18)
        assert found.senses == {sense: search.seconds(value) for sense, value in zip(LOW_SENSES, lows)}
    high = pulse.search_plan(PULSE_BENCH, pulse_table(137 * PS, "rise_constraint"), PULSE_UNSEEN[0])
    assert drive_pulses(high, with_boundaries(boundaries)).senses == {"high": search.seconds(137)}


@pytest.mark.parametrize("shift", [-10, 10])
def test_pulse_table_ten_ps_off_its_longest_sense_fails(shift):
    boundaries = {"high": 137, "low": 72, "low_taking_high": 125, "low_taking_low": 81}
    plan = pulse.search_plan(PULSE_BENCH, pulse_table((125 + shift) * PS), PULSE_UNSEEN[1])
    found = drive_pulses(plan, with_boundaries(boundaries))
    assert found.searched == search.seconds(125) and found.error == pytest.approx(10 * PS, abs=1e-18)
    assert exceeds(found.error)


# PULSE-WIDTH ENTRIES

def pulse_confirmation(outcomes):
    return pulse.Confirmation(pulse_table(), 10 * PS, 150 * PS, outcomes)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_entry_confirms_when_every_sense_passes_safe_and_one_fails_unsafe(order):
    senses = LOW_SENSES[::order]
    assert pulse_confirmation(dict(zip(senses, [(True, True), (True, False), (True, True)]))).confirmed

    failing = pulse_confirmation(dict(zip(senses, [(False, False), (True, False), (True, True)])))
    assert not failing.confirmed
    assert f"{senses[0]} FAILS at +2 ps and fails at -3 ps" in failing.text()

    passing = pulse_confirmation(dict(zip(senses, [(True, True)] * 3)))
    assert not passing.confirmed
    assert passing.text() == ("min_pulse_width fall_constraint at 10 ps, 150 ps: " + ", ".join(
        f"{sense} passes at +2 ps and PASSES at -3 ps" for sense in senses))
    assert not pulse_confirmation({}).confirmed


@pytest.mark.parametrize("lows", [(72, 81, 125), (125, 81, 72)])
@pytest.mark.parametrize("shift, confirmed", [(-2, True), (2, True), (-3, False), (3, False)])
def test_pulse_entry_confirms_within_two_ps_safe_and_three_ps_unsafe(lows, shift, confirmed):
    boundaries = {"high": 137, **dict(zip(LOW_SENSES, lows))}
    for table, boundary in (("fall_constraint", 125), ("rise_constraint", 137)):
        written = pulse.Table(table, [10 * PS, 250 * PS, 1500 * PS], [200 * PS, (boundary + shift) * PS, 300 * PS])
        found = drive_pulses(pulse.confirm_plan(PULSE_BENCH, written, 1), with_boundaries(boundaries))
        assert found.confirmed is confirmed and found.related == 250 * PS
        assert list(found.outcomes) == (LOW_SENSES if table == "fall_constraint" else ["high"])


def test_pulse_group_at_the_boundaries_confirms_and_searches_back_to_it(tmp_path, header):
    boundaries = {"high": 137, "low": 72, "low_taking_high": 81, "low_taking_low": 125}
    entries = made_up_entries()
    group = entries[ENTRY]["group"]
    group.update(rise_constraint=[137 * PS] * 3, fall_constraint=[125 * PS] * 3)
    _, found, _ = bank_constraints.written_tables(written_pulse(tmp_path, header, entries=entries), [ENTRY])
    for table in found:
        points = bank_constraints.ENTRY_LISTS["all"](table.index)
        confirmations = [drive_pulses(pulse.confirm_plan(PULSE_BENCH, table, i), with_boundaries(boundaries))
                         for i, _ in points]
        assert len(confirmations) == 3 and all(c.confirmed for c in confirmations)
        for slew in PULSE_UNSEEN:
            searched = drive_pulses(pulse.search_plan(PULSE_BENCH, table, slew), with_boundaries(boundaries))
            assert searched.error == pytest.approx(0.0, abs=1e-18)


# PULSE WIDTH IN THE CHECK

@pytest.fixture
def stand_in_runs(monkeypatch):
    """Records the code of every plan the check drives and answers none, so no ngspice runs."""
    driven = {}

    class Runner:
        simulated = started = 0

        def __init__(self, *args, **kwargs):
            pass

    def drive(characteriser, plans, what):
        driven[what] = [plan.gi_code for plan in plans]
        return []

    monkeypatch.setattr(bank_constraints, "Runner", Runner)
    monkeypatch.setattr(bank_constraints, "kit_characteriser", lambda corner, runner, build: None)
    monkeypatch.setattr(bank_constraints, "drive", drive)
    return driven


def hold_on_the_header_slews():
    return with_index(made_up_entries(), "drubank_flop8.GATE.hold_rising", SLEWS, SLEWS)


@pytest.mark.parametrize("entries, confirmations", [("ci", 2), ("all", 6)])
def test_check_confirms_and_searches_both_pulse_tables(tmp_path, header, stand_in_runs, entries, confirmations):
    path = written_pulse(tmp_path, header, entries=hold_on_the_header_slews())
    bank_constraints.check(CORNER, tmp_path / "build", ["drubank_flop8.GATE.hold_rising", ENTRY], entries, path=path)
    confirmed = stand_in_runs["a confirmation"]
    assert confirmed.count(pulse.confirm_plan.__code__) == confirmations
    assert confirmed.count(bank_constraints.confirm_plan.__code__) == 2 * (1 if entries == "ci" else len(SLEWS) ** 2)
    searched = stand_in_runs["a search"]
    assert searched.count(pulse.search_plan.__code__) == 2 * len(PULSE_UNSEEN)
    assert searched.count(bank_constraints.search_plan.__code__) == 2 * len(UNSEEN)


@pytest.mark.parametrize("carried", [True, False])
def test_check_without_the_pulse_group_fails_or_judges_setup_and_hold_alone(tmp_path, header, monkeypatch,
                                                                            stand_in_runs, carried):
    path = written_pulse(tmp_path, header, lambda block: "", hold_on_the_header_slews())
    if not carried:
        not_carried(monkeypatch)
    names = ["drubank_flop8.GATE.hold_rising", ENTRY]
    if carried:
        with pytest.raises(CheckError, match="drubank_flop8 has no min_pulse_width group on CLK$"):
            bank_constraints.check(CORNER, tmp_path / "build", names, path=path)
        assert stand_in_runs == {}
        return
    verdict = bank_constraints.check(CORNER, tmp_path / "build", names, path=path)
    assert pulse.search_plan.__code__ not in stand_in_runs["a search"]
    assert stand_in_runs["a search"].count(bank_constraints.search_plan.__code__) == 2 * len(UNSEEN)
    assert pulse.confirm_plan.__code__ not in stand_in_runs["a confirmation"]
    note = f"library {path} drubank_flop8 has no min_pulse_width group on CLK, which is not judged"
    assert verdict.notes[0].startswith(note) and note in verdict.report.read_text()
    with pytest.raises(CheckError, match="holds no drubank_flop8 constraint table to check; .* not judged"):
        bank_constraints.check(CORNER, tmp_path / "build", [ENTRY], path=path)


# NGSPICE
# The high pulse at 60 ps CLK slew searched to 115 ps on the verification decks (7 trials from 115 ps plus and minus
# 8 ps), so an entry written there passes at 117 ps and fails at 112 ps. The other two entries are test values.

def test_high_pulse_entry_confirms_on_the_verification_decks(tmp_path):
    runner = Runner(tmp_path, jobs=1)
    characteriser = bank_constraints.kit_characteriser(CORNER, runner, tmp_path)
    table = pulse.Table("rise_constraint", [10 * PS, 60 * PS, 1500 * PS], [100 * PS, 115 * PS, 400 * PS])
    found = characteriser.drive(pulse.confirm_plan(characteriser, table, 1))
    assert found.outcomes == {"high": (True, False)} and found.confirmed
    assert runner.simulated == 3
