v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {og_msdff_2, static master-slave D flip-flop, positive edge} -160 -440 0 0 0.4 0.4 {}
T {clock inverters} -40 -370 0 0 0.25 0.25 {}
T {master (TG1, clocked feedback)} 360 -370 0 0 0.25 0.25 {}
T {INV1} 960 -370 0 0 0.25 0.25 {}
T {slave (TG3, clocked feedback)} 1160 -370 0 0 0.25 0.25 {}
T {INV3} 1760 -370 0 0 0.25 0.25 {}
T {output inverter} 1960 -370 0 0 0.25 0.25 {}
N 20 -280 20 -310 {lab=VDD}
N 20 -220 20 -190 {lab=clkb}
N -20 -250 -60 -250 {lab=CLK}
N 20 -250 60 -250 {lab=VDD}
N 20 -80 20 -110 {lab=clkb}
N 20 -20 20 10 {lab=VSS}
N -20 -50 -60 -50 {lab=CLK}
N 20 -50 60 -50 {lab=VSS}
N 220 -280 220 -310 {lab=VDD}
N 220 -220 220 -190 {lab=clkp}
N 180 -250 140 -250 {lab=clkb}
N 220 -250 260 -250 {lab=VDD}
N 220 -80 220 -110 {lab=clkp}
N 220 -20 220 10 {lab=VSS}
N 180 -50 140 -50 {lab=clkb}
N 220 -50 260 -50 {lab=VSS}
N 420 -280 420 -310 {lab=D}
N 420 -220 420 -190 {lab=a}
N 380 -250 340 -250 {lab=clkp}
N 420 -250 460 -250 {lab=VDD}
N 420 -80 420 -110 {lab=a}
N 420 -20 420 10 {lab=D}
N 380 -50 340 -50 {lab=clkb}
N 420 -50 460 -50 {lab=VSS}
N 620 -280 620 -310 {lab=x1}
N 620 -220 620 -190 {lab=a}
N 580 -250 540 -250 {lab=clkb}
N 620 -250 660 -250 {lab=VDD}
N 620 -80 620 -110 {lab=a}
N 620 -20 620 10 {lab=y1}
N 580 -50 540 -50 {lab=clkp}
N 620 -50 660 -50 {lab=VSS}
N 820 -280 820 -310 {lab=VDD}
N 820 -220 820 -190 {lab=x1}
N 780 -250 740 -250 {lab=b}
N 820 -250 860 -250 {lab=VDD}
N 820 -80 820 -110 {lab=y1}
N 820 -20 820 10 {lab=VSS}
N 780 -50 740 -50 {lab=b}
N 820 -50 860 -50 {lab=VSS}
N 1020 -280 1020 -310 {lab=VDD}
N 1020 -220 1020 -190 {lab=b}
N 980 -250 940 -250 {lab=a}
N 1020 -250 1060 -250 {lab=VDD}
N 1020 -80 1020 -110 {lab=b}
N 1020 -20 1020 10 {lab=VSS}
N 980 -50 940 -50 {lab=a}
N 1020 -50 1060 -50 {lab=VSS}
N 1220 -280 1220 -310 {lab=b}
N 1220 -220 1220 -190 {lab=s}
N 1180 -250 1140 -250 {lab=clkb}
N 1220 -250 1260 -250 {lab=VDD}
N 1220 -80 1220 -110 {lab=s}
N 1220 -20 1220 10 {lab=b}
N 1180 -50 1140 -50 {lab=clkp}
N 1220 -50 1260 -50 {lab=VSS}
N 1420 -280 1420 -310 {lab=x2}
N 1420 -220 1420 -190 {lab=s}
N 1380 -250 1340 -250 {lab=clkp}
N 1420 -250 1460 -250 {lab=VDD}
N 1420 -80 1420 -110 {lab=s}
N 1420 -20 1420 10 {lab=y2}
N 1380 -50 1340 -50 {lab=clkb}
N 1420 -50 1460 -50 {lab=VSS}
N 1620 -280 1620 -310 {lab=VDD}
N 1620 -220 1620 -190 {lab=x2}
N 1580 -250 1540 -250 {lab=t}
N 1620 -250 1660 -250 {lab=VDD}
N 1620 -80 1620 -110 {lab=y2}
N 1620 -20 1620 10 {lab=VSS}
N 1580 -50 1540 -50 {lab=t}
N 1620 -50 1660 -50 {lab=VSS}
N 1820 -280 1820 -310 {lab=VDD}
N 1820 -220 1820 -190 {lab=t}
N 1780 -250 1740 -250 {lab=s}
N 1820 -250 1860 -250 {lab=VDD}
N 1820 -80 1820 -110 {lab=t}
N 1820 -20 1820 10 {lab=VSS}
N 1780 -50 1740 -50 {lab=s}
N 1820 -50 1860 -50 {lab=VSS}
N 2020 -280 2020 -310 {lab=VDD}
N 2020 -220 2020 -190 {lab=Q}
N 1980 -250 1940 -250 {lab=s}
N 2020 -250 2060 -250 {lab=VDD}
N 2020 -80 2020 -110 {lab=Q}
N 2020 -20 2020 10 {lab=VSS}
N 1980 -50 1940 -50 {lab=s}
N 2020 -50 2060 -50 {lab=VSS}
C {lab_pin.sym} 20 -310 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -60 -250 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -50 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -310 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -190 0 1 {name=l10 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 140 -250 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=MP2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -110 0 1 {name=l13 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 220 10 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 -50 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 -50 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -310 0 1 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 -190 0 1 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -250 0 0 {name=l19 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 460 -250 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MP3
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -110 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 10 0 1 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 -50 0 0 {name=l23 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 460 -50 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MN3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -310 0 1 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 -190 0 1 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 -250 0 0 {name=l27 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 -250 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP4
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -110 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 10 0 1 {name=l30 sig_type=std_logic lab=y1}
C {lab_pin.sym} 540 -50 0 0 {name=l31 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 660 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MN4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -310 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -190 0 1 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 740 -250 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 860 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MP5
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -110 0 1 {name=l37 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 10 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -50 0 0 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 860 -50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MN5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -310 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -190 0 1 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 940 -250 0 0 {name=l43 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 -250 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MP6
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -110 0 1 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 10 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -50 0 0 {name=l47 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 -50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=MN6
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -310 0 1 {name=l49 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 -190 0 1 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 1140 -250 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 -250 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MP7
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -110 0 1 {name=l53 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 10 0 1 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 1140 -50 0 0 {name=l55 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1260 -50 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN7
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -310 0 1 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 -190 0 1 {name=l58 sig_type=std_logic lab=s}
C {lab_pin.sym} 1340 -250 0 0 {name=l59 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1460 -250 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=MP8
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -110 0 1 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 1420 10 0 1 {name=l62 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1340 -50 0 0 {name=l63 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1460 -50 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MN8
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -310 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -190 0 1 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1540 -250 0 0 {name=l67 sig_type=std_logic lab=t}
C {lab_pin.sym} 1660 -250 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MP9
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -110 0 1 {name=l69 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1620 10 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -50 0 0 {name=l71 sig_type=std_logic lab=t}
C {lab_pin.sym} 1660 -50 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=MN9
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -310 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -190 0 1 {name=l74 sig_type=std_logic lab=t}
C {lab_pin.sym} 1740 -250 0 0 {name=l75 sig_type=std_logic lab=s}
C {lab_pin.sym} 1860 -250 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=MP10
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -110 0 1 {name=l77 sig_type=std_logic lab=t}
C {lab_pin.sym} 1820 10 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -50 0 0 {name=l79 sig_type=std_logic lab=s}
C {lab_pin.sym} 1860 -50 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -50 0 0 {name=MN10
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -310 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -190 0 1 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1940 -250 0 0 {name=l83 sig_type=std_logic lab=s}
C {lab_pin.sym} 2060 -250 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MP11
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -110 0 1 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 10 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -50 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 2060 -50 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=MN11
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -160 100 0 0 {name=p1 lab=D}
C {ipin.sym} -160 140 0 0 {name=p2 lab=CLK}
C {opin.sym} 2200 100 0 0 {name=p3 lab=Q}
C {iopin.sym} 2200 140 0 0 {name=p4 lab=VDD}
C {iopin.sym} 2200 180 0 0 {name=p5 lab=VSS}
