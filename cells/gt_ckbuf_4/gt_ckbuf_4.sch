v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -200 -260 -200 {
lab=A}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=A}
N -300 -150 -260 -150 {
lab=X}
C {devices/opin.sym} -300 -150 0 0 {name=p2 lab=X}
N -300 -100 -260 -100 {
lab=VDD}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=VDD}
N -300 -50 -260 -50 {
lab=VSS}
C {devices/iopin.sym} -300 -50 0 0 {name=p4 lab=VSS}
N -20 -150 -60 -150 {
lab=A}
C {devices/lab_pin.sym} -60 -150 0 0 {name=p5 sig_type=std_logic lab=A}
N 20 -180 20 -210 {
lab=VDD}
C {devices/lab_pin.sym} 20 -210 2 0 {name=p6 sig_type=std_logic lab=VDD}
N 20 -120 20 -90 {
lab=net1}
C {devices/lab_pin.sym} 20 -90 2 0 {name=p7 sig_type=std_logic lab=net1}
N 20 -150 60 -150 {
lab=VDD}
C {devices/lab_pin.sym} 60 -150 2 0 {name=p8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP0
l=0.13u
w=1.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {
lab=A}
C {devices/lab_pin.sym} -60 0 0 0 {name=p9 sig_type=std_logic lab=A}
N 20 -30 20 -60 {
lab=net1}
C {devices/lab_pin.sym} 20 -60 2 0 {name=p10 sig_type=std_logic lab=net1}
N 20 30 20 60 {
lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=p11 sig_type=std_logic lab=VSS}
N 20 0 60 0 {
lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=p12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 -150 240 -150 {
lab=net1}
C {devices/lab_pin.sym} 240 -150 0 0 {name=p13 sig_type=std_logic lab=net1}
N 320 -180 320 -210 {
lab=VDD}
C {devices/lab_pin.sym} 320 -210 2 0 {name=p14 sig_type=std_logic lab=VDD}
N 320 -120 320 -90 {
lab=X}
C {devices/lab_pin.sym} 320 -90 2 0 {name=p15 sig_type=std_logic lab=X}
N 320 -150 360 -150 {
lab=VDD}
C {devices/lab_pin.sym} 360 -150 2 0 {name=p16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP1
l=0.13u
w=4.80u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 0 240 0 {
lab=net1}
C {devices/lab_pin.sym} 240 0 0 0 {name=p17 sig_type=std_logic lab=net1}
N 320 -30 320 -60 {
lab=X}
C {devices/lab_pin.sym} 320 -60 2 0 {name=p18 sig_type=std_logic lab=X}
N 320 30 320 60 {
lab=VSS}
C {devices/lab_pin.sym} 320 60 2 0 {name=p19 sig_type=std_logic lab=VSS}
N 320 0 360 0 {
lab=VSS}
C {devices/lab_pin.sym} 360 0 2 0 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1
l=0.13u
w=2.40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
