v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -400 -460 -400 {
lab=HIT}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=HIT}
N -500 -350 -460 -350 {
lab=CLR_B}
C {devices/ipin.sym} -500 -350 0 0 {name=p2 lab=CLR_B}
N -500 -300 -460 -300 {
lab=Q}
C {devices/opin.sym} -500 -300 0 0 {name=p3 lab=Q}
N -500 -250 -460 -250 {
lab=VDD}
C {devices/iopin.sym} -500 -250 0 0 {name=p4 lab=VDD}
N -500 -200 -460 -200 {
lab=VSS}
C {devices/iopin.sym} -500 -200 0 0 {name=p5 lab=VSS}
N -20 0 -60 0 {
lab=HIT}
C {devices/lab_pin.sym} -60 0 0 0 {name=p6 sig_type=std_logic lab=HIT}
N 20 -30 20 -60 {
lab=qb}
C {devices/lab_pin.sym} 20 -60 2 0 {name=p7 sig_type=std_logic lab=qb}
N 20 30 20 60 {
lab=xn}
C {devices/lab_pin.sym} 20 60 2 0 {name=p8 sig_type=std_logic lab=xn}
N 20 0 60 0 {
lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=p9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 0 180 0 {
lab=qs}
C {devices/lab_pin.sym} 180 0 0 0 {name=p10 sig_type=std_logic lab=qs}
N 260 -30 260 -60 {
lab=qb}
C {devices/lab_pin.sym} 260 -60 2 0 {name=p11 sig_type=std_logic lab=qb}
N 260 30 260 60 {
lab=xn}
C {devices/lab_pin.sym} 260 60 2 0 {name=p12 sig_type=std_logic lab=xn}
N 260 0 300 0 {
lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 0 420 0 {
lab=CLR_B}
C {devices/lab_pin.sym} 420 0 0 0 {name=p14 sig_type=std_logic lab=CLR_B}
N 500 -30 500 -60 {
lab=xn}
C {devices/lab_pin.sym} 500 -60 2 0 {name=p15 sig_type=std_logic lab=xn}
N 500 30 500 60 {
lab=VSS}
C {devices/lab_pin.sym} 500 60 2 0 {name=p16 sig_type=std_logic lab=VSS}
N 500 0 540 0 {
lab=VSS}
C {devices/lab_pin.sym} 540 0 2 0 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 0 660 0 {
lab=HIT}
C {devices/lab_pin.sym} 660 0 0 0 {name=p18 sig_type=std_logic lab=HIT}
N 740 -30 740 -60 {
lab=VDD}
C {devices/lab_pin.sym} 740 -60 2 0 {name=p19 sig_type=std_logic lab=VDD}
N 740 30 740 60 {
lab=xp}
C {devices/lab_pin.sym} 740 60 2 0 {name=p20 sig_type=std_logic lab=xp}
N 740 0 780 0 {
lab=VDD}
C {devices/lab_pin.sym} 780 0 2 0 {name=p21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 0 900 0 {
lab=qs}
C {devices/lab_pin.sym} 900 0 0 0 {name=p22 sig_type=std_logic lab=qs}
N 980 -30 980 -60 {
lab=xp}
C {devices/lab_pin.sym} 980 -60 2 0 {name=p23 sig_type=std_logic lab=xp}
N 980 30 980 60 {
lab=qb}
C {devices/lab_pin.sym} 980 60 2 0 {name=p24 sig_type=std_logic lab=qb}
N 980 0 1020 0 {
lab=VDD}
C {devices/lab_pin.sym} 1020 0 2 0 {name=p25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {
lab=CLR_B}
C {devices/lab_pin.sym} 1140 0 0 0 {name=p26 sig_type=std_logic lab=CLR_B}
N 1220 -30 1220 -60 {
lab=VDD}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=p27 sig_type=std_logic lab=VDD}
N 1220 30 1220 60 {
lab=qb}
C {devices/lab_pin.sym} 1220 60 2 0 {name=p28 sig_type=std_logic lab=qb}
N 1220 0 1260 0 {
lab=VDD}
C {devices/lab_pin.sym} 1260 0 2 0 {name=p29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 0 1380 0 {
lab=qb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p30 sig_type=std_logic lab=qb}
N 1460 -30 1460 -60 {
lab=VDD}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=p31 sig_type=std_logic lab=VDD}
N 1460 30 1460 60 {
lab=qs}
C {devices/lab_pin.sym} 1460 60 2 0 {name=p32 sig_type=std_logic lab=qs}
N 1460 0 1500 0 {
lab=VDD}
C {devices/lab_pin.sym} 1500 0 2 0 {name=p33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 0 1620 0 {
lab=qb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=p34 sig_type=std_logic lab=qb}
N 1700 -30 1700 -60 {
lab=qs}
C {devices/lab_pin.sym} 1700 -60 2 0 {name=p35 sig_type=std_logic lab=qs}
N 1700 30 1700 60 {
lab=VSS}
C {devices/lab_pin.sym} 1700 60 2 0 {name=p36 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {
lab=VSS}
C {devices/lab_pin.sym} 1740 0 2 0 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 180 -60 180 {
lab=qb}
C {devices/lab_pin.sym} -60 180 0 0 {name=p38 sig_type=std_logic lab=qb}
N 20 150 20 120 {
lab=VDD}
C {devices/lab_pin.sym} 20 120 2 0 {name=p39 sig_type=std_logic lab=VDD}
N 20 210 20 240 {
lab=Q}
C {devices/lab_pin.sym} 20 240 2 0 {name=p40 sig_type=std_logic lab=Q}
N 20 180 60 180 {
lab=VDD}
C {devices/lab_pin.sym} 60 180 2 0 {name=p41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP5
l=0.13u
w=0.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 180 180 180 {
lab=qb}
C {devices/lab_pin.sym} 180 180 0 0 {name=p42 sig_type=std_logic lab=qb}
N 260 150 260 120 {
lab=Q}
C {devices/lab_pin.sym} 260 120 2 0 {name=p43 sig_type=std_logic lab=Q}
N 260 210 260 240 {
lab=VSS}
C {devices/lab_pin.sym} 260 240 2 0 {name=p44 sig_type=std_logic lab=VSS}
N 260 180 300 180 {
lab=VSS}
C {devices/lab_pin.sym} 300 180 2 0 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 180 0 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
