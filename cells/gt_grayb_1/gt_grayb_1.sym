v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CLK dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RESET_B dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=MODE dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=T dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SI dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=AI dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=TO dir=out}
B 5 97.5 17.5 102.5 22.5 {name=AO dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {CLK} -75 -56 0 0 0.2 0.2 {}
T {RESET_B} -75 -36 0 0 0.2 0.2 {}
T {MODE} -75 -16 0 0 0.2 0.2 {}
T {T} -75 4 0 0 0.2 0.2 {}
T {SI} -75 24 0 0 0.2 0.2 {}
T {AI} -75 44 0 0 0.2 0.2 {}
T {Q} 75 -26 0 1 0.2 0.2 {}
T {TO} 75 -6 0 1 0.2 0.2 {}
T {AO} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -80 -114 0 0 0.25 0.25 {}
T {@name} -80 84 0 0 0.2 0.2 {}
