* og_msdff_2, ports only, for checks that run before any simulation
.subckt og_msdff_2 D CLK Q VDD VSS
.ends og_msdff_2
