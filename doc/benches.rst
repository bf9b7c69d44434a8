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
