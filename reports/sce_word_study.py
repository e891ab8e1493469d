import json
import math
import subprocess
import sys
from pathlib import Path

from drubank import assemble, bank_energy as be, bank_energy_trials as bt, tables
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import CharacterisationError
from drubank.runner import Runner

CORNER = "tt_027C_1v80"
MACRO = "drubank_flop8"
PIN = "SCE"
WHENS = ("!CLK&!GATE", "!CLK&GATE", "CLK&!GATE", "CLK&GATE")
SLEW = 53e-12
BUILD = Path("build/sce_word_study")
COMMITTED = Path("lib") / CORNER / f"drubank_macros_{CORNER}.json"
JOBS = 2
ORDER = (0, 2, 4, 6, 1, 3, 5, 7)  # differing bits are taken in this order
BOUND = tables.Bound(0.05, 3e-15)  # the energy check's bound


# WORDS
# With SCD low the scan input of bit 0 is low and that of bit i is the stored Q[i-1], which the trial holds at D.
# So D[i] differs from its scan input exactly where it differs from D[i-1], and the word is the running parity of
# the differing flags from bit 0 up. Taking bits 0, 2, 4 and 6 first gives 8'b00110011 at k = 4.

def word(k):
    differing = set(ORDER[:k])
    bits, previous = [], 0
    for i in range(bt.BITS):
        previous ^= int(i in differing)
        bits.append(previous)
    return bits


def sides(bits):
    return tuple((f"d{i}", 1) for i, bit in enumerate(bits) if bit)


def written(bits):
    return "8'b" + "".join(str(bit) for bit in reversed(bits))


def entry(k, when):
    bits = word(k)
    committed_table = bt.table(PIN, when)
    clock_sides = tuple(side for side in committed_table.sides if not side[0].startswith("d"))
    found = bt.PinTable(PIN, when, (*clock_sides, *(bt.HALF_DIFFERING if k == 4 else sides(bits))))
    if k == 4 and (sides(bits) != bt.HALF_DIFFERING or found != committed_table):
        raise CharacterisationError(f"the word rule gives {written(bits)} at k = 4, not the committed SCE word")
    return found


def differing(window):
    """Count of scan muxes between differing inputs, from the levels and the stored word of a read window."""
    levels = window["levels"]
    stored = [window["outputs"][f"q{i}"][1] for i in range(bt.BITS)]
    scan = [levels["scd"], *stored[:-1]]
    return sum(levels[f"d{i}"] != scan[i] for i in range(bt.BITS))


# COMMITTED FIGURES

def committed():
    """Leakage states and, per SCE table, the rise and fall figures at the study's slew."""
    entries = json.loads(COMMITTED.read_text())["entries"]
    leakage = {state["when"]: state["value"] for state in entries[MACRO]["leakage"]["leakage"]}
    figures = {}
    for when in WHENS:
        groups = [group for group in entries[be.ENTRY]["groups"][PIN] if group["when"] == when]
        if len(groups) != 1:
            raise CharacterisationError(f"{COMMITTED} holds {len(groups)} {PIN} groups when {when}")
        group = groups[0]
        points = [n for n, slew in enumerate(group["index_1"]) if math.isclose(slew, SLEW, rel_tol=1e-9)]
        if len(points) != 1:
            raise CharacterisationError(f"the committed {PIN} when {when} index holds no {SLEW * 1e12:g} ps point")
        figures[when] = {name: group[f"{name}_power"][points[0]] for name in ("rise", "fall")}
    return leakage, figures


def line(points):
    count = len(points)
    mean_k = sum(k for k, _ in points) / count
    mean_e = sum(e for _, e in points) / count
    slope = (sum((k - mean_k) * (e - mean_e) for k, e in points)
             / sum((k - mean_k) ** 2 for k, _ in points))
    return slope, mean_e - slope * mean_k


def checked_trial(characteriser, k, when):
    trial = bt.pin_trial(characteriser, [entry(k, when)], SLEW)
    reads = [window for window in trial["spans"] if window["read"]]
    if [window["read"] for window in reads] != [(PIN, when, "rise"), (PIN, when, "fall")]:
        raise CharacterisationError(f"k = {k}: the trial reads {[window['read'] for window in reads]}")
    if list(trial["word"]) != word(k):
        raise CharacterisationError(f"k = {k}: the trial starts from {written(trial['word'])}")
    for window in reads:
        if differing(window) != k:
            raise CharacterisationError(f"k = {k}: the {window['read'][2]} window of {written(word(k))} has "
                                        f"{differing(window)} differing scan inputs")
    return trial


def report(when, energies, reference):
    counts = sorted(energies)
    totals = {k: pair["rise_power"] + pair["fall_power"] for k, pair in energies.items()}
    mean = sum(math.comb(bt.BITS, k) / 2 ** bt.BITS * totals[k] for k in counts)
    slope, intercept = line(list(totals.items()))
    residuals = {k: totals[k] - (intercept + slope * k) for k in counts}
    worst = max(counts, key=lambda k: abs(residuals[k]))
    difference = totals[4] - mean
    allowance = BOUND.allowance(mean)

    print(f"{PIN} when {when}")
    print(f"{'k':>2} {'word':>11} {'C(8,k)':>6} {'rise fJ':>9} {'fall fJ':>9} {'sum fJ':>9} {'line fJ':>9} "
          f"{'residual fJ':>11}")
    for k in counts:
        pair = energies[k]
        print(f"{k:>2} {written(word(k)):>11} {math.comb(bt.BITS, k):>6} {pair['rise_power'] * 1e15:9.2f} "
              f"{pair['fall_power'] * 1e15:9.2f} {totals[k] * 1e15:9.2f} {(intercept + slope * k) * 1e15:9.2f} "
              f"{residuals[k] * 1e15:11.2f}")
    print(f"Committed at {SLEW * 1e12:g} ps: rise {reference['rise'] * 1e15:.2f} fJ, fall "
          f"{reference['fall'] * 1e15:.2f} fJ, sum {(reference['rise'] + reference['fall']) * 1e15:.2f} fJ.")
    print(f"E(4) = {totals[4] * 1e15:.2f} fJ. Binomial mean E = {mean * 1e15:.2f} fJ.")
    print(f"Least-squares line over k = 0 to 8: {intercept * 1e15:.2f} fJ + {slope * 1e15:.2f} fJ per differing bit, "
          f"worst residual {residuals[worst] * 1e15:+.2f} fJ at k = {worst}.")
    print(f"E(4) - E = {difference * 1e15:+.2f} fJ ({difference / mean:+.2%}), "
          f"{'within' if abs(difference) <= allowance else 'outside'} the energy bound of "
          f"{BOUND.relative:.0%} or {BOUND.absolute * 1e15:g} fJ ({allowance * 1e15:.2f} fJ).")
    print()
    return abs(difference) <= allowance


def main():
    corner = find_corner(CORNER)
    netlists = {path.stem: path.resolve() for path in assemble.assemble_macros([MACRO], BUILD)}
    runner = Runner(BUILD, jobs=JOBS)
    characteriser = Characteriser.from_header(corner, runner, netlists, kit_header(corner))
    bank = bt.flop_bank(MACRO)
    counts = range(bt.BITS + 1)

    # TRIALS
    cases = [(when, k) for when in WHENS for k in counts]
    requests = [bt.request(characteriser, bank, f"{PIN} when {when} k {k}", [checked_trial(characteriser, k, when)])
                for when, k in cases]
    answers = characteriser.run_groups(requests)

    # ENERGIES
    leakage, figures = committed()
    energies = {when: {} for when in WHENS}
    for (when, k), sent, answer in zip(cases, requests, answers):
        read = be.pin_figures(be.read_energies(characteriser, sent.title, sent.trials[0], answer[0], leakage))
        if set(read) != {(PIN, when)} or set(read[(PIN, when)]) != {"rise_power", "fall_power"}:
            raise CharacterisationError(f"{when} k = {k}: the trial gives {read}")
        energies[when][k] = read[(PIN, when)]

    # REPORT
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    print(f"Generated by reports/sce_word_study.py on the benches of commit {commit}, {MACRO} at {CORNER}.")
    print(f"{PIN} at {SLEW * 1e12:g} ps slew in each state of its tables, SCD low, D and the stored word as below. "
          f"The k differing scan inputs are bits {', '.join(map(str, ORDER))} in that order, and each D[i] is the "
          f"running parity of the differing flags of bits 0 to i. k = 4 is the word of HALF_DIFFERING. Leakage of "
          f"the committed states, else each window's own quiet stretch. {runner.started} ngspice processes, at most "
          f"{JOBS} at once.")
    print()
    held = [report(when, energies[when], figures[when]) for when in WHENS]
    print(f"E(4) within the energy bound of the binomial mean in {sum(held)} of {len(held)} states.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
