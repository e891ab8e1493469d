Register banks
==============

Two clock-gated banks are built from ``sky130_fd_sc_hd`` cells and
delivered as macros, ``drubank_flop8`` and ``drubank_latch8``. Each has an
ungated twin, ``drubank_flop8_ungated`` and ``drubank_latch8_ungated``,
which only the power comparison uses.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 24 26

   * - macro
     - clock gate
     - spine
     - storage
     - outputs
   * - ``drubank_flop8``
     - ``sdlclkp_1``
     - ``clkbuf_8``
     - 8 ``sdfxtp_1``, scan chain bit 0 to bit 7
     - 8 ``ebufn_2`` on ``Q``, a ninth on ``SO`` with ``TE_B`` tied to
       ``VGND``
   * - ``drubank_latch8``
     - ``dlclkp_4``
     - ``clkbuf_8``
     - 8 ``dlxtp_1``
     - 8 ``ebufn_2`` on ``Q``
   * - ``drubank_flop8_ungated``
     - none
     - ``clkbuf_8``
     - as ``drubank_flop8``
     - as ``drubank_flop8``
   * - ``drubank_latch8_ungated``
     - none
     - ``clkbuf_8``
     - as ``drubank_latch8``
     - as ``drubank_latch8``

The ports follow the port tables of the architecture in their order, with
the supplies ``VPWR``, ``VGND``, ``VPB`` and ``VNB`` last and the buses
written from bit 7 down to bit 0. A twin has no ``GATE`` port.

Assembly
--------

Each bank is a Jinja2 template under ``decks/banks/`` that holds only
connectivity. The eight bits are written by a loop, and every kit cell is
placed by ``instance(cell, name, PIN=net, ...)``, which reads the cell's
port order from the kit cell netlist. A pin that the kit subcircuit lacks,
a pin left unconnected, an instance name used twice, a bank port that
reaches no instance and a cell missing from the kit each stop the assembly
with a message, and nothing is written.

``drubank.assemble`` writes ``build/netlist/macros/<macro>.sp`` with the
bank subcircuit and a copy of each kit subcircuit it uses. Every copy comes
from one function, ``assemble.copy``, so a patch to that function changes
the copies of one build and never the kit file. Verification decks take the
same template through ``macro_netlist(macro, copies=False)`` and include the
kit's own cell file beside it.

The kit's cell netlists list the transistors alone, with no source and drain
areas and no wiring capacitance. The timing, power and capacitance tables of
both banks are those of this assembled netlist, not of a laid-out bank.

Functional test
---------------

``decks/bench/function.sp`` runs one bank through a fixed program of input
steps, 2 ns each, with one input change a step and every ``CLK`` edge a step
of its own. ``drubank.verify.function`` builds the program, drives the
bank's inputs by PWL sources, and reads every ``Q[i]`` (and ``SO``) 0.1 ns
before the next step. The expected levels come from the Verilog model under
``verilog/``, simulated by Icarus Verilog on the same steps
(``drubank.functional``). A level must lie within 10 percent of VDD of its
rail. Steps where the model gives ``x`` (before the first write) are not
judged.

Every output has a 100 kOhm resistor to a pull node, which sits at 0 V
except in the high-impedance steps, where it goes to VDD and back to 0 V.
With ``TE_B`` high the level must follow the pull. Against an enabled
``ebufn_2`` the resistor draws at most about 20 uA.

The words are 10110010 and its complement, so that two swapped bits
disagree. The flop program writes a word, holds it with ``GATE`` low for
three cycles while ``D`` toggles, writes the complement, scans eight bits
(11010010 in shift order) from ``SCD`` with ``GATE`` low and ``D`` held,
and ends with the high-impedance steps. The latch program shows
transparency while the gated clock is high, hold after the closing edge,
three gated cycles with ``D`` toggling while ``CLK`` is high, a write of
the complement and the high-impedance steps. The twins take the same
programs without ``GATE``.

``tests/test_function.py`` runs all four at ``tt_027C_1v80`` from the
assembled netlists, and a copy of the ``drubank_flop8`` template with
``D[1]`` and ``D[2]`` crossed, which must fail on ``Q[1]`` and ``Q[2]``
before the scan starts.

Cost of a bank trial
--------------------

The bank costs of the architecture were measured at looser options. One
trial of the functional bench was timed again at the header's options
(``reltol`` 1.25e-4, ``trtol`` 0.01875, ``tmax`` 100 ps) on one core, with the full ``.lib`` section, whose load the kept model cards have since cut to about 0.1 s,
with ngspice's ``rusage all``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16 16

   * - macro
     - simulated
     - time points
     - analysis
     - model load
     - per ns
   * - ``drubank_flop8``
     - 94 ns
     - 17,558
     - 48.6 s
     - 3.6 s
     - 0.52 s
   * - ``drubank_latch8``
     - 56 ns
     - 6,710
     - 12.0 s
     - 3.7 s
     - 0.21 s

The flop bank program switches every flop in most steps, so a 5 ns flop
bank trial is expected near 2.6 s, about twice the architecture's 1.2 s.

A delay trial of ``decks/bench/bank_delay.sp`` (two ``CLK`` edges, every bit
toggling on each) was timed at the header's options on a machine whose ngspice
ran the CI sample of commit ``d6dc530`` 1.85 times slower than the machine of
the table above (2571 s of ngspice time for the same 11408
trials, against 1390 s). One process of three trials at 53 ps and 5 fF, one
per clocked side state, took 45 s on one core; a deck holding only the
header and the netlist took 5.3 s to load and solve its operating point, so
one trial costs about 13 s there. One trial at 53 ps ``CLK`` slew and 10 ns of
settling after each edge took 2 s longer than with 1 ns, so the settling time
costs little and the edges most.

Pin capacitance
---------------

``drubank.banks`` measures every input pin and bit, and every ``Q`` bit,
on the capacitance bench from the assembled netlist. Each trial first writes
the word (``GATE`` high, one ``CLK`` pulse, ``GATE`` low again, ``D``
released low at 2 ns), so the stored state does not depend on the operating
point that ngspice happens to find. The window starts at 3 ns with the bank
gated, and the spine output inside the bank must stay below 10 percent of
VDD through it. ``Q[i]`` is measured with ``TE_B`` high and a source on every
``Q`` bit. Each pin is measured after a write of all zeros and of all ones,
and the larger figure of each edge is written. A run in which the operating
point set the state alone gave one ``Q`` bit 3.18 fF where its neighbours
gave 2.57 fF, because that flop changed state during the ramp.

Figures of run ``d96ccc71b4dc`` (``lib/tt_027C_1v80/drubank_macros_tt_027C_1v80.lib``):

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - pin
     - ``drubank_flop8`` rise, fall (fF)
     - ``drubank_latch8`` rise, fall (fF)
   * - ``CLK``
     - 2.542, 2.496
     - 3.202, 3.130
   * - ``GATE``
     - 1.332, 1.332
     - 1.276, 1.278
   * - ``SCE``
     - 22.08, 22.12
     - (none)
   * - ``SCD``
     - 1.167, 1.150
     - (none)
   * - ``D[i]``, each bit
     - 1.332, 1.332
     - 1.332, 1.332
   * - ``TE_B``
     - 25.71, 25.71
     - 25.71, 25.71
   * - ``Q[i]``, each bit, ``TE_B`` high
     - 3.033, 3.030
     - 3.034, 3.030

The ``Q`` figures depend on the stored bit (2.573 fF with every bit stored
0), and ``SCE`` of the flop bank reads 19.7 fF with the bits at zero. The
``Q`` fall figure agrees with a second transient of the kit netlist within
0.1 percent (``tests/test_offstate.py``). The rise figure lies 4.7 percent
below the small-signal figure and below a transient that starts from the
settled operating point, because the write leaves the ``ebufn_2`` node
``a_320_309#`` near 0.75 V, where it settles to 0.47 V over a much longer
time. That miss is listed in ``signoff/pending``.

Clock arcs of drubank_flop8
---------------------------

``drubank.bank_delay`` measures ``CLK`` to every ``Q[i]`` and to ``SO`` on
``decks/bench/bank_delay.sp`` from the assembled netlist, all nine outputs in
one transient. Each trial gives two ``CLK`` rises with the ramp of its table
slew, ``period`` apart, and the same load on every output.

- Each register's slave latch starts at the word ``10101010`` (bit ``i`` at
  ``i`` mod 2) through ``.ic`` on the ``sdfxtp_1`` nodes ``a_1349_413#``
  (the level ``Q`` follows) and ``a_1520_315#``, with ``CLK`` low, so no
  write comes before the measured edges.
- ``D[i]`` holds the inverse of that bit up to the first edge and the bit
  itself after it; ``SCD`` does the same for bit 0. Every output so toggles
  on both edges, rising on one and falling on the other, in every side state:
  with ``SCE`` low each bit takes ``D[i]``, with ``SCE`` high its scan
  predecessor.
- Each output must hold its rail within 10 percent of VDD over the whole of
  three windows (``MAX`` and ``MIN``): before the first edge, from the first
  edge plus 5 ns to the second, and for 1 ns from the second edge plus 5 ns.
  A trial that breaks one fails its run.

The arcs are measured in the three states in which ``CLK`` moves the outputs,
``GATE&!SCE``, ``!GATE&SCE`` and ``GATE&SCE``, all with ``TE_B`` low, and
each table takes the largest figure of the three at each point. Where two
states differ by more than 5 percent or 2 ps at a point, the run fails,
because one group would then be too slow for the faster state and the arc
needs one group per state. They are
written as one ``rising_edge`` group per output, ``when :
"(GATE|SCE)&!TE_B"`` on ``Q[i]`` and ``when : "GATE|SCE"`` on ``SO``, each
with its ``sdf_cond``, so the ``when`` is every state in which the output can
switch. The load index runs from 0.5 fF to the load at which an output slew
reaches ``default_max_transition`` at 1.5 ns ``CLK`` slew, found by a sweep of
15 loads and one check, and is written as ``max_capacitance`` on every output.

In the CI sample (``--sample-macros``) the arcs are measured at one grid point,
the middle of both indexes, in the three states. Each figure must agree with
the committed table there within 0.5 percent or 0.5 ps, the spread the options
study allows between two runs of one deck, or the sample fails; the committed
tables, with that point from the sample, are written.

Run ``28a67198fc11`` (commit ``71ec681``, ``reports/runs.csv``) wrote the
committed tables: 500 trials in 13 processes, 11249 s of ngspice time, one
refinement round to 7 by 7 with no miss (worst interval size 0.38 of the
bound, largest spread between side states 1.19 ps), ``max_capacitance``
138.2 fF. Figures at three diagonal points of the grid, in ps:

===================  ==================  ===================  ====================
table                10 ps, 0.5 fF       122 ps, 8.3 fF       1500 ps, 138.2 fF
===================  ==================  ===================  ====================
``Q[0]`` cell_rise   447.1               543.5                1643.4
``Q[0]`` cell_fall   438.5               500.8                935.3
``Q[0]`` rise slew   24.2                108.3                1499.8
``Q[0]`` fall slew   16.7                44.1                 506.0
``SO`` cell_rise     446.7               543.1                1643.0
``SO`` cell_fall     439.1               501.5                936.0
===================  ==================  ===================  ====================

Even and odd bits differ by 0.4 to 0.6 ps in ``cell_rise`` and ``cell_fall``,
since they toggle in opposite directions on each edge; ``SO`` follows ``Q[7]``.

Leakage states of drubank_flop8
-------------------------------

``drubank.bank_leakage`` runs ``decks/bench/bank_leakage.sp`` for 1 ms per
state, with ``gmin`` at 1e-15 S as for the cells. Each trial first writes the
word (``GATE`` high from 0.2 to 1.5 ns, one ``CLK`` pulse from 0.6 to 1.2 ns,
``D`` at the word), then moves ``GATE`` to its state at 2 ns. Every ``Q[i]``
and ``SO`` must hold the stored bit within 10 percent of VDD from 5 ns to the
end, and the supply current may move by 1 percent at most over the second
half. The states are the words ``00000000``, ``11111111`` and ``10110010``,
each gated and enabled, with ``CLK``, ``SCE``, ``SCD`` and ``TE_B`` low and
``D`` holding the word. Each state's ``when`` names every input and every
``Q`` bit, and ``cell_leakage_power`` is their mean.

Run ``28a67198fc11`` gave, in nW:

==========  =======  =======
word        gated    enabled
==========  =======  =======
00000000    0.2168   0.2208
11111111    0.1833   0.1873
10110010    0.1989   0.2029
==========  =======  =======

``cell_leakage_power`` is 0.2017 nW. An operating point of the gated
``10110010`` state, with each slave latch set by ``.nodeset`` and the inputs
at their levels, gives 0.1990 nW against the bench's 0.1989 nW, and every
output sits at its stored bit there (``tests/test_bank_leakage.py``).

Setup and hold of drubank_flop8
-------------------------------

``drubank.bank_constraint`` searches every constrained input of the flop bank
against the rising ``CLK`` on ``decks/bench/bank_constraint.sp``, from the
assembled netlist, by the lattice bisection of the clock gates
(doc/characterisation.rst). A trial has one ``CLK`` rise, every input set by
PWL and 2 fF on every output. Each register's slave latch starts through
``.ic`` opposite to the value its edge must capture, so every passing trial
moves the outputs it observes and the pushout bound applies to setup and hold
alike. The outcome is decided on every ``Q[i]`` (and on ``GCLK`` for ``SCE``)
with the same measures in every trial: the level at the decision time (2 ns
after the ``CLK`` ramp), ``MAX`` and ``MIN`` over the window from the ``CLK``
ramp to the decision time, ``MAX`` and ``MIN`` from the pushout deadline to
the decision time, and an optional ``CLK`` to output delay.

.. list-table::
   :header-rows: 1
   :widths: 14 22 18 46

   * - group
     - side state, ``when``
     - lanes
     - starting word and data
   * - ``D[i]``
     - ``GATE&!SCE``
     - the eight bits, each at its own offset
     - every bit opposite to the data it captures
   * - ``SCD``
     - ``SCE`` (searched with ``GATE`` low)
     - one
     - every bit equal, so only bit 0 moves; each ``D[i]`` opposite to its
       scan input
   * - ``SCE``
     - ``GATE`` and ``!GATE``, two groups
     - one
     - where ``SCE`` high is captured, the word ``10101010`` with ``SCD`` and
       every ``D[i]`` opposite to the scan data; where ``SCE`` low is
       captured, all zeros with every ``D[i]`` high. ``GCLK`` is observed
       too.
   * - ``GATE``
     - ``!SCE``
     - one
     - ``10101010`` with every ``D[i]`` opposite

An output that must switch passes when it reaches 90 percent of its new rail
at the decision time, crosses 50 percent within 110 percent of the reference
trial's delay, and stays on the new side of 50 percent of VDD from that
deadline to the decision time. An output that must stay passes when it stays
within 10 percent of VDD of its rail over the whole window. The reference
trial puts every lane at the far end of the default bracket and runs in a round
of its own, since the deadline of each output comes from it, and it must show
every output as a passing trial does or the run fails. A bus lane passes on
its own bit, and a single pin passes when every observed output does.

The eight ``D`` bits are eight searches in one transient. A bit that has
nothing to ask in a round is parked at an offset it has passed. The bus
table is the strictest bit at each point, and the refinement record keeps
every bit's value, the strictest bit and the spread between bits. Each group
is written on its pins (the ``D`` table on every ``D[i]``) with its ``when``
and ``sdf_cond``; ``SCE`` carries one ``setup_rising`` and one
``hold_rising`` group for each ``GATE`` level, so OpenSTA checks both when
``GATE`` is free and the right one when it is tied.

The starting 5 by 5 grid is searched from the default bracket. Every later
point (the axis midpoints that probe the grid, the quarter points near a bend
and each point a refinement adds) is searched in a second stage, from plus
and minus 8 ps about the value its nearest searched neighbours give, linear
along each axis that has a neighbour on both sides and averaged over both
axes where both do. The bisection widens a guess that does not bracket, so
the result is the one a default bracket gives on a boundary that does not
move. On the made-up curved boundary of
``tests/test_bank_constraint.py::test_later_points_are_searched_from_their_neighbours_guess``
a later search takes about 7 trials where a default one takes 15.

Once committed, each table is confirmed in the CI sample at the middle of its index (the
committed lattice value passes and one step on the unsafe side fails, in
every lane), and a lane that moves by more than 1 ps from its committed value
fails the sample. ``drubank check-bank-constraints`` repeats the own
constraint check on the bank, on decks whose netlist is the bank subcircuit
with the kit's own cell file included: every table at the two unseen points
of ``decks/header.sp``, each lane searched from its pin's interpolated value
plus and minus 8 ps, where every pin's table must lie within 5 ps of the
strictest lane, and a fixed list of written entries (CI: the first point of
every table; ``--entries all``: every entry) confirmed 2 ps on the safe side
in every lane and 3 ps on the unsafe side in at least one.

The ``D[7:0]`` setup and hold groups are written from run ``86cee67aea62``
(reports/runs.csv). Both grew from 5 by 5 to 8 ``CLK`` slews by 10 ``D``
slews (155, 475 and 1100 ps added on the first axis, 155, 362.5, 475, 900
and 1100 ps on the second), refined until no midpoint missed by more than
2.5 ps, in 4696 and 4586 trials. The bits differ by 1 ps at most at any point.

.. list-table:: ``D[i]`` against ``CLK`` rise, ``when : "GATE&!SCE"``, in ps
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - table
     - 10, 10 ps
     - 10, 1500 ps
     - 1500, 10 ps
     - 1500, 1500 ps
   * - ``setup_rising`` ``rise_constraint``
     - -131
     - 17
     - -240
     - -93
   * - ``setup_rising`` ``fall_constraint``
     - -69
     - 357
     - -179
     - 247
   * - ``hold_rising`` ``rise_constraint``
     - 141
     - 15
     - 249
     - 122
   * - ``hold_rising`` ``fall_constraint``
     - 96
     - -307
     - 203
     - -202

The pairs are the ``CLK`` slew and the ``D`` slew. Setup is negative at a
fast ``D`` because the clock reaches the flops through the clock gate and
``clkbuf_8``, later than the ``CLK`` pin. A slow falling ``D`` needs more
setup and less hold, and the window (setup plus hold) stays between 9 and
50 ps at the four corners. On the committed library,
``drubank check-bank-constraints`` confirmed one written entry of each table
and found every table within 0.6 ps of a new search at both unseen points, in
136 s with two workers beside other runs (63 trials). A signoff run of
``arcs`` on the sample view, outside the repository, passed every bit's setup
and hold at one point each. One trial costs 2 to 3.6 s on one core at the
header's options.

The ``GATE`` setup and hold groups (``when : "!SCE"``) are written from run
``8c8e214470a1`` (reports/runs.csv). Setup grew to 8 ``CLK`` slews by 10
``GATE`` slews and hold to 9 by 9, in 4587 and 4574 trials, until no
midpoint or quarter probe missed by more than 2.5 ps. A rising ``GATE``
enables the bank and every ``Q[i]`` must take its ``D[i]``, and a falling
``GATE`` gates it and every ``Q[i]`` must stay still over the whole window.

.. list-table:: ``GATE`` against ``CLK`` rise, ``when : "!SCE"``, in ps
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - table
     - 10, 10 ps
     - 10, 1500 ps
     - 1500, 10 ps
     - 1500, 1500 ps
   * - ``setup_rising`` ``rise_constraint``
     - 46
     - 172
     - 102
     - 200
   * - ``setup_rising`` ``fall_constraint``
     - 121
     - 548
     - 78
     - 513
   * - ``hold_rising`` ``rise_constraint``
     - -35
     - -149
     - -83
     - -170
   * - ``hold_rising`` ``fall_constraint``
     - -113
     - -528
     - -76
     - -509

Unlike ``D``, ``GATE`` needs positive setup at every point, because it must
pass the clock gate's latch before ``CLK`` rises, and its hold is negative
everywhere. On the committed library ``drubank check-bank-constraints``
confirmed one written entry of each table and found every table within
1.28 ps of a new search at both unseen points, in 100 s with two workers
beside other runs. A signoff run of ``arcs`` on the sample view, outside the
repository, passed all four ``GATE`` items (132 of 132 items in 389 s on two
cores beside other runs), the falling setup among them: the table gives
389 ps at 155 ps ``CLK`` and 900 ps ``GATE`` slew, the bank worked at
408.5 ps and was disturbed at 272.3 ps.

The ``SCD`` setup and hold groups (``when : "SCE"``) are written from run
``3f305fe853f8`` (reports/runs.csv), searched with ``GATE`` low, where only
bit 0 takes ``SCD``. Both grew to 8 by 8 points (155, 475 and 1100 ps added
on both axes), in 4357 and 4413 trials.

.. list-table:: ``SCD`` against ``CLK`` rise, ``when : "SCE"``, in ps
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - table
     - 10, 10 ps
     - 10, 1500 ps
     - 1500, 10 ps
     - 1500, 1500 ps
   * - ``setup_rising`` ``rise_constraint``
     - -109
     - 75
     - -218
     - -35
   * - ``setup_rising`` ``fall_constraint``
     - -17
     - 413
     - -127
     - 303
   * - ``hold_rising`` ``rise_constraint``
     - 124
     - -30
     - 232
     - 77
   * - ``hold_rising`` ``fall_constraint``
     - 60
     - -335
     - 167
     - -230

At the four corners ``SCD`` needs 22 to 58 ps more setup than ``D`` and 17
to 45 ps less hold, so its window is about as wide. On the committed library
``drubank check-bank-constraints`` confirmed one written entry of each table
and found every table within 0.49 ps of a new search at both unseen points,
in 100 s with two workers. A signoff run of ``arcs`` on the sample view,
outside the repository, passed all four ``SCD`` items (136 of 136 items),
the rising hold among them: the table gives 153 ps at 700 ps ``CLK`` and
250 ps ``SCD`` slew, the bank worked at 166.4 ps and was disturbed at
94.7 ps. The scan chain test (``tests/test_scan_chain.py``)
now times the ``SO`` to ``SCD`` hold path of two banks on these tables, where
it had used test values of its own. The ``SCE`` groups are searched by the
same module but not written yet (``signoff/pending``).

Pulse width of drubank_flop8
----------------------------

``drubank.bank_pulse_width`` searches the shortest ``CLK`` high and low
pulses of the flop bank on ``decks/bench/bank_pulse_width.sp``, from the
assembled netlist, by the lattice bisection and the senses of the clock
gates' pulse width (doc/characterisation.rst). Every trial starts the
registers on ``01010101`` through ``.ic``. The data and the new ``GATE``
level arrive while ``CLK`` is high, so only the pulse under test can load
them.

.. list-table::
   :header-rows: 1
   :widths: 22 24 54

   * - sense
     - ``GATE`` before and after
     - a passing trial
   * - high
     - high, high
     - every ``Q[i]`` takes the other word, ``GCLK`` pulses
   * - low
     - high, high
     - every ``Q[i]`` takes the other word on the next rise
   * - low taking high
     - low, high
     - the gate loads the enable, every ``Q[i]`` takes the other word
   * - low taking low
     - high, low
     - the gate loads the disable, every ``Q[i]`` and ``GCLK`` stay still
       over the whole window

A register that must switch is held to the bank constraint rules above (90
percent, 110 percent of the reference delay, no return past 50 percent). The
high pulse is written as ``rise_constraint`` and the low pulse, the longest
of its three senses, as ``fall_constraint``, in one ``min_pulse_width`` group
on ``CLK`` with no ``when``, since a short pulse can corrupt the gate's
latch in every state. The tables start on the header's five constraint
slews, are probed at the quarter points of every interval and grow by the
constraint bound, as the clock gates' pulse-width tables do. The bench runs at
the header's options. At 60 ps one still-rule trial agreed with a run at four
times tighter tolerances within 0.03 ps and 9 mV
(``tests/test_options.py::test_bank_pulse_width_bench``), and the high slews
were not compared.

``characterise --macro-groups drubank_flop8/CLK/min_pulse_width`` measures
the group, the CI sample confirms the middle entry of each table, and
``drubank check-bank-constraints`` searches each written table again at the
``pulse_unseen`` slews and confirms written entries in every sense.

Run ``a50c7e0f712f`` (2450 trials, reports/runs.csv) grew the high-pulse
table to 10 slews and the low-pulse table to 12. The high pulse is 121 ps at
10 ps slew, 115 ps at 60 to 107.5 ps, rises to 175 ps at 1.1 ns and falls to
165 ps at 1.5 ns. The low pulse rises from 148 ps at 10 ps to 809 ps at
1.5 ns. At 12 points the low-pulse table still misses the 2.5 ps refinement
bound by 5 ps between 700 and 900 ps (570 ps searched at 800 ps against
565 ps interpolated), so it is left out of the library as on the clock gates,
and ``drubank_flop8`` carries the high-pulse table alone
(``design:missed:drubank_flop8/tt_027C_1v80/CLK/min_pulse_width/fall_constraint``
in ``signoff/pending``). On the committed library the own check confirmed
the first high-pulse entry and found the table within 1.25 ps of a new search
at 1230 ps, in 57 s. A signoff run of ``arcs``, in a configuration outside the
repository, on a library of the bank with
this group alone passed its pulse item: the table gives 121 ps at 10 ps, the
bank worked at 127 ps and was disturbed at 84.7 ps.

Internal energy of drubank_flop8
--------------------------------

``drubank.bank_energy`` and ``drubank.bank_energy_trials`` measure the
bank's internal energy on ``decks/bench/bank_energy.sp``, from the
assembled netlist, so that OpenSTA adds it up right: ``CLK`` carries the
clock event, each ``Q[i]`` the extra energy of its own bit, and every data
input its own edges. A window opens 50 ps before its edge and closes when
every node has settled. Its energy is the ``VPWR`` charge of the 1 F
integrator times VDD, less the leakage of the state it leaves (a measured
leakage state, or else the trial's own quiet stretch after the window) and
less C times VDD squared of every loaded output that rises in it. Every trial
opens with a clocked cycle that changes no bit, since the first edge after
the ``.ic`` start drew 2.6 fJ more than later ones.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - pin
     - ``when``
     - event
   * - ``CLK``
     - ``GATE|SCE``, ``!GATE&!SCE``
     - ``CLK`` rise and fall with no stored bit changing, clocked and gated
   * - ``Q[i]``, related ``CLK``
     - ``GATE&!SCE&!TE_B``, ``SCE&!TE_B``
     - bit ``i`` rising and falling alone, less the clocked ``CLK`` rise of
       the same trial; the scan group shifts ones and then zeros in through
       ``SCD`` from all zeros, and adds the ``CLK`` fall after each shift
       less a clocked fall with no bit changing. ``Q[7]`` also carries
       ``SO``.
   * - ``D[i]``
     - ``!GATE&!SCE``, ``!CLK&GATE&!SCE``, ``CLK&GATE&!SCE``, ``SCE``
     - the pin rising and falling with ``CLK`` static
   * - ``SCD``
     - ``!CLK&SCE``, ``CLK&SCE``, ``!SCE``
     - as for ``D[i]``
   * - ``GATE``
     - ``!CLK&!SCE``, ``!CLK&SCE``, ``CLK&!SCE``, ``CLK&SCE``
     - as for ``D[i]``
   * - ``SCE``
     - ``!CLK&!GATE``, ``!CLK&GATE``, ``CLK&!GATE``, ``CLK&GATE``
     - as for ``D[i]``, with ``SCD`` low and ``D`` and the stored word at
       ``8'b00110011`` (bits 0, 1, 4 and 5 high), so that half the bits
       (0, 2, 4 and 6) see their ``D`` differ from their scan input
   * - ``TE_B``
     - ``!GATE&!SCE``, ``GATE|SCE``
     - as for ``D[i]``

``CLK`` and the input pins are tables of one axis, on the header's slews
with quarter probes. The ``Q[i]`` groups share one index of ``CLK`` slew by
``Q`` load, which starts on the committed ``CLK`` to ``Q`` index. All refine
by the energy bound. In scan mode the next flop's master takes each shifted
bit at the following ``CLK`` fall, 8.2 to 11.6 fJ per toggled bit, a third of
the bit's own figure, so the scan group reads that fall into the bit that
caused it. The falls of the scan trial take the 50 ps side ramp, and each
``SCD`` edge has a span of its own with ``CLK`` low.
``tests/test_bank_energy.py`` holds the split at 53 ps and 8.313 fF, from
three transients:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - run
     - measured
     - sum of parts
     - difference
   * - all eight bits rising (R8)
     - 370.68 fJ
     - 369.78 fJ
     - +0.2 percent
   * - all eight bits falling (R8)
     - 388.83 fJ
     - 388.58 fJ
     - +0.1 percent
   * - four gated cycles, every ``D`` toggling (S5)
     - 361.45 fJ
     - 363.92 fJ
     - -0.7 percent
   * - one scan shift toggling every bit, rising window (T4), against the
       rising-window parts of the scan figures
     - 410.50 fJ
     - 407.33 fJ
     - +0.8 percent
   * - the same shift, whole cycle, against the clocked ``CLK`` rise and
       fall and the scan figures
     - 608.27 fJ
     - 612.30 fJ
     - -0.7 percent

Before the scan figures took the following fall, the whole cycle measured
11.7 percent above its parts (544.62 fJ).

At that point the clocked ``CLK`` event is 138.06 fJ rising and 137.15 fJ
falling and the gated one 2.62 and 10.18 fJ. One bit costs 27.45 to 27.48 fJ
rising and 29.83 to 29.87 fJ falling on the data path (``Q[7]`` with
``SO`` 39.50 and 41.59 fJ). The ``TE_B`` rise draws about -49 fJ, and
some ``SCE`` and ``SCD`` edges are negative too, because the charge of one
edge returns on the other. The floating ``Q`` of a disabled output sits on
2 fF in the pin trials, since on 0.5 fF it fell to -0.19 V at 10 ps slew.

A bit trial (one slew and load, 17 cycles) costs 50 to 67 s on one core,
and the first round of a full set with both paths was about 4.5 CPU-hours per
corner, most of it the ``Q`` groups. ``characterise --macro-groups
drubank_flop8/internal_power`` runs the whole set as the entry
``drubank_flop8.internal_power``, whose groups the writer puts on their pins.
The CI sample plan measures one point of each class (``CLK`` in both states,
``Q[0]`` on both paths and ``D[0]`` enabled) and holds it to the committed value within
0.5 percent or 0.06 fJ. ``drubank check-energy --macros`` runs the same
tables again at the two unseen points of ``energy_unseen``, on decks of the
bank with the kit's own cell file at scale 4, within 5 percent or 3 fJ, and
names every other group of the bank as carried and not judged.

Run ``f71509c9c1c2`` (reports/runs.csv) wrote all 63 groups, on the header's
seven slews and, for ``Q[i]``, on the committed 7 by 7 ``CLK`` index. No
table missed the energy bound at its probes, so none grew.

.. list-table:: Written internal power of drubank_flop8 over its index
   :header-rows: 1
   :widths: 40 60

   * - group
     - rise plus fall, fJ
   * - ``CLK`` when ``GATE|SCE``
     - 274.2 to 278.4
   * - ``CLK`` when ``!GATE&!SCE``
     - 12.5 to 15.4
   * - ``Q[0]`` to ``Q[6]``, rise and fall apart
     - 26.2 to 28.6 rising, 28.5 to 30.8 falling
   * - ``Q[7]`` with ``SO``, rise and fall apart
     - 37.0 to 41.8 rising, 38.9 to 43.4 falling
   * - ``Q[0]`` to ``Q[6]`` when ``SCE&!TE_B``, with the next fall
     - 38.2 to 41.0 rising, 44.2 to 46.5 falling
   * - ``Q[7]`` when ``SCE&!TE_B``
     - 37.7 to 42.5 rising, 39.3 to 43.9 falling
   * - ``D[i]`` when ``!CLK&GATE&!SCE``
     - 19.2 to 21.4
   * - ``SCE`` when ``CLK&GATE``
     - 65.7 to 94.5

With ``D`` and the stored word at zero, the ``SCE`` table when ``CLK&GATE``
read 51.2 fJ at 10 ps, and signoff's ``arcs`` check, which takes the data
states its own way, measured 78.3 to 88.9 fJ. One pin trial each, outside the
repository, gave 51.1 fJ with one bit's scan mux between differing inputs and
98.6 fJ with all eight. The tables are therefore taken with half the bits
differing, the mean count over random data, and read 72.9 fJ there.
``reports/sce_word_study.py`` measures one word for each count of 0 to 8
differing bits at 53 ps in all four ``SCE`` states. The energy rises by
about 6 fJ (``CLK&GATE``) and 21 fJ (the other three states) for each
differing bit, and the written word is within 0.25 fJ of the binomial mean
over random data in every state.

A signoff run of ``arcs`` on the sample view of this library, outside the
repository, passed every energy item of the bank within its factor of 1.35:
``CLK`` when ``GATE|SCE`` 276.3 fJ against 277.3 fJ, ``SCD`` 25.57 against
25.54 fJ and ``SCE`` 72.88 against 86.07 fJ. It passed ``Q[0]`` too, and its report
gives 54.65 fJ for the library's ``Q[0]`` group and 330.2 fJ from ngspice.
The ngspice figure is the ``CLK`` and ``Q[0]`` groups together (330.95 fJ)
within 0.3 percent, so signoff appears to add the clock event to the bit
before it compares. It notes the ``TE_B`` power as not simulated, which
``drubank check-noted`` runs instead.

Liberty view
------------

``drubank_macros_tt_027C_1v80.lib`` is written by the project's writer from
``drubank.macros`` and the measured capacitances, which are kept beside it in
``drubank_macros_tt_027C_1v80.json``. ``D`` and ``Q`` are buses of type
``byte`` under the kit's ``bus_naming_style``, and ``Q`` is
``three_state : "TE_B"``.

- ``drubank_flop8`` has one ``ff`` group per bit, clocked on ``CLK``, whose
  ``next_state`` folds in the clock gate's enable and names the previous
  bit's state for the scan input (``(SCE&IQ0)|(!SCE&GATE&D[1])|(!SCE&!GATE&IQ1)``
  for bit 1). Its ``test_cell`` carries the non-scan function and
  ``signal_type`` on ``SCD``, ``SCE`` and ``SO``.
- ``drubank_latch8`` has a ``latch`` group ``EN`` for the clock gate's
  enable state (``enable : "!CLK"``, ``data_in : "GATE"``) and a
  ``latch_bank`` of eight bits with ``enable : "CLK&EN"``.

Both open risks of the architecture were settled by runs. OpenSTA 3.1.0 reads
a ``latch_bank`` whose enable names the internal state ``EN`` with no
warning and times it as a positive level-sensitive latch clocked by ``CLK``,
with time borrowing (``tests/cases/liberty/latch_spike/``). An enable that
names an unknown state gives warnings 1130 and 1121 and a flop in its place,
so every check of the macro library fails on any OpenSTA warning. Yosys reads
the library only with ``read_liberty -lib`` (bus interfaces are rejected
otherwise), which the mapping check will have to use.

signoff walks both macros. Its ``logic`` check runs the assembled netlists
against the Verilog models and the Liberty functions on a sample of the input
vectors and passes on every ``Q`` bit and ``SO``. Its ``arcs`` check compares
the input capacitances within its factor of 1.35 and passes. Its ``liberty``
check notes 63 arcs of ``drubank_flop8`` and 74 of ``drubank_latch8`` as left
out, which stand in ``signoff/pending`` by arc type. Timed with
``signoff run --only logic,liberty`` on a library of one bank, pinned to two
cores with ``taskset -c 0,1``, the ``logic`` check took 115 s on
``drubank_flop8`` and 119 s on ``drubank_latch8``.
