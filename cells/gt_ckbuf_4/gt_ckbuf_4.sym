v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 100 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {A} -75 -6 0 0 0.2 0.2 {}
T {X} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -26 0 0 0.2 0.2 {}
T {VSS} 5 14 0 0 0.2 0.2 {}
T {@symname} -80 -64 0 0 0.25 0.25 {}
T {@name} -80 34 0 0 0.2 0.2 {}
