Characterisation of the clock gates
===================================

We characterise ``sky130_fd_sc_hd__sdlclkp_1`` and
``sky130_fd_sc_hd__dlclkp_4`` at ``tt_027C_1v80`` from the kit's transistor
netlists, copied by ``drubank.assemble`` into ``build/netlist/cells/``, with
the kit's combined device models. The same copies are the netlists that
signoff simulates (``netlist`` key of ``signoff/drubank.toml``).

Benches
-------

Every deck is ``decks/header.sp`` followed by one bench, rendered by
``drubank.decks``. Each trial is an ``alter`` and ``tran`` pair, and each
ngspice process runs with one thread.

Trials that share one netlist form a batch, and every cell and macro of a
corner advances through its rounds together, so one round is one set of
processes. The runner caches each trial on its own, keyed by the SHA-256 of
the bench rendered with that trial alone (title line left out) and of every
file it includes, and builds each process deck from the cache misses only. A
round is split over as many processes as there are workers, but never into
processes of fewer than 40 trials nor of more than 100, and every batch with a
miss gets at least one process. The upper count is there because ngspice keeps
the vectors of every trial until the process exits: a bank constraint trial
adds about 9 MB, and a round of 2844 such trials split over 10 processes ran
one of them out of memory. The bank energy bench frees each trial's plot after
its measures, since one of its trials holds about 200 MB.

Each measurement method is its own module that renders its trials and works
out its figures (``delay``, ``capacitance``, ``energy``, ``leakage``,
``constraint``, ``pulse_width``), on the round machinery of ``plans``, and
``characterise`` only composes them for a cell. After the methods were moved
into these modules, the CI sample was built again from the cache kept from
the run before the move. It started no ngspice process and wrote the same
tables and the same run identifiers, ``0e3d6a5432b5`` and ``d96ccc71b4dc``,
so the rendered decks and their cache keys did not change.

The header includes the kit's models card by card (``drubank.models``): the
``.param`` cards and the continuous model files of the kit's ``.lib
<process>`` section, then the four special-fet files of
``corners/<process>.spice``, all read in place under ``$PDK_ROOT``. The
legacy discrete models are left out, because no cell of the banks uses them
and they took 3.3 to 4.4 s of every process to load. The findings of the
review of this change are rows M1 to M8 of doc/design_review.rst. Every
process reports its model-load and total time, and each row of
``reports/runs.csv`` gives the process count and the load share.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - bench
     - what one trial measures
   * - ``bench/delay.sp``
     - A straight ramp on ``CLK`` up and down again, 10 ns apart, with the
       side inputs held. Delays at the 50 percent points, output slews
       between 20 and 80 percent, and the charge drawn from ``VPWR`` over the
       rising and the falling window.
   * - ``bench/pin_energy.sp``
     - The latch is loaded first (``CLK`` low with ``GATE`` at the stored
       bit, then ``CLK`` and the side inputs to their state), then one input
       ramps up and down again, 10 ns apart. The charge drawn from ``VPWR``
       over each window, and the extremes of ``GCLK``, which must stay within
       10 percent of VDD of its level.
   * - ``bench/capacitance.sp``
     - A ramp of 100 ps table slew up and down on one input, with the output
       held low. Rise and fall capacitance are the charge into the pin over
       the swing, each in a window that ends 3 ns after its ramp.
   * - ``bench/leakage.sp``
     - One static state, set up by a short sequence that loads the latch,
       then held for 1 ms with ``gmin`` at 1e-15 S. The supply current at the
       end must agree with the current at half time within 1 percent.

The ramp of a table slew ``s`` lasts ``s / 0.6``, from the kit header's 20
and 80 percent slew thresholds and its slew derate of 1.

Every charge is read from a 1 F capacitor that a current-controlled source
charges with the measured current (``VPWR`` in the delay and pin energy
benches, the pin's own source in the capacitance bench). The simulator
integrates it with the circuit, and the bench reads it at both ends of each
window. The integrator and its measures are macros in ``decks/charge.sp``,
shared by the three benches. Each run goes on 0.1 ns past its last window, because a ``FIND`` at
the very last time point can fall outside the run.

Definitions
-----------

- ``CLK`` to ``GCLK`` is written as ``combinational`` with
  ``positive_unate`` sense. Each point is simulated in every side state that
  enables the gate (``GATE`` high, ``SCE`` high, or both, for
  ``sdlclkp_1``), and the table takes the largest delay and the largest slew.
- Internal energy of an edge is the ``VPWR`` charge times VDD over its
  window, less the leakage power of the state after the edge times the
  window, less C times VDD squared on the window where ``GCLK`` rises. The
  arc's energy is taken in the first enabling state (``GATE`` high).
- ``CLK`` pin power applies when the gate is closed (``!GATE&!SCE``), so
  OpenSTA does not add it to the ``GCLK`` arc. ``GATE`` and ``SCE`` pin power
  is measured in each state of the other input, with ``CLK`` low and with
  ``CLK`` high for either stored bit, whose ``when`` names ``GCLK``.
- The default ``gmin`` of 1e-12 S adds more current than the cell leaks, so
  the leakage bench lowers it to 1e-15 S. At the default, ``sdlclkp_1``
  reads 40.9 pW in state ``!CLK&!GATE&!GCLK&!SCE`` instead of 8.45 pW.
- The load index runs geometrically from 0.5 fF to the load at which the
  larger output slew at 1.5 ns input slew reaches the kit's
  ``default_max_transition`` of 1.5 ns. That load is written as
  ``max_capacitance``. It is found by one sweep of 15 loads from 10 fF to
  1.28 pF with 50 ns windows and a linear interpolation, and the slew at the
  interpolated load must lie within 1 percent of the limit in the next round,
  whose trial is also the grid's last column. At most four loads are checked.

Tables and refinement
---------------------

Delay and energy tables start on 7 slews by 7 loads. Each round simulates the
grid and the midpoint of every interval along each axis, on every grid line of
the other axis. A midpoint joins the index when bilinear interpolation misses
it by more than 2.5 percent and 1 ps (delays and slews), or 2.5 percent and
1.5 fJ (energy). No axis grows past 12 points.

A midpoint alone cannot see a bend that lies between it and either end of its
interval. A table that rises 30 ps between the quarter points of one interval
and is flat outside misses by 7.5 ps at both quarter points and by nothing at
the midpoint. So every one-axis table (pulse width, input-pin energy) is also
probed at both quarter points of every interval. A two-axis table is probed at
the quarter points of an interval, on the grid line where it shows, when the
slope changes at either end of the interval by more than four times the bound
over the interval's width, since a kink of that size inside the interval
could miss by more than the bound. An interval is judged on the largest miss
among its probes, and a missed interval adds its midpoint to the index
(``drubank.tables``, ``probe_points_1d`` and ``bend_probe_points``).

A table that still misses at 12 points is left out of the written library
with its arc or power group. The Liberty step prints its worst error and stops
with an error unless ``signoff/pending`` lists it under
``design:missed:CELL/CORNER/PIN/RELATED`` (``.../PIN/power/WHEN`` for an input
pin's power).

Setup, hold and pulse width
---------------------------

``GATE`` and ``SCE`` of ``sdlclkp_1`` and ``GATE`` of ``dlclkp_4`` get
``setup_rising`` and ``hold_rising`` against the rising ``CLK``, and ``CLK``
of both cells gets a ``min_pulse_width`` group. Every value is found by
bisection on a 1 ps lattice (``drubank.search``), and the result is the
passing lattice point next to the boundary.

One trial of ``decks/bench/constraint.sp`` is one ``CLK`` rise and one edge of
the constrained pin, placed by its 50 percent point at the trial's offset
(before the ``CLK`` 50 percent point for setup, after it for hold). The other
input of ``sdlclkp_1`` is held low. ``GCLK`` drives 2 fF
(``constraint_load`` in ``decks/header.sp``). Each trial prints the highest
``GCLK`` from the ``CLK`` rise to the decision time, ``GCLK`` at the decision
time 2 ns after ``CLK`` reaches the rail, and the ``CLK`` to ``GCLK`` delay,
which may fail.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - constrained edge
     - setup passes when
     - hold passes when
   * - rising
     - ``GCLK`` is above 90 percent of VDD at the decision time and its delay
       is within 110 percent of the reference delay
     - ``GCLK`` stays below 10 percent of VDD
   * - falling
     - ``GCLK`` stays below 10 percent of VDD
     - as the setup of a rising edge

The reference trial has the constrained edge both full ramps plus 1 ns away,
and it must show the rule's own outcome (a full pulse with a delay, or an
output that stays below 10 percent of VDD) or the run fails. Larger offsets
are the safe side of every rule, so the search keeps one passing and one
failing end. The default bracket spans both full ramps plus 1 ns either side
of the ``CLK`` edge. A bracket whose ends do not show one pass and one fail
doubles its width, at most six times, and a search that still has no bracket
fails its run. Every open search of a corner advances in the same round, so
one round is one set of processes.

Where the committed values hold the same point, that lattice point is
confirmed first on the same decks. It must pass, and the point one step on
the unsafe side must fail, in every search the entry merges (at least one
failing, for a pulse width that is the longest of three). That is exactly
where a search from any holding bracket ends, so a confirmed entry is the
lattice result, at two trials a search. A pulse rule also runs its far
reference trial, whose delay bounds the pushout. A still rule judges nothing
against its reference, and the pair itself shows one still and one pulsing
output, so a still pair runs without it. An entry that does not confirm is
searched, reference trial included, from its committed value plus and minus
8 ps
(``tests/test_constraint.py``, the tests under CONFIRMATION OF A COMMITTED
ENTRY).

The tables start on the header's five ``constraint_slews`` (related ``CLK``
slew by constrained slew). The midpoint of every interval is searched too,
and a midpoint joins its index when bilinear interpolation misses it by more
than 2.5 ps, up to 12 points on an axis. Rising and falling edges of one group
share one index. Each group is kept as its own entry of the values file beside
the library, with every searched point and its failing neighbour, so one
group can be rebuilt while the rest of the cell comes from committed values
(``drubank characterise --only CELL/PIN/TIMING_TYPE``).

The minimum pulse width is searched on ``decks/bench/pulse_width.sp``. The
width runs between the 50 percent points of ``CLK``, and a pulse shorter than
its ramp is a triangle. The bracket runs from 1 ps to both full ramps plus
1 ns. Each table entry is the longest of the searches below, and every
search first runs its reference trial alone, the widest pulse of the default
bracket, since the other trials are judged against its delay. The rules
below are the only statement of them, and ``drubank.pulse_width.passes``
follows them.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - pulse
     - ``GATE``
     - reference delay
     - passes when
   * - high
     - high throughout
     - ``CLK`` rise to ``GCLK`` rise, 50 percent points
     - ``GCLK`` rises above 90 percent of VDD within 110 percent of the
       reference delay, falls back below 10 percent before the next ``CLK``
       rise, and a full ``CLK`` pulse after it still gives ``GCLK`` above
       90 percent
   * - low
     - high throughout
     - ``CLK`` rise that ends the pulse to ``GCLK`` rise
     - ``GCLK`` falls below 10 percent of VDD, rises again within 110 percent
       of the reference delay, and is above 90 percent 2 ns after ``CLK``
       returns
   * - low, taking a high
     - rises while ``CLK`` is high, with the latch holding a low
     - ``CLK`` rise that ends the pulse to ``GCLK`` rise
     - ``GCLK`` rises within 110 percent of the reference delay and is above
       90 percent of VDD 2 ns after ``CLK`` returns
   * - low, taking a low
     - falls while ``CLK`` is high, with the latch holding a high
     - ``CLK`` fall (50 percent) to ``GCLK`` falling through 5 percent of VDD
     - the highest ``GCLK`` from the ``CLK`` fall plus the reference delay to
       the decision time, 2 ns after ``CLK`` returns, is below 10 percent of
       VDD

The still window of the last row is anchored on stimulus times, the ``CLK``
fall of the trial plus the reference delay, so its ``MAX`` exists in every
trial, also when a short pulse never brings ``GCLK`` down. The reference
delay runs to half the still level, because a trial that follows the
reference until ``CLK`` returns would otherwise open its window with
``GCLK`` exactly at 10 percent. A level read at one time point lets a runt
through. On ``dlclkp_4`` at 0.06 ns slew a 156 ps low pulse ends low but
first sends a full-height runt down the gated clock, and the first width
whose ``GCLK`` stays below 10 percent through the window is 171 ps
(``tests/test_constraint.py::test_dlclkp_4_runt_low_pulse_fails_the_still_rule``,
on the kit's cell file).

The two searches that load a new level were added after signoff's ``arcs``
check found ``sdlclkp_1`` failing a low pulse of 75.6 ps at 10 ps slew from
``CLK=1 GATE=1 SCE=0 GCLK=0``, where the first table (72 ps, ``GATE`` high
throughout) had been written. The group is written in the kit's form, a
``timing`` group on ``CLK`` with ``timing_type : min_pulse_width``,
``related_output_pin : "GCLK"``, a ``rise_constraint`` for the high pulse and a
``fall_constraint`` for the low pulse, indexed by the ``CLK`` slew (template
variable ``related_pin_transition``). The two tables bend at different slews,
so each is refined on its own index and written with it. On one shared index
``dlclkp_4`` reached 12 points and still missed by 4 ps.

We write no ``timing_sense`` in a constraint group. The kit's
``setup_rising``, ``hold_rising`` and ``min_pulse_width`` groups carry none,
and the descriptions of ``timing_sense`` we could reach (Liberty Reference
Manual, timing group attributes) define it for the sense of a delay arc. Its
text for constraint groups was not found, so the kit's form stands.

Constraint results
~~~~~~~~~~~~~~~~~~

Run ``617f65cbd4b3`` searched every setup, hold and pulse-width table of both
clock gates from default brackets, with the quarter-point probes and the
pulse-width rules above (52919 new trials in 565 processes on 7 workers,
3428 CPU seconds, model load 1.9 percent). Its pulse-width trials came from
the cache of an earlier run of the same decks (4616 trials in 141 processes,
1037 s of ngspice time), which stopped at the Liberty step because the two
misses below were not yet listed. The setup and hold tables kept the indexes
and values of run ``ac0ecea98123``, since no quarter probe missed (46 to 84
quarter probes a group), and the delay and energy tables of both cells came
out unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 14 24 32

   * - group
     - points
     - range (ps), rise and fall
     - worst probe miss
   * - ``sdlclkp_1`` ``GATE`` ``setup_rising``
     - 9 by 10
     - 57 to 298, 79 to 548
     - 2.5 ps (rise)
   * - ``sdlclkp_1`` ``GATE`` ``hold_rising``
     - 8 by 9
     - -170 to -24, -505 to -67
     - 2.5 ps (fall)
   * - ``sdlclkp_1`` ``SCE`` ``setup_rising``
     - 9 by 9
     - 62 to 326, 91 to 523
     - 2.5 ps
   * - ``sdlclkp_1`` ``SCE`` ``hold_rising``
     - 8 by 9
     - -200 to -29, -487 to -78
     - 2.5 ps (fall)
   * - ``dlclkp_4`` ``GATE`` ``setup_rising``
     - 10 by 8
     - 55 to 272, 29 to 469
     - 2.0 ps
   * - ``dlclkp_4`` ``GATE`` ``hold_rising``
     - 8 by 8
     - -165 to -27, -422 to -24
     - 2.0 ps
   * - ``sdlclkp_1`` ``CLK`` ``min_pulse_width``
     - 10 (high), 12 (low)
     - 72 to 187, 127 to 805
     - 2.5 ps (high), 5.5 ps (low, left out)
   * - ``dlclkp_4`` ``CLK`` ``min_pulse_width``
     - 10 (high), 12 (low)
     - 89 to 307, 151 to 990
     - 2.5 ps (high), 6.0 ps (low, left out)

The pushout bound lengthened the high pulse above 100 ps slew (``sdlclkp_1``
at 1.1 ns from 151 to 186 ps), and the still rule and the pushout lengthened
the low pulse at every slew but the smallest (``dlclkp_4`` at 1.5 ns from 874
to 990 ps). The low-pulse tables of both cells still miss their 2.5 ps
refinement bound at 12 points: the bend between 60 and 107.5 ps (5.5 ps at
83.75 ps on ``sdlclkp_1``, 5.0 ps on ``dlclkp_4``) and the curvature above
700 ps (6.0 ps at 800 ps on ``dlclkp_4``). Each is left out of the library
alone, since it has its own index, and stands in ``signoff/pending`` under
``design:missed:CELL/tt_027C_1v80/CLK/min_pulse_width/fall_constraint``. The
high-pulse tables are written. At 84 ps the ``dlclkp_4`` low-pulse values
interpolate 193.2 ps where a search on the kit's cell file gives 188 ps, and
``tests/test_constraint.py::test_dlclkp_4_low_pulse_between_midpoints`` keeps
that case as a listed expected failure (row
``design:probe:dlclkp_4/CLK/min_pulse_width``). At 60 ps the values hold
exactly (171 ps).

The still boundary needs the tighter tolerances. At the header's options the
``dlclkp_4`` low pulse that takes a low ``GATE`` came out at 684, 717, 745,
765, 793, 807 and 828 ps for ``CLK`` slews of 700 to 1000 ps in 50 ps steps.
At tolerances four times tighter it was 689, 718, 746, 769, 791, 811 and
829 ps, a smooth curve. A quarter ``tmax`` alone did not move it, and a
quarter ``trtol`` alone came within 1 ps except at 1000 ps, so the pulse-width
bench runs at the options study's scale 4 (``decks/header.sp``).

At 10 ps on both axes the rising ``GATE`` setup of ``sdlclkp_1`` is 86 ps
and the falling one 121 ps, where the kit gives 97 ps and 174 ps. signoff's
``reference`` check notes our constraints 21 percent from the kit's at the
median and does not judge them, because the definitions differ. Our setup of
a rising edge is set by the 10 percent pushout. The second simulation of
``tests/test_crosscheck.py`` shows it at ``sdlclkp_1`` 250 ps by 475 ps, where
2 ps past the value the delay is 137.5 ps against a reference of 125.8 ps (the
bound is 138.4 ps) and 2 ps short it is 139.0 ps.

Own constraint check
~~~~~~~~~~~~~~~~~~~~

``drubank check-constraints`` (``make check``) runs on decks that include the
kit's own cell file. It confirms every written entry, which must pass 2 ps on
its safe side and fail 3 ps on its unsafe side. A merged entry (a low pulse,
the longest of three searches) must pass in every search and fail in at least
one. The margins keep numerical noise between the two decks of one circuit
from failing a clean library, while an entry off by more than 3 ps fails.
Each table is also searched again at the unseen points of the header from
the library's interpolated value plus and minus 8 ps, where an arc class may
miss by 5 ps. A table that ``signoff/pending`` lists as left out must be
absent from the library, and is not judged. On run ``617f65cbd4b3`` all 938
written entries confirmed, and the worst unseen-point errors were those
below (reports/constraints_unseen.txt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - arc class
     - worst error
     - at
   * - ``setup_rising`` ``rise_constraint``
     - 1.00 ps
     - ``sdlclkp_1`` ``SCE``, 1230 ps by 1370 ps
   * - ``setup_rising`` ``fall_constraint``
     - 1.35 ps
     - ``sdlclkp_1`` ``SCE``, 37 ps by 170 ps
   * - ``hold_rising`` ``rise_constraint``
     - 1.66 ps
     - ``dlclkp_4`` ``GATE``, 37 ps by 170 ps
   * - ``hold_rising`` ``fall_constraint``
     - 1.52 ps
     - ``sdlclkp_1`` ``SCE``, 37 ps by 170 ps
   * - ``min_pulse_width`` ``rise_constraint``
     - 1.94 ps
     - ``sdlclkp_1``, 37 ps

The same check on the library of run ``0e3d6a5432b5``, written under the old
pulse-width rules, confirmed every setup and hold entry and failed 33
pulse-width entries, for example the ``dlclkp_4`` low pulse of 441 ps at
475 ps slew, which fails the still rule 2 ps long.

The ``doubled_length`` fault doubles the length of ``X8``, the p device of
the ``sdlclkp_1`` latch's forward inverter, in the assembled copy.
``reports/doubled_length_study.txt`` ran each latch device doubled and
found ``X8`` moving the rising ``GATE`` setup by up to 72 ps, with ``X18``
next at 33 ps. ``X14`` and ``X16`` are ``special_nfet_01v8`` devices, whose
kit model file has bins for lengths of 0.15 to 0.18 um only, so their doubled
length does not simulate.

Own energy check
~~~~~~~~~~~~~~~~

``drubank check-energy`` (``make check``) reads every ``internal_power``
group of both clock gates from the written Liberty, in the library's own
units, so the writer's unit conversion is judged with the tables. Each event
is run again on decks that include the kit's own cell file, at the options
test's scale 4, with the charge read from the 1 F integrator and the leakage
term from the same decks. The verification decks therefore share neither the
netlist path nor the integration error of the characterisation, which runs at
scale 1. They do share its stimulus and its charge windows, so a wrong window
definition would not show here. One verification deck is a point of the
options test (``test_energy_verification_bench``).

Each table is run at two unseen points (``energy_unseen`` of the header, a
slew and a share of one load interval, the second in the last interval of
both axes) and, with ``--entries all``, at every grid entry. Every point must
lie within 5 percent or 3 fJ, the larger. The ``CLK`` to ``GCLK`` energy is
run with ``GATE`` high and ``SCE`` low only, the state its table was
measured in. On the committed library of run ``617f65cbd4b3`` (38 tables,
476 entries, 76 unseen points, one ngspice process, 84 s) the worst figures
were these (reports/energy_unseen_committed.txt in the build folder).

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - arc class
     - worst error
     - at
   * - pin energy ``rise_power``
     - 0.043 fJ of 8.88 fJ
     - ``dlclkp_4`` ``GATE`` when ``!CLK``, 1230 ps
   * - pin energy ``fall_power``
     - 0.053 fJ of 14.81 fJ
     - ``dlclkp_4`` ``GATE`` when ``!CLK``, 1230 ps
   * - ``CLK`` to ``GCLK`` ``rise_power``
     - 0.146 fJ of 27.03 fJ
     - ``dlclkp_4``, 1230 ps by 377.3 fF
   * - ``CLK`` to ``GCLK`` ``fall_power``
     - 0.105 fJ of 36.12 fJ
     - ``dlclkp_4``, 1230 ps by 377.3 fF

The grid entries all lay within 0.06 fJ. The 3 fJ floor is large against
the smallest pin energies, so an entry below 10 fJ can be scaled by 1.3 and
still pass (signoff/pending row design:mutation:energy_entries). The
``energy_x1000`` fault scales the writer's energy conversion by 1000 and
fails all 16 unseen points of the pins its ``[[fault]]`` entry names.

Simulator options
-----------------

The header integrates with Gear at ``reltol=1.25e-4`` and ``trtol=0.01875``,
with a 10 ps print step and a 100 ps ``tmax``. The options test
(``tests/test_options.py``) holds one point of every bench (delay,
capacitance, pin energy and leakage) within 0.5 ps or 0.5 percent of the same
point at tolerances four times tighter. The architecture's starting options
(``reltol=1e-3``, ``trtol=0.15``) were tried first and failed it. Against a
run 32 times tighter they put a rising ``GCLK`` slew 12.7 ps (6 percent) off
at 1.5 ns and 142 fF, and the rising-edge energy 18 percent off, because that
energy is a small remainder after the load's C times VDD squared.

The benches first read each charge with ``.measure INTEG`` over the stored
time points, which lie up to 100 ps apart. That reading put the rising
capacitance of every clock-gate pin 7 to 8 percent high (``sdlclkp_1``
``CLK`` read 2.717 fF against 2.514 fF at scale 4) while the falling figure
agreed, and it failed the capacitance point of the options test. The same
reading put the delay bench's rising energy 0.94 percent and the pin energy
0.16 percent off a run 32 times tighter. With the 1 F integrator these are
0.00, 0.08 and 0.09 percent.

``reports/options_study.txt``, made by ``reports/options_study.py``, gives the
largest error of every figure of every bench at each setting against a run
32 times tighter, once on the benches that read ``INTEG`` and once on the
benches with the integrator. At the chosen options the worst figures are now
1.3 ps (0.39 percent) on the rising ``GCLK`` slew at 1.5 ns and 142 fF, and
0.26 percent (0.05 fJ) on the delay bench's falling energy.

Capacitance
-----------

The cross-check integrates the small-signal input capacitance at 1 kHz over
the pin level from 0 to VDD in 5 mV steps, with the other inputs low and the
kit's own cell netlist. With ``CLK`` high the latch of a closed gate can hold
either level, so the operating point is steered to the stored zero and
``GCLK`` is checked to stay low. ``reports/capacitance_study.txt``, made by
``reports/capacitance_study.py``, compares every clock-gate pin of the
committed library with the bench at scale 4 and with this cross-check.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - cell
     - pin
     - rise (fF)
     - fall (fF)
     - small signal (fF)
     - rise against it
     - fall against it
   * - ``sdlclkp_1``
     - ``CLK``
     - 2.5138
     - 2.4964
     - 2.5131
     - +0.03 %
     - -0.66 %
   * - ``sdlclkp_1``
     - ``GATE``
     - 1.3323
     - 1.3322
     - 1.3323
     - 0.00 %
     - 0.00 %
   * - ``sdlclkp_1``
     - ``SCE``
     - 1.3136
     - 1.3136
     - 1.3202
     - -0.50 %
     - -0.50 %
   * - ``dlclkp_4``
     - ``CLK``
     - 3.1576
     - 3.1294
     - 3.1563
     - +0.04 %
     - -0.85 %
   * - ``dlclkp_4``
     - ``GATE``
     - 1.2894
     - 1.2775
     - 1.2962
     - -0.52 %
     - -1.44 %

Every figure of the library agrees with the bench at scale 4 within 0.01
percent. Two slow nodes, found by runs of the kit netlist at the header's
options, separate the bench from the small-signal figure.

- A falling ``CLK`` leaves ``x1.a_1094_47#`` of a closed ``sdlclkp_1``, the
  node between its two series nfets, below ground. It sits at 9.6 mV before
  the rising edge, at -0.27 V when the falling window ends, at -0.15 V after
  1 us and back at 9.6 mV after 1 ms. About 32 aC stays out of the falling
  window, so the fall figure is 0.66 percent below the small-signal one.
- A pfet that passes a low leaves its node near the threshold, and that node
  discharges over microseconds. On ``dlclkp_4`` ``GATE``
  (``tests/cases/capacitance/gate_slow_node.sp``) node ``x1.a_381_369#`` is at
  0.75 V when the window ends and 0.49 V after 100 us, and the charge into
  ``GATE`` grows from 2.3210 fC at the end of the window to 2.3331 fC after
  10 us, which is the small-signal figure. On ``sdlclkp_1`` ``SCE`` the node
  ``x1.a_109_369#`` is at 0.71 V when the window ends and 0.46 V after 1 ms.

Neither slow charge loads the driving edge, so the bench keeps its 3 ns
window. The rising figure of ``dlclkp_4`` ``GATE`` is 0.52 percent from the
cross-check, past the 0.5 percent asked for it, and stands in
``signoff/pending`` as ``design:crosscheck:capacitance_slow_nodes``. The test
``tests/test_crosscheck.py::test_capacitance_against_small_signal`` holds
``sdlclkp_1`` ``CLK`` rise within 0.2 percent, which catches rise and fall
swapped, and fall within 1.5 percent.

Results
-------

The committed library ``lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib`` is
run ``0e3d6a5432b5`` of ``reports/runs.csv``, which added the setup, hold and
pulse-width groups (section Constraint results) to the tables of run
``be71bcb5e85c``. Run ``ac0ecea98123`` rebuilt those tables from the cache
with no change. Run ``be71bcb5e85c`` was made twice, once with the
full ``.lib`` section (155 CPU seconds, 15 processes, model load 39.9
percent) and once with the kept model cards and the macro capacitances beside
it (428 CPU seconds, 18 processes, model load 0.4 percent), with the same
identifier both times. Against the earlier run ``65b2dc0dadb1`` the largest
change of any table entry is 0.05 ps (0.067 percent, ``dlclkp_4``
``fall_transition`` at 1.5 ns), from the new load search, which put
``dlclkp_4``'s ``max_capacitance`` at 568.8 fF in place of 568.9 fF. The
figures below are run ``be71bcb5e85c``'s.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - figure
     - ``sdlclkp_1``
     - ``dlclkp_4``
   * - ``GCLK`` index, slews by loads
     - 9 by 7
     - 8 by 7
   * - ``max_capacitance``
     - 142.4 fF
     - 568.8 fF
   * - points simulated in refinement
     - 173
     - 153
   * - worst midpoint miss, share of its bound
     - 0.71 (``cell_fall``, 2.6 ps)
     - 0.98 (``fall_transition``, 0.98 ps)
   * - ``CLK`` capacitance, rise and fall
     - 2.514 fF, 2.496 fF
     - 3.158 fF, 3.129 fF
   * - leakage over the states
     - 8.45 to 19.4 pW
     - 13.7 to 18.4 pW
   * - input power groups (``CLK``, ``GATE``, ``SCE``), 7 slews each
     - 1, 6, 6
     - 1, 3, none

The median error of our delay and slew tables against the kit's
``tt_025C_1v80`` tables is 14.12 percent over 444 entries, against a limit of 25
percent for plain netlists. Our netlists carry no parasitics, and the kit's
tables are mostly slower where the load is small (for ``sdlclkp_1`` at 10 ps
and 0.5 fF the kit gives a ``cell_rise`` of 87.7 ps and we give 61.7 ps).
Every arc, capacitance,
leakage and energy item of signoff's ``arcs`` check passes on this library.

Against run ``91d3d1a0d200``, which read its charges by ``INTEG``, the rising
capacitances fell by 6.7 to 7.5 percent, the energy entries moved by up to
1.6 fJ (``dlclkp_4`` ``GATE`` rising under ``CLK&!GCLK`` at 10 ps, from
-3.66 fJ to -2.05 fJ, which is now flat over the slews), and no delay or slew
moved by more than 0.7 ps.
