* og_msdff_2 cut off inside a device line
.SUBCKT og_msdff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN3 a clkb D VSS sg13_lv_nmos w=0.42u l=
