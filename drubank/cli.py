import argparse
import sys
from pathlib import Path

from drubank import assemble, kit, library, runs
from drubank.characterise import Characteriser, group_plan, macro_group_plan, macro_plan
from drubank.corners import CornerError, corner as find_corner, kit_header
from drubank.plans import together
from drubank.runner import Runner, RunError
from drubank.verify import bank_constraints, bank_energy, constraints, energy, noted

DEFAULT_CELLS = ["sdlclkp_1", "dlclkp_4"]
DEFAULT_MACROS = ["drubank_flop8", "drubank_latch8"]


def characterise(args):
    if not args.cells and not args.macros:
        raise ValueError("characterise needs at least one cell or macro")
    corner = find_corner(args.corner)
    header = kit_header(corner)
    build = Path(args.build)
    netlists = {path.stem: path.resolve() for path in assemble.assemble(args.cells, build)}
    netlists.update((path.stem, path.resolve()) for path in assemble.assemble_macros(args.macros, build))
    runner = Runner(build, jobs=args.jobs)
    characteriser = Characteriser.from_header(corner, runner, netlists, header)
    folder = build / "tables" / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    # all cells and macros of the corner advance through their rounds together
    committed = ({} if args.default_brackets
                 else library.read_values(library.values_path(library.COMMITTED, "cells", corner)))
    committed_macros = library.read_values(library.values_path(library.COMMITTED, "macros", corner))
    chosen = constraint_groups(args.cells, args.only, args.leave) if args.only or args.leave or not args.macro_groups else []
    cells = [] if args.only or args.macro_groups else args.cells
    macros = [] if args.only or args.macro_groups else args.macros
    plans = [characteriser.clock_gate_plan(cell, kit.area(cell)) for cell in cells]
    plans += [macro_plan(characteriser, macro) for macro in macros]
    arcs = macro_groups(args.macros, args.macro_groups) if args.macro_groups else macro_groups(macros)
    unsampled = [group for group in arcs if args.sample_macros and group not in committed_macros]
    if unsampled:
        raise ValueError(f"--sample-macros needs committed tables of {', '.join(unsampled)}")
    confirming = {} if args.default_brackets else committed_macros
    plans += [macro_group_plan(characteriser, group, committed_macros.get(group) if args.sample_macros else None,
                               confirming.get(group), committed_macros) for group in arcs]
    plans += [group_plan(characteriser, name, committed.get(name)) for name in chosen]
    results = characteriser.drive(together(*plans))
    for model in results[:len(cells)]:
        refinement = library.split_refinement(model)
        print(library.write_json(folder / f"{model['cell']}.json", {"model": model, "refinement": refinement}))
    for macro, (capacitances, states) in zip(macros, results[len(cells):len(cells) + len(macros)]):
        print(library.write_json(folder / f"{macro}.json", library.macro_entry(macro, capacitances, states)))
    start = len(cells) + len(macros)
    for group, entry in zip(arcs, results[start:start + len(arcs)]):
        print(library.write_json(folder / f"{group}.json", entry))
    for name, (group, refinement) in zip(chosen, results[start + len(arcs):]):
        print(library.write_json(folder / f"{name}.json", {"group": group, "refinement": refinement}))
    print(f"{runner.simulated} trials in {runner.started} ngspice processes, model load {runs.share_text(runner)}")

    identifiers = write_libraries(corner, header, build, args.cells, args.macros)
    runs.record_run(args, corner, build, " ".join(identifiers), runner)
    return 0


def write_libraries(corner, header, build, cells, macros):
    identifiers = [library.write_cells_library(corner, header, build, cells)] if cells else []
    if macros:
        identifiers.append(library.write_macros_library(corner, header, build, macros))
    if library.has_sample(cells, macros):
        library.write_sample_library(corner, header, build, *identifiers)
    return identifiers


def named_groups(texts, names, option):
    wanted = {}
    for text in texts:
        parts = text.split("/")
        if len(parts) != 3:
            raise ValueError(f"{option} {text!r} is not cell/pin/timing_type")
        wanted[library.group_name(kit.full_name(parts[0]), parts[1], parts[2])] = text
    unknown = [text for name, text in wanted.items() if name not in names]
    if unknown:
        raise ValueError(f"{option} names no constraint group of these cells: {', '.join(unknown)}")
    return set(wanted)


def constraint_groups(cells, only=None, leave=None):
    """Entry names of the constraint groups to search, each given as cell/pin/timing_type.

    only keeps the named groups alone; leave drops the named groups, whose committed values stand."""
    names = [group for cell in cells for group in library.cell_groups(kit.full_name(cell))]
    if only:
        kept = named_groups(only, names, "--only")
        names = [name for name in names if name in kept]
    if leave:
        dropped = named_groups(leave, names, "--leave")
        names = [name for name in names if name not in dropped]
    return names


def macro_groups(macros, named=None):
    """Entry names of the measured macro groups; named, each as macro/pin/timing_type[/state], keeps those alone."""
    if not named:
        return [group for macro in macros for group in library.macro_groups(macro)]
    names = [group for macro in macros for group in library.macro_groups(macro, measured=True)]
    wanted = {text.replace("/", "."): text for text in named}
    unknown = [text for name, text in wanted.items() if name not in names]
    if unknown:
        raise ValueError(f"--macro-groups names no measured group of these macros: {', '.join(unknown)}")
    return [name for name in names if name in wanted]


def liberty(args):
    corner = find_corner(args.corner)
    write_libraries(corner, kit_header(corner), Path(args.build), args.cells, args.macros)
    return 0


def check_constraints(args):
    corner = find_corner(args.corner)
    left_out = constraints.left_out_tables(library.pending_keys(args.pending), corner)
    verdict = constraints.check(corner, Path(args.build), constraints.chosen_groups(args.tables), args.jobs,
                                args.library, left_out)
    for line in constraints.confirmation_lines(verdict.confirmations):
        print(line)
    for confirmation in verdict.unconfirmed:
        print(f"does not confirm: {confirmation.text()}")
    for line in constraints.class_lines(verdict.worst):
        print(line)
    print(f"{verdict.report}: run {verdict.identifier}, {len(verdict.confirmations)} written entries, "
          f"{len(verdict.outcomes)} searches")
    if verdict.unconfirmed:
        print(f"drubank check-constraints: {len(verdict.unconfirmed)} written entries do not confirm "
              f"{constraints.SAFE_MARGIN / constraints.PS:g} ps safe and {constraints.UNSAFE_MARGIN / constraints.PS:g} "
              f"ps unsafe", file=sys.stderr)
    if verdict.unseen_failing:
        print(f"drubank check-constraints: {', '.join(verdict.unseen_failing)} exceed "
              f"{constraints.LIMIT / 1e-12:g} ps at unseen points", file=sys.stderr)
    return 1 if verdict.failing else 0


def check_bank_constraints(args):
    corner = find_corner(args.corner)
    left_out = bank_constraints.left_out_groups(library.pending_keys(args.pending), corner)
    verdict = bank_constraints.check(corner, Path(args.build), bank_constraints.chosen_entries(args.tables),
                                     args.entries, args.jobs, args.library, left_out)
    print(f"written entries: {len(verdict.confirmations) - len(verdict.unconfirmed)} of "
          f"{len(verdict.confirmations)} confirm")
    for confirmation in verdict.unconfirmed:
        print(f"does not confirm: {confirmation.text()}")
    for line in bank_constraints.class_lines(verdict.worst):
        print(line)
    print(f"{verdict.report}: run {verdict.identifier}, {len(verdict.confirmations)} written entries, "
          f"{len(verdict.outcomes)} searches")
    if verdict.failing:
        print(f"drubank check-bank-constraints: failed on {', '.join(verdict.failing)}", file=sys.stderr)
    return 1 if verdict.failing else 0


def check_energy(args):
    corner = find_corner(args.corner)
    chosen = energy.chosen_groups(args.tables, "macros" if args.macros else "cells")
    verdict = energy.check(corner, Path(args.build), chosen, args.entries, args.jobs, args.library)
    for line in verdict.lines():
        print(line)
    for comparison in verdict.missing:
        print(f"misses: {comparison.point.arc_class} {comparison.error / energy.FJ:.3f} fJ against "
              f"{comparison.bound / energy.FJ:.3f} fJ, {comparison.point.where}")
    print(f"{verdict.report}: run {verdict.identifier}, {verdict.tables} tables, {len(verdict.unseen)} unseen points, "
          f"{len(verdict.entries)} grid entries"
          + (f", {2 * len(verdict.notes)} tables not judged" if verdict.notes else ""))
    if verdict.failing:
        print(f"drubank check-energy: {len(verdict.missing)} of {len(verdict.comparisons)} points miss "
              f"{energy.bound_text()} ({', '.join(verdict.failing)})", file=sys.stderr)
    return 1 if verdict.failing else 0


def check_noted(args):
    corner = find_corner(args.corner)
    verdict = noted.check(corner, Path(args.report), [Path(path) for path in args.library], Path(args.build),
                          args.jobs)
    for line in verdict.lines:
        print(line)
    if not verdict.items:
        return 0
    print(f"{verdict.report}: {len(verdict.items)} noted items, {len(verdict.comparisons)} comparisons, "
          f"{verdict.simulated} trials simulated")
    if verdict.failing:
        print(f"drubank check-noted: {len(verdict.failing)} of {len(verdict.comparisons)} comparisons lie beyond "
              f"{noted.RELATIVE:.0%} or {noted.ABSOLUTE / 1e-12:g} ps ({noted.LEAKAGE_RELATIVE:.0%} on leakage, "
              f"{energy.bound_text()} on pin energy)",
              file=sys.stderr)
    return 1 if verdict.failing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drubank")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="characterise cells at one corner into build/tables")
    run.add_argument("--corner", default="tt_027C_1v80")
    run.add_argument("--cells", nargs="*", default=DEFAULT_CELLS)
    run.add_argument("--macros", nargs="*", default=DEFAULT_MACROS)
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--only", nargs="+", metavar="CELL/PIN/TIMING_TYPE",
                     help="search only these constraint groups; the rest of the library comes from lib/")
    run.add_argument("--leave", nargs="+", metavar="CELL/PIN/TIMING_TYPE",
                     help="search every constraint group but these, whose values come from lib/")
    run.add_argument("--macro-groups", nargs="+", metavar="MACRO/PIN/TIMING_TYPE",
                     help="measure only these macro groups; the rest of the macros comes from lib/")
    run.add_argument("--default-brackets", action="store_true",
                     help="start every search from its default bracket, not from the committed value")
    run.add_argument("--sample-macros", action="store_true",
                     help="measure one point of each macro arc against its committed tables, which give the rest")
    run.add_argument("--build", default="build")
    write = commands.add_parser("liberty", help="write the Liberty of one corner from build/tables and lib/")
    write.add_argument("--corner", default="tt_027C_1v80")
    write.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    write.add_argument("--macros", nargs="*", default=DEFAULT_MACROS)
    write.add_argument("--build", default="build")
    check = commands.add_parser("check-constraints",
                                help="search setup, hold and pulse width again at the unseen points of the "
                                     "written library, on decks of the kit's own cell file")
    check.add_argument("--corner", default="tt_027C_1v80")
    check.add_argument("--tables", nargs="+", metavar="CELL/PIN/TIMING_TYPE",
                       help="check only these groups; every group of both clock gates by default")
    check.add_argument("--jobs", type=int, default=2)
    check.add_argument("--build", default="build")
    check.add_argument("--pending", default=str(library.PENDING),
                       help="the list whose design:missed rows name the tables left out of the library")
    check.add_argument("--library", help="check this library in place of the one under --build, "
                                         "such as the committed copy under lib/")
    bank = commands.add_parser("check-bank-constraints",
                               help="confirm written drubank_flop8 setup, hold and CLK pulse-width entries and "
                                    "search them again at the unseen points, on decks of the kit's own cell file")
    bank.add_argument("--corner", default="tt_027C_1v80")
    bank.add_argument("--tables", nargs="+", metavar="MACRO/PIN/TIMING_TYPE",
                      help="check only these groups; every group of the bank by default")
    bank.add_argument("--entries", choices=sorted(bank_constraints.ENTRY_LISTS), default="ci",
                      help="written entries to confirm: the fixed CI list or every entry")
    bank.add_argument("--jobs", type=int, default=2)
    bank.add_argument("--build", default="build")
    bank.add_argument("--pending", default=str(library.PENDING))
    bank.add_argument("--library", help="check this library in place of the macros library under --build")
    power = commands.add_parser("check-energy",
                                help="run the internal energy of the clock gates, or of drubank_flop8, again at the "
                                     "unseen points of the written library, on decks that include the kit's own cell "
                                     "file at tighter tolerances")
    power.add_argument("--corner", default="tt_027C_1v80")
    power.add_argument("--macros", action="store_true",
                       help=f"check {bank_energy.MACRO} in the macros library in place of the clock gates in the "
                            f"cells library")
    power.add_argument("--tables", nargs="+", metavar="CELL/PIN",
                       help=f"check only the internal power of these pins; every group of both clock gates, or with "
                            f"--macros every group of {bank_energy.MACRO} that the check runs again, by default")
    power.add_argument("--entries", choices=energy.ENTRIES, default="unseen",
                       help="the unseen points alone, or every grid entry as well")
    power.add_argument("--jobs", type=int, default=2)
    power.add_argument("--build", default="build")
    power.add_argument("--library", help="check this library in place of the cells library under --build, or with "
                                         "--macros the macros library, such as the committed copy under lib/")
    recheck = commands.add_parser("check-noted",
                                  help="run each arc that signoff's arcs check notes as not simulated at one grid "
                                       "point and one unseen point against the written library")
    recheck.add_argument("--report", required=True, help="signoff's report.json")
    recheck.add_argument("--corner", default="tt_027C_1v80")
    recheck.add_argument("--library", action="append", required=True,
                         help="a Liberty file of the configuration's corner; repeat for each")
    recheck.add_argument("--jobs", type=int, default=2)
    recheck.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        return {"characterise": characterise, "liberty": liberty,
                "check-constraints": check_constraints, "check-bank-constraints": check_bank_constraints,
                "check-energy": check_energy, "check-noted": check_noted}[args.command](args)
    except (CornerError, kit.KitError, RunError, assemble.AssemblyError, library.LibraryError, ValueError,
            RuntimeError) as error:
        print(f"drubank {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
