v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 20 -220 0 0 {name=R1 w=1e-6 l=26.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -250 0 0 {name=p1 lab=VDDA}
C {lab_pin.sym} 20 -190 0 0 {name=p2 lab=OUTN}
C {sg13g2_pr/rppd.sym} 320 -220 0 0 {name=R2 w=1e-6 l=26.4e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -250 0 0 {name=p5 lab=VDDA}
C {lab_pin.sym} 320 -190 0 0 {name=p6 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=p12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=p13 lab=OUTN}
C {lab_pin.sym} -20 100 0 0 {name=p14 lab=INP}
C {lab_pin.sym} 20 130 0 0 {name=p15 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=p16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p17 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=p18 lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=p19 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=p20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=p21 lab=OUTP}
C {lab_pin.sym} 280 100 0 0 {name=p22 lab=INN}
C {lab_pin.sym} 320 130 0 0 {name=p23 lab=TAIL}
C {lab_pin.sym} 320 100 0 0 {name=p24 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 220 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 190 0 0 {name=p25 lab=TAIL}
C {lab_pin.sym} 130 220 0 0 {name=p26 lab=NT}
C {lab_pin.sym} 170 250 0 0 {name=p27 lab=VSSA}
C {lab_pin.sym} 170 220 0 0 {name=p28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MD1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=p29 lab=VSSA}
C {lab_pin.sym} -320 0 0 0 {name=p30 lab=VSSA}
C {lab_pin.sym} -280 30 0 0 {name=p31 lab=VSSA}
C {lab_pin.sym} -280 0 0 0 {name=p32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MD2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=p33 lab=VSSA}
C {lab_pin.sym} -320 100 0 0 {name=p34 lab=VSSA}
C {lab_pin.sym} -280 130 0 0 {name=p35 lab=VSSA}
C {lab_pin.sym} -280 100 0 0 {name=p36 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C1 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=p37 lab=OUTN}
C {lab_pin.sym} 560 -70 0 0 {name=p38 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=p39 lab=OUTP}
C {lab_pin.sym} 700 -70 0 0 {name=p40 lab=VSSA}
C {iopin.sym} -400 -300 0 0 {name=p41 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p42 lab=VSSA}
C {iopin.sym} -400 -260 0 0 {name=p43 lab=INP}
C {iopin.sym} -400 -240 0 0 {name=p44 lab=INN}
C {iopin.sym} -400 -220 0 0 {name=p45 lab=OUTP}
C {iopin.sym} -400 -200 0 0 {name=p46 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p47 lab=NT}
T {6.9k: 0.28 V drop at 40 uA, as before, with a faster output pole} 50 -280 0 0 0.2 0.2 {}
T {each drawn as two series halves, interleaved R1 R2 R2 R1} 50 -60 0 0 0.2 0.2 {}
T {8 um2 a side, small so the followers see little gate and Miller load} 40 -40 0 0 0.2 0.2 {}
T {each pair device in two halves for the common-centroid quad M1 M2 M2 M1} 40 160 0 0 0.2 0.2 {}
T {tail 2.5 NT diodes: 25% more current keeps the drop on the lower load} 190 160 0 0 0.2 0.2 {}
T {shorted dummies at the ends of the quad row, fingers as wide as the pair's} -360 -40 0 0 0.2 0.2 {}
T {10 fF: band limit for noise, small enough for the settling at 2.5 ns} 590 -160 0 0 0.2 0.2 {}
