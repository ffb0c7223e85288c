v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 40 20 60 {}
L 4 -20 40 -20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=RESET_B dir=in}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 40 -60 0 0 0.2 0.2 {}
T {D} -55 -26 0 0 0.15 0.15 {}
T {CLK} -55 14 0 0 0.15 0.15 {}
T {Q} 45 -26 0 0 0.15 0.15 {}
T {RESET_B} -35 25 0 0 0.12 0.12 {}
