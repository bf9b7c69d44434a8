v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {og_mux2_2, 2:1 select, X = S ? A1 : A0} -160 -520 0 0 0.4 0.4 {}
T {S inverter} -40 -440 0 0 0.3 0.3 {}
T {A0 tri-state, on while S is low} 220 -440 0 0 0.3 0.3 {}
T {A1 tri-state, on while S is high} 560 -440 0 0 0.3 0.3 {}
T {output inverter} 900 -440 0 0 0.3 0.3 {}
T {Widths chosen by the select and driver study (doc/select_driver_study.rst)} -160 240 0 0 0.25 0.25 {}
N -60 -300 -20 -300 {lab=S}
N 20 -300 60 -300 {lab=VDD}
N 20 -330 20 -350 {lab=VDD}
N 20 -270 20 -250 {lab=SB}
N -60 -100 -20 -100 {lab=S}
N 20 -100 60 -100 {lab=VSS}
N 20 -130 20 -150 {lab=SB}
N 20 -70 20 -50 {lab=VSS}
N 240 -340 280 -340 {lab=S}
N 320 -340 360 -340 {lab=VDD}
N 320 -370 320 -390 {lab=VDD}
N 240 -240 280 -240 {lab=A0}
N 320 -240 360 -240 {lab=VDD}
N 320 -210 320 -190 {lab=XB}
N 320 -310 320 -290 {lab=p0}
N 320 -290 320 -270 {lab=p0}
N 320 -290 350 -290 {lab=p0}
N 240 -100 280 -100 {lab=A0}
N 320 -100 360 -100 {lab=VSS}
N 320 -130 320 -150 {lab=XB}
N 240 0 280 0 {lab=SB}
N 320 0 360 0 {lab=VSS}
N 320 30 320 50 {lab=VSS}
N 320 -70 320 -50 {lab=n0}
N 320 -50 320 -30 {lab=n0}
N 320 -50 350 -50 {lab=n0}
N 580 -340 620 -340 {lab=SB}
N 660 -340 700 -340 {lab=VDD}
N 660 -370 660 -390 {lab=VDD}
N 580 -240 620 -240 {lab=A1}
N 660 -240 700 -240 {lab=VDD}
N 660 -210 660 -190 {lab=XB}
N 660 -310 660 -290 {lab=p1}
N 660 -290 660 -270 {lab=p1}
N 660 -290 690 -290 {lab=p1}
N 580 -100 620 -100 {lab=A1}
N 660 -100 700 -100 {lab=VSS}
N 660 -130 660 -150 {lab=XB}
N 580 0 620 0 {lab=S}
N 660 0 700 0 {lab=VSS}
N 660 30 660 50 {lab=VSS}
N 660 -70 660 -50 {lab=n1}
N 660 -50 660 -30 {lab=n1}
N 660 -50 690 -50 {lab=n1}
N 900 -300 940 -300 {lab=XB}
N 980 -300 1020 -300 {lab=VDD}
N 980 -330 980 -350 {lab=VDD}
N 980 -270 980 -250 {lab=X}
N 900 -100 940 -100 {lab=XB}
N 980 -100 1020 -100 {lab=VSS}
N 980 -130 980 -150 {lab=X}
N 980 -70 980 -50 {lab=VSS}
N -160 60 -120 60 {lab=A0}
N -160 100 -120 100 {lab=A1}
N -160 140 -120 140 {lab=S}
N 1100 60 1140 60 {lab=X}
N 1100 100 1140 100 {lab=VDD}
N 1100 140 1140 140 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -300 0 0 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} 60 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l4 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -100 0 0 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 60 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MP2
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -340 0 0 {name=l9 sig_type=std_logic lab=S}
C {lab_pin.sym} 360 -340 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -390 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MP3
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -240 0 0 {name=l12 sig_type=std_logic lab=A0}
C {lab_pin.sym} 360 -240 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -190 0 1 {name=l14 sig_type=std_logic lab=XB}
C {lab_pin.sym} 350 -290 0 1 {name=l15 sig_type=std_logic lab=p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -100 0 0 {name=l16 sig_type=std_logic lab=A0}
C {lab_pin.sym} 360 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l18 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN3
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 0 0 0 {name=l19 sig_type=std_logic lab=SB}
C {lab_pin.sym} 360 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 -50 0 1 {name=l22 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MP4
l=0.13u
w=1.24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -340 0 0 {name=l23 sig_type=std_logic lab=SB}
C {lab_pin.sym} 700 -340 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -390 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=MP5
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -240 0 0 {name=l26 sig_type=std_logic lab=A1}
C {lab_pin.sym} 700 -240 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -190 0 1 {name=l28 sig_type=std_logic lab=XB}
C {lab_pin.sym} 690 -290 0 1 {name=l29 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=MN4
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=A1}
C {lab_pin.sym} 700 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -150 0 1 {name=l32 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN5
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 700 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 50 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 690 -50 0 1 {name=l36 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MP6
l=0.13u
w=2.48u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -300 0 0 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1020 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -350 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -250 0 1 {name=l40 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MN6
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -100 0 0 {name=l41 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1020 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -150 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 -50 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -160 60 0 0 {name=p1 lab=A0}
C {ipin.sym} -160 100 0 0 {name=p2 lab=A1}
C {ipin.sym} -160 140 0 0 {name=p3 lab=S}
C {opin.sym} 1140 60 0 0 {name=p4 lab=X}
C {iopin.sym} 1140 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1140 140 0 0 {name=p6 lab=VSS}
