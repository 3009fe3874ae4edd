v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 100 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=HIT dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CLR_B dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {HIT} -75 -16 0 0 0.2 0.2 {}
T {CLR_B} -75 4 0 0 0.2 0.2 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -36 0 0 0.2 0.2 {}
T {VSS} 5 24 0 0 0.2 0.2 {}
T {@symname} -80 -74 0 0 0.25 0.25 {}
T {@name} -80 44 0 0 0.2 0.2 {}
