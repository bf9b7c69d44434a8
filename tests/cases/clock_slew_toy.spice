* Toy flops for the clock slew search, with the port order of og_tspc_dff_2

* S follows !D while CLK is within 1% of VSS, QN follows S while CLK is within 1% of VDD,
* and QN is drained on every clock ramp through
* 3 uS * 4x(1-x), x = CLK/VDD, into 10 fF. Over a straight falling ramp of 20% to 80% time s
* that leaves exp(-3e-6 * (10/9) * s / 10e-15) of a high QN, so QN ends exactly 10% below
* its rail at s = 9 * 10e-15 * ln(10/9) / (10 * 3e-6) = 0.31608 ns.
.subckt toy_droop D CLK Q VDD VSS
cs s VSS 10f
bsample s VSS i = 1e-3 * (v(s,VSS) - v(VDD,VSS) + v(D,VSS)) * (v(CLK,VSS) < 0.01 * v(VDD,VSS))
cqn qn VSS 10f
bset qn VSS i = 1e-3 * (v(qn,VSS) - v(s,VSS)) * (v(CLK,VSS) > 0.99 * v(VDD,VSS))
bdrain qn VSS i = 3e-6 * v(qn,VSS) * 4 * max(0, min(1, v(CLK,VSS) / v(VDD,VSS))) * (1 - max(0, min(1, v(CLK,VSS) / v(VDD,VSS))))
bq Q VSS v = v(VDD,VSS) * 0.5 * (1 - tanh(50 * (v(qn,VSS) / v(VDD,VSS) - 0.5)))
.ends toy_droop

* A node with a cubic negative resistance above 0.5 V, which stops the transient with
* "timestep too small" once the clock has risen.
.subckt toy_abort D CLK Q VDD VSS
rclk CLK n 1k
cn n VSS 1f
bn n VSS i = -1e3 * (v(n,VSS) > 0.5) * (v(n,VSS) - 0.5) ^ 3
rqn qn VSS 1meg
rq Q VSS 1meg
.ends toy_abort
