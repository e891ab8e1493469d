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
       runner. ``tests/test_constraint.py::test_four_edges_search_on_sdlclkp_1_from_two_brackets``
       completes a search of each edge of ``sdlclkp_1`` ``GATE``, whose
       failing trials of the rising setup and the falling hold give no
       ``GCLK`` delay, and run ``ac0ecea98123`` bracketed every setup and
       hold search of both clock gates from its default bracket. The bank
       searches come with the macro arcs.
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
     - ``tests/test_crosscheck.py::test_setup_and_hold_against_second_simulation``
       runs two transients 2 ps either side of the committed ``hold_rising``
       rise value of ``sdlclkp_1`` ``GATE`` (no ``GCLK`` pulse on the late
       side, a pulse on the early side) and of one setup value, on the kit's
       cell file at tolerances four times tighter.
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
     - ``reports/doubled_length_study.txt`` picks ``X8``, the p device of
       the latch's forward inverter, whose doubled length moves the rising
       ``GATE`` setup by up to 72 ps. The ``doubled_length`` ``[[fault]]``
       rebuilds the ``GATE`` setup of ``sdlclkp_1`` from the patched copy and
       must fail the own constraint check, whose decks read the kit file.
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
     - Run ``ac0ecea98123`` refined every constraint table (``GATE`` setup
       of ``sdlclkp_1`` grew to 9 by 10 points) until no midpoint missed by
       more than 2.5 ps, with the 1.5 ns corner searched in every table, and
       the own constraint check (``drubank check-constraints``) runs in CI
       at two unseen slew pairs per table, one inside the last interval of
       both axes.
   * - R8
     - The energy of an all-bit write was placed on every ``Q[i]``, so
       OpenSTA counts it eight times.
     - An all-bit write of about 470 fJ on each of the eight ``Q[i]``, a
       factor of 1.6 away from the one-bit signoff run.
     - medium
     - ``CLK`` carries the clock event, enabled and gated, and each ``Q[i]``
       carries the extra energy of one toggling bit.
     - ``tests/test_bank_energy.py`` holds the all-bit write to the clocked
       event plus the eight one-bit figures (0.2 percent rising, 0.1
       percent falling). The tables are written from run ``f71509c9c1c2``,
       and ``drubank check-energy --macros`` runs the ``CLK`` and ``Q[0]``
       tables again at two unseen points in CI.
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
       own energy check reads the written Liberty in its own units and runs
       each event again on its verification decks.
     - The ``energy_x1000`` ``[[fault]]`` entry of both signoff
       configurations, caught by ``drubank check-energy`` on every point of
       the four clock-gate tables it names.

Second review
-------------

A second review of the plan and the specification, made by reading them
without simulation, raised six cases (S1 to S6). Each case held for the plan
as it was read. S4 was shown on a built cell by the probe deck
``tests/cases/review2/short_clk_pulse.sp``. A case whose part is not built
yet stands in the pending list with the rule that the part must follow.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 26 12 56

   * - id
     - case
     - status
     - rule, and the test or run that covers it
   * - S1
     - Flop hold measured with ``Q`` already equal to the captured data
     - built for ``drubank_flop8``, written for ``D[7:0]`` and ``SCD``
     - Every bank constraint trial starts each register through ``.ic``
       opposite to the value its edge must capture, and a switched output
       passes only when it reaches 90 percent of its new rail, crosses
       within 110 percent of the reference delay and stays on the new side
       to the decision time. ``tests/test_bank_constraint.py`` checks for
       every group, kind and edge that the captured value differs from the
       starting word on every register that must move, and the rule just
       past each limit. The ``D[7:0]`` setup and hold tables are written
       from run ``86cee67aea62`` and the ``SCD`` tables from run
       ``3f305fe853f8``, and ``drubank check-bank-constraints`` holds both
       in CI.
   * - S2
     - ``SCE`` of ``drubank_flop8`` has a clock-gate and a flop constraint
     - built, not written
     - ``SCE`` is searched with ``GATE`` low and with ``GATE`` high, with
       every ``D[i]`` opposite to its scan input, observing ``GCLK`` and
       every stored bit, and each search is written as its own timing group
       (``when : "GATE"`` and ``when : "!GATE"``, finding W5 of the review
       of the sign-off split) in place of the stricter of the two.
       ``tests/test_library.py`` holds the two groups on ``SCE``. The
       tables are not written yet (row design:arc:drubank_flop8/setup_hold).
   * - S3
     - Load on ``SO`` slows ``Q[7]``
     - built
     - ``SO`` has its own ``ebufn_2`` with ``TE_B`` tied to ``VGND``, fed
       from the bit 7 flop output beside the ``Q[7]`` driver.
       ``tests/test_assemble.py::test_scan_out_has_its_own_enabled_driver``
       reads the assembled netlist, and the functional test reads ``SO`` in
       every scan step. The ``SO`` timing at that buffer comes with the
       macro arcs (row design:arc:drubank_flop8/CLK/SO).
   * - S4
     - No minimum clock pulse width
     - built for the clock gates and the flop bank
     - On ``dlclkp_4`` at ``tt_027C_1v80`` with ``GATE`` high, 5 fF on
       ``GCLK`` and 20 ps ramps, a ``CLK`` high pulse of 20 ps or 40 ps gave
       a ``GCLK`` peak of 15 mV or 62 mV, 60 ps gave 0.70 V and 80 ps
       1.61 V. Both clock gates now carry a ``min_pulse_width`` group on
       ``CLK`` (run ``ac0ecea98123`` and the pulse-width run after it, see
       doc/characterisation.rst), and
       ``tests/test_constraint.py::test_dlclkp_4_swallows_the_review_pulse``
       finds the high pulse of ``dlclkp_4`` at 10 ps longer than 40 ps.
       ``drubank_flop8`` carries its high-pulse table (run
       ``a50c7e0f712f``, doc/banks.rst), and its low-pulse table is left out
       with its measured miss (row
       design:missed:drubank_flop8/tt_027C_1v80/CLK/min_pulse_width/fall_constraint).
       The latch bank's pulse widths come with its macro arcs (row
       design:arc:drubank_latch8/CLK/min_pulse_width).
   * - S5
     - Energy of ``D`` toggling while the bank is gated
     - built
     - Internal power is measured on every macro input, ``D`` with the
       bank gated included, and ``tests/test_bank_energy.py`` holds a gated
       run that toggles every ``D`` for four cycles to its parts (0.7
       percent). The tables are written from run ``f71509c9c1c2``, and
       ``drubank check-energy --macros`` runs ``D[0]`` enabled again at two
       unseen points in CI.
   * - S6
     - CI signs off committed libraries, not what it built
     - built
     - ``make sample`` characterises both clock gates and measures the
       macro pin capacitances afresh, then ``drubank liberty`` writes both
       libraries with the current writer, taking committed values from
       ``lib/<corner>/*.json`` for any part the sample did not make. signoff
       judges those files, and ``[[rebuilt]]`` holds each committed library
       to its fresh copy. ``tests/test_library.py`` writes a library from
       committed values alone and shows that a writer change reaches it.

Review of the changed plan
--------------------------

One reviewer read the whole plan after the second review's fixes, with the
next four work items, and raised five faults (T1 to T5). All five are fixed
in the plan.

.. list-table:: Faults of the changed plan
   :header-rows: 1
   :widths: 6 26 12 56

   * - id
     - fault
     - status
     - fix, and the test or run that covers it
   * - T1
     - The reference run of a search whose pass has no output edge must
       print a delay, so it fails and no bracket forms (``sdlclkp_1``
       ``GATE`` setup, falling edge, and the hold of a rising ``GATE``).
     - built
     - The reference prints every delay that a pass produces, and where a
       pass has no edge it shows the output still, below 10 percent of VDD.
       ``tests/test_constraint.py::test_four_edges_search_on_sdlclkp_1_from_two_brackets``
       completes one search of each of the four edges, and
       ``test_reference_must_show_the_rule`` fails a reference that shows
       the wrong outcome.
   * - T2
     - A minimum pulse width written as one number is wrong at one end of
       the ``CLK`` slew range.
     - built
     - ``min_pulse_width`` is written in the kit's form, ``rise_constraint``
       and ``fall_constraint`` tables over ``CLK`` slew refined at
       midpoints, and the own constraint check searches it again at two
       unseen slews. ``tests/test_liberty.py::test_min_pulse_width_read_back``
       and ``test_opensta_reads_min_pulse_width`` read it back.
   * - T3
     - Own checks and fault copies miss the cache, and unseen-point
       searches from the default bracket cost about 17 trials each.
     - built
     - The cache is kept per trial, and a process deck is built from the
       misses only: ``tests/test_runner.py`` reruns a set of trials in
       another grouping and with another worker count and starts no
       process. One bank trial is timed in doc/banks.rst. The own
       constraint check starts every search from the library's
       interpolated value plus and minus 8 ps, and CI narrows each clock-gate
       search to its committed value plus and minus 8 ps. The bank
       constraint trials start ``Q`` by initial condition on the slave latch
       of every ``sdfxtp_1``, with no preparatory write, and end 0.1 ns after
       the decision time, 2 ns past the ``CLK`` ramp; one such trial costs
       about 2 to 3.6 s on one core at the header's options (doc/banks.rst).
   * - T4
     - A ``when`` on ``GATE`` alone gives OpenSTA the gated ``CLK`` energy
       during a scan shift, about four times too low.
     - built
     - ``CLK`` energy is written under ``GATE|SCE`` and ``!GATE&!SCE``
       (run ``f71509c9c1c2``), so a scan shift with ``GATE`` low takes the clocked
       figure, and each ``Q[i]`` has a data-path group
       (``GATE&!SCE&!TE_B``) and a scan-path group (``SCE&!TE_B``). The
       scan figure also takes the ``CLK`` fall after the shift, where the
       next flop's master takes the shifted bit.
       ``tests/test_bank_energy.py`` holds one scan shift that toggles
       every bit to the clocked ``CLK`` rise and fall plus the eight scan
       figures over the whole cycle (-0.7 percent, 11.7 percent before the
       fall was read).
   * - T5
     - Energy checks that share the characterisation's integration error
       agree with a wrong figure.
     - built
     - Every bench that reads a charge integrates it in the simulator
       (row F1 below, ``tests/test_options.py``). The verification decks of
       ``drubank check-energy`` include the kit's cell file and run at the
       options test's scale 4, and one of them is a point of the options
       test (``tests/test_options.py::test_energy_verification_bench``).
       The bank's reruns (``drubank check-energy --macros``) run the bank
       subcircuit on the kit's cell file at scale 4 too, and
       ``tests/test_verify_bank_energy.py`` compares one clock trial of the
       characterisation deck with the verification deck.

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
       ``drubank check-energy --entries all`` reruns every energy entry of
       the clock gates. Entries inside its 3 fJ floor can still move
       unseen (signoff/pending row design:mutation:energy_entries).

Review of the kept model cards
------------------------------

Loading the kit's ``.lib <process>`` section cost 3.3 to 4.4 s per ngspice
process, and after the rounds of the clock gates were merged it was still
39.9 percent of the CI sample's ngspice time (15 processes, 152 s). The plan
changed the header to include only the section's ``.param`` cards, its
continuous model files and the four special-fet files of
``corners/<process>.spice``, and dropped the legacy discrete models, which no
cell of the banks uses. The plan went, with the requirements and nothing
else, to one reviewer, who ran decks of their own. Their findings and what
was done with each:

.. list-table:: Findings on the kept model cards
   :header-rows: 1
   :widths: 5 30 8 57

   * - id
     - finding
     - severity
     - handled by
   * - M1
     - The ss and ff comparison could pass with the wrong process's
       special-fet files if its cell has no ``special_nfet_01v8``. A
       ``dlxtp_1`` deck at ``ss_087C_1v60`` with the tt files gave a
       ``D`` to ``Q`` fall of 279.2 ps against 300.0 ps.
     - high
     - ``tests/test_models.py`` runs ``dlxtp_1`` (which holds
       ``special_nfet_01v8``) at tt, ss and ff with the full section and
       with the kept cards, and requires byte-identical raw vector data.
   * - M2
     - A card that a dropped file adds to a name the kept models use would
       change the sign-off simulation silently, because a repeated
       ``.param`` takes the later value.
     - high
     - ``drubank.models`` reads every kept and dropped file when a deck is
       rendered and fails on any ``.param``, ``.subckt``, ``.model``,
       ``.option``, ``.func``, ``.global`` or ``.temp`` name defined in
       both, except the two scale cards, which must be repeated with the
       same value in the kept set. Planted overlaps fail in
       ``tests/test_models.py``.
   * - M3
     - The plan had no step that measures the load share.
     - high
     - The runner reads ngspice's ``Netlist loading time`` and total time
       from every process, fails a run without them, and each row of
       ``reports/runs.csv`` carries the process count and the load share.
       The sample run on the kept cards gave 0.4 percent of 423 s over 18
       processes. The share is reported, not gated, because it is a ratio
       of seconds.
   * - M4
     - Identical printed measures show neither that no measure failed nor
       that the results agree beyond seven digits.
     - medium
     - The comparison checks that every measure is present and finite,
       and compares the binary raw data, not the printed values.
   * - M5
     - A reader of ``.include`` lines alone would drop a new card silently,
       and a cut at a comment line depends on the comment text.
     - medium
     - Every card of the section and of ``corners/<process>.spice`` must
       match one entry of an explicit keep or drop list, each entry exactly
       once, and anything else fails. Paths resolve from the file that names
       them. Golden lists for tt, ss and ff are in ``tests/cases/models/``.
   * - M6
     - A kept ``.model`` whose value lives in a dropped file (``mrcn``)
       stops ngspice with ``Undefined parameter``, which the runner did not
       look for.
     - medium
     - The runner fails on ``undefined parameter`` and ``fatal error``
       lines, and ``tests/test_runner.py`` runs such a deck.
   * - M7
     - The requirement names ``sky130.lib.spice`` itself, and the subset
       does not go through it.
     - low
     - The kept cards are the kit's own files under
       ``libs.tech/combined`` and ``libs.ref/sky130_fd_pr``, read in place.
       M1, M2 and M4 are the evidence that the models are the same, and the
       cells library of the sample kept its run identifier be71bcb5e85c
       across the change. signoff simulates with the full section and its
       ``arcs`` check compares our tables with it. Acceptance of the wording
       by the owner of the requirement has not been given (row
       design:review:M7).
   * - M8
     - The gain of a full characterisation was not measured.
     - low
     - Not measured yet. The CI sample's model load went from 39.9 to
       0.4 percent (``reports/runs.csv``), and a full corner run is still to
       be timed (row design:review:R9).

Faults found by outside decks, and the review of the changed method
--------------------------------------------------------------------

Runs with decks outside the project found three faults in the constraint
method of the clock gates (U1 to U3). The method was changed to a still rule
over a whole window for the pulse width, quarter-point probes, confirmation
of written entries and confirmation in the CI sample. One reviewer with no
part in the change read the requirements, the whole plan and the change, and
reported five faults (V1 to V5), each fixed in the plan before the work.

.. list-table:: Faults found by outside decks and by the review of the change
   :header-rows: 1
   :widths: 5 22 22 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The pulse-width search that must leave ``GCLK`` low read it at one
       time point, and the searches that must give a full pulse took a pulse
       of any delay.
     - ``dlclkp_4`` at 0.06 ns ``CLK`` slew, a 156 ps low pulse loading a
       low ``GATE``: ``GCLK`` ends low but first rises to 1.79 V. The table
       of run ``0e3d6a5432b5`` wrote 156 ps there.
     - high
     - ``GCLK`` must stay below 10 percent of VDD over the whole window
       from the ``CLK`` fall plus the reference delay to the decision time,
       a ``MAX`` anchored on stimulus times. The full-pulse searches hold
       the 10 percent pushout against their reference trial's ``CLK`` to
       ``GCLK`` delay. The bench runs at the options study's tighter
       tolerances, because at the header's the still boundary moved by up
       to 5 ps between neighbouring slews.
     - ``tests/test_constraint.py``: the PULSE RULES tests (a trial just
       past each limit on each side, and one whose ``GCLK`` never falls),
       ``test_dlclkp_4_runt_low_pulse_fails_the_still_rule`` on the kit's
       cell file, and ``test_dlclkp_4_low_pulse_between_midpoints`` at
       0.06 and 0.084 ns against the committed table.
   * - U2
     - A listed accuracy miss stood in the pending list while its table
       stayed in the library.
     - ``design:probe:dlclkp_4/CLK/min_pulse_width``, 6.8 ps at 84 ps in a
       written table.
     - high
     - A table that misses its bound at a probed point is left out of the
       library and listed by name with its error, and quarter-point probes
       reach the bend.
     - Run ``617f65cbd4b3`` searched the pulse-width tables of both clock
       gates again. Both low-pulse tables miss at 12 points (5.5 and 6.0 ps)
       and are left out, each listed under its ``design:missed`` row, and
       ``tests/test_constraint.py::test_dlclkp_4_low_pulse_between_midpoints``
       passes at 0.06 ns and is a listed expected failure at 0.084 ns
       (5.2 ps).
   * - U3
     - No check reached a single constraint entry away from the two unseen
       points of a table.
     - A mutation draw moved one entry at a time (for example the
       ``sdlclkp_1`` ``GATE`` ``setup_rising`` entry (5,5) from 154 to
       108 ps), and 7 of 8 survived ``signoff run --only arcs`` and the own
       check.
     - The own check confirms every written entry on the verification
       decks with a margin (V1, V3).
     - ``tests/test_verify_constraints.py::test_one_entry_moved_by_ten_picoseconds_fails_on_the_kit_cell_file``
       and the WRITTEN ENTRIES tests, and ``make check`` on the built and
       the committed library.
   * - V1
     - An exact one-step confirmation on other decks fails on numerical
       noise.
     - The verification decks include the kit's cell file, and a boundary
       moved by 0.01 ps flips about one entry in a hundred across a lattice
       step, so a clean library fails.
     - high
     - The own check passes an entry 2 ps on its safe side and fails it
       3 ps on its unsafe side. The exact confirmation is kept to the CI
       sample on the characterisation decks, where a failure starts a
       search.
     - ``tests/test_verify_constraints.py::test_one_entry_moved_by_ten_picoseconds_fails_on_the_kit_cell_file``
       (moved by 10 ps either way fails, unmoved passes) and
       ``test_margins_lie_on_the_lattice``.
   * - V2
     - Confirming every entry of every corner in CI overruns the budget.
     - About 1,360 constraint entries a corner with the banks at two trials
       each cost 94 to 162 minutes for six corners on 2 cores.
     - high
     - CI confirms every clock-gate entry at ``tt_027C_1v80``, and the
       README says what CI leaves out once the banks have tables.
     - The timed CI run on 2 cores in the README. The bank part comes with
       the bank constraint tables (row design:bench:constraint).
   * - V3
     - Two trials cannot confirm an entry merged from several searches.
     - A low pulse width is the longest of three searches with two rules,
       so confirmed in one search a correct entry fails, or one 10 ps short
       in another search passes.
     - medium
     - An entry is confirmed in every search it merges: all pass on the
       safe side and at least one fails on the unsafe side, in the own
       check and in the sample.
     - ``tests/test_verify_constraints.py::test_merged_pulse_entry_with_one_mode_moved``
       and ``test_merged_entry_confirms_in_every_mode``.
   * - V4
     - The stay-low pulse rule had no passing trial for a bank and no
       window start for a short pulse.
     - At a 1.5 ns slew a short pulse no longer brings ``GCLK`` below
       10 percent, so a window that starts at ``GCLK``'s own fall has no
       start and its measure is missing.
     - medium
     - The window starts at the ``CLK`` fall plus the reference delay, a
       stimulus time, and in the stay-low case a bank's registers must keep
       their old word.
     - ``tests/test_constraint.py::test_still_window_starts_at_the_clock_fall_plus_the_reference_delay``
       and ``test_pulse_whose_gclk_never_falls_fails``. The bank part comes
       with the bank pulse widths (row design:arc:drubank_flop8/CLK/min_pulse_width).
   * - V5
     - A midpoint probe misses an S-shaped interval.
     - A table that rises 30 ps between the quarter points of one interval
       and is flat outside misses by 7.5 ps at both quarter points and by
       nothing at the midpoint.
     - low
     - One-axis tables are probed at the quarter points of every interval,
       two-axis tables where the slope changes between adjacent intervals
       by more than the bound, and an interval is judged on its largest
       miss.
     - ``tests/test_refinement.py`` (the grid loop and the pulse-width loop
       on such a table) and the S-SHAPED INTERVAL tests of
       ``tests/test_tables.py``.

Review of the pulse-width changes made in the work
--------------------------------------------------

Three changes were made to the method while the clock gates were searched
again: the still window opens at the reference trial's fall to 5 percent of
VDD, the pulse-width bench renders at the options study's scale 4, and a
pulse-width table that misses is left out alone. One reviewer got the
requirements and these three changes with their measured figures, and
nothing else. Their findings and what was done with each:

.. list-table:: Findings on the pulse-width changes
   :header-rows: 1
   :widths: 5 30 8 57

   * - id
     - finding
     - severity
     - handled by
   * - P1
     - The pulse-width bench ran at options that no test held, and the
       header's options fail it (``dlclkp_4`` low pulse taking a low
       ``GATE`` at 700 ps slew, 684 ps against 689 ps at scale 4).
     - high
     - ``tests/test_options.py::test_pulse_width_bench`` holds one trial
       2 ps past a committed low-pulse entry at 900 ps slew against scale
       16, and it passes (the highest ``GCLK`` in the window 0.1766 V
       against 0.1758 V, 0.43 percent). One option set for every bench was
       not adopted, because it would change every table of both cells.
   * - P2
     - The setup and hold bench stayed at scale 1 on the evidence of the
       own check, which runs at the same options.
     - medium
     - ``tests/test_options.py::test_constraint_bench`` holds one trial
       2 ps past a committed ``GATE`` setup entry against scale 4, and it
       passes (delay 96.779 ps against 96.755 ps).
   * - P3
     - Where ``CLK`` never reaches its low rail, the still outcome may
       depend on the 5 percent anchor.
     - medium
     - Confirmed by a run on ``dlclkp_4``: with the anchor at 3, 5 and
       7 percent of VDD the low pulse taking a low ``GATE`` is 671, 689
       and 707 ps at 700 ps slew and 797, 829 and 857 ps at 1000 ps, and
       171 ps at 60 ps for all three. A window that opens at the later of
       the anchor and the ``CLK`` return gave 472, 538 and 171 ps for all
       three anchors, but it would not see a runt that ends before ``CLK``
       reaches 50 percent on its way back. Not fixed. No written value
       rests on it, because both low-pulse tables are left out, and row
       design:method:pulse_width_still_window stands for it.
   * - P4
     - A pending row left behind would keep a table out with no check
       failing.
     - medium
     - A table leaves the library only through its own refinement record,
       never through the pending list, so a table that meets its bound is
       written, and the own check then fails because a listed table is
       present (``tests/test_verify_constraints.py::test_table_listed_as_left_out_but_written_fails``).
       Each row names its measured error.
   * - P5
     - The 12 points of a low-pulse table may go to a kink where the
       longest of the three searches changes, which midpoints cannot fit.
     - medium
     - Checked by searching each of the three at 60, 71.9, 83.75, 95.6 and
       107.5 ps on both cells. The low pulse taking a low ``GATE`` is the
       longest at every one of them (``dlclkp_4`` 171, 177, 188, 201 and
       215 ps), so the bend between 60 and 107.5 ps is that search's own and
       not a change of search. Placing index points where a table bends is
       a change of method for a later issue, under row
       design:method:pulse_width_still_window.
   * - P6
     - The plan did not say where the own check gets its reference delay.
     - low
     - The own check runs every reference trial on its own decks of the
       kit's cell file, and a reference that breaks its rule fails the run.
   * - P7
     - Both pulse tables missing, and a group holding only
       ``rise_constraint``, were undefined.
     - low
     - When both miss, the whole group is left out with both keys
       (``tests/test_library.py::test_pulse_group_with_both_tables_missed_is_left_out``).
       signoff's ``liberty`` check reads the library with OpenSTA and
       Yosys in CI, with the ``rise_constraint``-only groups of both cells.

Review of the sign-off split
----------------------------

signoff's cost on the flop bank made sign-off of the full libraries too slow
for every landing, so the plan was changed to judge a fixed sample whole in
CI and the full libraries in a release run, with a ``when`` on every macro
arc. One reviewer with no part in the change read the requirements, the plan,
the change and signoff's own help pages, and reported five faults (W1 to W5).
Each was checked against the measured figures before the plan was fixed
again.

.. list-table:: Faults found by the review of the sign-off split
   :header-rows: 1
   :widths: 5 22 22 8 25 18

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The sample run cannot fit its budget at six corners on 2 cores.
     - ``logic`` on both banks costs about 150 s a corner, the clock gates'
       full tables about 190 s a corner in ``arcs``, so signoff alone comes
       near 47 minutes at six corners.
     - high
     - Bank points are characterised afresh at ``tt_027C_1v80`` only, each
       bank view keeps few arcs, and the README holds the cost of each item
       kind with the six-corner projection on 2 and on 8 cores.
     - The per-item cost table and the projection in the README, from the
       timed CI run named there. The corners issue sizes the sample from it.
   * - W2
     - A ``when`` of the measured state removes the scan-shift arcs in
       OpenSTA and SDF.
     - With ``when : "GATE&!SCE"`` on ``CLK`` to ``SO``, a two-bank chain
       timed with ``SCE`` held at 1 shows the ``SCD`` hold of the second
       bank as unconstrained.
     - high
     - The ``when`` is every state in which the output can switch,
       ``(GATE|SCE)&!TE_B`` on ``Q[i]`` and ``GATE|SCE`` on ``SO``, and the
       writer refuses an arc of a cell with buses that carries no ``when``
       and ``sdf_cond``.
     - ``tests/test_scan_chain.py`` (both modes report the ``SO`` to
       ``SCD`` hold path, and a copy with the narrow condition loses it),
       ``tests/test_macros.py::test_writer_refuses_a_macro_arc_without_its_condition``,
       and signoff ``arcs`` on the committed ``drubank_flop8`` arcs with
       the wider conditions (82 of 82 items passed, on a library of that
       bank alone).
   * - W3
     - Arcs that signoff notes as not simulated pass every gate.
     - signoff notes ``drubank_flop8`` ``CLK`` to ``Q[6]`` rise and the
       high-pulse widths of both clock gates as not simulated, and a note
       fails nothing.
     - high
     - ``drubank check-noted`` reads the notes of the sample run's
       ``report.json`` and runs each noted arc at one grid point and one
       unseen point, failing beyond 5 percent or 2 ps. A report it cannot
       read, or an item it has no method for, fails.
     - ``tests/test_noted.py`` and the ``noted`` step of CI.
   * - W4
     - The full libraries written in CI are read by no tool.
     - A writer change that OpenSTA warns about in a bit outside the sample
       views would land unseen.
     - medium
     - CI runs ``signoff/drubank.toml`` with ``--only
       lock,liberty,reference,rebuilt`` on the full libraries after the
       sample run, and the sample views carry every construct the writer
       produces.
     - The ``readers`` step of CI, and
       ``tests/test_library.py::test_sample_holds_the_views_of_the_full_libraries``.
   * - W5
     - The merged ``SCE`` constraint of the flop bank cannot carry one
       ``when``.
     - With ``when : "GATE"`` signoff tests the entry in the state where
       the multiplexer's setup is shorter, and a design that ties ``GATE``
       high loses the ``!GATE`` check.
     - medium
     - Two timing groups, ``when : "GATE"`` and ``when : "!GATE"``, each
       with its own searched value.
     - Built, not written yet. The search makes one ``setup_rising`` and
       one ``hold_rising`` group of ``SCE`` for each ``GATE`` level, the
       writer puts both on ``SCE``, and the own check confirms and searches
       each as a table of its own. Row design:review4:W5 stays until the
       tables are committed.

Review of the bank energy choices
---------------------------------

Two choices of the ``drubank_flop8`` energy split were made in the work and
not in the plan: the ``SCE`` pin tables are measured with half the scan
multiplexers between differing inputs, and each scan-path ``Q[i]`` figure
adds the ``CLK`` fall after its shift. One reviewer with no part in the
change read the energy requirements and the two choices as built, without
simulation, and reported seven findings (V1 to V7). The reviewer found both
choices sound in where they place the charge. Each finding was checked
against the code and this document.

.. list-table:: Findings of the review of the bank energy choices
   :header-rows: 1
   :widths: 6 30 12 52

   * - id
     - finding
     - status
     - rule, and the test or run that covers it
   * - V1
     - The word ``00110011`` with ``SCD`` low gives three differing bits,
       not four.
     - holds, text fixed
     - The bench sets bits 0, 1, 4 and 5 (``8'b00110011``), which differ
       from their scan inputs at bits 0, 2, 4 and 6. doc/banks.rst had
       called the word bit 0 first.
       ``tests/test_bank_energy.py::test_sce_switches_half_the_scan_muxes_between_differing_inputs``
       counts four along the chain for every ``SCE`` table.
   * - V2
     - The energy at the mean count of differing bits is not shown to be
       the mean energy, and the points behind the choice were run outside
       the repository.
     - holds at 53 ps
     - ``reports/sce_word_study.py`` measures the ``SCE`` energy at 53 ps
       in all four states of its tables, with one word for each count of 0
       to 8 differing bits. The written word's figure is within 0.25 fJ
       (0.37 percent) of the binomial mean in every state, against the
       3 fJ bound. Other slews, and other words of the same count, were
       not run.
   * - V3
     - A ``D[i]``, ``SCD`` or ``SCE`` edge with ``CLK`` high is taken by a
       master at the next ``CLK`` fall, and no table holds that charge.
     - open
     - The pin tables in a clocked ``CLK`` high state read the next fall
       less a reference fall, as the scan figures do (row
       design:review5:V3).
   * - V4
     - The scan sum test must span the fall after the shift.
     - holds
     - ``tests/test_bank_energy.py::test_scan_shift_cycle_equals_the_clock_cycle_and_the_scan_figures``
       spans the whole cycle (-0.7 percent). The reference fall is taken
       in the same scan trial with the bank clocked through ``GATE``, and
       a ``CLK`` rise with ``SCE`` high and no bit changing drew within
       0.2 fJ of the reference rise at 53 ps.
   * - V5
     - doc/banks.rst says signoff passed every bank energy item and quotes
       ``Q[0]`` at 54.65 fJ against 330.2 fJ.
     - holds, text fixed
     - signoff passed ``Q[0]``, and its ngspice figure equals the ``CLK``
       and ``Q[0]`` groups together within 0.3 percent. The text now says
       so.
   * - V6
     - The ``!TE_B`` in both ``Q[i]`` conditions drops every bit figure
       when the outputs are held off, and the flops and the scan chain
       still toggle.
     - open
     - Condition the ``Q[i]`` groups on the clock gate's state alone, or
       split them by ``TE_B`` and measure the disabled half (row
       design:review5:V6).
   * - V7
     - The sentence on the scan fall is cut off.
     - holds
     - The sentence is whole in doc/banks.rst. The reviewer's copy broke
       it at a line end.
