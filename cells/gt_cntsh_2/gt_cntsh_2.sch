v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -400 -460 -400 {
lab=CLK}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=CLK}
N -500 -350 -460 -350 {
lab=RESET_B}
C {devices/ipin.sym} -500 -350 0 0 {name=p2 lab=RESET_B}
N -500 -300 -460 -300 {
lab=MODE}
C {devices/ipin.sym} -500 -300 0 0 {name=p3 lab=MODE}
N -500 -250 -460 -250 {
lab=T}
C {devices/ipin.sym} -500 -250 0 0 {name=p4 lab=T}
N -500 -200 -460 -200 {
lab=SI}
C {devices/ipin.sym} -500 -200 0 0 {name=p5 lab=SI}
N -500 -150 -460 -150 {
lab=Q}
C {devices/opin.sym} -500 -150 0 0 {name=p6 lab=Q}
N -500 -100 -460 -100 {
lab=CO}
C {devices/opin.sym} -500 -100 0 0 {name=p7 lab=CO}
N -500 -50 -460 -50 {
lab=VDD}
C {devices/iopin.sym} -500 -50 0 0 {name=p8 lab=VDD}
N -500 0 -460 0 {
lab=VSS}
C {devices/iopin.sym} -500 0 0 0 {name=p9 lab=VSS}
N -20 0 -60 0 {
lab=CLK}
C {devices/lab_pin.sym} -60 0 0 0 {name=p10 sig_type=std_logic lab=CLK}
N 20 -30 20 -60 {
lab=VDD}
C {devices/lab_pin.sym} 20 -60 2 0 {name=p11 sig_type=std_logic lab=VDD}
N 20 30 20 60 {
lab=cn}
C {devices/lab_pin.sym} 20 60 2 0 {name=p12 sig_type=std_logic lab=cn}
N 20 0 60 0 {
lab=VDD}
C {devices/lab_pin.sym} 60 0 2 0 {name=p13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 0 180 0 {
lab=CLK}
C {devices/lab_pin.sym} 180 0 0 0 {name=p14 sig_type=std_logic lab=CLK}
N 260 -30 260 -60 {
lab=cn}
C {devices/lab_pin.sym} 260 -60 2 0 {name=p15 sig_type=std_logic lab=cn}
N 260 30 260 60 {
lab=VSS}
C {devices/lab_pin.sym} 260 60 2 0 {name=p16 sig_type=std_logic lab=VSS}
N 260 0 300 0 {
lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 0 420 0 {
lab=cn}
C {devices/lab_pin.sym} 420 0 0 0 {name=p18 sig_type=std_logic lab=cn}
N 500 -30 500 -60 {
lab=VDD}
C {devices/lab_pin.sym} 500 -60 2 0 {name=p19 sig_type=std_logic lab=VDD}
N 500 30 500 60 {
lab=cp}
C {devices/lab_pin.sym} 500 60 2 0 {name=p20 sig_type=std_logic lab=cp}
N 500 0 540 0 {
lab=VDD}
C {devices/lab_pin.sym} 540 0 2 0 {name=p21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 0 660 0 {
lab=cn}
C {devices/lab_pin.sym} 660 0 0 0 {name=p22 sig_type=std_logic lab=cn}
N 740 -30 740 -60 {
lab=cp}
C {devices/lab_pin.sym} 740 -60 2 0 {name=p23 sig_type=std_logic lab=cp}
N 740 30 740 60 {
lab=VSS}
C {devices/lab_pin.sym} 740 60 2 0 {name=p24 sig_type=std_logic lab=VSS}
N 740 0 780 0 {
lab=VSS}
C {devices/lab_pin.sym} 780 0 2 0 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 0 900 0 {
lab=T}
C {devices/lab_pin.sym} 900 0 0 0 {name=p26 sig_type=std_logic lab=T}
N 980 -30 980 -60 {
lab=VDD}
C {devices/lab_pin.sym} 980 -60 2 0 {name=p27 sig_type=std_logic lab=VDD}
N 980 30 980 60 {
lab=tb}
C {devices/lab_pin.sym} 980 60 2 0 {name=p28 sig_type=std_logic lab=tb}
N 980 0 1020 0 {
lab=VDD}
C {devices/lab_pin.sym} 1020 0 2 0 {name=p29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {
lab=T}
C {devices/lab_pin.sym} 1140 0 0 0 {name=p30 sig_type=std_logic lab=T}
N 1220 -30 1220 -60 {
lab=tb}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=p31 sig_type=std_logic lab=tb}
N 1220 30 1220 60 {
lab=VSS}
C {devices/lab_pin.sym} 1220 60 2 0 {name=p32 sig_type=std_logic lab=VSS}
N 1220 0 1260 0 {
lab=VSS}
C {devices/lab_pin.sym} 1260 0 2 0 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 0 1380 0 {
lab=MODE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p34 sig_type=std_logic lab=MODE}
N 1460 -30 1460 -60 {
lab=VDD}
C {devices/lab_pin.sym} 1460 -60 2 0 {name=p35 sig_type=std_logic lab=VDD}
N 1460 30 1460 60 {
lab=mb}
C {devices/lab_pin.sym} 1460 60 2 0 {name=p36 sig_type=std_logic lab=mb}
N 1460 0 1500 0 {
lab=VDD}
C {devices/lab_pin.sym} 1500 0 2 0 {name=p37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 0 1620 0 {
lab=MODE}
C {devices/lab_pin.sym} 1620 0 0 0 {name=p38 sig_type=std_logic lab=MODE}
N 1700 -30 1700 -60 {
lab=mb}
C {devices/lab_pin.sym} 1700 -60 2 0 {name=p39 sig_type=std_logic lab=mb}
N 1700 30 1700 60 {
lab=VSS}
C {devices/lab_pin.sym} 1700 60 2 0 {name=p40 sig_type=std_logic lab=VSS}
N 1700 0 1740 0 {
lab=VSS}
C {devices/lab_pin.sym} 1740 0 2 0 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 180 -60 180 {
lab=T}
C {devices/lab_pin.sym} -60 180 0 0 {name=p42 sig_type=std_logic lab=T}
N 20 150 20 120 {
lab=x}
C {devices/lab_pin.sym} 20 120 2 0 {name=p43 sig_type=std_logic lab=x}
N 20 210 20 240 {
lab=s1}
C {devices/lab_pin.sym} 20 240 2 0 {name=p44 sig_type=std_logic lab=s1}
N 20 180 60 180 {
lab=VSS}
C {devices/lab_pin.sym} 60 180 2 0 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 180 180 180 {
lab=T}
C {devices/lab_pin.sym} 180 180 0 0 {name=p46 sig_type=std_logic lab=T}
N 260 150 260 120 {
lab=s2}
C {devices/lab_pin.sym} 260 120 2 0 {name=p47 sig_type=std_logic lab=s2}
N 260 210 260 240 {
lab=x}
C {devices/lab_pin.sym} 260 240 2 0 {name=p48 sig_type=std_logic lab=x}
N 260 180 300 180 {
lab=VDD}
C {devices/lab_pin.sym} 300 180 2 0 {name=p49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 180 0 0 {name=MP5
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 180 420 180 {
lab=s1}
C {devices/lab_pin.sym} 420 180 0 0 {name=p50 sig_type=std_logic lab=s1}
N 500 150 500 120 {
lab=x}
C {devices/lab_pin.sym} 500 120 2 0 {name=p51 sig_type=std_logic lab=x}
N 500 210 500 240 {
lab=T}
C {devices/lab_pin.sym} 500 240 2 0 {name=p52 sig_type=std_logic lab=T}
N 500 180 540 180 {
lab=VSS}
C {devices/lab_pin.sym} 540 180 2 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=MN6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 180 660 180 {
lab=s2}
C {devices/lab_pin.sym} 660 180 0 0 {name=p54 sig_type=std_logic lab=s2}
N 740 150 740 120 {
lab=T}
C {devices/lab_pin.sym} 740 120 2 0 {name=p55 sig_type=std_logic lab=T}
N 740 210 740 240 {
lab=x}
C {devices/lab_pin.sym} 740 240 2 0 {name=p56 sig_type=std_logic lab=x}
N 740 180 780 180 {
lab=VDD}
C {devices/lab_pin.sym} 780 180 2 0 {name=p57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=MP6
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 180 900 180 {
lab=mb}
C {devices/lab_pin.sym} 900 180 0 0 {name=p58 sig_type=std_logic lab=mb}
N 980 150 980 120 {
lab=y}
C {devices/lab_pin.sym} 980 120 2 0 {name=p59 sig_type=std_logic lab=y}
N 980 210 980 240 {
lab=x}
C {devices/lab_pin.sym} 980 240 2 0 {name=p60 sig_type=std_logic lab=x}
N 980 180 1020 180 {
lab=VSS}
C {devices/lab_pin.sym} 1020 180 2 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 180 0 0 {name=MN7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 180 1140 180 {
lab=MODE}
C {devices/lab_pin.sym} 1140 180 0 0 {name=p62 sig_type=std_logic lab=MODE}
N 1220 150 1220 120 {
lab=x}
C {devices/lab_pin.sym} 1220 120 2 0 {name=p63 sig_type=std_logic lab=x}
N 1220 210 1220 240 {
lab=y}
C {devices/lab_pin.sym} 1220 240 2 0 {name=p64 sig_type=std_logic lab=y}
N 1220 180 1260 180 {
lab=VDD}
C {devices/lab_pin.sym} 1260 180 2 0 {name=p65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 180 0 0 {name=MP7
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 180 1380 180 {
lab=MODE}
C {devices/lab_pin.sym} 1380 180 0 0 {name=p66 sig_type=std_logic lab=MODE}
N 1460 150 1460 120 {
lab=y}
C {devices/lab_pin.sym} 1460 120 2 0 {name=p67 sig_type=std_logic lab=y}
N 1460 210 1460 240 {
lab=SI}
C {devices/lab_pin.sym} 1460 240 2 0 {name=p68 sig_type=std_logic lab=SI}
N 1460 180 1500 180 {
lab=VSS}
C {devices/lab_pin.sym} 1500 180 2 0 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 180 0 0 {name=MN8
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 180 1620 180 {
lab=mb}
C {devices/lab_pin.sym} 1620 180 0 0 {name=p70 sig_type=std_logic lab=mb}
N 1700 150 1700 120 {
lab=SI}
C {devices/lab_pin.sym} 1700 120 2 0 {name=p71 sig_type=std_logic lab=SI}
N 1700 210 1700 240 {
lab=y}
C {devices/lab_pin.sym} 1700 240 2 0 {name=p72 sig_type=std_logic lab=y}
N 1700 180 1740 180 {
lab=VDD}
C {devices/lab_pin.sym} 1740 180 2 0 {name=p73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 180 0 0 {name=MP8
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 360 -60 360 {
lab=cn}
C {devices/lab_pin.sym} -60 360 0 0 {name=p74 sig_type=std_logic lab=cn}
N 20 330 20 300 {
lab=m1}
C {devices/lab_pin.sym} 20 300 2 0 {name=p75 sig_type=std_logic lab=m1}
N 20 390 20 420 {
lab=y}
C {devices/lab_pin.sym} 20 420 2 0 {name=p76 sig_type=std_logic lab=y}
N 20 360 60 360 {
lab=VSS}
C {devices/lab_pin.sym} 60 360 2 0 {name=p77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN9
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 360 180 360 {
lab=cp}
C {devices/lab_pin.sym} 180 360 0 0 {name=p78 sig_type=std_logic lab=cp}
N 260 330 260 300 {
lab=y}
C {devices/lab_pin.sym} 260 300 2 0 {name=p79 sig_type=std_logic lab=y}
N 260 390 260 420 {
lab=m1}
C {devices/lab_pin.sym} 260 420 2 0 {name=p80 sig_type=std_logic lab=m1}
N 260 360 300 360 {
lab=VDD}
C {devices/lab_pin.sym} 300 360 2 0 {name=p81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MP9
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 360 420 360 {
lab=m1}
C {devices/lab_pin.sym} 420 360 0 0 {name=p82 sig_type=std_logic lab=m1}
N 500 330 500 300 {
lab=VDD}
C {devices/lab_pin.sym} 500 300 2 0 {name=p83 sig_type=std_logic lab=VDD}
N 500 390 500 420 {
lab=m2}
C {devices/lab_pin.sym} 500 420 2 0 {name=p84 sig_type=std_logic lab=m2}
N 500 360 540 360 {
lab=VDD}
C {devices/lab_pin.sym} 540 360 2 0 {name=p85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MP10
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 700 360 660 360 {
lab=RESET_B}
C {devices/lab_pin.sym} 660 360 0 0 {name=p86 sig_type=std_logic lab=RESET_B}
N 740 330 740 300 {
lab=VDD}
C {devices/lab_pin.sym} 740 300 2 0 {name=p87 sig_type=std_logic lab=VDD}
N 740 390 740 420 {
lab=m2}
C {devices/lab_pin.sym} 740 420 2 0 {name=p88 sig_type=std_logic lab=m2}
N 740 360 780 360 {
lab=VDD}
C {devices/lab_pin.sym} 780 360 2 0 {name=p89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MP11
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 360 900 360 {
lab=m1}
C {devices/lab_pin.sym} 900 360 0 0 {name=p90 sig_type=std_logic lab=m1}
N 980 330 980 300 {
lab=m2}
C {devices/lab_pin.sym} 980 300 2 0 {name=p91 sig_type=std_logic lab=m2}
N 980 390 980 420 {
lab=mx}
C {devices/lab_pin.sym} 980 420 2 0 {name=p92 sig_type=std_logic lab=mx}
N 980 360 1020 360 {
lab=VSS}
C {devices/lab_pin.sym} 1020 360 2 0 {name=p93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=MN10
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 360 1140 360 {
lab=RESET_B}
C {devices/lab_pin.sym} 1140 360 0 0 {name=p94 sig_type=std_logic lab=RESET_B}
N 1220 330 1220 300 {
lab=mx}
C {devices/lab_pin.sym} 1220 300 2 0 {name=p95 sig_type=std_logic lab=mx}
N 1220 390 1220 420 {
lab=VSS}
C {devices/lab_pin.sym} 1220 420 2 0 {name=p96 sig_type=std_logic lab=VSS}
N 1220 360 1260 360 {
lab=VSS}
C {devices/lab_pin.sym} 1260 360 2 0 {name=p97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MN11
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 360 1380 360 {
lab=m2}
C {devices/lab_pin.sym} 1380 360 0 0 {name=p98 sig_type=std_logic lab=m2}
N 1460 330 1460 300 {
lab=VDD}
C {devices/lab_pin.sym} 1460 300 2 0 {name=p99 sig_type=std_logic lab=VDD}
N 1460 390 1460 420 {
lab=mfp}
C {devices/lab_pin.sym} 1460 420 2 0 {name=p100 sig_type=std_logic lab=mfp}
N 1460 360 1500 360 {
lab=VDD}
C {devices/lab_pin.sym} 1500 360 2 0 {name=p101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=MP12
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 360 1620 360 {
lab=cn}
C {devices/lab_pin.sym} 1620 360 0 0 {name=p102 sig_type=std_logic lab=cn}
N 1700 330 1700 300 {
lab=mfp}
C {devices/lab_pin.sym} 1700 300 2 0 {name=p103 sig_type=std_logic lab=mfp}
N 1700 390 1700 420 {
lab=m1}
C {devices/lab_pin.sym} 1700 420 2 0 {name=p104 sig_type=std_logic lab=m1}
N 1700 360 1740 360 {
lab=VDD}
C {devices/lab_pin.sym} 1740 360 2 0 {name=p105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 360 0 0 {name=MP13
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 540 -60 540 {
lab=cp}
C {devices/lab_pin.sym} -60 540 0 0 {name=p106 sig_type=std_logic lab=cp}
N 20 510 20 480 {
lab=m1}
C {devices/lab_pin.sym} 20 480 2 0 {name=p107 sig_type=std_logic lab=m1}
N 20 570 20 600 {
lab=mfn}
C {devices/lab_pin.sym} 20 600 2 0 {name=p108 sig_type=std_logic lab=mfn}
N 20 540 60 540 {
lab=VSS}
C {devices/lab_pin.sym} 60 540 2 0 {name=p109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN12
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 540 180 540 {
lab=m2}
C {devices/lab_pin.sym} 180 540 0 0 {name=p110 sig_type=std_logic lab=m2}
N 260 510 260 480 {
lab=mfn}
C {devices/lab_pin.sym} 260 480 2 0 {name=p111 sig_type=std_logic lab=mfn}
N 260 570 260 600 {
lab=VSS}
C {devices/lab_pin.sym} 260 600 2 0 {name=p112 sig_type=std_logic lab=VSS}
N 260 540 300 540 {
lab=VSS}
C {devices/lab_pin.sym} 300 540 2 0 {name=p113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 0 {name=MN13
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 540 420 540 {
lab=cp}
C {devices/lab_pin.sym} 420 540 0 0 {name=p114 sig_type=std_logic lab=cp}
N 500 510 500 480 {
lab=s1}
C {devices/lab_pin.sym} 500 480 2 0 {name=p115 sig_type=std_logic lab=s1}
N 500 570 500 600 {
lab=m2}
C {devices/lab_pin.sym} 500 600 2 0 {name=p116 sig_type=std_logic lab=m2}
N 500 540 540 540 {
lab=VSS}
C {devices/lab_pin.sym} 540 540 2 0 {name=p117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=MN14
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 540 660 540 {
lab=cn}
C {devices/lab_pin.sym} 660 540 0 0 {name=p118 sig_type=std_logic lab=cn}
N 740 510 740 480 {
lab=m2}
C {devices/lab_pin.sym} 740 480 2 0 {name=p119 sig_type=std_logic lab=m2}
N 740 570 740 600 {
lab=s1}
C {devices/lab_pin.sym} 740 600 2 0 {name=p120 sig_type=std_logic lab=s1}
N 740 540 780 540 {
lab=VDD}
C {devices/lab_pin.sym} 780 540 2 0 {name=p121 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MP14
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 940 540 900 540 {
lab=s1}
C {devices/lab_pin.sym} 900 540 0 0 {name=p122 sig_type=std_logic lab=s1}
N 980 510 980 480 {
lab=VDD}
C {devices/lab_pin.sym} 980 480 2 0 {name=p123 sig_type=std_logic lab=VDD}
N 980 570 980 600 {
lab=s2}
C {devices/lab_pin.sym} 980 600 2 0 {name=p124 sig_type=std_logic lab=s2}
N 980 540 1020 540 {
lab=VDD}
C {devices/lab_pin.sym} 1020 540 2 0 {name=p125 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 540 0 0 {name=MP15
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 540 1140 540 {
lab=s1}
C {devices/lab_pin.sym} 1140 540 0 0 {name=p126 sig_type=std_logic lab=s1}
N 1220 510 1220 480 {
lab=s2}
C {devices/lab_pin.sym} 1220 480 2 0 {name=p127 sig_type=std_logic lab=s2}
N 1220 570 1220 600 {
lab=VSS}
C {devices/lab_pin.sym} 1220 600 2 0 {name=p128 sig_type=std_logic lab=VSS}
N 1220 540 1260 540 {
lab=VSS}
C {devices/lab_pin.sym} 1260 540 2 0 {name=p129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MN15
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 540 1380 540 {
lab=s2}
C {devices/lab_pin.sym} 1380 540 0 0 {name=p130 sig_type=std_logic lab=s2}
N 1460 510 1460 480 {
lab=VDD}
C {devices/lab_pin.sym} 1460 480 2 0 {name=p131 sig_type=std_logic lab=VDD}
N 1460 570 1460 600 {
lab=sfp}
C {devices/lab_pin.sym} 1460 600 2 0 {name=p132 sig_type=std_logic lab=sfp}
N 1460 540 1500 540 {
lab=VDD}
C {devices/lab_pin.sym} 1500 540 2 0 {name=p133 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 540 0 0 {name=MP16
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1660 540 1620 540 {
lab=cp}
C {devices/lab_pin.sym} 1620 540 0 0 {name=p134 sig_type=std_logic lab=cp}
N 1700 510 1700 480 {
lab=sfp}
C {devices/lab_pin.sym} 1700 480 2 0 {name=p135 sig_type=std_logic lab=sfp}
N 1700 570 1700 600 {
lab=s1}
C {devices/lab_pin.sym} 1700 600 2 0 {name=p136 sig_type=std_logic lab=s1}
N 1700 540 1740 540 {
lab=VDD}
C {devices/lab_pin.sym} 1740 540 2 0 {name=p137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 540 0 0 {name=MP17
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 720 -60 720 {
lab=RESET_B}
C {devices/lab_pin.sym} -60 720 0 0 {name=p138 sig_type=std_logic lab=RESET_B}
N 20 690 20 660 {
lab=VDD}
C {devices/lab_pin.sym} 20 660 2 0 {name=p139 sig_type=std_logic lab=VDD}
N 20 750 20 780 {
lab=s1}
C {devices/lab_pin.sym} 20 780 2 0 {name=p140 sig_type=std_logic lab=s1}
N 20 720 60 720 {
lab=VDD}
C {devices/lab_pin.sym} 60 720 2 0 {name=p141 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP18
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 720 180 720 {
lab=cn}
C {devices/lab_pin.sym} 180 720 0 0 {name=p142 sig_type=std_logic lab=cn}
N 260 690 260 660 {
lab=s1}
C {devices/lab_pin.sym} 260 660 2 0 {name=p143 sig_type=std_logic lab=s1}
N 260 750 260 780 {
lab=sf1}
C {devices/lab_pin.sym} 260 780 2 0 {name=p144 sig_type=std_logic lab=sf1}
N 260 720 300 720 {
lab=VSS}
C {devices/lab_pin.sym} 300 720 2 0 {name=p145 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MN16
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 720 420 720 {
lab=s2}
C {devices/lab_pin.sym} 420 720 0 0 {name=p146 sig_type=std_logic lab=s2}
N 500 690 500 660 {
lab=sf1}
C {devices/lab_pin.sym} 500 660 2 0 {name=p147 sig_type=std_logic lab=sf1}
N 500 750 500 780 {
lab=sf2}
C {devices/lab_pin.sym} 500 780 2 0 {name=p148 sig_type=std_logic lab=sf2}
N 500 720 540 720 {
lab=VSS}
C {devices/lab_pin.sym} 540 720 2 0 {name=p149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MN17
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 720 660 720 {
lab=RESET_B}
C {devices/lab_pin.sym} 660 720 0 0 {name=p150 sig_type=std_logic lab=RESET_B}
N 740 690 740 660 {
lab=sf2}
C {devices/lab_pin.sym} 740 660 2 0 {name=p151 sig_type=std_logic lab=sf2}
N 740 750 740 780 {
lab=VSS}
C {devices/lab_pin.sym} 740 780 2 0 {name=p152 sig_type=std_logic lab=VSS}
N 740 720 780 720 {
lab=VSS}
C {devices/lab_pin.sym} 780 720 2 0 {name=p153 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MN18
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 720 900 720 {
lab=s1}
C {devices/lab_pin.sym} 900 720 0 0 {name=p154 sig_type=std_logic lab=s1}
N 980 690 980 660 {
lab=VDD}
C {devices/lab_pin.sym} 980 660 2 0 {name=p155 sig_type=std_logic lab=VDD}
N 980 750 980 780 {
lab=Q}
C {devices/lab_pin.sym} 980 780 2 0 {name=p156 sig_type=std_logic lab=Q}
N 980 720 1020 720 {
lab=VDD}
C {devices/lab_pin.sym} 1020 720 2 0 {name=p157 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MP19
l=0.13u
w=2.24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 720 1140 720 {
lab=s1}
C {devices/lab_pin.sym} 1140 720 0 0 {name=p158 sig_type=std_logic lab=s1}
N 1220 690 1220 660 {
lab=Q}
C {devices/lab_pin.sym} 1220 660 2 0 {name=p159 sig_type=std_logic lab=Q}
N 1220 750 1220 780 {
lab=VSS}
C {devices/lab_pin.sym} 1220 780 2 0 {name=p160 sig_type=std_logic lab=VSS}
N 1220 720 1260 720 {
lab=VSS}
C {devices/lab_pin.sym} 1260 720 2 0 {name=p161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MN19
l=0.13u
w=1.48u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 720 1380 720 {
lab=T}
C {devices/lab_pin.sym} 1380 720 0 0 {name=p162 sig_type=std_logic lab=T}
N 1460 690 1460 660 {
lab=CO}
C {devices/lab_pin.sym} 1460 660 2 0 {name=p163 sig_type=std_logic lab=CO}
N 1460 750 1460 780 {
lab=Q}
C {devices/lab_pin.sym} 1460 780 2 0 {name=p164 sig_type=std_logic lab=Q}
N 1460 720 1500 720 {
lab=VSS}
C {devices/lab_pin.sym} 1500 720 2 0 {name=p165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=MN20
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 720 1620 720 {
lab=tb}
C {devices/lab_pin.sym} 1620 720 0 0 {name=p166 sig_type=std_logic lab=tb}
N 1700 690 1700 660 {
lab=Q}
C {devices/lab_pin.sym} 1700 660 2 0 {name=p167 sig_type=std_logic lab=Q}
N 1700 750 1700 780 {
lab=CO}
C {devices/lab_pin.sym} 1700 780 2 0 {name=p168 sig_type=std_logic lab=CO}
N 1700 720 1740 720 {
lab=VDD}
C {devices/lab_pin.sym} 1740 720 2 0 {name=p169 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=MP20
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 900 -60 900 {
lab=tb}
C {devices/lab_pin.sym} -60 900 0 0 {name=p170 sig_type=std_logic lab=tb}
N 20 870 20 840 {
lab=CO}
C {devices/lab_pin.sym} 20 840 2 0 {name=p171 sig_type=std_logic lab=CO}
N 20 930 20 960 {
lab=VSS}
C {devices/lab_pin.sym} 20 960 2 0 {name=p172 sig_type=std_logic lab=VSS}
N 20 900 60 900 {
lab=VSS}
C {devices/lab_pin.sym} 60 900 2 0 {name=p173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN21
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
