Benches
=======

Hold floor
----------

Three nodes of the TSPC flop og_tspc_dff_2 are dynamic. Each of them floats for part of every
clock cycle and keeps its level only through its own capacitance, while leakage pulls it towards
the other rail. The longer the clock phase, the further it drifts, so the flop has a lowest clock
frequency. The hold_floor bench finds that frequency with the clock edge at CLK's
``max_transition`` (0.54 ns from 20% to 80%, read from ``cells/char.toml``), because a slow edge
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
fast_hot  mos_ff   1.32 V  125 C        our own point, ``python3 -m ogee.bench.hold_floor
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
and prints the same lines, with the progress of each search on stderr. An unknown cell or corner,
a missing netlist, configuration or report, or a garbled one stops the command with a one-line
message.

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
pattern at slow and at fast_hot. The hand figure must lie within a factor of 1.4 of the bench's
pattern floor either way, so an error of 2 in C or I fails the test. The C and I below are from
the runs of the hand calculation on 20 December 2026, and the bench floors from the
``ogee hold-floor og_tspc_dff_2 --simulate`` run of the same day.

========  =======  ========  ==========  =================  ===============
point     C (fF)   I (nA)    hand floor  bench, pattern     hand over bench
========  =======  ========  ==========  =================  ===============
slow      5.91     0.339     265 kHz     245 kHz            1.08
fast_hot  6.18     13.3      8.17 MHz    7.04 MHz           1.16
========  =======  ========  ==========  =================  ===============

Results
~~~~~~~

From ``ogee hold-floor og_tspc_dff_2 --simulate`` on 20 December 2026, on the extracted
og_tspc_dff_2 (fast_hot is our own point):

========  ==========  =========  =========  =========  ===========  ===============================
point     floor       divider    pattern    edge loss  trials       first to fail, divider, pattern
========  ==========  =========  =========  =========  ===========  ===============================
typ       43.8 kHz    43.3 kHz   43.8 kHz   20.9%      31 and 31    QN low, QN low
slow      285 kHz     285 kHz    245 kHz    24.0%      25 and 26    X low, QN low
typ_hot   2.57 MHz    2.57 MHz   1.39 MHz   10.1%      19 and 21    Y high, QN low
fast_hot  41.1 MHz    41.1 MHz   7.04 MHz   30.3%      11 and 16    Q, QN low
========  ==========  =========  =========  =========  ===========  ===============================

The edge loss is over 10% at every point, so the cell misses that node rule (it stands in
``signoff/pending``). A high X loses about a fifth of the supply at the rising edge, while Y
discharges under it. About half of that comes through the 0.39 fF of extracted wiring between x
and y: with that capacitor taken out of the netlist, X starts at 88% of the supply at typ. A high
Y loses 10% to 15% at the rising edge, as QN falls under it, and in the divider some more when D
falls and kicks X below ground.

At fast_hot the divide-by-2 meets a falling edge with D low, so X rises through the stage-one
PMOS while the stage-two NMOS on CLK still conducts. Y dips to 0.74 V, PMOS Y conducts, and the
low QN starts its span at 0.40 V. From there it leaks up far enough within a few tens of ns that Q
leaves 10% of VDD, which sets the divider's floor at 41 MHz, six times the driven pattern's.
The four points took 75 s of wall time together, the two patterns of each point side by side.
