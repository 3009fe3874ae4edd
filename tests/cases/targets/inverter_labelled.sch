v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 -60 0 {lab=A}
N 100 0 60 0 {lab=Y}
N -20 -60 -50 -60 {lab=A}
N -20 60 -50 60 {lab=A}
N 20 -30 20 -10 {lab=Y}
N 20 30 20 10 {lab=Y}
N 20 -90 20 -120 {lab=VDD}
N 20 90 20 120 {lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -60 0 2 0 {name=l1 lab=A}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=Y}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 lab=Y}
C {devices/iopin.sym} -100 -150 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 150 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} -50 -60 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} -50 60 0 0 {name=l4 lab=A}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 lab=Y}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VSS}
N 20 -60 50 -60 {lab=VDD}
N 20 60 50 60 {lab=VSS}
C {devices/lab_pin.sym} 50 -60 2 0 {name=b1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 50 60 2 0 {name=b2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
