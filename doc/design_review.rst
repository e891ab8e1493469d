Design review
=============

The plan in the architecture was given, with the requirements and nothing
else, to three reviewers who had no part in writing it. As the design review
records, one reviewer took ordinary operation, one took limits, errors and
mode changes, and one took the budgets. The fixes of all eleven findings are
already part of the architecture.

The last column of the table names the test or run that covers each finding.
Where that part is not built yet, the row names the part that will cover it
and the entry that stands for it in the pending list.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 22 22 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A trial whose output correctly stays still fails its delay
       ``.measure``, and the runner then fails the whole run, so no search
       can form a bracket.
     - ``sdlclkp_1`` ``GATE`` setup at 10 ps related and constrained slew,
       whose failing rise trial gives no ``GCLK`` pulse.
     - high
     - Trial outcomes are printed by measures that always exist
       (``FIND ... AT=``, ``MAX`` or ``MIN`` over a window). Delay measures
       of a trial are optional, and only the reference run must print them.
     - ``tests/test_runner.py::test_optional_measure_may_be_absent`` for the
       runner. A search bracketed at each end on each clock-gate cell, in the
       setup and hold searches, pending (signoff/pending row
       design:review:R1).
   * - R2
     - The hold search took the setup rule of a rising ``GATE`` and counted a
       full ``GCLK`` pulse as a pass, although a late rising ``GATE`` must
       give no pulse in that cycle.
     - ``sdlclkp_1`` ``GATE`` hold rise, where the partial pulses between the
       kit's setup rise of 97 ps and hold rise of -49 ps let the search land
       up to 48 ps off.
     - high
     - Each edge has a separate setup rule and hold rule (the architecture,
       section Setup and hold).
     - The hand check of one hold value by two transients 2 ps either side,
       pending (signoff/pending row design:review:R2).
   * - R3
     - The latch closing-edge pushout was taken on a ``CLK`` fall to ``Q``
       delay that does not exist once ``Q`` has followed ``D`` through the
       open latch.
     - ``drubank_latch8`` ``D[0]`` ``setup_falling`` with the reference
       ``D`` edge 2 ns before ``CLK`` falls, where ``Q`` moves about 1.6 ns
       before closing.
     - high
     - The pushout is measured from ``D`` to ``Q`` in transparency, and hold
       passes while ``Q`` keeps the value it had at closing.
     - A hand check of one latch setup value and the own constraint check on
       ``drubank_latch8``, pending (signoff/pending row
       design:review:R3).
   * - R4
     - A 1 kOhm pull resistor on ``Q`` overpowers the ``ebufn_2`` driver, and
       the disable delay cannot then be timed on the output voltage.
     - An enabled ``Q`` sits near 0.1 V or 1.5 V before ``TE_B`` moves, and
       the disable crossing comes out negative or is missing.
     - high
     - Enable starts from the opposite rail by an initial condition with no
       resistor. Disable is timed on the driver current into an output held
       at VDD/2, down to 10 percent of its on value, and matched to the
       signoff definition.
     - Runs of the tristate bench at the smallest and the largest load at
       ``ss_087C_1v60``, pending (signoff/pending row
       design:review:R4).
   * - R5
     - The CI sample and the own checks did not fit in 60 minutes on 2 cores.
     - With a fixed 1 ps step the sample took 165 minutes on 2 cores and the
       own checks 37 more, repeated in every fault copy.
     - high
     - Gear integration with truncation error control and one ngspice
       process per round of trials bring a clock-gate trial to about 0.07 s.
       The sample is both clock-gate cells and the ``drubank_latch8`` ``D``
       tables at one corner. Brackets start from a committed value where
       there is one, own checks run before signoff, and each fault rebuilds
       only the tables its patch touches.
     - The 2-core timing of ``.ci/run`` (``taskset -c 0,1``) given in the
       README, and ``tests/test_options.py`` for the speed and accuracy of
       the integration options.
   * - R6
     - The doubled-length fault was planted where CI never looks, and both
       sides of the own check read the kit netlist.
     - The patched ``sdlclkp_1`` copy existed only inside ``drubank_flop8``,
       which CI does not rebuild.
     - high
     - Characterisation decks read the assembled copies and verification
       decks read the kit file. The fault doubles the length of the latch
       device in the ``sdlclkp_1`` copy that moves the ``GATE`` setup most,
       and CI rebuilds those tables. When no device moves it by more than
       5 ps, the fault goes on the pending list.
     - The run that picks the latch device and the doubled-length
       ``[[fault]]`` entry, pending (signoff/pending row
       design:review:R6).
   * - R7
     - A 3 by 3 constraint grid leaves too much error between index points,
       and a reference edge a fixed 2 ns away is too close at the largest
       slew.
     - The kit's ``sdlclkp_1`` ``GATE`` setup row over 10 ps, 0.5 ns and
       1.5 ns constrained slew, where bilinear interpolation misses a smooth
       surface by about 22 ps in the last interval.
     - high
     - Constraint tables start at 5 by 5 and are refined at midpoints as
       delay tables are. The reference edge is placed both full ramps plus
       1 ns away.
     - The own constraint check at unseen points and a run at the 1.5 ns
       corner of one table, pending (signoff/pending row
       design:review:R7).
   * - R8
     - The energy of an all-bit write was placed on every ``Q[i]``, so
       OpenSTA counts it eight times.
     - An all-bit write of about 470 fJ on each of the eight ``Q[i]``, a
       factor of 1.6 away from the one-bit signoff run.
     - medium
     - ``CLK`` carries the clock event, enabled and gated, and each ``Q[i]``
       carries the extra energy of one toggling bit.
     - The bank energy test that holds the sum over the word to the all-bit
       run, pending (signoff/pending row design:review:R8).
   * - R9
     - The cost of a full run of all six corners was understated.
     - About 80 CPU-hours at the first trial costs, more than one session
       holds.
     - medium
     - With the faster integration a corner costs about 3 CPU-hours, and the
       full command resumes from a kept cache so that a release can run one
       corner per session.
     - The rows of ``reports/runs.csv`` for full corner runs, which need the
       banks and the constraint searches, pending (signoff/pending row
       design:review:R9).
   * - R10
     - The energy cross-check had no waveform to read.
     - Raw files are removed after reading and a cache hit starts no
       process, which leaves no supply charge to integrate.
     - medium
     - The cross-check is a test-only run that keeps its waveform.
     - ``tests/test_energy.py::test_energy_against_waveform``
   * - R11
     - The energy fault scaled both sides of the own energy check alike.
     - The patch by 1000 in shared post-processing moved the characterised
       and the direct figure together.
     - medium
     - The patch goes into the unit conversion of the Liberty writer, and the
       verification decks compute energy by ``.measure INTEG`` in the deck
       itself.
     - The energy ``[[fault]]`` entry, caught by the own energy check,
       pending (signoff/pending row design:review:R11).

Second review
-------------

A second review of the plan and the specification, made by reading them
without simulation, raised six cases. Each case below held for the plan as it
was read. Case 4 was shown on a built cell by the probe deck
``tests/cases/review2/short_clk_pulse.sp``. The other cases concern parts that
are not built yet, so each stands in the pending list with the rule that the
part must follow.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 30 14 56

   * - case
     - status
     - rule and where
   * - 1 Flop hold measured with ``Q`` already equal to the captured data
     - not built yet
     - The flop hold trial starts ``Q`` opposite to the data captured at the
       edge, and passes when ``Q`` takes that data, keeps it through the
       cycle and its ``CLK`` to ``Q`` pushout stays within 10 percent. Row
       design:review2:case1.
   * - 2 ``SCE`` of ``drubank_flop8`` has a clock-gate and a flop constraint
     - not built yet
     - ``SCE`` is searched with ``GATE`` low and high, with ``D`` opposite to
       ``SCD``, observing the gated clock and every stored bit, and the
       strictest setup and hold at each point is written. Row
       design:review2:case2.
   * - 3 Load on ``SO`` slows ``Q[7]``
     - not built yet
     - ``SO`` gets its own always-enabled buffer, so that its load never
       reaches the bit 7 flop output, and ``SO`` is characterised at that
       buffer. Row design:review2:case3.
   * - 4 No minimum clock pulse width
     - still open, listed
     - On ``dlclkp_4`` at ``tt_027C_1v80`` with ``GATE`` high, 5 fF on
       ``GCLK`` and 20 ps ramps, a ``CLK`` high pulse of 20 ps or 40 ps gives
       a ``GCLK`` peak of 15 mV or 62 mV, 60 ps gives 0.70 V and 80 ps
       1.61 V, yet the library carries no ``min_pulse_width``. The high and
       low pulse widths of every clock gate, bank and sequential cell are to
       be searched and written. Row design:review2:case4.
   * - 5 Energy of ``D`` toggling while the bank is gated
     - not built yet
     - Internal power is measured and written on the macro inputs, ``D``
       with the bank gated included, and a gated test toggles ``D`` every
       cycle. Row design:review2:case5.
   * - 6 CI signs off committed libraries, not what it built
     - handled for the clock gates, not built yet for the banks
     - CI characterises both clock gates afresh, signoff judges that fresh
       library, and the committed copy is held to it by ``[[rebuilt]]``. For
       the banks, CI must write every library afresh with the current writer
       from committed tables plus the fresh sample. Row design:review2:case6.

Repairs after the first cells
-----------------------------

Findings made on the built clock gates after the reviews. Each row names the
test that now covers it.

.. list-table:: Repairs
   :header-rows: 1
   :widths: 5 20 25 8 24 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The committed ``rise_capacitance`` of every clock-gate pin read 7 to
       8 percent high, while the fall figure agreed. ``.measure INTEG``
       summed the pin current over the stored time points, which lie up to
       100 ps apart at the header's options, while the ramp lasts 167 ps.
       Signoff compares capacitance only within a factor of 1.35, and the
       options test covered only the delay bench.
     - ``sdlclkp_1`` ``CLK`` with ``!GATE&!SCE`` at 100 ps slew gave
       2.717 fF at the header's options against 2.514 fF at scale 4 and
       2.513 fF by small-signal admittance integrated over the ``CLK``
       level.
     - high
     - Every bench that reads a charge integrates its current into a 1 F
       capacitor through a current-controlled source, and reads that node
       at both ends of each window. The supply windows of the delay and pin
       energy benches had the same reading, 0.94 and 0.16 percent off at
       the header's options, and changed with it
       (reports/options_study.txt).
     - ``tests/test_options.py`` (one point of every bench, within 0.5 ps
       or 0.5 percent of scale 4) and
       ``tests/test_crosscheck.py::test_capacitance_against_small_signal``.
       Every energy table entry is not yet reached by an own check
       (signoff/pending row design:mutation:energy_entries).
