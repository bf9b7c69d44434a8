v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {og_tbuf_4, tri-state buffer, Z = A while TE_B is low} -160 -440 0 0 0.4 0.4 {}
T {enable inverter} -60 -370 0 0 0.3 0.3 {}
T {data inverter} 260 -370 0 0 0.3 0.3 {}
T {output stack, inner nodes strapped} 520 -370 0 0 0.3 0.3 {}
N 20 -300 20 -280 {lab=VDD}
N 20 -220 20 -150 {lab=TE}
N 20 -150 20 -80 {lab=TE}
N 20 -150 60 -150 {lab=TE}
N 20 -20 20 100 {lab=VSS}
N 20 -250 100 -250 {lab=VDD}
N 20 -50 100 -50 {lab=VSS}
N -100 -250 -20 -250 {lab=TE_B}
N -100 -50 -20 -50 {lab=TE_B}
N -100 -250 -100 -150 {lab=TE_B}
N -100 -150 -100 -50 {lab=TE_B}
N -160 -150 -100 -150 {lab=TE_B}
N 320 -300 320 -280 {lab=VDD}
N 320 -220 320 -150 {lab=AN}
N 320 -150 320 -80 {lab=AN}
N 320 -150 360 -150 {lab=AN}
N 320 -20 320 100 {lab=VSS}
N 320 -250 400 -250 {lab=VDD}
N 320 -50 400 -50 {lab=VSS}
N 200 -250 280 -250 {lab=A}
N 200 -50 280 -50 {lab=A}
N 200 -250 200 -150 {lab=A}
N 200 -150 200 -50 {lab=A}
N 140 -150 200 -150 {lab=A}
N 620 -300 620 -280 {lab=VDD}
N 620 -220 620 -200 {lab=pull_up}
N 620 -200 620 -180 {lab=pull_up}
N 620 -200 650 -200 {lab=pull_up}
N 620 -120 620 -100 {lab=Z}
N 620 -100 620 -80 {lab=Z}
N 620 -100 760 -100 {lab=Z}
N 620 -20 620 0 {lab=pull_down}
N 620 0 620 20 {lab=pull_down}
N 620 0 650 0 {lab=pull_down}
N 620 80 620 100 {lab=VSS}
N 620 -250 700 -250 {lab=VDD}
N 620 -150 700 -150 {lab=VDD}
N 620 -50 700 -50 {lab=VSS}
N 620 50 700 50 {lab=VSS}
N 550 -250 580 -250 {lab=TE_B}
N 550 -150 580 -150 {lab=AN}
N 550 -50 580 -50 {lab=AN}
N 550 50 580 50 {lab=TE}
N 20 -300 320 -300 {lab=VDD}
N 320 -300 620 -300 {lab=VDD}
N 620 -300 760 -300 {lab=VDD}
N 20 100 320 100 {lab=VSS}
N 320 100 620 100 {lab=VSS}
N 620 100 760 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -250 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -50 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -150 0 1 {name=l3 sig_type=std_logic lab=TE}
C {ipin.sym} -160 -150 0 0 {name=p1 lab=TE_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MN2
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -150 0 1 {name=l6 sig_type=std_logic lab=AN}
C {ipin.sym} 140 -150 0 0 {name=p2 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP3
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP4
l=0.13u
w=4.48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN4
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MN3
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -250 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -50 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -200 0 1 {name=l11 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 650 0 0 1 {name=l12 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 550 -250 0 0 {name=l13 sig_type=std_logic lab=TE_B}
C {lab_pin.sym} 550 -150 0 0 {name=l14 sig_type=std_logic lab=AN}
C {lab_pin.sym} 550 -50 0 0 {name=l15 sig_type=std_logic lab=AN}
C {lab_pin.sym} 550 50 0 0 {name=l16 sig_type=std_logic lab=TE}
C {opin.sym} 760 -100 0 0 {name=p3 lab=Z}
C {iopin.sym} 760 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} 760 100 0 0 {name=p5 lab=VSS}
