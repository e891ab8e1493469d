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
``drubank.decks``. One ngspice process carries up to 24 trials, each an
``alter`` and ``tran`` pair, and runs with one thread.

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
       the swing.
   * - ``bench/leakage.sp``
     - One static state, set up by a short sequence that loads the latch,
       then held for 1 ms with ``gmin`` at 1e-15 S. The supply current at the
       end must agree with the current at half time within 1 percent.

The ramp of a table slew ``s`` lasts ``s / 0.6``, from the kit header's 20
and 80 percent slew thresholds and its slew derate of 1.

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
  ``max_capacitance``.

Tables and refinement
---------------------

Delay and energy tables start on 7 slews by 7 loads. Each round simulates the
grid and the midpoint of every interval along each axis, on every grid line of
the other axis. A midpoint joins the index when bilinear interpolation misses
it by more than 2.5 percent and 1 ps (delays and slews), or 2.5 percent and
1.5 fJ (energy). No axis grows past 12 points.

A table that still misses at 12 points is left out of the written library
with its arc or power group. The Liberty step prints its worst error and stops
with an error unless ``signoff/pending`` lists it under
``design:missed:CELL/CORNER/PIN/RELATED`` (``.../PIN/power/WHEN`` for an input
pin's power).

Simulator options
-----------------

The header integrates with Gear at ``reltol=1.25e-4`` and ``trtol=0.01875``,
with a 10 ps print step and a 100 ps ``tmax``. The architecture's starting
options (``reltol=1e-3``, ``trtol=0.15``) were tried first and failed the
options test (``tests/test_options.py``), which holds every figure of one
delay point within 0.5 ps or 0.5 percent of a run at tolerances four times
tighter. Against a run 32 times tighter they put a rising ``GCLK`` slew
12.7 ps (6 percent) off at 1.5 ns and 142 fF, and the rising-edge energy 18
percent off, because that energy is a small remainder after the load's C
times VDD squared. ``reports/options_study.txt``, made by
``reports/options_study.py`` on ``sdlclkp_1`` at four points, gives the
largest error at each setting. At the chosen options the worst figures are
1.4 ps on that slew and 0.11 fJ on that energy.

Results
-------

The committed library ``lib/tt_027C_1v80/drubank_cells_tt_027C_1v80.lib`` is
run ``91d3d1a0d200`` of ``reports/runs.csv`` (325 CPU seconds on two
workers). The figures below are that run's, and the kit comparison is the
signoff run on it.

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
     - 569.0 fF
   * - points simulated in refinement
     - 173
     - 153
   * - worst midpoint miss, share of its bound
     - 0.71 (``cell_fall``, 2.6 ps)
     - 0.98 (``fall_transition``, 0.98 ps)
   * - ``CLK`` capacitance, rise and fall
     - 2.72 fF, 2.50 fF
     - 3.39 fF, 3.13 fF
   * - leakage over the states
     - 8.45 to 19.4 pW
     - 13.7 to 18.4 pW
   * - input power groups (``CLK``, ``GATE``, ``SCE``), 7 slews each
     - 1, 6, 6
     - 1, 3, none

The median error of our delay and slew tables against the kit's
``tt_025C_1v80`` tables is 14.1 percent over 444 entries, against a limit of 25
percent for plain netlists. Our netlists carry no parasitics, and the kit's
tables are mostly slower where the load is small (for ``sdlclkp_1`` at 10 ps
and 0.5 fF the kit gives a ``cell_rise`` of 87.7 ps and we give 61.7 ps).
Every arc, capacitance,
leakage and energy item of signoff's ``arcs`` check passes on this library.
