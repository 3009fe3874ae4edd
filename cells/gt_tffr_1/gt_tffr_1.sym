v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RESET_B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=T dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CLK} -75 -26 0 0 0.2 0.2 {}
T {RESET_B} -75 -6 0 0 0.2 0.2 {}
T {T} -75 14 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -46 0 0 0.2 0.2 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
T {@symname} -80 -84 0 0 0.25 0.25 {}
T {@name} -80 54 0 0 0.2 0.2 {}
