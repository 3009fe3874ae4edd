v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TC dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RESET_B dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=ENO dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OVF dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {EN} -75 -36 0 0 0.2 0.2 {}
T {TC} -75 -16 0 0 0.2 0.2 {}
T {CLK} -75 4 0 0 0.2 0.2 {}
T {RESET_B} -75 24 0 0 0.2 0.2 {}
T {ENO} 75 -16 0 1 0.2 0.2 {}
T {OVF} 75 4 0 1 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -80 -94 0 0 0.25 0.25 {}
T {@name} -80 64 0 0 0.2 0.2 {}
