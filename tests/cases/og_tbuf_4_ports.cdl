* Port list of og_tbuf_4 for the tri-state generator's tests
.SUBCKT og_tbuf_4 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN2 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
