v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=A1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=S dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A0} -55 -36 0 0 0.2 0.2 {}
T {A1} -55 -6 0 0 0.2 0.2 {}
T {S} -55 24 0 0 0.2 0.2 {}
T {X} 55 -6 0 1 0.2 0.2 {}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@name} 62.5 -77.5 0 0 0.2 0.2 {}
T {@symname} 62.5 62.5 0 0 0.2 0.2 {}
