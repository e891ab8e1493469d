from dataclasses import dataclass

from drubank import bank_pulse_width, library, search, tables
from drubank.plans import together
from drubank.verify.constraints import (PS, PULSE, SAFE_MARGIN, TABLES, UNSAFE_MARGIN, CheckError, _named, _on_index,
                                        _one, _plain, read_table)

MACRO = bank_pulse_width.MACRO
ENTRY = bank_pulse_width.ENTRY
CLOCK = "CLK"


@dataclass(frozen=True)
class Table:
    """One written pulse-width table of the bank, on its own CLK slew index."""
    table: str
    index: list  # seconds
    values: list  # seconds

    @property
    def arc_class(self):
        return f"{PULSE} {self.table}"

    def written(self, slew):
        """The library's value at a CLK slew, by its interpolation."""
        try:
            return tables.interpolate_1d(self.index, self.values, slew)
        except tables.TableError as error:
            raise CheckError(f"{ENTRY} {self.table}: {error}") from None


# LIBRARY

def absent(where):
    """A library without the pulse group fails once the libraries carry it, and until then the check notes it."""
    if ENTRY in library.macro_groups(MACRO):
        raise CheckError(f"{where} has no {PULSE} group on {CLOCK}")
    return f"{where} has no {PULSE} group on {CLOCK}, which is not judged because the libraries do not carry it yet"


def left_out_tables(name, left_out):
    """Tables of the pulse group that signoff/pending lists as left out, whole or one by one."""
    return frozenset(table for table in TABLES if name in left_out or f"{name}.{table}" in left_out)


def written_tables(parsed, cell, scale, where, left_out=frozenset()):
    """The tables of the bank's pulse group that are not listed as left out, and the notes of what is not
    judged."""
    pin = _one(_named(cell, "pin", CLOCK), f"pin groups {CLOCK}", where)
    found = [timing for timing in pin.get_groups("timing") if _plain(timing.get("timing_type")) == PULSE]
    if set(left_out) >= set(TABLES):
        if found:
            raise CheckError(f"{where} {CLOCK} {PULSE} is written, but signoff/pending lists it as left out")
        return [], [f"{where} {CLOCK} {PULSE} is not judged, since signoff/pending lists it as left out"]
    if not found:
        return [], [absent(where)]
    timing = _one(found, f"{PULSE} timing groups", f"{where} {CLOCK}")
    where = f"{where} {CLOCK} {PULSE}"
    if _plain(timing.get("related_pin")) != CLOCK:
        raise CheckError(f"{where} is related to {_plain(timing.get('related_pin'))}, not {CLOCK}")
    conditions = [key for key in ("when", "sdf_cond") if timing.get(key) is not None]
    if conditions:
        raise CheckError(f"{where} has a {' and a '.join(conditions)}, but the bank's pulse width holds in "
                         f"every state")
    written, notes = [], []
    for name in TABLES:
        if name in left_out:
            if timing.get_groups(name):
                raise CheckError(f"{where} {name} is written, but signoff/pending lists it as left out")
            notes.append(f"{where} {name} is not judged, since signoff/pending lists it as left out")
            continue
        [index], values = read_table(parsed, timing, name, 1, scale, where)
        written.append(Table(name, index, values))
    return written, notes


def check_unseen(table, unseen):
    """Every unseen slew must lie inside the table's index and on none of its points."""
    for slew in unseen:
        if _on_index(slew, table.index):
            raise CheckError(f"{ENTRY} {table.table}: the unseen slew {slew / PS:g} ps is a point of index_1")
        if not table.index[0] < slew < table.index[-1]:
            raise CheckError(f"{ENTRY} {table.table}: the unseen slew {slew / PS:g} ps lies outside index_1, so the "
                             f"check would test extrapolation")


# SEARCHES AND CONFIRMATIONS

@dataclass(frozen=True)
class Outcome:
    table: Table
    related: float
    written: float  # the library's interpolated value
    searched: float  # the longest sense
    senses: dict  # sense to its searched value
    trials: int

    @property
    def error(self):
        return abs(self.searched - self.written)

    @property
    def where(self):
        return f"{ENTRY} {self.table.table} at CLK slew {self.related / PS:g} ps"


def search_plan(characteriser, table, slew):
    """Every sense the table stands for, searched from the library's value plus and minus 8 ps."""
    written = table.written(slew)
    result = yield from bank_pulse_width.entry_plan(characteriser, table.table, slew, search.narrow_bracket(written))
    return Outcome(table, slew, written, result["value"], result["senses"], result["trials"])


@dataclass(frozen=True)
class Confirmation:
    """A written entry tried in every sense it stands for: all pass on its safe side, at least one fails on its
    unsafe side."""
    table: Table
    related: float
    written: float
    outcomes: dict  # sense to (passes on the safe side, passes on the unsafe side)

    @property
    def confirmed(self):
        return (all(safe for safe, _ in self.outcomes.values())
                and any(not unsafe for _, unsafe in self.outcomes.values()))

    def text(self):
        senses = ", ".join(f"{sense} {'passes' if safe else 'FAILS'} at +{SAFE_MARGIN / PS:g} ps and "
                           f"{'PASSES' if unsafe else 'fails'} at -{UNSAFE_MARGIN / PS:g} ps"
                           for sense, (safe, unsafe) in self.outcomes.items())
        return f"{self.table.arc_class} at {self.related / PS:g} ps, {self.written / PS:g} ps: {senses}"


def confirm_plan(characteriser, table, i):
    slew, written = table.index[i], table.values[i]
    safe, unsafe = search.lattice(written + SAFE_MARGIN), search.lattice(written - UNSAFE_MARGIN)
    senses = bank_pulse_width.senses_of(table.table)
    references = yield from together(*[bank_pulse_width.reference_plan(characteriser, sense, slew)
                                       for sense in senses])
    found = yield from together(*[bank_pulse_width.outcome_plan(characteriser, sense, slew, delays, [unsafe, safe])
                                  for sense, delays in zip(senses, references)])
    return Confirmation(table, slew, written,
                        {sense: (outcomes[safe], outcomes[unsafe]) for sense, outcomes in zip(senses, found)})
