# Drubank

Drubank characterises clock-gated 8-bit register banks built from sky130_fd_sc_hd cells and writes Liberty that OpenSTA and Yosys read. Every number in the written models comes from our own batch ngspice runs on the kit's transistor netlists with the kit's combined device models. Deck templates under `decks/` are rendered per evaluation point, each ngspice process carries many trials through `alter` and `tran`, and the measures are post-processed in a separate step, after the method of TCLSPICE integration into ngspice, with Distributed parametric simulation with ngspice (section Parametric analysis and netlist assembly).

This first stage covers the two clock-gate cells, `sky130_fd_sc_hd__sdlclkp_1` and `sky130_fd_sc_hd__dlclkp_4`, at `tt_027C_1v80`. Everything else of the design is listed in `signoff/pending`.

## Set-up on a fresh machine

The machine must provide ngspice, OpenSTA (`sta`), Yosys, `signoff` and the sky130A kit under `$PDK_ROOT`, as this project's machine image does. Python 3.11 is used in a venv of the project.

Run the main job, which characterises the default sample (both clock gates at `tt_027C_1v80`) into `build/lib`:

    make venv && make characterise

Pass the tests (this is what `.ci/run` calls after installing the venv):

    make test

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine, judges the written Liberty against fresh ngspice runs of the same netlists, and is never edited or wrapped here. Its configuration is `signoff/drubank.toml`, which includes the locked limits `signoff/drubank.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and no release is cut while that list holds a row.

## What `make test` runs

1. `unit`: the pytest suite under `tests/`. Some of its tests run ngspice with the kit models: the options test (one point of every bench against tolerances four times tighter), the delay cross-check and the small-signal capacitance cross-check against the committed library, and the energy cross-check against a kept waveform.
2. `sample`: the CI sample, characterised afresh into `build/` with two workers. It is both clock gates at `tt_027C_1v80`, all arcs.
3. `signoff`: `signoff run signoff/drubank.toml`, whole, on the library just built. It also plants the faults listed there and compares the rebuilt library with `lib/` through `[[rebuilt]]`.
4. `pending`: a print of `signoff/pending`.

No own check of the Verification section is built yet, so there is no step for them. They stand in `signoff/pending`.

## Step timings on 2 cores

The figures come from one run of `.ci/run` on a fresh clone of commit 431424d with an empty HOME, pinned to two cores with `taskset -c 0,1` on this project's 8-core machine. The unit tests grew from 26 s because the options test now runs one point of every bench at two tolerance settings and the capacitance cross-check sweeps 361 operating points.

| step | time on 2 cores | budget |
| --- | --- | --- |
| install (venv and pip), the rest of the whole run | 15 s | 5 min with the unit tests |
| `unit` (308 tests) | 50 s | |
| `sample` | 167 s | 15 min |
| `signoff`, one fault included | 6 s | 25 min |
| whole `.ci/run` | 238 s | 55 min |

The sample's run identifier was 65b2dc0dadb1, the same as the committed library's, so the rebuild reproduced the committed models exactly.

## Layout

| path | contents |
| --- | --- |
| `drubank/` | the package: `assemble`, `decks`, `runner`, `characterise`, `tables`, `liberty/`, `cli` |
| `decks/` | `header.sp`, the charge integrator macros `charge.sp`, and the benches `bench/delay.sp`, `bench/pin_energy.sp`, `bench/capacitance.sp`, `bench/leakage.sp` |
| `lib/` | committed Liberty, one folder per corner |
| `signoff/` | `drubank.toml`, the locked limits and `pending` |
| `tests/` | pytest tests, `cases/` (inputs we wrote), `fixtures/` (files from elsewhere), `faults/` |
| `reports/` | `runs.csv`, a row per characterisation run that made a committed library, and the options and capacitance studies with their generators |
| `doc/` | engineering notes and `design_review.rst` |
