Benches
=======

The benches of the TSPC study show what the TSPC flop is for and where it stops working: how fast
it divides, how slow a clock it survives, and how far its outputs move at clock edges that must
leave them alone. The versus_kit bench holds every drawn cell against its nearest kit cell. Each
bench is a `[[bench]]` of ``signoff/ogee.toml``, so it runs once per corner inside ``signoff
run``, on the netlists that ``signoff extract`` writes. Their figures are rows of the spec table,
which ``signoff run`` leaves in ``build/signoff/ogee/spec/values.csv``, where the ``ogee``
commands read them. The datasheets point here for them instead of copying them, because they are
made before ``signoff run``. Rows without a limit are marked ``stretch`` and only recorded.

Every bench is Python around plain ngspice decks (``ogee/bench/``). One transient is one deck in
its own folder, with its log checked and its probed nets read back from ``wrdata``. Any ngspice
error fails the run, and an aborted transient ("timestep too small") is a failed run of the
bench, never a pass, so the bench stops with the deck and log named. Searches walk a
logarithmic grid from a point where the flop works towards failure, stop at the first failing
grid point, and then bisect between the last pass and that failure a fixed number of times.

Toggle
------

The toggle bench finds the highest clock at which a flop still divides by 2. Q drives a kit
sg13g2_inv_1 whose output is D, and a second sg13g2_inv_1 loads Q. The clock edges take 25 ps
(20% to 80%). After 8 clock cycles to settle, the next 64 output periods must each last two clock
periods (within half a clock period, measured between rising crossings of half the supply) and Q
must come within 10% of both rails in each. A glitch through half supply shortens a period, so
the count also catches an extra edge. The grid starts at 0.5 GHz with two points an octave, and
six bisections follow, which leaves the answer within 0.6% of the true limit.

og_tspc_dff_2 and sg13g2_dfrbpq_2 (RESET_B high) run in the same bench, side by side, and the
bench prints both limits and their ratio. The specification asks for a ratio of at least 1 at
both corners (row ``toggle_over_kit``).

.. list-table:: Toggle limits (``signoff run signoff/ogee.toml`` of 20 December 2026, after the sizing study)
   :header-rows: 1

   * - corner
     - og_tspc_dff_2
     - sg13g2_dfrbpq_2
     - ratio
   * - typ
     - 4.177 GHz
     - 2.844 GHz
     - 1.469
   * - slow
     - 2.622 GHz
     - 1.728 GHz
     - 1.517

``ogee toggle CELL --div2 --corner typ,slow`` prints a flop's limit at each named corner from the
last signoff run, which holds og_tspc_dff_2 and sg13g2_dfrbpq_2 at signoff's corners. With
``--simulate`` it runs the same search in ``build/bench/toggle/CELL/CORNER`` (og_msdff_2 only
this way). ``--corner`` is read as in ``ogee char`` and ``ogee hold-floor``, comma-separated or
repeated. ``tests/test_toggle.py`` checks the divide-by-2 rule on drawn waveforms, just inside
and just past each limit, and runs plain decks at 3% below and above the limit that the search
finds at typ. Those decks measure the span of 64 output periods with ngspice's own ``meas``:
below the limit it is 128 clock periods, above it is not.

Paper bench
-----------

The paper bench rebuilds the simulations of the TSPC register paper (sections 2.1 and 2.2,
simulation and results) on our extracted cells. The paper drives its TSPC flop and a
transmission-gate master-slave flop with square waves at 500 MHz, 50 kHz and 10 kHz, reads the
delay at 500 MHz and looks at whether each flop still works at the two slow clocks. We do the same
with og_tspc_dff_2 and og_msdff_2 at every signoff corner, on the netlists that ``signoff extract``
writes.

Each flop gets one transient per frequency, so a corner takes six runs, and the two flops run side
by side. The testbench is the same at every frequency:

- CLK is a square wave at the frequency, starting low, with 25 ps edges (20% to 80%).
- D comes from a source as a square wave at half the frequency, so the rising clock edges sample
  1, 0, 1, 0 and so on. Each D edge is centred in a clock-low phase, a quarter period away from
  both clock edges.
- Q drives the input of a kit sg13g2_inv_1, as in the other flop benches.
- The run covers 8 rising clock edges and stops at the start of the ninth. The output step and
  the largest time step are a thousandth of the clock period (2 ps at 500 MHz, 100 ns at 10 kHz).

Both sources are written as PWL with every corner listed, and the runs use Gear integration. As a
pulse source, D at 10 kHz lost the end of its 42 ps ramp on its third edge, and ngspice stepped
7 ns across it, which left the slave latch of og_msdff_2 near mid-supply and the flop wrongly
failing. With the trapezoidal rule, Q rang by up to 50 mV about its rail in the 50 kHz and
10 kHz runs, which is numerical and uses up part of the margin below.

A flop works at a frequency when, in every cycle after the first, Q is within 10% of the rail of
the sampled D from 0.5 ns after CLK crosses half supply until the next rising clock edge. The
sampled D is read at that crossing. The first cycle is not judged, because the flop starts from
whatever state the operating point gives it.

Clock-to-Q is read from the 500 MHz run only, from CLK at half supply to Q at half supply, and is
averaged separately over the cycles in which Q rises (three) and falls (four). Q must sit at a
rail at each clock edge and cross half supply exactly once in the direction of the sampled D, so a
swapped or extra edge stops the bench rather than skewing the mean.

Figures
~~~~~~~

The bench prints one line ``name = value`` per figure at each corner.

=====================  ==========================================================
figure                 meaning
=====================  ==========================================================
``tspc_c2q_rise_ps``   og_tspc_dff_2 clock-to-Q at 500 MHz, Q rising, in ps
``tspc_c2q_fall_ps``   og_tspc_dff_2 clock-to-Q at 500 MHz, Q falling, in ps
``tspc_works_500mhz``  1 if og_tspc_dff_2 works at 500 MHz, else 0
``tspc_works_50khz``   the same at 50 kHz
``tspc_works_10khz``   the same at 10 kHz
``msdff_...``          the same five figures for og_msdff_2
=====================  ==========================================================

These figures are reported, not judged. ``signoff`` judges a printed figure only through a
``[[spec]]`` row, and the bench has none. The bench itself fails, with a non-zero exit and no
figures, when any run aborts or reports an ngspice error, when a waveform is missing a probe or
is garbled (a wrong count of clock edges, or D between the rails at a clock edge), or when a flop
fails at 500 MHz, because then it has no clock-to-Q. Every message names the deck and log.

Results
~~~~~~~

From the ``signoff run signoff/ogee.toml`` of 20 December 2026 after the sizing study, on the
extracted netlists.

=======================  ==========================  ============================
figure                   typ (mos_tt, 1.20 V, 25 C)  slow (mos_ss, 1.08 V, 125 C)
=======================  ==========================  ============================
``tspc_c2q_rise_ps``     121.39                      194.81
``tspc_c2q_fall_ps``     99.41                       153.42
``tspc_works_500mhz``    1                           1
``tspc_works_50khz``     1                           1
``tspc_works_10khz``     1                           0
``msdff_c2q_rise_ps``    159.70                      257.06
``msdff_c2q_fall_ps``    157.32                      246.22
``msdff_works_500mhz``   1                           1
``msdff_works_50khz``    1                           1
``msdff_works_10khz``    1                           1
=======================  ==========================  ============================

The TSPC clock-to-Q is 24% to 38% shorter than the static flop's at both corners. At 500 MHz
the paper gives 70 ps for its TSPC flop and 120 ps for its master-slave flop, in another process
and another simulator, so those figures are context and never pass marks. Our typical TSPC
clock-to-Q agrees with the committed typical Liberty read at 25 ps and 2.9 fF (120.1 ps rising,
99.1 ps falling).

The paper's TSPC flop already failed at 50 kHz. With each D edge in the middle of a clock-low
phase, as this bench drives it, ours holds at 50 kHz at both corners and at 10 kHz at typ, and
fails only at 10 kHz at the slow corner. There it loses a stored 1: while CLK is low, QN floats
low, leaks up, and Q falls before D moves (about 17.7 us into the 50 us low phase, which
``tests/test_paper.py`` holds). A stored 0 is kept. og_msdff_2 is static and works everywhere, as
in the paper.

With D changing just after the rising edge, as in a divider, the flop fails at 50 kHz at the slow
corner and at 10 kHz at typ. It holds only at 50 kHz at typ, and fails at 10 kHz at the slow corner
too. This agrees with the hold floors below (44.3 kHz at typ, 248 kHz at slow). We ran it on
21 December 2026 on the netlists extracted at 95b47d2, outside the bench and with the bench's pass
rule. D was a square wave at half the clock rate through a kit sg13g2_inv_1, changing 0.3 ns after
each rising clock edge, CLK came through a kit sg13g2_buf_8, and Q carried the load of u_half's Q
in the routed block (its feedback inverter, A0 of u_select_low, A of u_obs_drive3 and the 1.58 fF
of wire that the block's SPEF gives).

Each bench invocation took about 9 s of wall time at either corner (12 s under ``signoff sim``)
on the shared 8-core machine, so ``minutes = 1`` leaves more than twice that.

The 125 C run of the design review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review feared that the 10 kHz run at the slow corner would stop with "timestep too
small". With D driven from a source, it finishes under the bench's own settings, and
``tests/test_paper.py`` keeps exactly that run and checks its outcome (the lost 1 above). The
run that does abort is the free-running divide-by-2 of og_tspc_dff_2 at mos_ss, 1.08 V and
125 C, with a 10 kHz clock, CLK's ``max_transition`` as its edge and a step of a thousandth of a
period over 10 periods. It stops on node ``q`` with the default settings, with Gear and with Gear
and an rshunt of 1e15, and the tests keep all three. Before the sizing study it stopped on
``xdut.x``, and ``doc/solver_study.rst`` tried its settings on that earlier cell. An aborted run is a failed run of the bench, never
a pass. A test feeds that abort through the bench and checks that it exits non-zero, prints no
figure and names the log.

Glitch
------

A clock edge that samples the value the TSPC flop already holds must leave Q alone, and so must
every falling edge. Two races in og_tspc_dff_2 can still move its nodes at such edges. At a rising
edge the stage-three pull-down (NMOS Y over NMOS CLK) conducts before stage two has discharged Y.
At a falling edge Y is precharged while the stage-three NMOS on CLK still conducts, which drains a
high QN. The glitch bench measures how far Q and QN move in both cases. Both must stay within 10%
of the supply of their rails.

The bench drives D from a source with the sampled values 0, 0, 1, 1, 0, 0 and changes D in the
middle of each clock-high phase, as the feedback of a divide-by-2 does. So a stored 0 meets one
falling edge with D still 0 and one after D has gone back to 1. In the second case X has fallen,
nothing holds Y low, and the precharge at the falling edge turns on the stage-three stack under a
high QN. Q drives the input of a kit sg13g2_inv_1. Each clock phase holds its rail for 1 ns after
its ramp, so a node that is going to recover has time to do it. We run the same pattern at two
clock edges (20% to 80%, straight ramps): a sharp 25 ps edge and CLK's ``max_transition`` from
``cells/char.toml`` (0.44 ns). The largest transient step is 2 ps, because 10 ps read the typical
rising-edge droop 0.16% of the supply short.

Each edge that must keep the state gets a window, and Q and QN are probed over it
(``v(q)`` and ``v(xdut.qn)``):

==============  =============================  =============================  ==========================
window          from                           to                             held to the rule
==============  =============================  =============================  ==========================
rising edge k   start of rising ramp k         start of falling ramp k        when D sampled at k equals
                                                                              the stored value
falling edge k  start of falling ramp k        start of rising ramp k + 1     always
==============  =============================  =============================  ==========================

The first rising edge sets the state and has no window, and the edges that change Q (the third
and fifth) are not held to the rule. A flop that fails to change at such an edge still fails,
because its next falling window then finds Q at the wrong rail.

The excursion of a node in a window is its largest distance from the rail it holds, towards the
other rail, in % of the supply. A node pushed past its own rail cannot lose its state, so that
part is reported apart as ``beyond_rail_pct`` and gates nothing. It is not small: when Y rises at
a falling edge it couples into a high QN and lifts it up to 7% above VDD at the sharp edge, which
would otherwise read as a falling-edge glitch.

Figures
~~~~~~~

Every figure is in % of the supply, except the last.

=================================  ===========================================================
figure                             meaning
=================================  ===========================================================
``rise_q_pct``, ``rise_qn_pct``    largest excursion over the rising-edge windows, worse of the
                                   two clock edges
``fall_q_pct``, ``fall_qn_pct``    the same over the falling-edge windows
``worst_pct``                      the largest of the four
``sharp_*_pct``                    each of the four at the 25 ps edge
``max_transition_*_pct``           each of the four at the ``max_transition`` edge
``beyond_rail_pct``                largest push of Q or QN past the rail it holds
``max_transition_ns``              the clock edge used for ``max_transition_*``
=================================  ===========================================================

The bench prints these as ``name = value`` lines and names the worst window on its error output
(for example ``rise_qn 14.23% at rise 5 (Q = 0), over 10%``). It exits non-zero only when a run
fails (an ngspice error or abort, a missing netlist, a garbled or short waveform). The 10% limit
is held by the spec rows on ``worst_pct``.

Points
~~~~~~

``.venv/bin/python -m ogee.bench.glitch`` is the signoff bench. It runs once per signoff corner
(typ, mos_tt at 1.2 V and 25 C, and slow, mos_ss at 1.08 V and 125 C) on signoff's header and
extracted netlist. The falling-edge charge loss is largest at fast process and low temperature, so
``.venv/bin/python -m ogee.bench.glitch --fast-own`` runs the same bench at our own point mos_ff,
1.32 V, -40 C, which is not a signoff corner. Outside signoff it takes ``build/extracted`` and writes to
``build/bench/glitch_fast_own``. Each invocation makes two runs side by side and took 3.3 s of
wall time on this machine.

Results
~~~~~~~

The figures below come from the glitch and glitch_fast_own benches of the ``signoff run
signoff/ogee.toml`` of 20 December 2026, after the sizing study.

==============================  ======  =======  ======  =======  ======  ===========
point                           rise Q  rise QN  fall Q  fall QN  worst   beyond rail
==============================  ======  =======  ======  =======  ======  ===========
typ                             0.19    9.31     0.18    1.03     9.31    7.55
slow                            0.19    7.37     0.25    0.94     7.37    7.33
mos_ff, 1.32 V, -40 C (own)     0.32    14.23    0.20    0.51     14.23   7.34
==============================  ======  =======  ======  =======  ======  ===========

Q itself never moves by more than 0.4%. The worst figure at every point is the droop of a high QN
at a rising edge that samples 0 again, and it grows with the clock edge:

==============================  ==============  ===========================
point                           rise QN, 25 ps  rise QN, ``max_transition``
==============================  ==============  ===========================
typ                             7.24            9.31
slow                            6.92            7.37
mos_ff, 1.32 V, -40 C (own)     7.99            14.23
==============================  ==============  ===========================

On a slow rising edge the precharge PMOS keeps Y high until CLK passes VDD - \|Vtp\|, while the
stage-three NMOS on CLK has conducted since CLK passed Vtn, so QN droops until Y has fallen. So
the 10% rule on QN is met at typ and slow at the ``max_transition`` edge, and missed at the fast
point. The sizing study (``doc/tspc_sizing.rst``) found no drawable widths that hold it there: its
least droop at the fast point was 11.7%, with the stage-three NMOS at 0.30 um, the narrowest
that the generator can contact.

At the falling edge the QN figures stay under 1.1% of the supply at ``max_transition``. At the
fast point the worst of them is a low QN that rises by 6.8 mV when the flop has just stored a 1.
The droop of a high QN grows quickly on slower edges, which is what the clock slew search finds.

Hand calculation
~~~~~~~~~~~~~~~~

``tests/test_glitch.py`` checks the bench's falling-edge figure against a hand figure of the
charge that the stage-three stack draws from a floating QN. The stack conducts into QN from the
moment Y passes VDD - \|Vtp\| (the pull-up PMOS is off and QN floats) until CLK falls below Vtn.
Both thresholds come from the models at a DC operating point of the extracted devices. The stack
current is the mean of 20 DC operating points of the two extracted stack devices, with CLK, Y and
QN at the bench's voltages across that window. The capacitance of qn is measured as charge over
swing, with qn of the extracted cell brought out as a port, CLK low, Y high and Q loaded as in
the bench. The droop is the current times the window over the capacitance. It leaves out the
drain while the pull-up is still fading, which adds to the droop, and the coupling from Y's rise,
which takes from it.

The comparison runs at the fast point, where the droop is largest. At ``max_transition`` there
is almost nothing to compare, so the test only holds both under 1% of the supply there. The
relative test runs at twice ``max_transition``, 0.88 ns, which is where the clock slew search puts
the fast point's tolerance, and allows 40%, so a factor of 2 in either direction or the
rising-edge droop in place of the falling one is caught.

===============================  =======  ==========  =========  ======  ==========  =========
point and clock edge             Vtn, V   window, ps  mean, uA   C, fF   hand, mV    bench, mV
===============================  =======  ==========  =========  ======  ==========  =========
own fast, 0.44 ns                0.415    50          1.13       5.76    9.9         6.8
own fast, 0.88 ns (the test)     0.415    204         2.75       5.76    97.3        118.2
typ, 3 ns                        0.457    529         1.74       5.68    161.9       200.5
===============================  =======  ==========  =========  ======  ==========  =========

These come from the test's functions, run on 20 December 2026 after the sizing study. At 0.44 ns
the bench's falling-edge figure is the rise of a low QN, so the two columns measure different
things there, and both stay under 1% of the supply. \|Vtp\| is 0.416 V at the fast point and
0.439 V at typ. The hand figure reads 18% to 19% low at the slower edges.

The rising-edge droop gets the same check at typ and ``max_transition``, where the bench finds it
largest. The stack conducts from CLK passing Vtn until stage two has pulled Y below Vtn. The hand
figure leaves out the pull-up, which turns on once Y is below VDD - \|Vtp\| and gives back part
of the charge, so it reads high: 148.0 mV against the bench's 111.8 mV (a window of 191 ps and a
mean of 4.40 uA on 5.68 fF). The test allows 40%.

Hold floor
----------

Three nodes of the TSPC flop og_tspc_dff_2 are dynamic. Each of them floats for part of every
clock cycle and keeps its level only through its own capacitance, while leakage pulls it towards
the other rail. The longer the clock phase, the further it drifts, so the flop has a lowest clock
frequency. The hold_floor bench finds that frequency with the clock edge at CLK's
``max_transition`` (0.44 ns from 20% to 80%, read from ``cells/char.toml``), because a slow edge
leaves the clocked devices half on for longest.

=====  ===================================  =====================================================
node   floats while                         leaks through
=====  ===================================  =====================================================
X      CLK is high and D is low             the stage-one PMOS on CLK (high X) or NMOS on D
Y      CLK is high and X is low             the precharge PMOS (low Y) or the stage-two stack
QN     CLK is low and Y is high             PMOS Y (low QN) or the stage-three stack (high QN)
=====  ===================================  =====================================================

Stimulus
~~~~~~~~

Each frequency is run in two patterns, each a transient of its own:

* divider: the divide-by-2 of the toggle bench, with Q through a kit sg13g2_inv_1 back to D. Here
  X floats low, after D has fallen behind Q.
* pattern: D from a source with the sampled values 1, 0, 1, 0 and so on, changing in the middle of
  each clock-low phase. Here X floats high for every sampled 0.

In both, a second sg13g2_inv_1 loads Q and the clock starts low with a 50% duty cycle. The run
lasts 2 cycles to settle, 8 checked cycles and a quarter period. Clock and data are PWL sources
whose edges are cut into 10 straight pieces. Each corner is a breakpoint, so ngspice steps finely
through every edge, while the tran step caps the step at a fiftieth of the period and a slow run
still takes a few thousand points. We did not use the pulse source, because with its two corners
a 1 MHz run stepped 0.3 ns through the 0.9 ns ramp and read X 0.1 V low after the rising edge.

Pass condition
~~~~~~~~~~~~~~

A run passes when all of the following hold over the 8 checked cycles:

* Q takes its expected value after every rising edge (the sampled D in the pattern, the inverse of
  its last value in the divider). It crosses half supply exactly once in a cycle whose value
  changes and never otherwise, and stays within 10% of the supply of its rail from the falling
  edge to the next rising edge.
* Every floating span of X, Y and QN stays within 10% of the supply of the level it started at,
  towards the other rail. A span is the stretch of time points at which CLK and the node's other
  signal both sit below 10% or above 90% of the supply, so the clock ramps are left out, and it is
  judged from 1 ns after it opens. In that first nanosecond the edge still couples charge into the
  node (at the slow corner Y fell 0.1 V in the first 0.4 ns of a span). A node driven past its
  rail (X kicked to -0.15 V when D falls, for example) counts as at that rail.

When several nodes fail, the verdict names the one that left its rail after the shortest time
afloat, which is the node that sets the floor.

The charge that a node loses at the edge, before it starts to float, is not leakage and does not
move the floor. It is a node rule of its own: the bench reports, at its first and fastest run, the
largest distance of X, Y or QN from its rail at the start of a span (``float_start_pct``), and a
spec row holds it to 10% of the supply.

Search
~~~~~~

Each pattern is searched on its own, the two side by side. The search walks down a logarithmic
grid from 200 MHz, two points an octave, and stops at the first failing point, so it makes one
failing grid run at most. Five geometric bisections between the last pass and that failure
follow, which leaves the floor within 1.1% above the true value. A first point that fails, or a
grid that passes down to 1 Hz, has no floor and fails the bench. So does a run that ngspice aborts
("timestep too small"): the bench stops and names the deck and log, and the other pattern's
search is stopped too. We stop at the first failure because the divide-by-2 aborts deep in the
failing region, once the flop has lost its state and the loop runs free near mid-supply.

=====================  ===============================================================
figure                 meaning
=====================  ===============================================================
``floor_khz``          the higher of the two patterns' floors, in kHz
``divider_floor_khz``  the divide-by-2's own floor
``pattern_floor_khz``  the driven pattern's own floor
``float_start_pct``    largest distance of X, Y or QN from its rail as a span starts, at
                       200 MHz, in % of the supply (greater of the two patterns)
=====================  ===============================================================

Points
~~~~~~

Leakage is worst at fast process, high supply and 125 C, so besides signoff's corners the bench
runs at two hot points.

========  =======  ======  ===========  =====================================================
point     process  supply  temperature  run by
========  =======  ======  ===========  =====================================================
typ       mos_tt   1.20 V  25 C         signoff, ``[[bench]] hold_floor``
slow      mos_ss   1.08 V  125 C        signoff, ``[[bench]] hold_floor``
typ_hot   mos_tt   1.32 V  125 C        signoff, a ``[[spec]]`` row with ``at``
fast_hot  mos_ff   1.32 V  125 C        our own point, ``.venv/bin/python -m ogee.bench.hold_floor
                                        --fast-hot`` with ``no_corners``
========  =======  ======  ===========  =====================================================

fast_hot is not one of signoff's corners. It is our own run with the kit's ``mos_ff`` section,
and every figure from it is marked as such.

Command
~~~~~~~

``ogee hold-floor og_tspc_dff_2`` prints the figures of the last ``signoff run``, one line for
each point. It reads ``build/signoff/ogee/report.json`` to see that the spec check ran, the rows
on the hold_floor benches from ``signoff/ogee.toml``, and their values from
``build/signoff/ogee/spec/values.csv``. ``--corner NAME`` (repeated or comma-separated) picks
points, and ``--simulate`` runs the same searches here in ``build/bench/hold_floor/CELL/CORNER``
and prints the same lines, with the progress of each search on stderr. The bench takes only the
drawn TSPC flops. Any other cell, an unknown or blank corner, a missing netlist, configuration or
report, or a garbled one stops the command with a one-line message.

Hand calculation
~~~~~~~~~~~~~~~~

``tests/test_hold_floor.py`` checks the floor once by hand. The hold time of a node is
t = C x 0.1 x VDD / I, and the floor is f = 1 / (2 t), because the node floats for half a period.

* C is the sum of the extracted capacitors on the net, the gate capacitance of every device whose
  gate is on it, and the junction capacitance of every drain or source on it. The gate takes
  Cox W (L + DLQ) plus two overlaps Cox W LOV, with Cox from TOXO and EPSROXO. The junctions take
  AD or AS times CJORBOT, PD or PS times CJORSTI and W times CJORGAT, each graded with its built-in
  voltage and exponent at the node's reverse bias. The figures are those of the kit's cards
  sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp with ``pre_layout = 0``, scaled by the corner's TOXO
  and CJOR factors.
* I is the current that a voltage source holding the node at its rail takes, at a DC operating
  point with CLK and D held where the node floats.

We check QN floating low, after a sampled 1 with CLK low. It is the node that fails first in the
pattern at every point. The hand figure must lie within a factor of 1.4 of the bench's pattern
floor either way, so an error of 2 in C or I fails the test. The C and I below are from the runs
of the hand calculation on 20 December 2026 after the sizing study, and the bench floors from the
``signoff run`` of the same day.

========  =======  ========  ==========  =================  ===============
point     C (fF)   I (nA)    hand floor  bench, pattern     hand over bench
========  =======  ========  ==========  =================  ===============
slow      5.91     0.339     265 kHz     248 kHz            1.07
fast_hot  6.18     13.3      8.17 MHz    7.04 MHz           1.16
========  =======  ========  ==========  =================  ===============

Results
~~~~~~~

From the hold_floor and hold_floor_fast_hot benches of the ``signoff run signoff/ogee.toml`` of
20 December 2026, after the sizing study, on the extracted og_tspc_dff_2 (fast_hot is our own
point):

========  ==========  =========  =========  =========  ===========  ===============================
point     floor       divider    pattern    edge loss  trials       first to fail, divider, pattern
========  ==========  =========  =========  =========  ===========  ===============================
typ       44.3 kHz    44.3 kHz   43.8 kHz   28.7%      31 and 31    QN low, QN low
slow      248 kHz     243 kHz    248 kHz    30.9%      26 and 26    Y high, QN low
typ_hot   1.76 MHz    1.76 MHz   1.37 MHz   15.7%      20 and 21    Y high, QN low
fast_hot  15.7 MHz    15.7 MHz   7.04 MHz   13.9%      14 and 16    Y high, QN low
========  ==========  =========  =========  =========  ===========  ===============================

The edge loss is over 10% at every point, so the cell misses that node rule (it stands in
``signoff/pending``). At typ and slow the worst is a high X, which starts its float at 0.856 V
and 0.747 V, as Y discharges under it at the rising edge. The smaller stage-one devices of the
sizing study give X less capacitance than before, when it lost about a fifth of the supply. At
fast_hot a high QN starts its float at 1.137 V in the divider. The study's candidates all miss
this rule, and ``doc/tspc_sizing.rst`` gives each one's figures.

Versus kit
----------

The divider needs these cells because the kit's are too slow, so the versus_kit bench sets each
drawn cell beside its nearest kit cell (``kit`` in ``cells/char.toml``), both extracted, in the
same decks. The point is a 96.6 ps input ramp (20% to 80%) and 46.8 fF on the output, for every
cell. Each deck holds four instances: our cell and the kit cell with the ramp at the pin (bare),
and each again with its own kit sg13g2_buf_2 between the ramp and the pin (driven). Both delays
run from the ramp's 50% point to the output's 50% point, so the driven delay is the one the
divider sees, including what our input capacitance costs the gate that drives it. Each side state
that sensitises the arc is run, and each cell takes its slowest state for each output edge.

The arcs that carry the divider's signals are bounded: CLK to Q of og_tspc_dff_2, A0 and A1 to X
of og_mux2_2 and A to Z of og_tbuf_4 (``bounded`` in ``cells/char.toml``). Their worst driven
ratio of ours over the kit's must stay below 1.0, and each input pin's capacitance (charge over
swing from its ramp, the mean of both edges) within 1.5 times the kit pin's. The select and
enable arcs are recorded without a bound, because the block drives S and TE_B from static
registers, and so is og_msdff_2, because sg13g2_dfrbpq_2 is itself a transmission-gate
master-slave flop.

Setup and hold of the flops are compared as differences in ps, ours minus the kit's, because a
hold time can be negative. Both come from the same rule as the Liberty's (the data-to-clock
offset at which clock-to-Q has grown by 5%, with Q ending at the captured value), at 18.6 ps on
both pins and 1 fF, found by 10 bisection steps. A disable arc never crosses half supply on a
loaded output, so its delay runs to the moment the current of a source pinning Z at mid-supply
has fallen to a tenth of its enabled value, which does not depend on the load.

The bench also simulates again the driven delays that the datasheets print from the
characterisation's ``build/char/compare.json``, and ``*_datasheet`` rows hold the two within 2%.
Every arc, state and edge goes into ``versus_kit.csv`` in the bench's run folder.

.. list-table:: versus_kit (``signoff run signoff/ogee.toml`` of 20 December 2026 after the select and driver study, 8 cores)
   :header-rows: 1

   * - figure
     - typ
     - slow
     - bound
   * - og_tspc_dff_2 CLK to Q, driven ratio
     - 0.964
     - 0.981
     - below 1.0
   * - og_tspc_dff_2 CLK to Q, bare ratio
     - 0.966
     - 0.996
     - recorded
   * - og_tspc_dff_2 largest capacitance ratio (CLK)
     - 1.214
     - 1.209
     - 1.5
   * - og_tspc_dff_2 setup and hold minus the kit's
     - -75.8 and +20.4 ps
     - -133.0 and +22.7 ps
     - recorded
   * - og_msdff_2 CLK to Q, driven ratio
     - 1.112
     - 1.134
     - recorded
   * - og_msdff_2 largest capacitance ratio (D)
     - 3.300
     - 3.406
     - recorded
   * - og_msdff_2 setup and hold minus the kit's
     - -119.7 and +35.2 ps
     - -191.5 and +68.1 ps
     - recorded
   * - og_mux2_2 A0 and A1 to X, driven ratio
     - 0.939
     - 0.932
     - below 1.0
   * - og_mux2_2 A0 and A1 to X, bare ratio
     - 0.914
     - 0.902
     - recorded
   * - og_mux2_2 S to X, driven ratio
     - 0.950
     - 0.944
     - recorded
   * - og_mux2_2 largest capacitance ratio (A0)
     - 1.176
     - 1.175
     - 1.5
   * - og_tbuf_4 A to Z, driven ratio
     - 0.967
     - 0.965
     - below 1.0
   * - og_tbuf_4 A to Z, bare ratio
     - 0.955
     - 0.951
     - recorded
   * - og_tbuf_4 TE_B enable, driven ratio
     - 1.047
     - 1.047
     - recorded
   * - og_tbuf_4 largest capacitance ratio (A)
     - 0.977
     - 0.975
     - 1.5
   * - og_tbuf_4 and sg13g2_ebufn_4 disable, slower edge
     - 88.2 and 79.3 ps
     - 117.5 and 107.8 ps
     - recorded

All three bounded cells meet their bounds at both corners. The widths of og_tbuf_4 and og_mux2_2
come from the select and driver study (``doc/select_driver_study.rst``). Before it, og_mux2_2's
first stage was 0.84/0.50 um against the kit's 1.0/0.74 um and it took 1.100 times the kit's
delay at typ and 1.117 at slow, and og_tbuf_4 took 0.972 and 0.969. og_msdff_2's D enters through
a transmission gate, so while the gate is open D also charges the master latch's node behind it,
where the kit flop's D sees only the gates of two 0.42 um transistors. That is why its capacitance
ratio is 3.3.

``tests/test_versus_kit.py`` holds the bench's bare delay of og_mux2_2 from A0 rising within 1% of
a single plain deck on the same netlists, and its capacitance of A0 within 15% of the committed
Liberty's.

Second opinions
---------------

Each kind of figure that the benches print is checked once against a hand calculation or a
plain ngspice deck that shares no stimulus or measurement code with the bench. The tolerance of
each is tight enough to catch a factor of 2 or a swapped edge.

.. list-table::
   :header-rows: 1

   * - figure
     - checked against
     - tolerance
     - test
   * - toggle limit, typ
     - plain divide-by-2 decks 3% below and above it
     - passes below, fails above
     - ``tests/test_toggle.py``
   * - paper clock-to-Q, typ
     - a plain deck, and the committed typical Liberty
     - 2% and 5%
     - ``tests/test_paper.py``
   * - paper outcome at 50 kHz and 10 kHz, slow
     - a plain deck of a held 1 through the clock-low phase
     - held above 90%, or lost below half supply
     - ``tests/test_bench_second.py``
   * - glitch, rising edge, typ
     - a plain deck with D held low
     - 10%
     - ``tests/test_bench_second.py``
   * - glitch, falling edge, our fast point
     - charge over the conducting window, at twice max_transition
     - 40%
     - ``tests/test_glitch.py``
   * - glitch, rising edge, typ
     - charge over the conducting window, at max_transition
     - 40%
     - ``tests/test_glitch.py``
   * - sizing sweep's drain and source figures, og_tspc_dff_2
     - Magic's extraction of the same layout, device by device
     - 1%
     - ``tests/test_sizing.py``
   * - hold floor, slow and our fast hot point
     - node capacitance over off-state current
     - a factor of 1.4
     - ``tests/test_hold_floor.py``
   * - edge loss, typ
     - a plain deck reading X 1 ns into the clock-high phase
     - 10%
     - ``tests/test_bench_second.py``
   * - versus_kit bare delay, og_mux2_2 A0 to X rising, typ
     - a plain deck
     - 1%
     - ``tests/test_versus_kit.py``
   * - versus_kit driven delays, every cell and corner
     - the characterisation session's, which the datasheets print
     - 2%
     - ``versus_kit_*_datasheet`` rows
   * - versus_kit capacitance, og_mux2_2 A0, typ
     - the committed Liberty
     - 15%
     - ``tests/test_versus_kit.py``
   * - versus_kit disable delay, og_tbuf_4, typ
     - the committed Liberty's three_state_disable tables
     - 5%
     - ``tests/test_versus_kit.py``
   * - versus_kit setup, og_tspc_dff_2 D rising, typ
     - the committed Liberty
     - 5 ps
     - ``tests/test_versus_kit.py``
   * - settled currents of og_tbuf_4's output stage, typ
     - a plain deck's DC operating point
     - 1%
     - ``tests/test_select_driver.py``
   * - internal energy, og_mux2_2 A0 to X falling, typ
     - the supply current of a plain deck integrated by hand, less leakage
     - 10%
     - ``tests/test_energy.py``

Run time
--------

signoff runs each bench once per corner, and our own points once. The times below are the wall
time of each bench command in the clean-clone ``.ci/run`` of commit 956f722 on two cores
(20 December 2026), where the whole ``signoff run`` took 503 s and the spec check 489 s of it.
signoff runs several benches at once, so each one shares the two cores with others, and
versus_kit ran its two corners side by side at the end. Each bench's ``minutes`` in
``signoff/ogee.toml`` is about twice its longest time here, and never under one minute.

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow
     - other points
     - ``minutes``
   * - toggle
     - 156 s
     - 110 s
     -
     - 6
   * - hold_floor
     - 42 s
     - 36 s
     - 23 s (typ at 1.32 V and 125 C)
     - 2
   * - hold_floor_fast_hot
     -
     -
     - 20 s (our own point)
     - 1
   * - paper
     - 13 s
     - 15 s
     -
     - 1
   * - glitch
     - 5 s
     - 3 s
     -
     - 1
   * - glitch_fast_own
     -
     -
     - 4 s (our own point)
     - 1
   * - clock_slew
     - 10 s
     - 17 s
     -
     - 1
   * - versus_kit
     - 193 s
     - 196 s
     -
     - 9
