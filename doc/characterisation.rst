Characterisation
================

``ogee char --corner typ,slow`` turns the extracted netlists of the drawn cells into one Liberty
file per corner and one Verilog model per cell. It first runs ``signoff extract`` on the drawn
cells and their nearest kit cells, so every figure is measured on exactly the netlist that
``signoff`` simulates again. It then starts one ngspice session for each corner, in parallel, each
on one thread and in its own run folder under ``build/char/``. A session loads the models once
and runs every measurement of its corner from one generated control script, changing sources and
loads with ``alter`` between runs and destroying each run's plots, so its memory stays flat.

Python reads the ``name = value`` lines that the script prints. A missing, repeated,
non-numeric or non-finite value, a failed measurement or any ngspice error stops the command with
the deck and log named. The Liberty of every corner and the Verilog models are written to
temporary names and renamed into ``build/lib`` and ``build/verilog`` together, only after every
corner has finished, so a failure anywhere leaves every view as it was. ``make views`` copies them
into the committed ``lib/`` and ``verilog/`` folders, and the ``[[rebuilt]]`` entries of
``signoff/ogee.toml`` hold the two to each other.

=========  =======  ======  ===========  ==============================
corner     process  supply  temperature  Liberty
=========  =======  ======  ===========  ==============================
typ        mos_tt   1.20 V  25 C         ``ogee_typ_1p20V_25C.lib``
slow       mos_ss   1.08 V  125 C        ``ogee_slow_1p08V_125C.lib``
=========  =======  ======  ===========  ==============================

The corners are read from ``signoff/ogee.limits.toml``, and each cell's logic, load axis and pin
limits from ``cells/char.toml``.

Conventions
-----------

We follow the kit's Liberty: ns, pF, pW and pJ, delays at 50% of the supply, slews from 20% to
80%, and inputs driven by an ideal source with a straight ramp whose 20% to 80% time is the table's
slew. That is also what ``signoff`` drives when it simulates again.

========================  ====================================================================
figure                    how it is measured
========================  ====================================================================
delay and slew tables     5 input slews by 5 loads, one transient for both edges of an arc.
                          Every side state that sensitises the arc is run, and each table point
                          gives the slowest state's delay with that state's slew. Where the
                          states of a pin differ in sense (S of the select) each state has its
                          own arc with ``when``, and a non-unate arc without ``when`` takes the
                          slowest of them.
enable arcs               the output rests at the other rail, held there through a 10 ohm switch
                          that opens 10 ps before the enable edge starts.
disable arcs              the output is pinned at mid-supply, and the delay runs from the enable
                          pin's 50% point to the moment the driver's current has fallen to a
                          tenth. The transition tables repeat the delay, as the kit's do.
setup and hold            3 by 3 tables over the smallest, middle and largest slews of the data
                          and clock pins. A reference run with the data long settled gives
                          clock-to-Q, then 10 bisection steps find the data-to-clock offset at
                          which clock-to-Q has grown by 5%, as in the lecture notes' section on
                          determining setup and hold time (figure 8.27). A trial passes only if
                          clock-to-Q is within 5% of the reference and Q ends within 10% of the
                          captured value. The table gives the passing side of the last step.
minimum pulse width       the same search on the width of a lone high or low clock pulse, with
                          both data values, at the clock's three constraint slews. A pulse
                          narrower than one ramp turns back before reaching the far rail.
pin capacitance           charge drawn from the input's source over each edge, over the supply,
                          at the middle slew and the smallest load, the largest over the states.
three-state output        the same charge with the driver off and the data inputs low, driving
                          the output through the switch.
leakage                   power from every source in each input state (for flops also the
                          stored value). Logic cells use the DC operating point. Flops set their
                          state in a transient with gear integration and are read 50 us later,
                          because nodes between stacked off devices settle through leakage
                          alone. The TSPC flop would lose its state by then, so it is read from
                          1.5 to 1.9 us after the state is set. By then the order in which the
                          state was reached moves the figure by about 10% at most, while it
                          moved it by a factor of 2 at 200 ns, and QN has drooped by under
                          50 mV.
internal energy           supply energy over each edge's window, less leakage and, where the
                          output rises, the load's CV2. Clock and data pins also get the energy
                          of edges that leave Q as it is.
input-pin energy          the same supply energy for the edges of an input that move no output,
                          at the smallest load, one ``internal_power`` group per quiet side
                          state with that state as ``when`` (A0 of the select while S is high,
                          S while A0 equals A1, A of the driver while TE_B is high). TE_B always
                          turns Z on or off, so its group, without ``when``, holds the edges
                          taken with Z held at the level that A drives, the larger of the two
                          levels of A, as on a bus where another driver already holds the line.
========================  ====================================================================

An input edge can push charge back into VDD through the gate-to-source capacitance of a PMOS, so
a rising input's entry is often negative. Rise plus fall is what a pin costs per cycle.

The Liberty also carries what swap and SDF tools read. Each cell has a ``cell_footprint`` that is
its name without the drive (``og_tspc_dff`` for og_tspc_dff_2), under ``in_place_swap_mode :
match_footprint``, so a tool may swap drives of one cell but never an og_ cell for a kit cell,
whose footprints carry no prefix. Outputs carry ``min_capacitance``, the smallest load of their
axis. Every arc with a ``when`` has the same state as ``sdf_cond`` (``A0 == 1'b0 && A1 == 1'b1``),
and the enable and disable arcs have ``sdf_edges : start_edge``, as the kit writes them.

Each table template carries the axes of the tables that use it, so there is one template for each
set of axes (``delay_5x5_1`` for CLK's slews up to its 0.44 ns max_transition, ``delay_5x5_2`` for
the other pins). ABC, which Yosys and ORFS use to map logic, crashes on a template that declares
its variables without indices. Dynamic cells (``dynamic = true`` in ``cells/char.toml``, the TSPC
flops) carry ``dont_use : true``, so that synthesis never infers them. A plain flop then maps onto
og_msdff_2 or a kit flop, and a TSPC flop is used only where a netlist instantiates it.

Transient steps are bounded by an eighth of the expected output edge, because a coarser step
moved the 20% to 80% slew of a 45 ps edge by more than 1%. Searches compare clock-to-Q with their
own reference run, so they use a fixed 25 ps step.

Clock slew of the TSPC flop
---------------------------

A slow clock edge turns on both halves of a clocked stage of og_tspc_dff_2, and at the falling
edge the stage-three NMOS still conducts while Y precharges. Each corner's session therefore
also searches the slowest clock edge at which the flop samples 1, 0, 1, 0 with Q within 10% of
its rails and QN within 10% of its rail from each falling edge to the next rising one. The
search walks a doubling grid from 25 ps until the first failure and then bisects six times.
The same search runs as our own run at mos_ff, 1.32 V and -40 C, which is not a ``signoff``
corner, because the falling-edge charge loss on QN is largest there.

CLK's ``max_transition`` is a committed input in ``cells/char.toml``, set at half the smallest
tolerance and rounded down. ``ogee char`` fails when the smallest tolerance is below twice that
value, or when the value has fallen more than 10% under half the tolerance. The ``clock_slew``
bench of ``signoff/ogee.toml`` runs the same search at ``signoff``'s corners, and its spec row
holds the tolerance to at least twice ``max_transition``.

The figures below come from the ``ogee char --corner typ,slow`` run of 20 December 2026, after
the sizing study, whose Liberty files are committed in ``lib/`` (its ``build/char/summary.json``).

=================================  ==========
point                              tolerance
=================================  ==========
typ                                2.363 ns
slow                               4.989 ns
mos_ff, 1.32 V, -40 C (own run)    0.882 ns
=================================  ==========

So CLK's ``max_transition`` is 0.44 ns, and the last column of every CLK table stays at half
the fast point's tolerance. Before the sizing study it was 0.54 ns, with a fast-point tolerance
of 1.083 ns, where plain decks written apart from the search put the limit in the same bracket
(QN drooped 9.7% at the found edge and 10.3% one grid step above it). Those decks were not kept
and were not rerun on the present sizes. ``tests/test_clock_slew.py`` holds the search's 10% rule
to a toy circuit whose droop is known by hand, just inside and just past the limit.

Engine check
------------

The same engine characterises sg13g2_dfrbpq_2 (RESET_B tied high), sg13g2_mux2_2 and
sg13g2_ebufn_4 on their own extracted netlists, and holds them against the kit's shipped Liberty
of the same corner at one point (input slew 96.6 ps, load 46.8 fF for the _2 cells and 93.6 fF
for ebufn_4, and constraints at the sharpest slews), interpolated where needed. Errors are taken
relative to the kit's figure, but never to less than 10 ps. Disable arcs are left out, because the
kit's are load-independent figures of its own definition.

The kit's three-state tables count Z's own capacitance in their load axis: sg13g2_ebufn_4's rise
axis starts at 9.84 fF, which is 1 fF plus Z's rise capacitance of 8.84 fF, and its fall axis at
15.5 fF. Our load is what hangs on the pin, so the check reads a three-state table at the load
plus Z's capacitance for that edge. Before we did that, the kit's A to Z fall slew looked 11.8%
faster than ours at typ; read at the right load it is 2.6% slower.

=======  =======  ===============  =====================================================
corner   figures  median error     worst error
=======  =======  ===============  =====================================================
typ      32       6.3%             124% (sg13g2_dfrbpq_2 hold, D rising, sharpest slews)
slow     32       4.7%             122% (the same figure)
=======  =======  ===============  =====================================================

Delays and slews agree within 12% except the ebufn_4 enable arc falling (30% at typ and 34% at
slow), and the kit's delays run 5% to 12% slower than ours on its own extracted cells. The flop's
constraints differ by definition: ours are taken at 5% clock-to-Q growth, while the kit's Liberty
does not state its rule and gives much smaller setup and negative hold times. Each figure over 10%
stands in ``signoff/pending`` under a ``char:engine:`` key with both values. The figures come from
the ``ogee char --corner typ,slow`` run of 20 December 2026 that made the committed datasheets.

Comparison with the kit
-----------------------

The datasheets set each cell beside its nearest kit cell (``kit`` in ``cells/char.toml``), so the
sessions also run the kit cells, on their own extracted netlists, at the datasheets' points:

=======  ==========  =======
point    input slew  load
=======  ==========  =======
first    18.6 ps     1 fF
middle   96.6 ps     46.8 fF
last     329.4 ps    129.6 fF
=======  ==========  =======

They also run the 96.6 ps row over every load of the cell's axis for the datasheets' plots, the
middle slew at 1 fF for pin capacitance, every leakage state and, for the flop, setup and hold at
the sharpest slews. A _4 kit cell gets 46.8 fF and 129.6 fF added to its load axis.

The driven delay is the one the divider sees. A kit sg13g2_buf_2 drives the pin from a 96.6 ps
ramp, the output carries 46.8 fF, and the delay runs from the ramp's 50% point at the buffer's
input to the output's 50% point. Each session runs it on a second testbench of every cell, with a
buffer on each input, for the bounded pins of our cells (``bounded`` in ``cells/char.toml``), the
clock of every flop, and the same pins of the kit cells. Each figure is the slowest side state.

``ogee char`` writes all of this to ``build/char/compare.json``, from which ``ogee datasheet``
makes ``doc/datasheets``. The versus_kit bench simulates the driven delays again inside ``signoff
run`` (``doc/benches.rst``).

The datasheets compare the flops at a clock slew of 96.6 ps and a load of 46.8 fF, with setup and
hold at the sharpest slews (18.6 ps on both pins). All figures are in ps.

======  =================  =========  =========  ==========  ==========  ========  ========
corner  cell               CLK to Q   CLK to Q   setup,      setup,      hold,     hold,
                           rise       fall       D rise      D fall      D rise    D fall
======  =================  =========  =========  ==========  ==========  ========  ========
typ     og_tspc_dff_2      239        185        47          79          27        -41
typ     og_msdff_2         282        279        10          35          35        22
typ     sg13g2_dfrbpq_2    248        251        184         152         15        -12
typ     kit Liberty        277        267        112         112         -61       -34
slow    og_tspc_dff_2      371        283        71          119         46        -59
slow    og_msdff_2         436        426        22          60          59        40
slow    sg13g2_dfrbpq_2    373        383        305         249         22        -23
slow    kit Liberty        415        404        191         179         -100      -49
======  =================  =========  =========  ==========  ==========  ========  ========

The sg13g2_dfrbpq_2 rows other than "kit Liberty" are our engine's runs of the kit's extracted
cell with RESET_B tied high.

The searches' fixed 25 ps step is too coarse for the kit flop's hold. With D rising at the
sharpest slews, plain decks with a 2 ps step show clock-to-Q still within 5% when D moves 9.8 ps
after the clock, while our search gives 14.8 ps, and the versus_kit bench's own search with 2 ps
steps gives about 7 ps. ``tests/test_char_setup.py`` keeps that case as a listed miss. The same
plain-deck check of og_tspc_dff_2's setup, D rising, passes within 5 ps.

Run time
--------

A calibration session of 200 runs (``tools/calibrate_char.py``: 25 clock-to-Q table runs and
eight searches of og_tspc_dff_2, 50 select table runs, the buffer's data arc and leakage) was
timed at the typical corner before the budget was fixed.

==========================  ======  ========  ===========
session                     runs    wall      peak memory
==========================  ======  ========  ===========
calibration, typ            200     29.0 s    20.7 MB
typ                         1601    256.2 s   84.2 MB
slow                        1601    259.0 s   84.2 MB
clock slew, own fast run    17      8.5 s     82.6 MB
==========================  ======  ========  ===========

The sessions' figures come from the clean-clone ``.ci/run`` of commit 956f722 on 2 cores
(20 December 2026), where the three sessions ran in parallel and the whole command took 263.0 s.
Of the 1601 runs of a corner, 113 are the kit cells at the datasheets' points with their leakage,
and the driven delays of both cells. That whole CI run took 972 s: installs 6 s, pytest 197 s,
the build with characterisation and datasheets 266 s, and ``signoff run`` 503 s.

A session's memory grows with the length of its control script, about 25 kB for each unrolled
run, and not with the simulations: 500 runs of one block in a ``repeat`` loop peaked at 17 MB,
against 30 MB for the same 500 runs written out.
