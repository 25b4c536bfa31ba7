v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=p1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=SB}
C {lab_pin.sym} 20 -170 0 0 {name=p3 lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=p4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=p5 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=p6 lab=QB}
C {lab_pin.sym} 220 -170 0 0 {name=p7 lab=Q}
C {lab_pin.sym} 220 -200 0 0 {name=p8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=p9 lab=Q}
C {lab_pin.sym} 80 0 0 0 {name=p10 lab=QB}
C {lab_pin.sym} 120 30 0 0 {name=p11 lab=NQ}
C {lab_pin.sym} 120 0 0 0 {name=p12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=p13 lab=NQ}
C {lab_pin.sym} 80 200 0 0 {name=p14 lab=SB}
C {lab_pin.sym} 120 230 0 0 {name=p15 lab=VSSA}
C {lab_pin.sym} 120 200 0 0 {name=p16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=p17 lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=p18 lab=RB}
C {lab_pin.sym} 620 -170 0 0 {name=p19 lab=QB}
C {lab_pin.sym} 620 -200 0 0 {name=p20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=p21 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=p22 lab=Q}
C {lab_pin.sym} 820 -170 0 0 {name=p23 lab=QB}
C {lab_pin.sym} 820 -200 0 0 {name=p24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=p25 lab=QB}
C {lab_pin.sym} 680 0 0 0 {name=p26 lab=Q}
C {lab_pin.sym} 720 30 0 0 {name=p27 lab=NR}
C {lab_pin.sym} 720 0 0 0 {name=p28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=p29 lab=NR}
C {lab_pin.sym} 680 200 0 0 {name=p30 lab=RB}
C {lab_pin.sym} 720 230 0 0 {name=p31 lab=VSSA}
C {lab_pin.sym} 720 200 0 0 {name=p32 lab=VSSA}
C {iopin.sym} -400 -300 0 0 {name=p33 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p34 lab=VSSA}
C {iopin.sym} -400 -260 0 0 {name=p35 lab=SB}
C {iopin.sym} -400 -240 0 0 {name=p36 lab=RB}
C {iopin.sym} -400 -220 0 0 {name=p37 lab=Q}
C {iopin.sym} -400 -200 0 0 {name=p38 lab=QB}
T {small: light load on the latch outputs} 40 -260 0 0 0.2 0.2 {}
T {feedback device on top of the stack} 140 -60 0 0 0.2 0.2 {}
T {SB device at the bottom: its channel does not depend on Q} 140 140 0 0 0.2 0.2 {}
T {RB device at the bottom, as on the Q side} 740 140 0 0 0.2 0.2 {}
