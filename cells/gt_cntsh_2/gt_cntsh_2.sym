v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 0 -90 0 -70 {}
L 4 0 90 0 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RESET_B dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=MODE dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=T dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SI dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=Q dir=out}
B 5 97.5 7.5 102.5 12.5 {name=CO dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {CLK} -75 -46 0 0 0.2 0.2 {}
T {RESET_B} -75 -26 0 0 0.2 0.2 {}
T {MODE} -75 -6 0 0 0.2 0.2 {}
T {T} -75 14 0 0 0.2 0.2 {}
T {SI} -75 34 0 0 0.2 0.2 {}
T {Q} 75 -16 0 1 0.2 0.2 {}
T {CO} 75 4 0 1 0.2 0.2 {}
T {VDD} 5 -66 0 0 0.2 0.2 {}
T {VSS} 5 54 0 0 0.2 0.2 {}
T {@symname} -80 -104 0 0 0.25 0.25 {}
T {@name} -80 74 0 0 0.2 0.2 {}
