v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=F0}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=F1}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=F2}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=F3}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=F4}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=F5}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=F6}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=F7}
C {iopin.sym} -400 0 0 0 {name=p11 lab=F8}
C {iopin.sym} -400 20 0 0 {name=p12 lab=F9}
C {iopin.sym} -400 40 0 0 {name=p13 lab=F10}
C {iopin.sym} -400 60 0 0 {name=p14 lab=F11}
C {iopin.sym} -400 80 0 0 {name=p15 lab=F12}
C {iopin.sym} -400 100 0 0 {name=p16 lab=F13}
C {iopin.sym} -400 120 0 0 {name=p17 lab=F14}
C {iopin.sym} -400 140 0 0 {name=p18 lab=F15}
C {iopin.sym} -400 160 0 0 {name=p19 lab=S0}
C {iopin.sym} -400 180 0 0 {name=p20 lab=S1}
C {iopin.sym} -400 200 0 0 {name=p21 lab=S2}
C {iopin.sym} -400 220 0 0 {name=p22 lab=S3}
C {iopin.sym} -400 240 0 0 {name=p23 lab=S0B}
C {iopin.sym} -400 260 0 0 {name=p24 lab=S1B}
C {iopin.sym} -400 280 0 0 {name=p25 lab=S2B}
C {iopin.sym} -400 300 0 0 {name=p26 lab=S3B}
C {iopin.sym} -400 320 0 0 {name=p27 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN000 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l28 lab=F0}
C {lab_pin.sym} -20 0 0 0 {name=l29 lab=S0B}
C {lab_pin.sym} 20 30 0 0 {name=l30 lab=n0_0}
C {lab_pin.sym} 20 0 0 0 {name=l31 lab=VSSA}
T {NMOS conducts only for wells below about 0.6 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MP000 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l32 lab=F0}
C {lab_pin.sym} 100 0 0 0 {name=l33 lab=S0}
C {lab_pin.sym} 140 30 0 0 {name=l34 lab=n0_0}
C {lab_pin.sym} 140 0 0 0 {name=l35 lab=VDDA}
T {small PMOS, the string charges every junction at wake} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN001 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l36 lab=F1}
C {lab_pin.sym} -20 200 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=n0_0}
C {lab_pin.sym} 20 200 0 0 {name=l39 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=MP001 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l40 lab=F1}
C {lab_pin.sym} 100 200 0 0 {name=l41 lab=S0B}
C {lab_pin.sym} 140 230 0 0 {name=l42 lab=n0_0}
C {lab_pin.sym} 140 200 0 0 {name=l43 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN010 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l44 lab=F2}
C {lab_pin.sym} -20 400 0 0 {name=l45 lab=S0B}
C {lab_pin.sym} 20 430 0 0 {name=l46 lab=n0_1}
C {lab_pin.sym} 20 400 0 0 {name=l47 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 400 0 0 {name=MP010 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 370 0 0 {name=l48 lab=F2}
C {lab_pin.sym} 100 400 0 0 {name=l49 lab=S0}
C {lab_pin.sym} 140 430 0 0 {name=l50 lab=n0_1}
C {lab_pin.sym} 140 400 0 0 {name=l51 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN011 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l52 lab=F3}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=S0}
C {lab_pin.sym} 20 630 0 0 {name=l54 lab=n0_1}
C {lab_pin.sym} 20 600 0 0 {name=l55 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 600 0 0 {name=MP011 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 570 0 0 {name=l56 lab=F3}
C {lab_pin.sym} 100 600 0 0 {name=l57 lab=S0B}
C {lab_pin.sym} 140 630 0 0 {name=l58 lab=n0_1}
C {lab_pin.sym} 140 600 0 0 {name=l59 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN020 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l60 lab=F4}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=S0B}
C {lab_pin.sym} 20 830 0 0 {name=l62 lab=n0_2}
C {lab_pin.sym} 20 800 0 0 {name=l63 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 800 0 0 {name=MP020 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 770 0 0 {name=l64 lab=F4}
C {lab_pin.sym} 100 800 0 0 {name=l65 lab=S0}
C {lab_pin.sym} 140 830 0 0 {name=l66 lab=n0_2}
C {lab_pin.sym} 140 800 0 0 {name=l67 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN021 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l68 lab=F5}
C {lab_pin.sym} -20 1000 0 0 {name=l69 lab=S0}
C {lab_pin.sym} 20 1030 0 0 {name=l70 lab=n0_2}
C {lab_pin.sym} 20 1000 0 0 {name=l71 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1000 0 0 {name=MP021 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 970 0 0 {name=l72 lab=F5}
C {lab_pin.sym} 100 1000 0 0 {name=l73 lab=S0B}
C {lab_pin.sym} 140 1030 0 0 {name=l74 lab=n0_2}
C {lab_pin.sym} 140 1000 0 0 {name=l75 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN030 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l76 lab=F6}
C {lab_pin.sym} -20 1200 0 0 {name=l77 lab=S0B}
C {lab_pin.sym} 20 1230 0 0 {name=l78 lab=n0_3}
C {lab_pin.sym} 20 1200 0 0 {name=l79 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1200 0 0 {name=MP030 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1170 0 0 {name=l80 lab=F6}
C {lab_pin.sym} 100 1200 0 0 {name=l81 lab=S0}
C {lab_pin.sym} 140 1230 0 0 {name=l82 lab=n0_3}
C {lab_pin.sym} 140 1200 0 0 {name=l83 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN031 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l84 lab=F7}
C {lab_pin.sym} -20 1400 0 0 {name=l85 lab=S0}
C {lab_pin.sym} 20 1430 0 0 {name=l86 lab=n0_3}
C {lab_pin.sym} 20 1400 0 0 {name=l87 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1400 0 0 {name=MP031 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1370 0 0 {name=l88 lab=F7}
C {lab_pin.sym} 100 1400 0 0 {name=l89 lab=S0B}
C {lab_pin.sym} 140 1430 0 0 {name=l90 lab=n0_3}
C {lab_pin.sym} 140 1400 0 0 {name=l91 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN040 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l92 lab=F8}
C {lab_pin.sym} -20 1600 0 0 {name=l93 lab=S0B}
C {lab_pin.sym} 20 1630 0 0 {name=l94 lab=n0_4}
C {lab_pin.sym} 20 1600 0 0 {name=l95 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1600 0 0 {name=MP040 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1570 0 0 {name=l96 lab=F8}
C {lab_pin.sym} 100 1600 0 0 {name=l97 lab=S0}
C {lab_pin.sym} 140 1630 0 0 {name=l98 lab=n0_4}
C {lab_pin.sym} 140 1600 0 0 {name=l99 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN041 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l100 lab=F9}
C {lab_pin.sym} -20 1800 0 0 {name=l101 lab=S0}
C {lab_pin.sym} 20 1830 0 0 {name=l102 lab=n0_4}
C {lab_pin.sym} 20 1800 0 0 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1800 0 0 {name=MP041 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1770 0 0 {name=l104 lab=F9}
C {lab_pin.sym} 100 1800 0 0 {name=l105 lab=S0B}
C {lab_pin.sym} 140 1830 0 0 {name=l106 lab=n0_4}
C {lab_pin.sym} 140 1800 0 0 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN050 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l108 lab=F10}
C {lab_pin.sym} -20 2000 0 0 {name=l109 lab=S0B}
C {lab_pin.sym} 20 2030 0 0 {name=l110 lab=n0_5}
C {lab_pin.sym} 20 2000 0 0 {name=l111 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2000 0 0 {name=MP050 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1970 0 0 {name=l112 lab=F10}
C {lab_pin.sym} 100 2000 0 0 {name=l113 lab=S0}
C {lab_pin.sym} 140 2030 0 0 {name=l114 lab=n0_5}
C {lab_pin.sym} 140 2000 0 0 {name=l115 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN051 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l116 lab=F11}
C {lab_pin.sym} -20 2200 0 0 {name=l117 lab=S0}
C {lab_pin.sym} 20 2230 0 0 {name=l118 lab=n0_5}
C {lab_pin.sym} 20 2200 0 0 {name=l119 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2200 0 0 {name=MP051 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2170 0 0 {name=l120 lab=F11}
C {lab_pin.sym} 100 2200 0 0 {name=l121 lab=S0B}
C {lab_pin.sym} 140 2230 0 0 {name=l122 lab=n0_5}
C {lab_pin.sym} 140 2200 0 0 {name=l123 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN060 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l124 lab=F12}
C {lab_pin.sym} -20 2400 0 0 {name=l125 lab=S0B}
C {lab_pin.sym} 20 2430 0 0 {name=l126 lab=n0_6}
C {lab_pin.sym} 20 2400 0 0 {name=l127 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2400 0 0 {name=MP060 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2370 0 0 {name=l128 lab=F12}
C {lab_pin.sym} 100 2400 0 0 {name=l129 lab=S0}
C {lab_pin.sym} 140 2430 0 0 {name=l130 lab=n0_6}
C {lab_pin.sym} 140 2400 0 0 {name=l131 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN061 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l132 lab=F13}
C {lab_pin.sym} -20 2600 0 0 {name=l133 lab=S0}
C {lab_pin.sym} 20 2630 0 0 {name=l134 lab=n0_6}
C {lab_pin.sym} 20 2600 0 0 {name=l135 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2600 0 0 {name=MP061 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2570 0 0 {name=l136 lab=F13}
C {lab_pin.sym} 100 2600 0 0 {name=l137 lab=S0B}
C {lab_pin.sym} 140 2630 0 0 {name=l138 lab=n0_6}
C {lab_pin.sym} 140 2600 0 0 {name=l139 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN070 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l140 lab=F14}
C {lab_pin.sym} -20 2800 0 0 {name=l141 lab=S0B}
C {lab_pin.sym} 20 2830 0 0 {name=l142 lab=n0_7}
C {lab_pin.sym} 20 2800 0 0 {name=l143 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2800 0 0 {name=MP070 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2770 0 0 {name=l144 lab=F14}
C {lab_pin.sym} 100 2800 0 0 {name=l145 lab=S0}
C {lab_pin.sym} 140 2830 0 0 {name=l146 lab=n0_7}
C {lab_pin.sym} 140 2800 0 0 {name=l147 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN071 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l148 lab=F15}
C {lab_pin.sym} -20 3000 0 0 {name=l149 lab=S0}
C {lab_pin.sym} 20 3030 0 0 {name=l150 lab=n0_7}
C {lab_pin.sym} 20 3000 0 0 {name=l151 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3000 0 0 {name=MP071 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2970 0 0 {name=l152 lab=F15}
C {lab_pin.sym} 100 3000 0 0 {name=l153 lab=S0B}
C {lab_pin.sym} 140 3030 0 0 {name=l154 lab=n0_7}
C {lab_pin.sym} 140 3000 0 0 {name=l155 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN100 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l156 lab=n0_0}
C {lab_pin.sym} 280 0 0 0 {name=l157 lab=S1B}
C {lab_pin.sym} 320 30 0 0 {name=l158 lab=n1_0}
C {lab_pin.sym} 320 0 0 0 {name=l159 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP100 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l160 lab=n0_0}
C {lab_pin.sym} 400 0 0 0 {name=l161 lab=S1}
C {lab_pin.sym} 440 30 0 0 {name=l162 lab=n1_0}
C {lab_pin.sym} 440 0 0 0 {name=l163 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN101 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l164 lab=n0_1}
C {lab_pin.sym} 280 200 0 0 {name=l165 lab=S1}
C {lab_pin.sym} 320 230 0 0 {name=l166 lab=n1_0}
C {lab_pin.sym} 320 200 0 0 {name=l167 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l168 lab=n0_1}
C {lab_pin.sym} 400 200 0 0 {name=l169 lab=S1B}
C {lab_pin.sym} 440 230 0 0 {name=l170 lab=n1_0}
C {lab_pin.sym} 440 200 0 0 {name=l171 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN110 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l172 lab=n0_2}
C {lab_pin.sym} 280 400 0 0 {name=l173 lab=S1B}
C {lab_pin.sym} 320 430 0 0 {name=l174 lab=n1_1}
C {lab_pin.sym} 320 400 0 0 {name=l175 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP110 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l176 lab=n0_2}
C {lab_pin.sym} 400 400 0 0 {name=l177 lab=S1}
C {lab_pin.sym} 440 430 0 0 {name=l178 lab=n1_1}
C {lab_pin.sym} 440 400 0 0 {name=l179 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l180 lab=n0_3}
C {lab_pin.sym} 280 600 0 0 {name=l181 lab=S1}
C {lab_pin.sym} 320 630 0 0 {name=l182 lab=n1_1}
C {lab_pin.sym} 320 600 0 0 {name=l183 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP111 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l184 lab=n0_3}
C {lab_pin.sym} 400 600 0 0 {name=l185 lab=S1B}
C {lab_pin.sym} 440 630 0 0 {name=l186 lab=n1_1}
C {lab_pin.sym} 440 600 0 0 {name=l187 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN120 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l188 lab=n0_4}
C {lab_pin.sym} 280 800 0 0 {name=l189 lab=S1B}
C {lab_pin.sym} 320 830 0 0 {name=l190 lab=n1_2}
C {lab_pin.sym} 320 800 0 0 {name=l191 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MP120 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l192 lab=n0_4}
C {lab_pin.sym} 400 800 0 0 {name=l193 lab=S1}
C {lab_pin.sym} 440 830 0 0 {name=l194 lab=n1_2}
C {lab_pin.sym} 440 800 0 0 {name=l195 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MN121 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l196 lab=n0_5}
C {lab_pin.sym} 280 1000 0 0 {name=l197 lab=S1}
C {lab_pin.sym} 320 1030 0 0 {name=l198 lab=n1_2}
C {lab_pin.sym} 320 1000 0 0 {name=l199 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MP121 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l200 lab=n0_5}
C {lab_pin.sym} 400 1000 0 0 {name=l201 lab=S1B}
C {lab_pin.sym} 440 1030 0 0 {name=l202 lab=n1_2}
C {lab_pin.sym} 440 1000 0 0 {name=l203 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN130 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l204 lab=n0_6}
C {lab_pin.sym} 280 1200 0 0 {name=l205 lab=S1B}
C {lab_pin.sym} 320 1230 0 0 {name=l206 lab=n1_3}
C {lab_pin.sym} 320 1200 0 0 {name=l207 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MP130 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l208 lab=n0_6}
C {lab_pin.sym} 400 1200 0 0 {name=l209 lab=S1}
C {lab_pin.sym} 440 1230 0 0 {name=l210 lab=n1_3}
C {lab_pin.sym} 440 1200 0 0 {name=l211 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MN131 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l212 lab=n0_7}
C {lab_pin.sym} 280 1400 0 0 {name=l213 lab=S1}
C {lab_pin.sym} 320 1430 0 0 {name=l214 lab=n1_3}
C {lab_pin.sym} 320 1400 0 0 {name=l215 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MP131 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l216 lab=n0_7}
C {lab_pin.sym} 400 1400 0 0 {name=l217 lab=S1B}
C {lab_pin.sym} 440 1430 0 0 {name=l218 lab=n1_3}
C {lab_pin.sym} 440 1400 0 0 {name=l219 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN200 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l220 lab=n1_0}
C {lab_pin.sym} 580 0 0 0 {name=l221 lab=S2B}
C {lab_pin.sym} 620 30 0 0 {name=l222 lab=n2_0}
C {lab_pin.sym} 620 0 0 0 {name=l223 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP200 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l224 lab=n1_0}
C {lab_pin.sym} 700 0 0 0 {name=l225 lab=S2}
C {lab_pin.sym} 740 30 0 0 {name=l226 lab=n2_0}
C {lab_pin.sym} 740 0 0 0 {name=l227 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN201 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l228 lab=n1_1}
C {lab_pin.sym} 580 200 0 0 {name=l229 lab=S2}
C {lab_pin.sym} 620 230 0 0 {name=l230 lab=n2_0}
C {lab_pin.sym} 620 200 0 0 {name=l231 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MP201 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l232 lab=n1_1}
C {lab_pin.sym} 700 200 0 0 {name=l233 lab=S2B}
C {lab_pin.sym} 740 230 0 0 {name=l234 lab=n2_0}
C {lab_pin.sym} 740 200 0 0 {name=l235 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN210 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l236 lab=n1_2}
C {lab_pin.sym} 580 400 0 0 {name=l237 lab=S2B}
C {lab_pin.sym} 620 430 0 0 {name=l238 lab=n2_1}
C {lab_pin.sym} 620 400 0 0 {name=l239 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MP210 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l240 lab=n1_2}
C {lab_pin.sym} 700 400 0 0 {name=l241 lab=S2}
C {lab_pin.sym} 740 430 0 0 {name=l242 lab=n2_1}
C {lab_pin.sym} 740 400 0 0 {name=l243 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN211 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l244 lab=n1_3}
C {lab_pin.sym} 580 600 0 0 {name=l245 lab=S2}
C {lab_pin.sym} 620 630 0 0 {name=l246 lab=n2_1}
C {lab_pin.sym} 620 600 0 0 {name=l247 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MP211 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l248 lab=n1_3}
C {lab_pin.sym} 700 600 0 0 {name=l249 lab=S2B}
C {lab_pin.sym} 740 630 0 0 {name=l250 lab=n2_1}
C {lab_pin.sym} 740 600 0 0 {name=l251 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN300 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l252 lab=n2_0}
C {lab_pin.sym} 880 0 0 0 {name=l253 lab=S3B}
C {lab_pin.sym} 920 30 0 0 {name=l254 lab=OUT}
C {lab_pin.sym} 920 0 0 0 {name=l255 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP300 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l256 lab=n2_0}
C {lab_pin.sym} 1000 0 0 0 {name=l257 lab=S3}
C {lab_pin.sym} 1040 30 0 0 {name=l258 lab=OUT}
C {lab_pin.sym} 1040 0 0 0 {name=l259 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN301 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l260 lab=n2_1}
C {lab_pin.sym} 880 200 0 0 {name=l261 lab=S3}
C {lab_pin.sym} 920 230 0 0 {name=l262 lab=OUT}
C {lab_pin.sym} 920 200 0 0 {name=l263 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=MP301 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l264 lab=n2_1}
C {lab_pin.sym} 1000 200 0 0 {name=l265 lab=S3B}
C {lab_pin.sym} 1040 230 0 0 {name=l266 lab=OUT}
C {lab_pin.sym} 1040 200 0 0 {name=l267 lab=VDDA}
