# Drubank

Drubank characterises clock-gated 8-bit register banks built from sky130_fd_sc_hd cells and writes Liberty that OpenSTA and Yosys read. Every number in the written models comes from our own batch ngspice runs on the kit's cell netlists (`libs.ref/sky130_fd_sc_hd/spice`) with the kit's combined device models. These netlists list the transistors alone, with no source and drain areas and no wiring capacitance, so every table describes them, and the bank tables are optimistic for a bank built from the laid-out cells. No extracted bank layout is characterised. Deck templates under `decks/` are rendered per evaluation point, each ngspice process carries many trials through `alter` and `tran`, and the measures are post-processed in a separate step, after the method of TCLSPICE integration into ngspice, with Distributed parametric simulation with ngspice (section Parametric analysis and netlist assembly).

The built part covers the two clock-gate cells, `sky130_fd_sc_hd__sdlclkp_1` and `sky130_fd_sc_hd__dlclkp_4`, characterised at `tt_027C_1v80` with their setup, hold and minimum pulse width found by bisection on a 1 ps lattice (doc/characterisation.rst), and the two banks, `drubank_flop8` and `drubank_latch8`, with their ungated twins. The banks are assembled from the kit's cell netlists, their function is tested in ngspice against Verilog models, and their Liberty view holds pins, buses, functions, state and measured pin capacitances, and for `drubank_flop8` also the `CLK` to `Q[i]` and `CLK` to `SO` delay and slew tables, six leakage states, the `CLK` high-pulse width, the `D[i]`, `SCD` and `GATE` setup and hold tables and the internal power of every pin, measured from the whole macro (doc/banks.rst). The low-pulse tables of both clock gates miss their refinement bound at 12 points and are left out of the library, each listed in `signoff/pending` with its error. Everything else of the design not built yet is listed there too.

## Set-up on a fresh machine

The machine must provide ngspice, OpenSTA (`sta`), Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`, as this project's machine image does. Python 3.11 is used in a venv of the project.

Run the main job, which characterises the default sample (both clock gates and the bank pin capacitances at `tt_027C_1v80`) into `build/lib`:

    make venv && make characterise

Pass the tests (this is what `.ci/run` calls after installing the venv):

    make test

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, judges the written Liberty against fresh ngspice runs of the same netlists, and is never edited or wrapped here. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and no release is cut while that list holds a row. It runs in two configurations, both of which include the locked limits `signoff/drubank.limits.toml`.

| configuration | judges | run by |
| --- | --- | --- |
| `signoff/sample.toml` | `build/lib/<corner>/drubank_sample_<corner>.lib`, written by the writer from the values of the full libraries: both clock gates whole, `drubank_flop8` with the `CLK` arcs to `Q[0]` and `SO` only and its high-pulse `min_pulse_width`, `drubank_latch8` whole, and the three planted faults | `.ci/run`, whole, on every landing |
| `signoff/drubank.toml`, `--only lock,liberty,reference,rebuilt` | the full libraries written afresh in CI: OpenSTA and Yosys read them, the kit comparison, and `[[rebuilt]]` against `lib/` | `.ci/run`, after the sample |
| `signoff/drubank.toml`, whole, with `--release` | every cell and macro of the full libraries at every corner | `make release`, which writes `reports/signoff_release.txt` |

The sample views together carry every construct the writer produces today: the clock gates' `statetable`, `clock_gating_integrated_cell` and every arc kind, the bus groups, the eight `ff` groups and the `test_cell` of `drubank_flop8`, the `latch` and `latch_bank` of `drubank_latch8`, three-state pins, conditioned `rising_edge` arcs and state leakage. Only the release run times the `CLK` arcs of `drubank_flop8` to `Q[1]` through `Q[7]`, which are the same measurement as `Q[0]` with the other bit polarity. signoff notes some arcs as not simulated, for want of an input sequence that shows them under their `when`. `drubank check-noted` runs each of them after the sample run, at one grid point and one unseen point with our own benches, and fails beyond 5 percent or 2 ps (5 percent on leakage).

## What `make test` runs

1. `unit`: the pytest suite under `tests/`, one test file a worker on two workers (pytest-xdist). Some of its tests run ngspice with the kit models: the options test (one point of every bench against tolerances four times tighter), the functional test of all four banks and of a copy with two data pins crossed (`tests/test_function.py`), the comparison of the kept model cards with the full `.lib` section (`tests/test_models.py`), the delay cross-check, the small-signal capacitance cross-checks of a clock-gate pin and of a bank `Q` pin against the committed libraries, the energy cross-check against a kept waveform, one search of each of the four constrained edges of `sdlclkp_1` from two brackets, the setup and hold cross-check (two transients 2 ps either side of one committed setup and one hold value), the runt low pulse of `dlclkp_4` at 0.06 ns slew on the kit's cell file (156 ps must fail the still rule, 171 ps must pass), the committed low-pulse values of `dlclkp_4` against a search at 0.06 and 0.084 ns, and the own check's confirmation of one committed entry moved by 10 ps either way on the kit's cell file, an operating point of one `drubank_flop8` leakage state against its committed figure, and `drubank check-noted` on a report that notes `CLK` to `Q[6]` rise, against the committed table and a copy moved by 10 percent (six bank trials). OpenSTA times a two-bank scan chain (`sta/scan_chain.tcl`) on the committed `SCD` hold table with `SCE` held at 1 and with `TE_B` tied high. Icarus Verilog gives the expected values of the functional test.
2. `sample`: the CI sample, characterised afresh into `build/` with two workers. It is both clock gates at `tt_027C_1v80`, all arcs with every setup, hold and pulse-width table, every pin capacitance of both banks, the six leakage states of `drubank_flop8`, its `CLK` arcs to all nine outputs at one grid point (`--sample-macros`), which must agree with the committed tables there within 0.5 percent or 0.5 ps, the middle entry of its `CLK` pulse-width table and of its `D`, `SCD` and `GATE` setup and hold tables, confirmed in every sense or lane, which may move 1 ps at most, and one point of its energy tables (`CLK` clocked and gated, `Q[0]` on both paths and `D[0]` enabled), which must agree with the committed tables within 0.5 percent or 0.06 fJ. A constraint entry whose value is committed in `lib/tt_027C_1v80/*.json` is confirmed on the characterisation decks (it passes at that lattice point and fails one step on the unsafe side, in every search it merges) and searched only when it does not confirm; new points are searched from their default bracket. `drubank characterise` then writes both libraries with the current writer, `drubank_cells_tt_027C_1v80.lib` and `drubank_macros_tt_027C_1v80.lib`, taking committed values for any part the sample did not make: every point of the `drubank_flop8` tables but the one it measured.
3. `check`: `drubank check-constraints`, the own constraint check, on `build/lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib` and on the committed `lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib`, on decks that include the kit's own cell file. Every written entry of every setup, hold and pulse-width table of both clock gates must pass 2 ps on its safe side and fail 3 ps on its unsafe side (in every search an entry merges, at least one failing), and each table is searched again at the unseen points of `decks/header.sp` from the library's interpolated value plus and minus 8 ps, where an arc class may miss by 5 ps at most. A table that `signoff/pending` lists as left out must be absent and is not judged. The step writes `build/reports/constraints_unseen.txt` and `constraints_unseen_committed.txt`.
   The same step runs `drubank check-energy --entries all` on both cells libraries. It reads every `internal_power` group of both clock gates from the written Liberty in the library's own units, and runs each event again on decks that include the kit's own cell file, at the options test's scale 4 with the charge of the 1 F integrator. Every grid entry and two unseen points per table (`energy_unseen` of `decks/header.sp`) must lie within 5 percent or 3 fJ, the larger, and the worst figure per arc class is printed. It writes `build/reports/energy_unseen.txt` and `energy_unseen_committed.txt`. In a working-tree run on the committed library with two ngspice processes, 476 entries and 76 unseen points took 294 trials and 29 s.
   It then runs `drubank check-energy --macros` on the built and the committed macros library. It reruns one table of each bank energy class (`CLK` in both `when` states, `Q[0]` on both paths and `D[0]` enabled) at the two unseen points of `energy_unseen` on decks of the bank subcircuit with the kit's own cell file at scale 4, within 5 percent or 3 fJ, and names the other 58 groups of the bank as carried and not judged (row design:mutation:energy_entries). On the committed library it took 287 s with two workers beside other runs (10 tables at 20 unseen points, worst 0.15 fJ on the `CLK` fall at 1230 ps), and the second library reuses the trials of the first, since both carry the same indexes.
   It also runs `drubank check-bank-constraints` on the `drubank_flop8` `CLK` pulse-width group and the `D`, `SCD` and `GATE` setup and hold groups of the built and the committed macros library, on decks of the bank subcircuit with the kit's own cell file: the first written entry of each table is confirmed in every sense or lane (2 ps safe, 3 ps unsafe) and each table is searched again at its unseen points (37 and 1230 ps for the pulse width, 37 and 170 ps and 1230 and 1370 ps for setup and hold) within 5 ps. The low-pulse table is left out and listed in `signoff/pending`, and the `SCE` groups join once their full run is committed. On the committed library it took 136 s with two workers beside other runs for the pulse width and `D` (63 trials, worst 0.6 ps on `D` and 1.25 ps on the pulse width), and 100 s each for `GATE` (worst 1.28 ps) and `SCD` (worst 0.49 ps).
4. `signoff`: `signoff run signoff/sample.toml`, whole, on the sample library just written. Its `logic` check walks both banks from their assembled netlists and Verilog models, and it plants the faults listed there (`gclk_sense_inverted`, `gate_setup_swapped`, `doubled_length` and `energy_x1000`; the middle two are caught by the own constraint check and the last by the own energy check).
5. `noted`: `drubank check-noted` on the sample run's `report.json`. In the CI run of 6539ee7 signoff noted the high-pulse widths of both clock gates and the `drubank_flop8` leakage, and the release run also notes `CLK` to `Q[6]` rise. With the bank energy written it also notes the `TE_B` internal power of `drubank_flop8`, which is run again at a grid and an unseen slew in both its `when` states within 5 percent or 3 fJ. A pulse width is searched again at a grid slew and at the unseen 37 ps. The leakage state and a grid point of a bank arc rerun the characterisation deck of that point, which the sample has just run, so they compare the writer's copy of the same figure, and only the unseen point of a bank arc (200 ps, 30 fF) is a new run.
6. `readers`: `signoff run signoff/drubank.toml --only lock,liberty,reference,rebuilt` on the full libraries just built.
7. `pending`: a print of `signoff/pending`.

The other own checks of the Verification section are not built yet and stand in `signoff/pending`.

## Step timings on 2 cores

The first column comes from `.ci/run` on a fresh clone of commit cf4a7a7 with an empty HOME, pinned to two cores with `taskset -c 0,1` on this project's 8-core machine, with the other cores idle. That commit carries the `drubank_flop8` `D`, `SCD` and `GATE` setup and hold groups and the bank's whole internal power, and the unit tests run one file a worker on both cores. Its sample confirmed 13 bank constraint entries in every lane, its `check` searched 26 unseen points of the bank constraint tables on each library (worst 1.28 ps, `GATE` setup), and its signoff `arcs` check judged 136 items.

The second column comes from `.ci/run` on a fresh clone of commit 2ca86f8 with an empty HOME, pinned the same way while a bank energy run used the other six cores, with the unit tests on one worker. The difference between the columns is mostly that load and the second unit worker.

| step | cf4a7a7, two cores | 2ca86f8, two cores | budget |
| --- | --- | --- | --- |
| install (venv and pip), the rest of the whole run | 15 s | 16 s | 12 min with the unit tests |
| `unit` | 274 s (1503 passed, 2 expected failures) | 649 s (1499 passed, 3 expected failures) | |
| `sample` | 537 s | 791 s | 15 min |
| `check` | 449 s (constraint checks of cells and bank, energy checks of cells and bank) | 405 s | 11 min |
| `signoff`, the sample configuration whole with its faults | 581 s (`logic` 92 s, `arcs` 336 s with 136 items, four faults 244 s) | 948 s (`logic` 178 s, `arcs` 528 s with 128 items, four faults 419 s) | 17 min |
| `noted` | 14 s | 22 s | |
| `readers` | 3 s | 6 s | |
| whole `.ci/run` | 1873 s | 2837 s | 57 min |

The largest unit tests are the three bank energy transients of `tests/test_bank_energy.py` (158 s on one core with the scan figure's next fall), the functional test of `drubank_flop8` (91 s) and the six bank trials of the `check-noted` test (45 s). In the run of 2ca86f8 the sample's cells run identifier was 617f65cbd4b3, the same as the committed library's, so every committed constraint entry confirmed on the characterisation decks. Its macros run was 74a40c4c3188, not the committed one, because the sample's own points of the `drubank_flop8` tables and its fresh capacitances and leakage states take the place of the committed ones. `[[rebuilt]]` passed on both libraries.

The CI run of 7980bcb, before the split, ran `signoff/drubank.toml` whole in 775 s (`arcs` 473 s with 141 items) and took 1851 s in all. On the machine of an earlier session, whose ngspice ran the sample 1.85 times slower, the CI run of d6dc530 (without the `drubank_flop8` arcs) took 3495 s while other runs loaded its remaining cores, so the margin to 60 minutes depends on the machine.

## Release run

`make release` runs `signoff run signoff/drubank.toml --release` whole, then `drubank check-noted` on its report against both full libraries, and writes `reports/signoff_release.txt` (generated by `python -m drubank.release`, naming the run identifiers of the libraries). The committed report is from `make release` on all 8 cores of this machine, in a clone of commit 0a9f5aa with the libraries written from committed values (runs 617f65cbd4b3 and 28a67198fc11). It ends `SIGNOFF OPEN`, with only the corners that have no library open.

| run | cores | whole | `logic` | `arcs` | `faults` |
| --- | --- | --- | --- | --- | --- |
| `make release`, clone of 0a9f5aa, signoff and check-noted | 8 | 475 s | 113 s | 155 s | 269 s |
| `signoff run signoff/drubank.toml --release`, on the libraries of the CI run of 7980bcb (runs 617f65cbd4b3 and 8e00a123e9f4) | 2 (`taskset -c 0,1`) | 766 s | 116 s | 473 s | 292 s |

signoff runs its checks side by side, so the whole is less than their sum. `arcs` went 3.1 times faster on 8 cores, while `logic` and `faults` did not move.

## signoff cost per item, and six corners

Each figure is from a run on 2 cores of this machine, pinned with `taskset` in every run but the last row's, which ran with 2 jobs beside other work.

| item | time on 2 cores | from |
| --- | --- | --- |
| `logic`, both banks, one corner | 114 to 128 s | CI runs of 7980bcb and 6539ee7, release run on 2 cores |
| `arcs`, one `drubank_flop8` `CLK` arc under its `when` (rise and fall, delay and slew, a grid point and a point between) | 36 s | 323 s for the nine arcs (82 items) on a library of that bank alone |
| `arcs` of the sample library at one corner: both clock gates' full tables, the `drubank_flop8` view's two arcs and both banks' capacitances (89 items) | 267 s | CI run of 6539ee7 |
| `arcs`, both clock gates' full tables with the latch bank's capacitances, one corner | about 195 s | the 267 s above less two bank arcs |
| a planted fault | about 100 s | 307 s for the three in the CI run of 6539ee7 |
| `lock`, `liberty`, `reference` and `rebuilt`, one corner | 4 to 7 s | CI runs of 7980bcb and 6539ee7 |
| `drubank check-noted`, the three items the sample run notes | 3 s | CI run of 6539ee7 |
| `drubank check-noted`, the four items the release run notes (`CLK` to `Q[6]` among them) | 48 s | one run with 2 jobs |

The sample configuration costs, per corner, `logic` 128 s, `arcs` 267 s and `liberty` 4 s, 399 s in all, and the three faults 307 s once. At six corners, with bank points characterised at `tt_027C_1v80` only and the other corners' sample libraries written from committed values, this projects to:

| part | 2 cores | 8 cores |
| --- | --- | --- |
| install and `unit` | 300 s | 300 s |
| `sample` at `tt_027C_1v80` (its points at the other corners not costed yet) | 703 s | about 200 s |
| `check` at `tt_027C_1v80` | 118 s | about 40 s |
| `signoff` of the sample, 6 × 399 s and the faults | 2701 s | 6 × (128 + 86 + 4) + 307 = 1615 s |
| `noted`, 6 × 3 s | 18 s | 18 s |
| `readers`, 6 × 4 s | 24 s | 24 s |
| whole | 3864 s (64 min) | about 2197 s (37 min) |

On 2 cores six corners do not fit 60 minutes, mostly because `logic` (768 s) and the clock gates' full tables (about 1170 s) repeat at every corner. The 8-core figures scale the ngspice steps and `arcs` by the measured 3.1 and keep `logic` and the faults as measured. The corners issue decides the sample from this table.

## Layout

| path | contents |
| --- | --- |
| `drubank/` | the package: `assemble`, `models` (kept model cards), `decks`, `runner`, `corners` (corners and their kit header), `plans` (rounds of trial requests), `characterise` (the characteriser and the whole clock gate), `delay` (arcs, arc energy and load range), `capacitance`, `energy` (input pin energy), `leakage`, `search` (lattice bisection), `constraint` (setup and hold), `pulse_width`, `banks` (bank capacitance), `macros` (macro descriptions), `library` (table values and the written libraries), `runs` (run record), `tables`, `liberty/`, `functional` (expected values from the Verilog models), `sequences`, `bank_delay`, `bank_leakage`, `bank_constraint` and `bank_pulse_width` (the bank benches; the last two are measured with `characterise --macro-groups`, and the groups not written yet stand in `signoff/pending`), `bank_energy` and `bank_energy_trials` (the bank's energy split, measured with `characterise --macro-groups drubank_flop8/internal_power`), `verify/` (function test, own constraint checks of the clock gates and of the flop bank, the own energy check of the clock gates and of the flop bank, and the check of arcs signoff notes), `release` (the release report), `cli` |
| `decks/` | `header.sp`, the charge integrator macros `charge.sp`, the bank templates `banks/`, the benches `bench/delay.sp`, `bench/pin_energy.sp`, `bench/capacitance.sp`, `bench/leakage.sp`, `bench/constraint.sp`, `bench/pulse_width.sp`, `bench/function.sp`, `bench/bank_delay.sp`, `bench/bank_leakage.sp`, `bench/bank_constraint.sp`, `bench/bank_pulse_width.sp`, `bench/bank_energy.sp`, and `sequences.txt` |
| `verilog/` | functional models of the banks and their twins |
| `lib/` | committed Liberty, one folder per corner, each library beside the values its writer read (JSON) |
| `signoff/` | `sample.toml` (CI), `drubank.toml` (release), the locked limits and `pending` |
| `sta/` | OpenSTA scripts: `scan_chain.tcl` |
| `tests/` | pytest tests, `cases/` (inputs we wrote), `fixtures/` (files from elsewhere), `faults/` |
| `reports/` | `runs.csv`, a row per characterisation run that made a committed library, `signoff_release.txt` (the last release run), the options, capacitance, doubled-length and `SCE` word studies with their generators, and the own constraint check's report on the committed library |
| `doc/` | engineering notes and `design_review.rst` |
