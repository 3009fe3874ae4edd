v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 -160 -100 {
lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
N -200 -50 -160 -50 {
lab=VSS}
C {devices/iopin.sym} -200 -50 0 0 {name=p2 lab=VSS}
