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
