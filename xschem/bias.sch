v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=PF}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=NT}
C {iopin.sym} -400 -260 0 0 {name=p136 lab=BOOST}
C {iopin.sym} -400 -240 0 0 {name=p137 lab=BOOST_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p8 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=VSSA}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=VSSA}
T {long for mirror accuracy} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p12 lab=PBIAS}
C {lab_pin.sym} 280 0 0 0 {name=p13 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=p14 lab=ns}
C {lab_pin.sym} 320 0 0 0 {name=p15 lab=VSSA}
T {K = 4} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RS1 w=1e-6 l=23e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p16 lab=ns}
C {lab_pin.sym} 600 30 0 0 {name=p17 lab=rs1}
T {R_S, about 12 kOhm} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RS2 w=1e-6 l=23e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p18 lab=rs1}
C {lab_pin.sym} 900 30 0 0 {name=p19 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p20 lab=PBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=p21 lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 0 {name=p22 lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=p23 lab=VDDA}
T {10 uA reference} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=p24 lab=nb}
C {lab_pin.sym} 1480 0 0 0 {name=p25 lab=PBIAS}
C {lab_pin.sym} 1520 -30 0 0 {name=p26 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=p27 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=p28 lab=PBIAS}
C {lab_pin.sym} 1780 0 0 0 {name=p29 lab=EN}
C {lab_pin.sym} 1820 -30 0 0 {name=p30 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=p31 lab=VDDA}
T {off in power-down} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=p32 lab=nb}
C {lab_pin.sym} 2080 0 0 0 {name=p33 lab=ENB}
C {lab_pin.sym} 2120 30 0 0 {name=p34 lab=VSSA}
C {lab_pin.sym} 2120 0 0 0 {name=p35 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p36 lab=sense_en}
C {lab_pin.sym} -20 200 0 0 {name=p37 lab=ENB}
C {lab_pin.sym} 20 170 0 0 {name=p38 lab=VDDA}
C {lab_pin.sym} 20 200 0 0 {name=p39 lab=VDDA}
T {sense branch EN switch} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MSP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=p40 lab=dead}
C {lab_pin.sym} 280 200 0 0 {name=p41 lab=VSSA}
C {lab_pin.sym} 320 170 0 0 {name=p42 lab=sense_en}
C {lab_pin.sym} 320 200 0 0 {name=p43 lab=VDDA}
T {weak pull-up} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MSN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p44 lab=dead}
C {lab_pin.sym} 580 200 0 0 {name=p45 lab=nb}
C {lab_pin.sym} 620 230 0 0 {name=p46 lab=VSSA}
C {lab_pin.sym} 620 200 0 0 {name=p47 lab=VSSA}
T {copy of M1} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MSOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=p48 lab=dead}
C {lab_pin.sym} 880 200 0 0 {name=p49 lab=ENB}
C {lab_pin.sym} 920 230 0 0 {name=p50 lab=VSSA}
C {lab_pin.sym} 920 200 0 0 {name=p51 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p52 lab=PBIAS}
C {lab_pin.sym} 1180 200 0 0 {name=p53 lab=dead}
C {lab_pin.sym} 1220 230 0 0 {name=p54 lab=inject}
C {lab_pin.sym} 1220 200 0 0 {name=p55 lab=VSSA}
T {weak injector, it only has to leave the zero state} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MIE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=p56 lab=inject}
C {lab_pin.sym} 1480 200 0 0 {name=p57 lab=EN}
C {lab_pin.sym} 1520 230 0 0 {name=p58 lab=VSSA}
C {lab_pin.sym} 1520 200 0 0 {name=p59 lab=VSSA}
T {injector EN switch} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=p60 lab=ready}
C {lab_pin.sym} -20 400 0 0 {name=p61 lab=PBIAS}
C {lab_pin.sym} 20 370 0 0 {name=p62 lab=VDDA}
C {lab_pin.sym} 20 400 0 0 {name=p63 lab=VDDA}
T {half the reference} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MC2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=p64 lab=ready}
C {lab_pin.sym} 280 400 0 0 {name=p65 lab=nb}
C {lab_pin.sym} 320 430 0 0 {name=p66 lab=nc}
C {lab_pin.sym} 320 400 0 0 {name=p67 lab=VSSA}
T {half of M2} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RC1 w=1e-6 l=53e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=p68 lab=nc}
C {lab_pin.sym} 600 430 0 0 {name=p69 lab=rc1}
T {2.3 R_S, trips near 80 percent} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RC2 w=1e-6 l=53e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=p70 lab=rc1}
C {lab_pin.sym} 900 430 0 0 {name=p71 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MCOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=p72 lab=ready}
C {lab_pin.sym} 1180 400 0 0 {name=p73 lab=ENB}
C {lab_pin.sym} 1220 430 0 0 {name=p74 lab=VSSA}
C {lab_pin.sym} 1220 400 0 0 {name=p75 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MCDEAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=p76 lab=ready}
C {lab_pin.sym} 1480 400 0 0 {name=p77 lab=dead}
C {lab_pin.sym} 1520 430 0 0 {name=p78 lab=VSSA}
C {lab_pin.sym} 1520 400 0 0 {name=p79 lab=VSSA}
T {not ready while the injector runs} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=p80 lab=nor_mid}
C {lab_pin.sym} 1780 400 0 0 {name=p81 lab=ready}
C {lab_pin.sym} 1820 370 0 0 {name=p82 lab=VDDA}
C {lab_pin.sym} 1820 400 0 0 {name=p83 lab=VDDA}
T {boost = EN and not ready} 1840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=p84 lab=BOOST}
C {lab_pin.sym} 2080 400 0 0 {name=p85 lab=ENB}
C {lab_pin.sym} 2120 370 0 0 {name=p86 lab=nor_mid}
C {lab_pin.sym} 2120 400 0 0 {name=p87 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=p88 lab=BOOST}
C {lab_pin.sym} 2380 400 0 0 {name=p89 lab=ready}
C {lab_pin.sym} 2420 430 0 0 {name=p90 lab=VSSA}
C {lab_pin.sym} 2420 400 0 0 {name=p91 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=p92 lab=BOOST}
C {lab_pin.sym} 2680 400 0 0 {name=p93 lab=ENB}
C {lab_pin.sym} 2720 430 0 0 {name=p94 lab=VSSA}
C {lab_pin.sym} 2720 400 0 0 {name=p95 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MG5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=p96 lab=BOOST_B}
C {lab_pin.sym} 2980 400 0 0 {name=p97 lab=BOOST}
C {lab_pin.sym} 3020 370 0 0 {name=p98 lab=VDDA}
C {lab_pin.sym} 3020 400 0 0 {name=p99 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MG6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=p100 lab=BOOST_B}
C {lab_pin.sym} 3280 400 0 0 {name=p101 lab=BOOST}
C {lab_pin.sym} 3320 430 0 0 {name=p102 lab=VSSA}
C {lab_pin.sym} 3320 400 0 0 {name=p103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MBN1 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p104 lab=bn1}
C {lab_pin.sym} -20 600 0 0 {name=p105 lab=PBIAS}
C {lab_pin.sym} 20 570 0 0 {name=p106 lab=VDDA}
C {lab_pin.sym} 20 600 0 0 {name=p107 lab=VDDA}
T {3x reference} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MBN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=p108 lab=NT}
C {lab_pin.sym} 280 600 0 0 {name=p109 lab=BOOST_B}
C {lab_pin.sym} 320 570 0 0 {name=p110 lab=bn1}
C {lab_pin.sym} 320 600 0 0 {name=p111 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MBN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p112 lab=NT}
C {lab_pin.sym} 580 600 0 0 {name=p113 lab=BOOST}
C {lab_pin.sym} 620 630 0 0 {name=p114 lab=bn3}
C {lab_pin.sym} 620 600 0 0 {name=p115 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MBN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=p116 lab=bn3}
C {lab_pin.sym} 880 600 0 0 {name=p117 lab=NT}
C {lab_pin.sym} 920 630 0 0 {name=p118 lab=VSSA}
C {lab_pin.sym} 920 600 0 0 {name=p119 lab=VSSA}
T {NT replica diode} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MBP1 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p120 lab=bp3}
C {lab_pin.sym} 1180 600 0 0 {name=p121 lab=nb}
C {lab_pin.sym} 1220 630 0 0 {name=p122 lab=VSSA}
C {lab_pin.sym} 1220 600 0 0 {name=p123 lab=VSSA}
T {5x reference} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MBP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=p124 lab=bp1}
C {lab_pin.sym} 1480 600 0 0 {name=p125 lab=BOOST}
C {lab_pin.sym} 1520 630 0 0 {name=p126 lab=bp3}
C {lab_pin.sym} 1520 600 0 0 {name=p127 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MBP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=p128 lab=PF}
C {lab_pin.sym} 1780 600 0 0 {name=p129 lab=BOOST_B}
C {lab_pin.sym} 1820 570 0 0 {name=p130 lab=bp1}
C {lab_pin.sym} 1820 600 0 0 {name=p131 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MBP4 l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=p132 lab=bp1}
C {lab_pin.sym} 2080 600 0 0 {name=p133 lab=PF}
C {lab_pin.sym} 2120 570 0 0 {name=p134 lab=VDDA}
C {lab_pin.sym} 2120 600 0 0 {name=p135 lab=VDDA}
T {PF replica diode} 2140 550 0 0 0.2 0.2 {}
