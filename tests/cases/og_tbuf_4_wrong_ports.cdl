* og_tbuf_4 with its enable pin named for the opposite sense
.SUBCKT og_tbuf_4 A TE Z VDD VSS
*.PININFO A:I TE:I Z:O VDD:B VSS:B
MN2 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
