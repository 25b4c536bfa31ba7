v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=p1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=p3 lab=INB}
C {lab_pin.sym} 20 -200 0 0 {name=p4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p5 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p9 lab=XB}
C {lab_pin.sym} 280 0 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=p11 lab=VSSA}
C {lab_pin.sym} 320 0 0 0 {name=p12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=p13 lab=X}
C {lab_pin.sym} 480 0 0 0 {name=p14 lab=INB}
C {lab_pin.sym} 520 30 0 0 {name=p15 lab=VSSA}
C {lab_pin.sym} 520 0 0 0 {name=p16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=p17 lab=VDDA}
C {lab_pin.sym} 280 -200 0 0 {name=p18 lab=X}
C {lab_pin.sym} 320 -170 0 0 {name=p19 lab=XB}
C {lab_pin.sym} 320 -200 0 0 {name=p20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=p21 lab=VDDA}
C {lab_pin.sym} 480 -200 0 0 {name=p22 lab=XB}
C {lab_pin.sym} 520 -170 0 0 {name=p23 lab=X}
C {lab_pin.sym} 520 -200 0 0 {name=p24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPW l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=p25 lab=VDDA}
C {lab_pin.sym} 280 -400 0 0 {name=p26 lab=VSSA}
C {lab_pin.sym} 320 -370 0 0 {name=p27 lab=XB}
C {lab_pin.sym} 320 -400 0 0 {name=p28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNW l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=p29 lab=X}
C {lab_pin.sym} 480 200 0 0 {name=p30 lab=VDDA}
C {lab_pin.sym} 520 230 0 0 {name=p31 lab=VSSA}
C {lab_pin.sym} 520 200 0 0 {name=p32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=p33 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=p34 lab=XB}
C {lab_pin.sym} 820 -170 0 0 {name=p35 lab=OUT}
C {lab_pin.sym} 820 -200 0 0 {name=p36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p37 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=p38 lab=XB}
C {lab_pin.sym} 820 30 0 0 {name=p39 lab=VSSA}
C {lab_pin.sym} 820 0 0 0 {name=p40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=p41 lab=VDDA}
C {lab_pin.sym} 980 -200 0 0 {name=p42 lab=X}
C {lab_pin.sym} 1020 -170 0 0 {name=p43 lab=OUTB}
C {lab_pin.sym} 1020 -200 0 0 {name=p44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=p45 lab=OUTB}
C {lab_pin.sym} 980 0 0 0 {name=p46 lab=X}
C {lab_pin.sym} 1020 30 0 0 {name=p47 lab=VSSA}
C {lab_pin.sym} 1020 0 0 0 {name=p48 lab=VSSA}
C {iopin.sym} -400 -300 0 0 {name=p49 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p50 lab=VDDD}
C {iopin.sym} -400 -260 0 0 {name=p51 lab=VSSA}
C {iopin.sym} -400 -240 0 0 {name=p52 lab=IN}
C {iopin.sym} -400 -220 0 0 {name=p53 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p54 lab=OUTB}
T {input inverter on VDDD} -40 -260 0 0 0.2 0.2 {}
T {pull-downs three times the cross-coupled PMOS, so they win with VDDD at 1.08 V and VDDA at 1.32 V} 260 60 0 0 0.2 0.2 {}
T {weak 0.15u/12u pair, about 1 uA: pulls X low and XB high while VDDD is still down} 260 -460 0 0 0.2 0.2 {}
T {outputs sized for the EN lines and the buf_4 of the clock} 760 -260 0 0 0.2 0.2 {}
