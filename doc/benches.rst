Benches
=======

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
