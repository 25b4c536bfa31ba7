v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -220 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=F0}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=F1}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=F2}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=F3}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=F4}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=F5}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=F6}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=F7}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=F8}
C {iopin.sym} -400 0 0 0 {name=p11 lab=F9}
C {iopin.sym} -400 20 0 0 {name=p12 lab=F10}
C {iopin.sym} -400 40 0 0 {name=p13 lab=F11}
C {iopin.sym} -400 60 0 0 {name=p14 lab=F12}
C {iopin.sym} -400 80 0 0 {name=p15 lab=F13}
C {iopin.sym} -400 100 0 0 {name=p16 lab=F14}
C {iopin.sym} -400 120 0 0 {name=p17 lab=F15}
C {iopin.sym} -400 140 0 0 {name=p18 lab=F16}
C {iopin.sym} -400 160 0 0 {name=p20 lab=BOOST}
C {iopin.sym} -400 180 0 0 {name=p21 lab=BOOST_B}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R0 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l19 lab=F1}
C {lab_pin.sym} 0 30 0 0 {name=l20 lab=F0}
T {about 1.05 kOhm at tt, w 1u so that l stays above its 0.5u minimum} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l21 lab=F2}
C {lab_pin.sym} 0 -70 0 0 {name=l22 lab=F1}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R2 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l23 lab=F3}
C {lab_pin.sym} 0 -170 0 0 {name=l24 lab=F2}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=R3 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l25 lab=F4}
C {lab_pin.sym} 0 -270 0 0 {name=l26 lab=F3}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=R4 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l27 lab=F5}
C {lab_pin.sym} 0 -370 0 0 {name=l28 lab=F4}
C {sg13g2_pr/rhigh.sym} 0 -500 0 0 {name=R5 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l29 lab=F6}
C {lab_pin.sym} 0 -470 0 0 {name=l30 lab=F5}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=R6 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l31 lab=F7}
C {lab_pin.sym} 0 -570 0 0 {name=l32 lab=F6}
C {sg13g2_pr/rhigh.sym} 0 -700 0 0 {name=R7 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l33 lab=F8}
C {lab_pin.sym} 0 -670 0 0 {name=l34 lab=F7}
C {sg13g2_pr/rhigh.sym} 0 -800 0 0 {name=R8 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l35 lab=F9}
C {lab_pin.sym} 0 -770 0 0 {name=l36 lab=F8}
C {sg13g2_pr/rhigh.sym} 0 -900 0 0 {name=R9 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 0 {name=l37 lab=F10}
C {lab_pin.sym} 0 -870 0 0 {name=l38 lab=F9}
C {sg13g2_pr/rhigh.sym} 0 -1000 0 0 {name=R10 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 0 {name=l39 lab=F11}
C {lab_pin.sym} 0 -970 0 0 {name=l40 lab=F10}
C {sg13g2_pr/rhigh.sym} 0 -1100 0 0 {name=R11 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1130 0 0 {name=l41 lab=F12}
C {lab_pin.sym} 0 -1070 0 0 {name=l42 lab=F11}
C {sg13g2_pr/rhigh.sym} 0 -1200 0 0 {name=R12 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 0 {name=l43 lab=F13}
C {lab_pin.sym} 0 -1170 0 0 {name=l44 lab=F12}
C {sg13g2_pr/rhigh.sym} 0 -1300 0 0 {name=R13 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1330 0 0 {name=l45 lab=F14}
C {lab_pin.sym} 0 -1270 0 0 {name=l46 lab=F13}
C {sg13g2_pr/rhigh.sym} 0 -1400 0 0 {name=R14 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1430 0 0 {name=l47 lab=F15}
C {lab_pin.sym} 0 -1370 0 0 {name=l48 lab=F14}
C {sg13g2_pr/rhigh.sym} 0 -1500 0 0 {name=R15 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1530 0 0 {name=l49 lab=F16}
C {lab_pin.sym} 0 -1470 0 0 {name=l50 lab=F15}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MWBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=w1 lab=F0}
C {lab_pin.sym} 380 0 0 0 {name=w2 lab=BOOST}
C {lab_pin.sym} 420 30 0 0 {name=w3 lab=F8}
C {lab_pin.sym} 420 0 0 0 {name=w4 lab=VSSA}
T {F0 to F8 during the boost. NMOS half, conducts while the string is still low} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MWBP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half, under 1 kOhm with the string near 0.8 V at 1.08 V} 740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=w5 lab=F0}
C {lab_pin.sym} 680 0 0 0 {name=w6 lab=BOOST_B}
C {lab_pin.sym} 720 -30 0 0 {name=w7 lab=F8}
C {lab_pin.sym} 720 0 0 0 {name=w8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1500 0 0 {name=MWTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1530 0 0 {name=w9 lab=F16}
C {lab_pin.sym} 380 -1500 0 0 {name=w10 lab=BOOST}
C {lab_pin.sym} 420 -1470 0 0 {name=w11 lab=F8}
C {lab_pin.sym} 420 -1500 0 0 {name=w12 lab=VSSA}
T {F16 to F8 during the boost, as MWBN} 440 -1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1500 0 0 {name=MWTP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MWBP} 740 -1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -1470 0 0 {name=w13 lab=F16}
C {lab_pin.sym} 680 -1500 0 0 {name=w14 lab=BOOST_B}
C {lab_pin.sym} 720 -1530 0 0 {name=w15 lab=F8}
C {lab_pin.sym} 720 -1500 0 0 {name=w16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MWP l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 0 {name=w40 lab=F8}
C {lab_pin.sym} 980 -700 0 0 {name=w41 lab=BOOST_B}
C {lab_pin.sym} 1020 -730 0 0 {name=w42 lab=VDDA}
C {lab_pin.sym} 1020 -700 0 0 {name=w43 lab=VDDA}
T {string pre-charge during the boost: about 50 uA at ss_cold fills the string before PF comes down, and the replicas sink the rest. Small gate, since its gate leaks in power-down} 1040 -750 0 0 0.2 0.2 {}
