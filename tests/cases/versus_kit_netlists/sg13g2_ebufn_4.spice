* sg13g2_ebufn_4, ports only, for checks that run before any simulation
.subckt sg13g2_ebufn_4 Z A TE_B VDD VSS
.ends sg13g2_ebufn_4
