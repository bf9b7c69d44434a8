* Port list of og_tspc_dff_2 for the layout command's tests
.SUBCKT og_tspc_dff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN1 X D VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
.ENDS
