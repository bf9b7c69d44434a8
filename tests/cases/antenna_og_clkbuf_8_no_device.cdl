* Netlist of the strap cell of tests/test_lef.py in which no device has its gate, source or drain on A
.SUBCKT og_clkbuf_8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP2 X n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
