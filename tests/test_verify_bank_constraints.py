import pytest

from test_bank_constraint import BENCH, BOUNDARIES, drive
from test_library import made_up_constraint, made_up_entries

from drubank import bank_constraint, decks, library, search
from drubank.constraint import TABLES
from drubank.corners import corner, kit_header
from drubank.liberty.writer import write_library
from drubank.verify import bank_constraints
from drubank.verify.bank_constraints import Confirmation, Outcome, Table, Verdict
from drubank.verify.constraints import CheckError, exceeds


@pytest.fixture(autouse=True)
def written_constraints(monkeypatch):
    """The libraries as they will be once the flop bank's setup and hold are committed."""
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
    identifier, found = bank_constraints.written_tables(tmp_path / "macros.lib", NAMES)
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
    _, found = bank_constraints.written_tables(tmp_path / "macros.lib", NAMES, left_out)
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
    _, found = bank_constraints.written_tables(tmp_path / "macros.lib", [name])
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
    _, [rise, _] = bank_constraints.written_tables(tmp_path / "macros.lib", [BUS])
    errors = [fake_bank(rise, bank_constraints.search_plan(BENCH, rise, x, y)).error for x, y in UNSEEN]
    assert errors == [pytest.approx(10 * PS, abs=1e-18)] * 2 and all(exceeds(error) for error in errors)

    # bit 2 is the strictest lane of the rise table
    if bit == 2:
        assert not fake_bank(rise, bank_constraints.confirm_plan(BENCH, rise, 0, 0)).confirmed


@pytest.mark.parametrize("shift", [-10, 10])
def test_entry_ten_ps_off_the_strictest_lane_on_another_bit_does_not_confirm(tmp_path, header, shift):
    write(tmp_path / "macros.lib", header, at_the_boundaries(), moved_bit(3, shift * PS, (0, 0)))
    _, [rise, _] = bank_constraints.written_tables(tmp_path / "macros.lib", [BUS])
    assert rise.values["D[3]"][0][0] == pytest.approx((40 + shift) * PS, abs=1e-18)
    assert not fake_bank(rise, bank_constraints.confirm_plan(BENCH, rise, 0, 0)).confirmed


# ENTRIES AND GROUPS

def test_chosen_entries_in_slash_form():
    chosen = bank_constraints.chosen_entries(["drubank_flop8/SCE/setup_rising/GATE0", "drubank_flop8/D/hold_rising"])
    assert chosen == ["drubank_flop8.D.hold_rising", "drubank_flop8.SCE.setup_rising.GATE0"]
    assert bank_constraints.chosen_entries() == bank_constraints.chosen_entries([]) == NAMES and len(NAMES) == 10


@pytest.mark.parametrize("text", ["drubank_flop8/SCE/setup_rising", "drubank_flop8/D/setup_falling",
                                  "drubank_latch8/D/setup_rising"])
def test_unknown_entry_fails(text):
    with pytest.raises(CheckError, match=f"{text} names no constraint group of drubank_flop8"):
        bank_constraints.chosen_entries(["drubank_flop8/GATE/hold_rising", text])


def test_ci_confirms_the_first_point_and_all_every_point():
    index_1, index_2 = SLEWS[:3], SLEWS[:2]
    assert bank_constraints.ENTRY_LISTS["ci"](index_1, index_2) == [(0, 0)]
    assert sorted(bank_constraints.ENTRY_LISTS["all"](index_1, index_2)) == [(i, j) for i in range(3) for j in range(2)]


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
