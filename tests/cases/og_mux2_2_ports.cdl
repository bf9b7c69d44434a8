* Port list of og_mux2_2 for the layout tests
.SUBCKT og_mux2_2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN6 X XB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
