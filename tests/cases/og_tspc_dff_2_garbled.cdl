* og_tspc_dff_2 cut off after the subcircuit line
.SUBCKT og_tspc_dff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN1 X D VSS VSS sg13_lv_nmos w=0.66u l=
