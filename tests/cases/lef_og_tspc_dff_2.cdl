* Hand netlist of og_tspc_dff_2 with the ports, pin directions and devices of the drawn cell
.SUBCKT og_tspc_dff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 n1 D VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MP2 X CLK n1 VDD sg13_lv_pmos w=0.64u l=0.13u
MN1 X D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 Y CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 Y X n2 VSS sg13_lv_nmos w=0.76u l=0.13u
MN3 n2 CLK VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MP4 QN Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN4 QN Y n3 VSS sg13_lv_nmos w=0.30u l=0.13u
MN5 n3 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP5 Q QN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN6 Q QN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ENDS
