* og_tspc_dff_2, ports only, for checks that run before any simulation
.subckt og_tspc_dff_2 D CLK Q VDD VSS
.ends og_tspc_dff_2
