v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=WELL}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=PF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=PF}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDDA}
T {fixed size, mirrors the PF diode at 20 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=VSSA}
C {lab_pin.sym} 20 160 0 0 {name=l14 lab=WELL}
T {W/L 32: deep in weak inversion for gm at 20 uA, so the output settles fast; 8 um2} 40 110 0 0 0.2 0.2 {}
