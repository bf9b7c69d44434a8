* og_mux2_2, ports only, for checks that run before any simulation
.subckt og_mux2_2 A0 A1 S X VDD VSS
.ends og_mux2_2
