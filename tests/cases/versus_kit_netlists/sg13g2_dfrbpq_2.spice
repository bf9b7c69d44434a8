* sg13g2_dfrbpq_2, ports only, for checks that run before any simulation
.subckt sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_2
