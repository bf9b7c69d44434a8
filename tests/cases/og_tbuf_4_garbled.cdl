* og_tbuf_4 cut off inside a device line
.SUBCKT og_tbuf_4 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN2 AN A VSS VSS sg13_lv_nmos w=0.74u l=
