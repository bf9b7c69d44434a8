v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter, ports A Y VDD VSS instead of the cell's} -80 -200 0 0 0.3 0.3 {}
N 20 0 20 30 {lab=Y}
N -20 0 -20 60 {lab=A}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 -60 60 -60 {lab=VDD}
N 20 60 60 60 {lab=VSS}
N 20 0 80 0 {lab=Y}
N -60 0 -20 0 {lab=A}
N 20 -30 20 0 {lab=Y}
N -20 -60 -20 0 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -60 0 0 0 {name=p1 lab=A}
C {opin.sym} 80 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -120 3 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 1 0 {name=p4 lab=VSS}
C {lab_pin.sym} 60 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
