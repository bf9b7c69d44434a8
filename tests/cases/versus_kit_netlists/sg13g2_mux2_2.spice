* sg13g2_mux2_2, ports only, for checks that run before any simulation
.subckt sg13g2_mux2_2 X A0 A1 S VDD VSS
.ends sg13g2_mux2_2
