v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -400 -460 -400 {
lab=D}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=D}
N -500 -350 -460 -350 {
lab=GATE}
C {devices/ipin.sym} -500 -350 0 0 {name=p2 lab=GATE}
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
lab=D}
C {devices/lab_pin.sym} -60 0 0 0 {name=p6 sig_type=std_logic lab=D}
N 20 -30 20 -60 {
lab=VDD}
C {devices/lab_pin.sym} 20 -60 2 0 {name=p7 sig_type=std_logic lab=VDD}
N 20 30 20 60 {
lab=u}
C {devices/lab_pin.sym} 20 60 2 0 {name=p8 sig_type=std_logic lab=u}
N 20 0 60 0 {
lab=VDD}
C {devices/lab_pin.sym} 60 0 2 0 {name=p9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 0 180 0 {
lab=D}
C {devices/lab_pin.sym} 180 0 0 0 {name=p10 sig_type=std_logic lab=D}
N 260 -30 260 -60 {
lab=u}
C {devices/lab_pin.sym} 260 -60 2 0 {name=p11 sig_type=std_logic lab=u}
N 260 30 260 60 {
lab=VSS}
C {devices/lab_pin.sym} 260 60 2 0 {name=p12 sig_type=std_logic lab=VSS}
N 260 0 300 0 {
lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 0 420 0 {
lab=D}
C {devices/lab_pin.sym} 420 0 0 0 {name=p14 sig_type=std_logic lab=D}
N 500 -30 500 -60 {
lab=VDD}
C {devices/lab_pin.sym} 500 -60 2 0 {name=p15 sig_type=std_logic lab=VDD}
N 500 30 500 60 {
lab=db}
C {devices/lab_pin.sym} 500 60 2 0 {name=p16 sig_type=std_logic lab=db}
N 500 0 540 0 {
lab=VDD}
C {devices/lab_pin.sym} 540 0 2 0 {name=p17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 0 660 0 {
lab=D}
C {devices/lab_pin.sym} 660 0 0 0 {name=p18 sig_type=std_logic lab=D}
N 740 -30 740 -60 {
lab=db}
C {devices/lab_pin.sym} 740 -60 2 0 {name=p19 sig_type=std_logic lab=db}
N 740 30 740 60 {
lab=VSS}
C {devices/lab_pin.sym} 740 60 2 0 {name=p20 sig_type=std_logic lab=VSS}
N 740 0 780 0 {
lab=VSS}
C {devices/lab_pin.sym} 780 0 2 0 {name=p21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 0 900 0 {
lab=u}
C {devices/lab_pin.sym} 900 0 0 0 {name=p22 sig_type=std_logic lab=u}
N 980 -30 980 -60 {
lab=VDD}
C {devices/lab_pin.sym} 980 -60 2 0 {name=p23 sig_type=std_logic lab=VDD}
N 980 30 980 60 {
lab=dd}
C {devices/lab_pin.sym} 980 60 2 0 {name=p24 sig_type=std_logic lab=dd}
N 980 0 1020 0 {
lab=VDD}
C {devices/lab_pin.sym} 1020 0 2 0 {name=p25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {
lab=u}
C {devices/lab_pin.sym} 1140 0 0 0 {name=p26 sig_type=std_logic lab=u}
N 1220 -30 1220 -60 {
lab=dd}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=p27 sig_type=std_logic lab=dd}
N 1220 30 1220 60 {
lab=VSS}
C {devices/lab_pin.sym} 1220 60 2 0 {name=p28 sig_type=std_logic lab=VSS}
N 1220 0 1260 0 {
lab=VSS}
C {devices/lab_pin.sym} 1260 0 2 0 {name=p29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {
lab=X4}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p30 sig_type=std_logic lab=X4}
N 1460 -30 1460 -60 {
lab=VDD}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=p31 sig_type=std_logic lab=VDD}
N 1460 30 1460 60 {
lab=X1}
C {devices/lab_pin.sym} 1460 60 2 0 {name=p32 sig_type=std_logic lab=X1}
N 1460 0 1500 0 {
lab=VDD}
C {devices/lab_pin.sym} 1500 0 2 0 {name=p33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 0 1620 0 {
lab=X2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=p34 sig_type=std_logic lab=X2}
N 1700 -30 1700 -60 {
lab=X1}
C {devices/lab_pin.sym} 1700 -60 2 0 {name=p35 sig_type=std_logic lab=X1}
N 1700 30 1700 60 {
lab=VSS}
C {devices/lab_pin.sym} 1700 60 2 0 {name=p36 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {
lab=VSS}
C {devices/lab_pin.sym} 1740 0 2 0 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 180 -60 180 {
lab=GATE}
C {devices/lab_pin.sym} -60 180 0 0 {name=p38 sig_type=std_logic lab=GATE}
N 20 150 20 120 {
lab=X1}
C {devices/lab_pin.sym} 20 120 2 0 {name=p39 sig_type=std_logic lab=X1}
N 20 210 20 240 {
lab=db}
C {devices/lab_pin.sym} 20 240 2 0 {name=p40 sig_type=std_logic lab=db}
N 20 180 60 180 {
lab=VSS}
C {devices/lab_pin.sym} 60 180 2 0 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN5
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 180 180 180 {
lab=X1}
C {devices/lab_pin.sym} 180 180 0 0 {name=p42 sig_type=std_logic lab=X1}
N 260 150 260 120 {
lab=VDD}
C {devices/lab_pin.sym} 260 120 2 0 {name=p43 sig_type=std_logic lab=VDD}
N 260 210 260 240 {
lab=X2}
C {devices/lab_pin.sym} 260 240 2 0 {name=p44 sig_type=std_logic lab=X2}
N 260 180 300 180 {
lab=VDD}
C {devices/lab_pin.sym} 300 180 2 0 {name=p45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=MP5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 180 420 180 {
lab=X3}
C {devices/lab_pin.sym} 420 180 0 0 {name=p46 sig_type=std_logic lab=X3}
N 500 150 500 120 {
lab=X2}
C {devices/lab_pin.sym} 500 120 2 0 {name=p47 sig_type=std_logic lab=X2}
N 500 210 500 240 {
lab=VSS}
C {devices/lab_pin.sym} 500 240 2 0 {name=p48 sig_type=std_logic lab=VSS}
N 500 180 540 180 {
lab=VSS}
C {devices/lab_pin.sym} 540 180 2 0 {name=p49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=MN6
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 180 660 180 {
lab=GATE}
C {devices/lab_pin.sym} 660 180 0 0 {name=p50 sig_type=std_logic lab=GATE}
N 740 150 740 120 {
lab=X2}
C {devices/lab_pin.sym} 740 120 2 0 {name=p51 sig_type=std_logic lab=X2}
N 740 210 740 240 {
lab=dd}
C {devices/lab_pin.sym} 740 240 2 0 {name=p52 sig_type=std_logic lab=dd}
N 740 180 780 180 {
lab=VSS}
C {devices/lab_pin.sym} 780 180 2 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=MN7
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 180 900 180 {
lab=X2}
C {devices/lab_pin.sym} 900 180 0 0 {name=p54 sig_type=std_logic lab=X2}
N 980 150 980 120 {
lab=VDD}
C {devices/lab_pin.sym} 980 120 2 0 {name=p55 sig_type=std_logic lab=VDD}
N 980 210 980 240 {
lab=X3}
C {devices/lab_pin.sym} 980 240 2 0 {name=p56 sig_type=std_logic lab=X3}
N 980 180 1020 180 {
lab=VDD}
C {devices/lab_pin.sym} 1020 180 2 0 {name=p57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 180 0 0 {name=MP6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 180 1140 180 {
lab=X4}
C {devices/lab_pin.sym} 1140 180 0 0 {name=p58 sig_type=std_logic lab=X4}
N 1220 150 1220 120 {
lab=X3}
C {devices/lab_pin.sym} 1220 120 2 0 {name=p59 sig_type=std_logic lab=X3}
N 1220 210 1220 240 {
lab=VSS}
C {devices/lab_pin.sym} 1220 240 2 0 {name=p60 sig_type=std_logic lab=VSS}
N 1220 180 1260 180 {
lab=VSS}
C {devices/lab_pin.sym} 1260 180 2 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MN8
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 180 1380 180 {
lab=GATE}
C {devices/lab_pin.sym} 1380 180 0 0 {name=p62 sig_type=std_logic lab=GATE}
N 1460 150 1460 120 {
lab=X3}
C {devices/lab_pin.sym} 1460 120 2 0 {name=p63 sig_type=std_logic lab=X3}
N 1460 210 1460 240 {
lab=db}
C {devices/lab_pin.sym} 1460 240 2 0 {name=p64 sig_type=std_logic lab=db}
N 1460 180 1500 180 {
lab=VSS}
C {devices/lab_pin.sym} 1500 180 2 0 {name=p65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 0 {name=MN9
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 180 1620 180 {
lab=X3}
C {devices/lab_pin.sym} 1620 180 0 0 {name=p66 sig_type=std_logic lab=X3}
N 1700 150 1700 120 {
lab=VDD}
C {devices/lab_pin.sym} 1700 120 2 0 {name=p67 sig_type=std_logic lab=VDD}
N 1700 210 1700 240 {
lab=X4}
C {devices/lab_pin.sym} 1700 240 2 0 {name=p68 sig_type=std_logic lab=X4}
N 1700 180 1740 180 {
lab=VDD}
C {devices/lab_pin.sym} 1740 180 2 0 {name=p69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 180 0 0 {name=MP7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 360 -60 360 {
lab=X1}
C {devices/lab_pin.sym} -60 360 0 0 {name=p70 sig_type=std_logic lab=X1}
N 20 330 20 300 {
lab=X4}
C {devices/lab_pin.sym} 20 300 2 0 {name=p71 sig_type=std_logic lab=X4}
N 20 390 20 420 {
lab=VSS}
C {devices/lab_pin.sym} 20 420 2 0 {name=p72 sig_type=std_logic lab=VSS}
N 20 360 60 360 {
lab=VSS}
C {devices/lab_pin.sym} 60 360 2 0 {name=p73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN10
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 360 180 360 {
lab=GATE}
C {devices/lab_pin.sym} 180 360 0 0 {name=p74 sig_type=std_logic lab=GATE}
N 260 330 260 300 {
lab=X4}
C {devices/lab_pin.sym} 260 300 2 0 {name=p75 sig_type=std_logic lab=X4}
N 260 390 260 420 {
lab=dd}
C {devices/lab_pin.sym} 260 420 2 0 {name=p76 sig_type=std_logic lab=dd}
N 260 360 300 360 {
lab=VSS}
C {devices/lab_pin.sym} 300 360 2 0 {name=p77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MN11
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 360 420 360 {
lab=X1}
C {devices/lab_pin.sym} 420 360 0 0 {name=p78 sig_type=std_logic lab=X1}
N 500 330 500 300 {
lab=VDD}
C {devices/lab_pin.sym} 500 300 2 0 {name=p79 sig_type=std_logic lab=VDD}
N 500 390 500 420 {
lab=Q}
C {devices/lab_pin.sym} 500 420 2 0 {name=p80 sig_type=std_logic lab=Q}
N 500 360 540 360 {
lab=VDD}
C {devices/lab_pin.sym} 540 360 2 0 {name=p81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MP8
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 360 660 360 {
lab=X1}
C {devices/lab_pin.sym} 660 360 0 0 {name=p82 sig_type=std_logic lab=X1}
N 740 330 740 300 {
lab=Q}
C {devices/lab_pin.sym} 740 300 2 0 {name=p83 sig_type=std_logic lab=Q}
N 740 390 740 420 {
lab=VSS}
C {devices/lab_pin.sym} 740 420 2 0 {name=p84 sig_type=std_logic lab=VSS}
N 740 360 780 360 {
lab=VSS}
C {devices/lab_pin.sym} 780 360 2 0 {name=p85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 360 0 0 {name=MN12
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
