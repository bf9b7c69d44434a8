* Hand netlist of og_tspc_dff_2 with the ports and pin directions of the cell
.SUBCKT og_tspc_dff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 n1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Q QN VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MN6 Q QN VSS VSS sg13_lv_nmos w=1.48u l=0.13u
.ENDS
