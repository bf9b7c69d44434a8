v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1 (clocked inverter)} -40 -370 0 0 0.3 0.3 {}
T {stage 2 (precharge, evaluate)} 260 -370 0 0 0.3 0.3 {}
T {stage 3} 560 -370 0 0 0.3 0.3 {}
T {output inverter} 860 -370 0 0 0.3 0.3 {}
T {og_tspc_dff_2, TSPC positive-edge D flip-flop} -160 -440 0 0 0.4 0.4 {}
N 20 -250 100 -250 {lab=VDD}
N 20 -150 100 -150 {lab=VDD}
N 20 -50 100 -50 {lab=VSS}
N 20 -300 20 -280 {lab=VDD}
N 20 -220 20 -200 {lab=n1}
N 20 -200 20 -180 {lab=n1}
N 20 -200 50 -200 {lab=n1}
N 20 -120 20 -100 {lab=X}
N 20 -100 20 -80 {lab=X}
N 20 -20 20 100 {lab=VSS}
N -50 -150 -20 -150 {lab=CLK}
N -100 -250 -20 -250 {lab=D}
N -100 -50 -20 -50 {lab=D}
N -100 -250 -100 -100 {lab=D}
N -100 -100 -100 -50 {lab=D}
N -160 -100 -100 -100 {lab=D}
N 20 -100 200 -100 {lab=X}
N 200 -100 200 -50 {lab=X}
N 200 -50 280 -50 {lab=X}
N 320 -250 400 -250 {lab=VDD}
N 320 -50 400 -50 {lab=VSS}
N 320 50 400 50 {lab=VSS}
N 320 -300 320 -280 {lab=VDD}
N 320 -220 320 -140 {lab=Y}
N 320 -140 320 -80 {lab=Y}
N 320 -20 320 0 {lab=n2}
N 320 0 320 20 {lab=n2}
N 320 0 350 0 {lab=n2}
N 320 80 320 100 {lab=VSS}
N 250 -250 280 -250 {lab=CLK}
N 250 50 280 50 {lab=CLK}
N 320 -140 500 -140 {lab=Y}
N 500 -250 500 -140 {lab=Y}
N 500 -140 500 -50 {lab=Y}
N 500 -250 580 -250 {lab=Y}
N 500 -50 580 -50 {lab=Y}
N 620 -250 700 -250 {lab=VDD}
N 620 -50 700 -50 {lab=VSS}
N 620 50 700 50 {lab=VSS}
N 620 -300 620 -280 {lab=VDD}
N 620 -220 620 -140 {lab=QN}
N 620 -140 620 -80 {lab=QN}
N 620 -20 620 0 {lab=n3}
N 620 0 620 20 {lab=n3}
N 620 0 650 0 {lab=n3}
N 620 80 620 100 {lab=VSS}
N 550 50 580 50 {lab=CLK}
N 620 -140 800 -140 {lab=QN}
N 800 -250 800 -140 {lab=QN}
N 800 -140 800 -50 {lab=QN}
N 800 -250 880 -250 {lab=QN}
N 800 -50 880 -50 {lab=QN}
N 920 -250 1000 -250 {lab=VDD}
N 920 -50 1000 -50 {lab=VSS}
N 920 -300 920 -280 {lab=VDD}
N 920 -220 920 -140 {lab=Q}
N 920 -140 920 -80 {lab=Q}
N 920 -20 920 100 {lab=VSS}
N 920 -140 1060 -140 {lab=Q}
N 20 -300 320 -300 {lab=VDD}
N 320 -300 620 -300 {lab=VDD}
N 620 -300 920 -300 {lab=VDD}
N 920 -300 1060 -300 {lab=VDD}
N 20 100 320 100 {lab=VSS}
N 320 100 620 100 {lab=VSS}
N 620 100 920 100 {lab=VSS}
N 920 100 1060 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -250 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 -150 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -50 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -200 0 1 {name=l4 sig_type=std_logic lab=n1}
C {lab_pin.sym} -50 -150 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -160 20 0 0 {name=p2 lab=CLK}
C {lab_wire.sym} 100 -100 0 0 {name=l6 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP3
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -250 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MN2
l=0.13u
w=0.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN3
l=0.13u
w=0.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 50 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 0 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 250 -250 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 250 50 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 400 -140 0 0 {name=l13 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -250 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MN5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 0 0 1 {name=l17 sig_type=std_logic lab=n3}
C {lab_pin.sym} 550 50 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 700 -140 0 0 {name=l19 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MP5
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=MN6
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -50 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {opin.sym} 1060 -140 0 0 {name=p3 lab=Q}
C {iopin.sym} 1060 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1060 100 0 0 {name=p5 lab=VSS}
