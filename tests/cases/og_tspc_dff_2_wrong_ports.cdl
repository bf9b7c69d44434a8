* og_tspc_dff_2 with its clock pin renamed
.SUBCKT og_tspc_dff_2 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
MN1 X D VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
.ENDS
