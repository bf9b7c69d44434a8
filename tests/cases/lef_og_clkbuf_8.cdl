* Netlist of the small strap cell that tests/test_lef.py draws under the name og_clkbuf_8
.SUBCKT og_clkbuf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
