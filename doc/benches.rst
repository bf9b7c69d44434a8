Benches of the TSPC study
=========================

The benches show what the TSPC flop is for and where it stops working: how fast it divides, how
slow a clock it survives, and how far its outputs move at clock edges that must leave them alone.
Each one is a `[[bench]]` of ``signoff/ogee.toml``, so it runs once per corner inside
``signoff run``, on the netlists that ``signoff extract`` writes. The figures that the datasheets
and the ``ogee`` commands use are rows of the spec table, which ``signoff run`` leaves in
``build/signoff/ogee/spec/values.csv``. Rows without a limit are marked ``stretch`` and only
recorded.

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

.. list-table:: Toggle limits (``signoff run signoff/ogee.toml --only spec`` on 20 December 2026)
   :header-rows: 1

   * - corner
     - og_tspc_dff_2
     - sg13g2_dfrbpq_2
     - ratio
   * - typ
     - 4.132 GHz
     - 2.844 GHz
     - 1.453
   * - slow
     - 2.608 GHz
     - 1.728 GHz
     - 1.509

``ogee toggle CELL --div2 --corner NAME`` prints a flop's limit from the last signoff run, and
with ``--simulate`` runs the same search in ``build/bench/toggle/CELL/CORNER`` (og_msdff_2 only
this way). ``tests/test_toggle.py`` checks the divide-by-2 rule on drawn waveforms, just inside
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

From ``signoff sim signoff/ogee.toml paper --corner typ`` and ``--corner slow``, runs of
20 December 2026 on the extracted netlists.

=======================  ==========================  ============================
figure                   typ (mos_tt, 1.20 V, 25 C)  slow (mos_ss, 1.08 V, 125 C)
=======================  ==========================  ============================
``tspc_c2q_rise_ps``     122.60                      197.13
``tspc_c2q_fall_ps``     99.06                       152.80
``tspc_works_500mhz``    1                           1
``tspc_works_50khz``     1                           1
``tspc_works_10khz``     1                           0
``msdff_c2q_rise_ps``    159.70                      257.06
``msdff_c2q_fall_ps``    157.32                      246.22
``msdff_works_500mhz``   1                           1
``msdff_works_50khz``    1                           1
``msdff_works_10khz``    1                           1
=======================  ==========================  ============================

The TSPC clock-to-Q is 23% to 38% shorter than the static flop's at both corners. At 500 MHz
the paper gives 70 ps for its TSPC flop and 120 ps for its master-slave flop, in another process
and another simulator, so those figures are context and never pass marks. Our typical TSPC
clock-to-Q agrees with the committed typical Liberty read at 25 ps and 2.9 fF (121.4 ps rising,
98.7 ps falling).

The paper's TSPC flop already failed at 50 kHz. Ours holds at 50 kHz at both corners and at
10 kHz at typ, and fails only at 10 kHz at the slow corner. There it loses a stored 1: while CLK is
low, QN floats low, leaks up, and Q falls about 17.7 us into the 50 us low phase, before D moves.
A stored 0 is kept. At 50 kHz the low phase lasts 10 us, and Q stays above 1.066 V.
og_msdff_2 is static and works everywhere, as in the paper.

Each bench invocation took about 9 s of wall time at either corner (12 s under ``signoff sim``)
on the shared 8-core machine, so ``minutes = 1`` leaves more than twice that.

The 125 C run of the design review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review feared that the 10 kHz run at the slow corner would stop with "timestep too
small". With D driven from a source, it finishes under the bench's own settings, and
``tests/test_paper.py`` keeps exactly that run and checks its outcome (the lost 1 above). The
run that does abort is the free-running divide-by-2 of og_tspc_dff_2 at mos_ss, 1.08 V and
125 C, with a 10 kHz clock, a 0.54 ns clock edge and a step of a thousandth of a period over 10
periods. It stops on node ``xdut.x`` with the default settings, with Gear and with Gear and an
rshunt of 1e15, and the tests keep all three. An aborted run is a failed run of the bench, never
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
``cells/char.toml`` (0.54 ns). The largest transient step is 2 ps, because 10 ps read the typical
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
(for example ``rise_qn 10.07% at rise 1 (Q = 0), over 10%``). It exits non-zero only when a run
fails (an ngspice error or abort, a missing netlist, a garbled or short waveform). The 10% limit
is held by the spec rows on ``worst_pct``.

Points
~~~~~~

``python3 -m ogee.bench.glitch`` is the signoff bench. It runs once per signoff corner (typ,
mos_tt at 1.2 V and 25 C, and slow, mos_ss at 1.08 V and 125 C) on signoff's header and extracted
netlist. The falling-edge charge loss is largest at fast process and low temperature, so
``python3 -m ogee.bench.glitch --fast-own`` runs the same bench at our own point mos_ff, 1.32 V,
-40 C, which is not a signoff corner. Outside signoff it takes ``build/extracted`` and writes to
``build/bench/glitch_fast_own``. Each invocation makes two runs side by side and took 3.3 s of
wall time on this machine.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/ogee.toml glitch --corner typ`` and
``--corner slow`` and from ``python3 -m ogee.bench.glitch --fast-own``, run on 20 December 2026.

==============================  ======  =======  ======  =======  ======  ===========
point                           rise Q  rise QN  fall Q  fall QN  worst   beyond rail
==============================  ======  =======  ======  =======  ======  ===========
typ                             0.22    10.07    0.16    1.16     10.07   6.92
slow                            0.22    8.13     0.23    1.15     8.13    6.66
mos_ff, 1.32 V, -40 C (own)     0.31    15.04    0.14    0.49     15.04   6.83
==============================  ======  =======  ======  =======  ======  ===========

Q itself never moves by more than 0.4%. The worst figure at every point is the droop of a high QN
at a rising edge that samples 0 again, and it grows with the clock edge:

==============================  ==============  ===========================
point                           rise QN, 25 ps  rise QN, ``max_transition``
==============================  ==============  ===========================
typ                             7.95            10.07
slow                            7.63            8.13
mos_ff, 1.32 V, -40 C (own)     8.64            15.04
==============================  ==============  ===========================

On a slow rising edge the precharge PMOS keeps Y high until CLK passes VDD - \|Vtp\|, while the
stage-three NMOS on CLK has conducted since CLK passed Vtn, so QN droops until Y has fallen. A
sweep of the rising edge with the bench's own trial, run once on 20 December 2026 and not kept,
gave 9.55%, 10.82% and 13.19% at 100, 200 and 400 ps at the fast point, and 9.53% at 400 ps at
typ. So with the present sizes the 10% rule on QN is missed at typ and at the fast point at the
``max_transition`` edge, and at the fast point a narrower ``max_transition`` would not help.

At the falling edge the droop of a high QN is 0.2 mV or less at ``max_transition`` at every
point. Y passes VDD - \|Vtp\| only after CLK is already below Vtn at typ and slow, and 48 ps
before it at the fast point. The falling-edge QN figures in the table come from a low QN instead,
which rises by 12 to 14 mV at typ and slow when the flop has just stored a 1. The droop grows quickly on slower edges (at the fast point 3.0% at
0.8 ns and 8.8% at 1.08 ns), which is what the clock slew search finds.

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
is almost nothing to compare (7.4 mV by hand, 0.1 mV simulated), so the test only holds both
under 1% of the supply there. The relative test runs at twice ``max_transition``, 1.08 ns, which
is where the clock slew search puts the fast point's tolerance, and allows 40%, so a factor of 2
in either direction or the rising-edge droop in place of the falling one is caught.

===============================  =======  ==========  =========  ======  ==========  =========
point and clock edge             Vtn, V   window, ps  mean, uA   C, fF   hand, mV    bench, mV
===============================  =======  ==========  =========  ======  ==========  =========
own fast, 0.8 ns                 0.415    128         1.65       5.75    36.7        39.6
own fast, 1.08 ns (the test)     0.415    226         2.37       5.75    93.2        116.5
typ, 3 ns                        0.457    387         1.28       5.68    86.9        115.4
===============================  =======  ==========  =========  ======  ==========  =========

These come from the test's functions, run on 20 December 2026. \|Vtp\| is 0.416 V at the fast
point and 0.439 V at typ. The extracted capacitors on qn add up to 0.94 fF, and the rest of the
5.75 fF is the gates of the output inverter and the drains on qn. The hand figure reads 7% to 25%
low over these cases, so the test passes with room at 20% low.
