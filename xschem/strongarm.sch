v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=p1 lab=VDDA}
C {lab_pin.sym} -320 -300 0 0 {name=p2 lab=CLK}
C {lab_pin.sym} -280 -270 0 0 {name=p3 lab=OUTN}
C {lab_pin.sym} -280 -300 0 0 {name=p4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p5 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=p6 lab=OUTP}
C {lab_pin.sym} 20 -270 0 0 {name=p7 lab=OUTN}
C {lab_pin.sym} 20 -300 0 0 {name=p8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=p9 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=p10 lab=OUTN}
C {lab_pin.sym} 420 -270 0 0 {name=p11 lab=OUTP}
C {lab_pin.sym} 420 -300 0 0 {name=p12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=p13 lab=VDDA}
C {lab_pin.sym} 680 -300 0 0 {name=p14 lab=CLK}
C {lab_pin.sym} 720 -270 0 0 {name=p15 lab=OUTP}
C {lab_pin.sym} 720 -300 0 0 {name=p16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=p17 lab=OUTN}
C {lab_pin.sym} -20 -100 0 0 {name=p18 lab=OUTP}
C {lab_pin.sym} 20 -70 0 0 {name=p19 lab=XN}
C {lab_pin.sym} 20 -100 0 0 {name=p20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=p21 lab=OUTP}
C {lab_pin.sym} 380 -100 0 0 {name=p22 lab=OUTN}
C {lab_pin.sym} 420 -70 0 0 {name=p23 lab=XP}
C {lab_pin.sym} 420 -100 0 0 {name=p24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} -320 -100 0 0 {name=p26 lab=CLK}
C {lab_pin.sym} -280 -70 0 0 {name=p27 lab=XN}
C {lab_pin.sym} -280 -100 0 0 {name=p28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=p29 lab=VDDA}
C {lab_pin.sym} 680 -100 0 0 {name=p30 lab=CLK}
C {lab_pin.sym} 720 -70 0 0 {name=p31 lab=XP}
C {lab_pin.sym} 720 -100 0 0 {name=p32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p33 lab=XN}
C {lab_pin.sym} -20 100 0 0 {name=p34 lab=INP}
C {lab_pin.sym} 20 130 0 0 {name=p35 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=p36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=p37 lab=XP}
C {lab_pin.sym} 380 100 0 0 {name=p38 lab=INN}
C {lab_pin.sym} 420 130 0 0 {name=p39 lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=p40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p41 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=p42 lab=CLK}
C {lab_pin.sym} 220 330 0 0 {name=p43 lab=VSSA}
C {lab_pin.sym} 220 300 0 0 {name=p44 lab=VSSA}
C {iopin.sym} -400 -300 0 0 {name=p45 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p46 lab=VSSA}
C {iopin.sym} -400 -260 0 0 {name=p47 lab=CLK}
C {iopin.sym} -400 -240 0 0 {name=p48 lab=INP}
C {iopin.sym} -400 -220 0 0 {name=p49 lab=INN}
C {iopin.sym} -400 -200 0 0 {name=p50 lab=OUTP}
C {iopin.sym} -400 -180 0 0 {name=p51 lab=OUTN}
T {precharge, minimum L, resets in well under 2.5 ns} -260 -360 0 0 0.2 0.2 {}
T {regeneration, minimum L for speed} 40 -360 0 0 0.2 0.2 {}
T {regeneration, minimum L} 40 -160 0 0 0.2 0.2 {}
T {resets the pair drains} -260 -160 0 0 0.2 0.2 {}
T {1 um2: 5.5 mV pair sigma, 1.2 mV over the preamp gain} 40 40 0 0 0.2 0.2 {}
T {clocked tail, wide so integration is short} 240 240 0 0 0.2 0.2 {}
