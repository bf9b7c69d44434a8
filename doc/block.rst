Prescaler block
===============

The prescaler is where the cells prove that they place, route and work together with the kit's
cells. It is the 4/5 dual-modulus prescaler of a PLL feedback divider, with a select of its
divided clocks and an observation line, written as a netlist of cells in ``block/prescaler.v``
and placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform.

Operation
---------

Three TSPC flops count CLK_IN with D1 = !Q2 & !Q3, D2 = Q1 and D3 = Q2 & MC. With MC high they
count 000, 100, 110, 011, 001 (Q1 Q2 Q3) and divide by 5; with MC low they count 000, 100, 110,
010 and divide by 4. Every other state joins the count within two clocks, so the divider has no
reset. PS_OUT is Q2 through a buffer, high for two CLK_IN periods and low for two or three.

Three kit flops with reset divide PS_OUT by 2, 4 and 8, and a fourth TSPC flop divides CLK_IN by
2. SEL picks one of these four clocks for CLK_OUT, and OBS_SEL picks one of four signals for the
observation line OBS, which four og_tbuf_4 drivers share. MC, SEL and OBS_SEL are loaded into
og_msdff_2 registers on CFG_CLK.

=========  =========  ============================================================
port       direction  function
=========  =========  ============================================================
CLK_IN     input      prescaler input clock
MC         input      modulus control, loaded on CFG_CLK: 1 divides by 5, 0 by 4
SEL[1:0]   input      CLK_OUT select, loaded on CFG_CLK (table below)
OBS_SEL    input      OBS select, two bits, loaded on CFG_CLK (table below)
CFG_CLK    input      loads MC, SEL and OBS_SEL on its rising edge
RESET_B    input      resets the three divide-by-2 stages after PS_OUT, low active
PS_OUT     output     CLK_IN divided by 4 or 5
CLK_OUT    output     the selected divided clock
OBS        output     the observed signal, driven by exactly one og_tbuf_4
=========  =========  ============================================================

=====  =====================  ================================
value  CLK_OUT (SEL)          OBS (OBS_SEL)
=====  =====================  ================================
0      CLK_IN / 2             CLK_OUT
1      PS_OUT / 2             PS_OUT
2      PS_OUT / 4             MC as loaded
3      PS_OUT / 8             CLK_IN / 2
=====  =====================  ================================

The enables of the OBS drivers are a one-hot decode of the loaded OBS_SEL in kit gates
(sg13g2_or2_1, two sg13g2_nand2b_1 and sg13g2_nand2_1). While a new OBS_SEL is loaded, the old
and the new driver can both be on for a gate delay, so OBS is briefly contended. This is a test
line, and that contention is accepted.

Cells
-----

The block uses the four drawn cells, and kit cells stand in for those that are not drawn yet.

=================  ======  ==========================================  ==================
cell               count   role                                        stands in for
=================  ======  ==========================================  ==================
og_tspc_dff_2      4       divider flops 1 to 3, CLK_IN divide-by-2
og_msdff_2         5       MC, SEL and OBS_SEL registers
og_mux2_2          3       the 4:1 clock select                        og_mux4_2
og_tbuf_4          4       OBS drivers
sg13g2_buf_8       1       drives every TSPC clock pin from CLK_IN     og_clkbuf_8
sg13g2_nor2_1      1       D1 ahead of flop 1                          og_tspc_and2dff_2
sg13g2_and2_1      1       D3 ahead of flop 3                          og_tspc_and2dff_2
sg13g2_dfrbp_1     3       divide-by-2 stages after PS_OUT             og_tspc_dffr_2
sg13g2_buf_2       1       PS_OUT, so Q2 does not drive the port
sg13g2_inv_1       1       feedback of the CLK_IN divide-by-2
decode gates       4       OBS enables
=================  ======  ==========================================  ==================

Flow
----

``ogee block`` (or ``make block``) needs the built views of ``make library`` and runs two steps
into ``build/block``:

1. ``block/synth.tcl`` in Yosys reads the kit's and our typical Liberty with ``read_liberty
   -lib``, reads the netlist, checks the hierarchy and writes the netlist again with a driver
   report (``check`` without ``-assert``). The flow's own synthesis cannot be used, because its
   ``check -assert`` stops on the four drivers of OBS.
2. The ORFS flow (``block/config.mk``) takes that netlist through SYNTH_NETLIST_FILES, with our
   LEF, Liberty and GDS from ``build/`` beside the kit's. Its stages are echoed as they start,
   and the whole log goes to ``build/block/flow.log``.

``ogee block`` stops with a one-line message when a view, a tool, FLOW_HOME or a stage is
missing, and it empties ``build/block/orfs`` first, so every run starts clean.

Several settings differ from the platform's defaults:

* ``PRE_FLOORPLAN_TCL`` sets dont_touch on every instance of the netlist, so the flow never
  removes the clock buffer as a plain buffer and never swaps a TSPC flop for another of its
  footprint. ``global_connect`` skips the supply pins of dont_touch instances, so the PDN step
  lifts the flag and sets it again around its own connection.
* The clock tree is built for CFG_CLK only (``CTS_ARGS`` with ``-clk_nets CFG_CLK``, clusters of
  8 at most for the kit's fanout limit). The clk net keeps the block's own clock buffer as the
  only driver of the TSPC clock pins. The tree builder must reconnect the registers, so their
  dont_touch is lifted during CTS and set again before any repair. The flow's own repair in the
  CTS step is skipped, and ``block/post_cts.tcl`` runs it after the flag is back.
* Routing tracks sit on the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5), with a
  layer adjustment of 0.3.
* Fill uses the fill cells alone, because the decap cells break M1.b.

``[routed]`` in ``signoff/ogee.toml`` points at the final database and GDS, and signoff's routed
check runs the kit's DRC and LVS on them.

Constraints
-----------

``block/prescaler.sdc`` bounds CLK_IN from both sides, because the TSPC nodes are dynamic.

===============  =======  ===========================================================================
setting          value    origin
===============  =======  ===========================================================================
fastest_period   0.46 ns  the routed block's worst CLK_IN path at the slow corner (u_flop2 through the
                          D3 gate to u_flop3 with its setup), 0.449 ns, rounded up to 10 ps
slowest_period   30.0 ns  the hold time of og_tspc_dff_2 at its worst point, 31.8 ns at our own
                          mos_ff, 1.32 V, 125 C point (floor 15.7 MHz), over the longest phase at a
                          TSPC clock pin (half a CLK_IN period) times the margin of 2, rounded down
===============  =======  ===========================================================================

The fastest period holds at the slow corner with CLK_IN at a 50% duty cycle, where the divider
counts by 5 and by 4 as MC says. At 0.46 ns the divider miscounts with slow transistors at 1.08 V
and -40 C, where MC high divides by 6. No Liberty covers slow transistors in the cold, so STA
cannot show this. At 0.46 ns it also miscounts at the slow corner with a 45% duty cycle, dividing
by 6 with MC high and by 5 with MC low. STA's setup check, which runs from rising edge to rising
edge, passes such a clock, and the flops' clock pins still see a 196 ps high phase, above the
0.186 ns minimum pulse width that the slow Liberty gives at their 30 ps slew. Stage three of the
TSPC flop discharges QN only while CLK is high, so a shorter high phase makes Q later. Q2 rose
253.5 ps after CLK at the 45% duty against 237.6 ps at 50%, and Q2 feeds both the D1 and the D3
gate.

These figures come from transistor-level runs of 21 December 2026 on the routed block of
``ogee block`` at 95b47d2. The og\_ cells were the netlists of ``signoff extract``, the kit's cells
their SPICE netlists, and every net carried its capacitance from the flow's SPEF, lumped to
ground. CLK_IN came from a kit sg13g2_buf_4 driven by a 50 ps ramp (20% to 80%), and the duty
cycles above are those of the ramp. PS_OUT, CLK_OUT and OBS carried 20 fF each. MC was loaded as 1
and then as 0 on CFG_CLK, with SEL 0 and OBS_SEL 1, and each value ran for 40 CLK_IN periods. The
run at -40 C needed ``.option rshunt=1e12`` to find its operating point, and the two slow-corner
runs repeated with it gave the same counts. The decks are not kept in the repository.

A hold time here is the float that the cell survives at its hold floor, half a period of the floor
frequency. Every TSPC clock pin of this block is on CLK_IN, so its longest phase is half a
period. When og_tspc_dffr_2 replaces the kit flops after PS_OUT, its pins float for 3, 5 and 10
CLK_IN periods with MC high, and the slowest period must come down by the same factor unless that
cell's floor is lower.

Checks
------

``ogee block check`` (or ``make block-check``) judges the routed block. It runs every check even
when one fails, prints a line for each, writes ``build/block/check.json`` and exits non-zero on
any failure. The hold-floor check reads the figures of the last ``signoff run``, so ``make test``
runs it after signoff.

=================  ===================================================================================
check              passes when
=================  ===================================================================================
drivers            no net but OBS has several drivers in the Yosys netlist, OBS has several, no input
                   is undriven, and Yosys's driver report names OBS alone
simulation         in Icarus Verilog with the kit's and our cell models, exactly one OBS driver is on
                   for each OBS_SEL value and OBS follows it, and the divider joins its count from all
                   eight start states within two clocks at both MC values
simulation_routed  the same on the flow's final netlist
masters            each og\_ master has as many instances in the final database as in the netlist
fastest_period     OpenSTA with the slow Liberty and the routed parasitics meets setup on CLK_IN's
                   paths at the SDC's fastest period
clock_slew         OpenSTA with the slow Liberty and the routed parasitics finds no TSPC clock pin
                   whose slew exceeds its max_transition
hold_floor         at each TSPC clock pin, the longest phase seen in the simulation at the slowest
                   period, times 2, is below the hold time of the cell at that pin at its worst point
=================  ===================================================================================

The simulation copies the kit's models without their specify blocks, because Icarus refuses the
kit's ``ifnone`` edge paths. Every path delay in those blocks is zero, and Icarus runs no timing
checks. Our models keep their delays, which
order the divider's flops. The TSPC flops have no reset, so the testbench holds their D at 0 for
the first few periods, and it forces each start state on the flops' D pins for one edge.

``tests/test_block.py`` runs the Yosys step and the simulation on copies of the netlist with
planted faults (``tests/faults/block_*.patch``), each of which one check must catch:

==============================  =====================================================  ==================
patch                           fault                                                  caught by
==============================  =====================================================  ==================
block_second_driver             the divide-by-2 inverter drives the flop's own output  drivers
block_obs_two_enabled           the decode of OBS_SEL=3 is an AND, so two drivers meet simulation
block_divider_open_loop         D1 = !Q3, a six-state loop that misses the count       simulation
block_tspc_on_divided_clock     the CLK_IN divide-by-2 flop clocked from PS_OUT        hold_floor
==============================  =====================================================  ==================

The last one also gives a hand figure: with MC high PS_OUT is low for three CLK_IN periods, and
the simulation finds 3.008 periods at that pin, the extra 0.08 ns being the difference between
Q2's rising and falling delays in our model. A run at a 40% duty finds 0.6 periods at every pin
on CLK_IN, the longer low phase. The critical path of the period check is also compared by hand
with our slow Liberty (clock-to-Q and setup, read bilinearly with the engine's own interpolation, within 2%).

Results
-------

From ``ogee block`` on 20 December 2026 with the views of og_tbuf_4 and og_mux2_2 at the select
and driver study's widths, on 8 cores:

========================  ==================================================================
die                       100 um x 100 um, core 60 um x 60 um (20 um margin for the power ring)
cells                     32 (702 um2, 21% of the core), and 214 fill cells
wire length               803 um after detailed routing
flow wall time            57 s on 8 cores
========================  ==================================================================

=================  =====  ============================================
master             count  origin
=================  =====  ============================================
og_msdff_2         5      netlist
og_tbuf_4          4      netlist
og_tspc_dff_2      4      netlist
og_mux2_2          3      netlist
sg13g2_dfrbp_1     3      netlist
sg13g2_buf_2       4      netlist 1, clock tree of CFG_CLK 3
sg13g2_nand2b_1    2      netlist
sg13g2_inv_1       2      netlist 1, clock tree's dummy load 1
sg13g2_buf_8       1      netlist
sg13g2_nor2_1      1      netlist
sg13g2_and2_1      1      netlist
sg13g2_or2_1       1      netlist
sg13g2_nand2_1     1      netlist
=================  =====  ============================================

signoff's routed check of that run passed the kit's KLayout DRC and LVS (380 devices matched).
