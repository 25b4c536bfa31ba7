v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=T0}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=T1}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=T2}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=T3}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=T4}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=T5}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=T6}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=T7}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=T8}
C {iopin.sym} -400 0 0 0 {name=p11 lab=T9}
C {iopin.sym} -400 20 0 0 {name=p12 lab=T10}
C {iopin.sym} -400 40 0 0 {name=p13 lab=T11}
C {iopin.sym} -400 60 0 0 {name=p14 lab=T12}
C {iopin.sym} -400 80 0 0 {name=p15 lab=C0}
C {iopin.sym} -400 100 0 0 {name=p16 lab=C1}
C {iopin.sym} -400 120 0 0 {name=p17 lab=C2}
C {iopin.sym} -400 140 0 0 {name=p18 lab=C3}
C {iopin.sym} -400 160 0 0 {name=p19 lab=C0B}
C {iopin.sym} -400 180 0 0 {name=p20 lab=C1B}
C {iopin.sym} -400 200 0 0 {name=p21 lab=C2B}
C {iopin.sym} -400 220 0 0 {name=p22 lab=C3B}
C {iopin.sym} -400 240 0 0 {name=p23 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M000 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l24 lab=T0}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=C0B}
C {lab_pin.sym} 20 30 0 0 {name=l26 lab=n0_0}
C {lab_pin.sym} 20 0 0 0 {name=l27 lab=VSSA}
T {W/L 77 keeps four in series near 730 Ohm at 0.25 V, ss_cold} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M001 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l28 lab=T1}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=C0}
C {lab_pin.sym} 20 230 0 0 {name=l30 lab=n0_0}
C {lab_pin.sym} 20 200 0 0 {name=l31 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M010 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=T2}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=C0B}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=n0_1}
C {lab_pin.sym} 20 400 0 0 {name=l35 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M011 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l36 lab=T3}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=C0}
C {lab_pin.sym} 20 630 0 0 {name=l38 lab=n0_1}
C {lab_pin.sym} 20 600 0 0 {name=l39 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M020 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l40 lab=T4}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=C0B}
C {lab_pin.sym} 20 830 0 0 {name=l42 lab=n0_2}
C {lab_pin.sym} 20 800 0 0 {name=l43 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M021 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l44 lab=T5}
C {lab_pin.sym} -20 1000 0 0 {name=l45 lab=C0}
C {lab_pin.sym} 20 1030 0 0 {name=l46 lab=n0_2}
C {lab_pin.sym} 20 1000 0 0 {name=l47 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M030 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l48 lab=T6}
C {lab_pin.sym} -20 1200 0 0 {name=l49 lab=C0B}
C {lab_pin.sym} 20 1230 0 0 {name=l50 lab=n0_3}
C {lab_pin.sym} 20 1200 0 0 {name=l51 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M031 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l52 lab=T7}
C {lab_pin.sym} -20 1400 0 0 {name=l53 lab=C0}
C {lab_pin.sym} 20 1430 0 0 {name=l54 lab=n0_3}
C {lab_pin.sym} 20 1400 0 0 {name=l55 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M040 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l56 lab=T8}
C {lab_pin.sym} -20 1600 0 0 {name=l57 lab=C0B}
C {lab_pin.sym} 20 1630 0 0 {name=l58 lab=n0_4}
C {lab_pin.sym} 20 1600 0 0 {name=l59 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M041 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l60 lab=T9}
C {lab_pin.sym} -20 1800 0 0 {name=l61 lab=C0}
C {lab_pin.sym} 20 1830 0 0 {name=l62 lab=n0_4}
C {lab_pin.sym} 20 1800 0 0 {name=l63 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M050 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l64 lab=T10}
C {lab_pin.sym} -20 2000 0 0 {name=l65 lab=C0B}
C {lab_pin.sym} 20 2030 0 0 {name=l66 lab=n0_5}
C {lab_pin.sym} 20 2000 0 0 {name=l67 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M051 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l68 lab=T11}
C {lab_pin.sym} -20 2200 0 0 {name=l69 lab=C0}
C {lab_pin.sym} 20 2230 0 0 {name=l70 lab=n0_5}
C {lab_pin.sym} 20 2200 0 0 {name=l71 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M060 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l72 lab=T12}
C {lab_pin.sym} -20 2400 0 0 {name=l73 lab=C0B}
C {lab_pin.sym} 20 2430 0 0 {name=l74 lab=n0_6}
C {lab_pin.sym} 20 2400 0 0 {name=l75 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M061 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l76 lab=T12}
C {lab_pin.sym} -20 2600 0 0 {name=l77 lab=C0}
C {lab_pin.sym} 20 2630 0 0 {name=l78 lab=n0_6}
C {lab_pin.sym} 20 2600 0 0 {name=l79 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=M070 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l80 lab=T12}
C {lab_pin.sym} -20 2800 0 0 {name=l81 lab=C0B}
C {lab_pin.sym} 20 2830 0 0 {name=l82 lab=n0_7}
C {lab_pin.sym} 20 2800 0 0 {name=l83 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M071 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l84 lab=T12}
C {lab_pin.sym} -20 3000 0 0 {name=l85 lab=C0}
C {lab_pin.sym} 20 3030 0 0 {name=l86 lab=n0_7}
C {lab_pin.sym} 20 3000 0 0 {name=l87 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M100 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l88 lab=n0_0}
C {lab_pin.sym} 180 0 0 0 {name=l89 lab=C1B}
C {lab_pin.sym} 220 30 0 0 {name=l90 lab=n1_0}
C {lab_pin.sym} 220 0 0 0 {name=l91 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M101 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l92 lab=n0_1}
C {lab_pin.sym} 180 200 0 0 {name=l93 lab=C1}
C {lab_pin.sym} 220 230 0 0 {name=l94 lab=n1_0}
C {lab_pin.sym} 220 200 0 0 {name=l95 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M110 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l96 lab=n0_2}
C {lab_pin.sym} 180 400 0 0 {name=l97 lab=C1B}
C {lab_pin.sym} 220 430 0 0 {name=l98 lab=n1_1}
C {lab_pin.sym} 220 400 0 0 {name=l99 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M111 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l100 lab=n0_3}
C {lab_pin.sym} 180 600 0 0 {name=l101 lab=C1}
C {lab_pin.sym} 220 630 0 0 {name=l102 lab=n1_1}
C {lab_pin.sym} 220 600 0 0 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M120 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l104 lab=n0_4}
C {lab_pin.sym} 180 800 0 0 {name=l105 lab=C1B}
C {lab_pin.sym} 220 830 0 0 {name=l106 lab=n1_2}
C {lab_pin.sym} 220 800 0 0 {name=l107 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M121 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l108 lab=n0_5}
C {lab_pin.sym} 180 1000 0 0 {name=l109 lab=C1}
C {lab_pin.sym} 220 1030 0 0 {name=l110 lab=n1_2}
C {lab_pin.sym} 220 1000 0 0 {name=l111 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M130 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l112 lab=n0_6}
C {lab_pin.sym} 180 1200 0 0 {name=l113 lab=C1B}
C {lab_pin.sym} 220 1230 0 0 {name=l114 lab=n1_3}
C {lab_pin.sym} 220 1200 0 0 {name=l115 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M131 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l116 lab=n0_7}
C {lab_pin.sym} 180 1400 0 0 {name=l117 lab=C1}
C {lab_pin.sym} 220 1430 0 0 {name=l118 lab=n1_3}
C {lab_pin.sym} 220 1400 0 0 {name=l119 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M200 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l120 lab=n1_0}
C {lab_pin.sym} 380 0 0 0 {name=l121 lab=C2B}
C {lab_pin.sym} 420 30 0 0 {name=l122 lab=n2_0}
C {lab_pin.sym} 420 0 0 0 {name=l123 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M201 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l124 lab=n1_1}
C {lab_pin.sym} 380 200 0 0 {name=l125 lab=C2}
C {lab_pin.sym} 420 230 0 0 {name=l126 lab=n2_0}
C {lab_pin.sym} 420 200 0 0 {name=l127 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M210 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l128 lab=n1_2}
C {lab_pin.sym} 380 400 0 0 {name=l129 lab=C2B}
C {lab_pin.sym} 420 430 0 0 {name=l130 lab=n2_1}
C {lab_pin.sym} 420 400 0 0 {name=l131 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M211 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l132 lab=n1_3}
C {lab_pin.sym} 380 600 0 0 {name=l133 lab=C2}
C {lab_pin.sym} 420 630 0 0 {name=l134 lab=n2_1}
C {lab_pin.sym} 420 600 0 0 {name=l135 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M300 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l136 lab=n2_0}
C {lab_pin.sym} 580 0 0 0 {name=l137 lab=C3B}
C {lab_pin.sym} 620 30 0 0 {name=l138 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l139 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M301 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l140 lab=n2_1}
C {lab_pin.sym} 580 200 0 0 {name=l141 lab=C3}
C {lab_pin.sym} 620 230 0 0 {name=l142 lab=OUT}
C {lab_pin.sym} 620 200 0 0 {name=l143 lab=VSSA}
T {codes 13 to 15 reach T12 through four switches like every other code} -400 300 0 0 0.2 0.2 {}
