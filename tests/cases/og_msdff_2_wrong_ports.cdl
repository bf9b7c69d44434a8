* og_msdff_2 with CLK missing from its ports
.SUBCKT og_msdff_2 D Q VDD VSS
*.PININFO D:I Q:O VDD:B VSS:B
MN3 a clkb D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ENDS
