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
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=LTOP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=TTOP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=TBOT}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=PF}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=NT}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=PBIAS}
C {iopin.sym} -400 -180 0 0 {name=p352 lab=BOOST}
C {iopin.sym} -400 -160 0 0 {name=p400 lab=BOOST_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p12 lab=tail_a}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=PBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=p14 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=p15 lab=VDDA}
T {half the bias reference} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=p16 lab=first_a}
C {lab_pin.sym} 280 0 0 0 {name=p17 lab=VREF}
C {lab_pin.sym} 320 -30 0 0 {name=p18 lab=tail_a}
C {lab_pin.sym} 320 0 0 0 {name=p19 lab=VDDA}
T {PMOS pair, inputs at 0.2 V} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=p20 lab=da}
C {lab_pin.sym} 580 0 0 0 {name=p21 lab=seta}
C {lab_pin.sym} 620 -30 0 0 {name=p22 lab=tail_a}
C {lab_pin.sym} 620 0 0 0 {name=p23 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p24 lab=da}
C {lab_pin.sym} 880 0 0 0 {name=p25 lab=da}
C {lab_pin.sym} 920 30 0 0 {name=p26 lab=VSSA}
C {lab_pin.sym} 920 0 0 0 {name=p27 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p28 lab=first_a}
C {lab_pin.sym} 1180 0 0 0 {name=p29 lab=da}
C {lab_pin.sym} 1220 30 0 0 {name=p30 lab=VSSA}
C {lab_pin.sym} 1220 0 0 0 {name=p31 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MA6 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p32 lab=ga}
C {lab_pin.sym} 1480 0 0 0 {name=p33 lab=first_a}
C {lab_pin.sym} 1520 30 0 0 {name=p34 lab=VSSA}
C {lab_pin.sym} 1520 0 0 0 {name=p35 lab=VSSA}
T {4x the load for zero systematic offset} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MA7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=p36 lab=ga}
C {lab_pin.sym} 1780 0 0 0 {name=p37 lab=PBIAS}
C {lab_pin.sym} 1820 -30 0 0 {name=p38 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=p39 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CA model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=p40 lab=ga}
C {lab_pin.sym} 2100 30 0 0 {name=p41 lab=zero_a}
T {Miller capacitor} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RZA w=1e-6 l=58e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=p42 lab=zero_a}
C {lab_pin.sym} 2400 30 0 0 {name=p43 lab=first_a}
T {nulling resistor, about 15 kOhm} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNA l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=p44 lab=pl}
C {lab_pin.sym} 2680 0 0 0 {name=p45 lab=ga}
C {lab_pin.sym} 2720 30 0 0 {name=p46 lab=seta}
C {lab_pin.sym} 2720 0 0 0 {name=p47 lab=VSSA}
T {pass follower, wide to keep its gate low} 2740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RA1 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=p48 lab=seta}
C {lab_pin.sym} 0 230 0 0 {name=p49 lab=ra1}
T {R_set, 50 ladder units} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RA2 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=p50 lab=ra1}
C {lab_pin.sym} 300 230 0 0 {name=p51 lab=ra2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RA3 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p52 lab=ra2}
C {lab_pin.sym} 600 230 0 0 {name=p53 lab=ra3}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RA4 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=p54 lab=ra3}
C {lab_pin.sym} 900 230 0 0 {name=p55 lab=ra4}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RA5 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=p56 lab=ra4}
C {lab_pin.sym} 1200 230 0 0 {name=p57 lab=ra5}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RA6 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=p58 lab=ra5}
C {lab_pin.sym} 1500 230 0 0 {name=p59 lab=ra6}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RA7 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=p60 lab=ra6}
C {lab_pin.sym} 1800 230 0 0 {name=p61 lab=ra7}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RA8 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=p62 lab=ra7}
C {lab_pin.sym} 2100 230 0 0 {name=p63 lab=ra8}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RA9 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=p64 lab=ra8}
C {lab_pin.sym} 2400 230 0 0 {name=p65 lab=ra9}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=RA10 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 170 0 0 {name=p66 lab=ra9}
C {lab_pin.sym} 2700 230 0 0 {name=p67 lab=ra10}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RA11 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=p68 lab=ra10}
C {lab_pin.sym} 3000 230 0 0 {name=p69 lab=ra11}
C {sg13g2_pr/rppd.sym} 3300 200 0 0 {name=RA12 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 170 0 0 {name=p70 lab=ra11}
C {lab_pin.sym} 3300 230 0 0 {name=p71 lab=ra12}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RA13 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=p72 lab=ra12}
C {lab_pin.sym} 0 430 0 0 {name=p73 lab=ra13}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RA14 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=p74 lab=ra13}
C {lab_pin.sym} 300 430 0 0 {name=p75 lab=ra14}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RA15 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=p76 lab=ra14}
C {lab_pin.sym} 600 430 0 0 {name=p77 lab=ra15}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RA16 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=p78 lab=ra15}
C {lab_pin.sym} 900 430 0 0 {name=p79 lab=ra16}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RA17 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=p80 lab=ra16}
C {lab_pin.sym} 1200 430 0 0 {name=p81 lab=ra17}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RA18 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=p82 lab=ra17}
C {lab_pin.sym} 1500 430 0 0 {name=p83 lab=ra18}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RA19 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=p84 lab=ra18}
C {lab_pin.sym} 1800 430 0 0 {name=p85 lab=ra19}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RA20 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=p86 lab=ra19}
C {lab_pin.sym} 2100 430 0 0 {name=p87 lab=ra20}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RA21 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=p88 lab=ra20}
C {lab_pin.sym} 2400 430 0 0 {name=p89 lab=ra21}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=RA22 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=p90 lab=ra21}
C {lab_pin.sym} 2700 430 0 0 {name=p91 lab=ra22}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RA23 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=p92 lab=ra22}
C {lab_pin.sym} 3000 430 0 0 {name=p93 lab=ra23}
C {sg13g2_pr/rppd.sym} 3300 400 0 0 {name=RA24 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 370 0 0 {name=p94 lab=ra23}
C {lab_pin.sym} 3300 430 0 0 {name=p95 lab=ra24}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RA25 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p96 lab=ra24}
C {lab_pin.sym} 0 630 0 0 {name=p97 lab=ra25}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RA26 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=p98 lab=ra25}
C {lab_pin.sym} 300 630 0 0 {name=p99 lab=ra26}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RA27 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=p100 lab=ra26}
C {lab_pin.sym} 600 630 0 0 {name=p101 lab=ra27}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RA28 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=p102 lab=ra27}
C {lab_pin.sym} 900 630 0 0 {name=p103 lab=ra28}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RA29 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p104 lab=ra28}
C {lab_pin.sym} 1200 630 0 0 {name=p105 lab=ra29}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RA30 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=p106 lab=ra29}
C {lab_pin.sym} 1500 630 0 0 {name=p107 lab=ra30}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RA31 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=p108 lab=ra30}
C {lab_pin.sym} 1800 630 0 0 {name=p109 lab=ra31}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RA32 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=p110 lab=ra31}
C {lab_pin.sym} 2100 630 0 0 {name=p111 lab=ra32}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RA33 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=p112 lab=ra32}
C {lab_pin.sym} 2400 630 0 0 {name=p113 lab=ra33}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=RA34 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=p114 lab=ra33}
C {lab_pin.sym} 2700 630 0 0 {name=p115 lab=ra34}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RA35 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=p116 lab=ra34}
C {lab_pin.sym} 3000 630 0 0 {name=p117 lab=ra35}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=RA36 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 570 0 0 {name=p118 lab=ra35}
C {lab_pin.sym} 3300 630 0 0 {name=p119 lab=ra36}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA37 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=p120 lab=ra36}
C {lab_pin.sym} 0 830 0 0 {name=p121 lab=ra37}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RA38 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=p122 lab=ra37}
C {lab_pin.sym} 300 830 0 0 {name=p123 lab=ra38}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RA39 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=p124 lab=ra38}
C {lab_pin.sym} 600 830 0 0 {name=p125 lab=ra39}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RA40 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=p126 lab=ra39}
C {lab_pin.sym} 900 830 0 0 {name=p127 lab=ra40}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RA41 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=p128 lab=ra40}
C {lab_pin.sym} 1200 830 0 0 {name=p129 lab=ra41}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RA42 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=p130 lab=ra41}
C {lab_pin.sym} 1500 830 0 0 {name=p131 lab=ra42}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RA43 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=p132 lab=ra42}
C {lab_pin.sym} 1800 830 0 0 {name=p133 lab=ra43}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RA44 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=p134 lab=ra43}
C {lab_pin.sym} 2100 830 0 0 {name=p135 lab=ra44}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RA45 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=p136 lab=ra44}
C {lab_pin.sym} 2400 830 0 0 {name=p137 lab=ra45}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RA46 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 0 {name=p138 lab=ra45}
C {lab_pin.sym} 2700 830 0 0 {name=p139 lab=ra46}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=RA47 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 0 {name=p140 lab=ra46}
C {lab_pin.sym} 3000 830 0 0 {name=p141 lab=ra47}
C {sg13g2_pr/rppd.sym} 3300 800 0 0 {name=RA48 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 770 0 0 {name=p142 lab=ra47}
C {lab_pin.sym} 3300 830 0 0 {name=p143 lab=ra48}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RA49 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p144 lab=ra48}
C {lab_pin.sym} 0 1030 0 0 {name=p145 lab=ra49}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RA50 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=p146 lab=ra49}
C {lab_pin.sym} 300 1030 0 0 {name=p147 lab=bottom_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSWA l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p148 lab=bottom_a}
C {lab_pin.sym} -20 1200 0 0 {name=p149 lab=EN}
C {lab_pin.sym} 20 1230 0 0 {name=p150 lab=VSSA}
C {lab_pin.sym} 20 1200 0 0 {name=p151 lab=VSSA}
T {same switch as the ladder} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPL l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=p152 lab=pl}
C {lab_pin.sym} 280 1200 0 0 {name=p153 lab=pl}
C {lab_pin.sym} 320 1170 0 0 {name=p154 lab=VDDA}
C {lab_pin.sym} 320 1200 0 0 {name=p155 lab=VDDA}
T {I_L master, 16 fingers of 2u x 2u, long for output resistance} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MLT l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=p156 lab=LTOP}
C {lab_pin.sym} 580 1200 0 0 {name=p157 lab=pl}
C {lab_pin.sym} 620 1170 0 0 {name=p158 lab=VDDA}
C {lab_pin.sym} 620 1200 0 0 {name=p159 lab=VDDA}
T {ladder top, 1:1} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MNTP l=2u w=38u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=p160 lab=NT}
C {lab_pin.sym} 880 1200 0 0 {name=p161 lab=pl}
C {lab_pin.sym} 920 1170 0 0 {name=p162 lab=VDDA}
C {lab_pin.sym} 920 1200 0 0 {name=p163 lab=VDDA}
T {19/16 of I_L, the tails sit lower than the diode} 940 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=p164 lab=NT}
C {lab_pin.sym} 1180 1200 0 0 {name=p165 lab=NT}
C {lab_pin.sym} 1220 1230 0 0 {name=p166 lab=VSSA}
C {lab_pin.sym} 1220 1200 0 0 {name=p167 lab=VSSA}
T {one finger of the preamp tail} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MPFS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=p168 lab=PF}
C {lab_pin.sym} 1480 1200 0 0 {name=p169 lab=NT}
C {lab_pin.sym} 1520 1230 0 0 {name=p170 lab=VSSA}
C {lab_pin.sym} 1520 1200 0 0 {name=p171 lab=VSSA}
T {copy of NT for the PF diode} 1540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPF l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=p172 lab=PF}
C {lab_pin.sym} 1780 1200 0 0 {name=p173 lab=PF}
C {lab_pin.sym} 1820 1170 0 0 {name=p174 lab=VDDA}
C {lab_pin.sym} 1820 1200 0 0 {name=p175 lab=VDDA}
T {seven fingers of the follower source} 1840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MTB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=p176 lab=tail_b}
C {lab_pin.sym} -20 1400 0 0 {name=p177 lab=PBIAS}
C {lab_pin.sym} 20 1370 0 0 {name=p178 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=p179 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MB1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=p180 lab=first_b}
C {lab_pin.sym} 280 1400 0 0 {name=p181 lab=VREF}
C {lab_pin.sym} 320 1370 0 0 {name=p182 lab=tail_b}
C {lab_pin.sym} 320 1400 0 0 {name=p183 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MB2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=p184 lab=db}
C {lab_pin.sym} 580 1400 0 0 {name=p185 lab=setb}
C {lab_pin.sym} 620 1370 0 0 {name=p186 lab=tail_b}
C {lab_pin.sym} 620 1400 0 0 {name=p187 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=p188 lab=db}
C {lab_pin.sym} 880 1400 0 0 {name=p189 lab=db}
C {lab_pin.sym} 920 1430 0 0 {name=p190 lab=VSSA}
C {lab_pin.sym} 920 1400 0 0 {name=p191 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=p192 lab=first_b}
C {lab_pin.sym} 1180 1400 0 0 {name=p193 lab=db}
C {lab_pin.sym} 1220 1430 0 0 {name=p194 lab=VSSA}
C {lab_pin.sym} 1220 1400 0 0 {name=p195 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MB6 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=p196 lab=gb}
C {lab_pin.sym} 1480 1400 0 0 {name=p197 lab=first_b}
C {lab_pin.sym} 1520 1430 0 0 {name=p198 lab=VSSA}
C {lab_pin.sym} 1520 1400 0 0 {name=p199 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MB7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=p200 lab=gb}
C {lab_pin.sym} 1780 1400 0 0 {name=p201 lab=PBIAS}
C {lab_pin.sym} 1820 1370 0 0 {name=p202 lab=VDDA}
C {lab_pin.sym} 1820 1400 0 0 {name=p203 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CB model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=p204 lab=gb}
C {lab_pin.sym} 2100 1430 0 0 {name=p205 lab=zero_b}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RZB w=1e-6 l=58e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=p206 lab=zero_b}
C {lab_pin.sym} 2400 1430 0 0 {name=p207 lab=first_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=p208 lab=pt}
C {lab_pin.sym} 2680 1400 0 0 {name=p209 lab=gb}
C {lab_pin.sym} 2720 1430 0 0 {name=p210 lab=setb}
C {lab_pin.sym} 2720 1400 0 0 {name=p211 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=RB1 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=p212 lab=setb}
C {lab_pin.sym} 0 1630 0 0 {name=p213 lab=rb1}
T {R_tset, 44 trim string units: 4.5 mV a segment keeps the fine step under 0.9 mV} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1600 0 0 {name=RB2 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=p214 lab=rb1}
C {lab_pin.sym} 300 1630 0 0 {name=p215 lab=rb2}
C {sg13g2_pr/rhigh.sym} 600 1600 0 0 {name=RB3 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=p216 lab=rb2}
C {lab_pin.sym} 600 1630 0 0 {name=p217 lab=rb3}
C {sg13g2_pr/rhigh.sym} 900 1600 0 0 {name=RB4 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1570 0 0 {name=p218 lab=rb3}
C {lab_pin.sym} 900 1630 0 0 {name=p219 lab=rb4}
C {sg13g2_pr/rhigh.sym} 1200 1600 0 0 {name=RB5 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=p220 lab=rb4}
C {lab_pin.sym} 1200 1630 0 0 {name=p221 lab=rb5}
C {sg13g2_pr/rhigh.sym} 1500 1600 0 0 {name=RB6 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=p222 lab=rb5}
C {lab_pin.sym} 1500 1630 0 0 {name=p223 lab=rb6}
C {sg13g2_pr/rhigh.sym} 1800 1600 0 0 {name=RB7 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=p224 lab=rb6}
C {lab_pin.sym} 1800 1630 0 0 {name=p225 lab=rb7}
C {sg13g2_pr/rhigh.sym} 2100 1600 0 0 {name=RB8 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=p226 lab=rb7}
C {lab_pin.sym} 2100 1630 0 0 {name=p227 lab=rb8}
C {sg13g2_pr/rhigh.sym} 2400 1600 0 0 {name=RB9 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=p228 lab=rb8}
C {lab_pin.sym} 2400 1630 0 0 {name=p229 lab=rb9}
C {sg13g2_pr/rhigh.sym} 2700 1600 0 0 {name=RB10 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1570 0 0 {name=p230 lab=rb9}
C {lab_pin.sym} 2700 1630 0 0 {name=p231 lab=rb10}
C {sg13g2_pr/rhigh.sym} 3000 1600 0 0 {name=RB11 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1570 0 0 {name=p232 lab=rb10}
C {lab_pin.sym} 3000 1630 0 0 {name=p233 lab=rb11}
C {sg13g2_pr/rhigh.sym} 3300 1600 0 0 {name=RB12 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 1570 0 0 {name=p234 lab=rb11}
C {lab_pin.sym} 3300 1630 0 0 {name=p235 lab=rb12}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=RB13 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=p236 lab=rb12}
C {lab_pin.sym} 0 1830 0 0 {name=p237 lab=rb13}
C {sg13g2_pr/rhigh.sym} 300 1800 0 0 {name=RB14 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1770 0 0 {name=p238 lab=rb13}
C {lab_pin.sym} 300 1830 0 0 {name=p239 lab=rb14}
C {sg13g2_pr/rhigh.sym} 600 1800 0 0 {name=RB15 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=p240 lab=rb14}
C {lab_pin.sym} 600 1830 0 0 {name=p241 lab=rb15}
C {sg13g2_pr/rhigh.sym} 900 1800 0 0 {name=RB16 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=p242 lab=rb15}
C {lab_pin.sym} 900 1830 0 0 {name=p243 lab=rb16}
C {sg13g2_pr/rhigh.sym} 1200 1800 0 0 {name=RB17 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=p244 lab=rb16}
C {lab_pin.sym} 1200 1830 0 0 {name=p245 lab=rb17}
C {sg13g2_pr/rhigh.sym} 1500 1800 0 0 {name=RB18 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=p246 lab=rb17}
C {lab_pin.sym} 1500 1830 0 0 {name=p247 lab=rb18}
C {sg13g2_pr/rhigh.sym} 1800 1800 0 0 {name=RB19 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=p248 lab=rb18}
C {lab_pin.sym} 1800 1830 0 0 {name=p249 lab=rb19}
C {sg13g2_pr/rhigh.sym} 2100 1800 0 0 {name=RB20 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 0 {name=p250 lab=rb19}
C {lab_pin.sym} 2100 1830 0 0 {name=p251 lab=rb20}
C {sg13g2_pr/rhigh.sym} 2400 1800 0 0 {name=RB21 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 0 {name=p252 lab=rb20}
C {lab_pin.sym} 2400 1830 0 0 {name=p253 lab=rb21}
C {sg13g2_pr/rhigh.sym} 2700 1800 0 0 {name=RB22 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1770 0 0 {name=p254 lab=rb21}
C {lab_pin.sym} 2700 1830 0 0 {name=p255 lab=rb22}
C {sg13g2_pr/rhigh.sym} 3000 1800 0 0 {name=RB23 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1770 0 0 {name=p256 lab=rb22}
C {lab_pin.sym} 3000 1830 0 0 {name=p257 lab=rb23}
C {sg13g2_pr/rhigh.sym} 3300 1800 0 0 {name=RB24 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 1770 0 0 {name=p258 lab=rb23}
C {lab_pin.sym} 3300 1830 0 0 {name=p259 lab=rb24}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=RB25 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=p260 lab=rb24}
C {lab_pin.sym} 0 2030 0 0 {name=p261 lab=rb25}
C {sg13g2_pr/rhigh.sym} 300 2000 0 0 {name=RB26 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1970 0 0 {name=p262 lab=rb25}
C {lab_pin.sym} 300 2030 0 0 {name=p263 lab=rb26}
C {sg13g2_pr/rhigh.sym} 600 2000 0 0 {name=RB27 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1970 0 0 {name=p264 lab=rb26}
C {lab_pin.sym} 600 2030 0 0 {name=p265 lab=rb27}
C {sg13g2_pr/rhigh.sym} 900 2000 0 0 {name=RB28 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1970 0 0 {name=p266 lab=rb27}
C {lab_pin.sym} 900 2030 0 0 {name=p267 lab=rb28}
C {sg13g2_pr/rhigh.sym} 1200 2000 0 0 {name=RB29 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=p268 lab=rb28}
C {lab_pin.sym} 1200 2030 0 0 {name=p269 lab=rb29}
C {sg13g2_pr/rhigh.sym} 1500 2000 0 0 {name=RB30 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1970 0 0 {name=p270 lab=rb29}
C {lab_pin.sym} 1500 2030 0 0 {name=p271 lab=rb30}
C {sg13g2_pr/rhigh.sym} 1800 2000 0 0 {name=RB31 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1970 0 0 {name=p272 lab=rb30}
C {lab_pin.sym} 1800 2030 0 0 {name=p273 lab=rb31}
C {sg13g2_pr/rhigh.sym} 2100 2000 0 0 {name=RB32 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=p274 lab=rb31}
C {lab_pin.sym} 2100 2030 0 0 {name=p275 lab=rb32}
C {sg13g2_pr/rhigh.sym} 2400 2000 0 0 {name=RB33 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1970 0 0 {name=p276 lab=rb32}
C {lab_pin.sym} 2400 2030 0 0 {name=p277 lab=rb33}
C {sg13g2_pr/rhigh.sym} 2700 2000 0 0 {name=RB34 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1970 0 0 {name=p278 lab=rb33}
C {lab_pin.sym} 2700 2030 0 0 {name=p279 lab=rb34}
C {sg13g2_pr/rhigh.sym} 3000 2000 0 0 {name=RB35 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1970 0 0 {name=p280 lab=rb34}
C {lab_pin.sym} 3000 2030 0 0 {name=p281 lab=rb35}
C {sg13g2_pr/rhigh.sym} 3300 2000 0 0 {name=RB36 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 1970 0 0 {name=p282 lab=rb35}
C {lab_pin.sym} 3300 2030 0 0 {name=p283 lab=rb36}
C {sg13g2_pr/rhigh.sym} 0 2200 0 0 {name=RB37 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=p284 lab=rb36}
C {lab_pin.sym} 0 2230 0 0 {name=p285 lab=rb37}
C {sg13g2_pr/rhigh.sym} 300 2200 0 0 {name=RB38 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2170 0 0 {name=p286 lab=rb37}
C {lab_pin.sym} 300 2230 0 0 {name=p287 lab=rb38}
C {sg13g2_pr/rhigh.sym} 600 2200 0 0 {name=RB39 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2170 0 0 {name=p288 lab=rb38}
C {lab_pin.sym} 600 2230 0 0 {name=p289 lab=rb39}
C {sg13g2_pr/rhigh.sym} 900 2200 0 0 {name=RB40 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2170 0 0 {name=p290 lab=rb39}
C {lab_pin.sym} 900 2230 0 0 {name=p291 lab=rb40}
C {sg13g2_pr/rhigh.sym} 1200 2200 0 0 {name=RB41 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2170 0 0 {name=p982 lab=rb40}
C {lab_pin.sym} 1200 2230 0 0 {name=p983 lab=rb41}
C {sg13g2_pr/rhigh.sym} 1500 2200 0 0 {name=RB42 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2170 0 0 {name=p984 lab=rb41}
C {lab_pin.sym} 1500 2230 0 0 {name=p985 lab=rb42}
C {sg13g2_pr/rhigh.sym} 1800 2200 0 0 {name=RB43 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2170 0 0 {name=p986 lab=rb42}
C {lab_pin.sym} 1800 2230 0 0 {name=p987 lab=rb43}
C {sg13g2_pr/rhigh.sym} 2100 2200 0 0 {name=RB44 w=1e-6 l=0.6e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2170 0 0 {name=p988 lab=rb43}
C {lab_pin.sym} 2100 2230 0 0 {name=p989 lab=bottom_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MSWB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=p292 lab=bottom_b}
C {lab_pin.sym} -20 2400 0 0 {name=p293 lab=EN}
C {lab_pin.sym} 20 2430 0 0 {name=p294 lab=VSSA}
C {lab_pin.sym} 20 2400 0 0 {name=p295 lab=VSSA}
T {small against 40 kOhm} 40 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MPT l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 0 {name=p296 lab=pt}
C {lab_pin.sym} 280 2400 0 0 {name=p297 lab=pt}
C {lab_pin.sym} 320 2370 0 0 {name=p298 lab=VDDA}
C {lab_pin.sym} 320 2400 0 0 {name=p299 lab=VDDA}
T {I_T master, weak inversion for headroom at TTOP} 340 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MTT l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 0 {name=p300 lab=TTOP}
C {lab_pin.sym} 580 2400 0 0 {name=p301 lab=pt}
C {lab_pin.sym} 620 2370 0 0 {name=p302 lab=VDDA}
C {lab_pin.sym} 620 2400 0 0 {name=p303 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MTN l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=p304 lab=nb_t}
C {lab_pin.sym} 880 2400 0 0 {name=p305 lab=pt}
C {lab_pin.sym} 920 2370 0 0 {name=p306 lab=VDDA}
C {lab_pin.sym} 920 2400 0 0 {name=p307 lab=VDDA}
T {drain near TTOP's level, so both copies match} 940 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNBT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=p308 lab=nb_m}
C {lab_pin.sym} 1180 2400 0 0 {name=p309 lab=nb_m}
C {lab_pin.sym} 1220 2430 0 0 {name=p310 lab=VSSA}
C {lab_pin.sym} 1220 2400 0 0 {name=p311 lab=VSSA}
T {cascoded because the long NMOS output conductance is poor} 1240 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MNBC l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=p312 lab=nb_t}
C {lab_pin.sym} 1480 2400 0 0 {name=p313 lab=nb_t}
C {lab_pin.sym} 1520 2430 0 0 {name=p314 lab=nb_m}
C {lab_pin.sym} 1520 2400 0 0 {name=p315 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MBOT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=p316 lab=bot_m}
C {lab_pin.sym} 1780 2400 0 0 {name=p317 lab=nb_m}
C {lab_pin.sym} 1820 2430 0 0 {name=p318 lab=VSSA}
C {lab_pin.sym} 1820 2400 0 0 {name=p319 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MBOC l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=p320 lab=TBOT}
C {lab_pin.sym} 2080 2400 0 0 {name=p321 lab=nb_t}
C {lab_pin.sym} 2120 2430 0 0 {name=p322 lab=bot_m}
C {lab_pin.sym} 2120 2400 0 0 {name=p323 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MOFFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=p324 lab=ga}
C {lab_pin.sym} -20 2600 0 0 {name=p325 lab=ENB}
C {lab_pin.sym} 20 2630 0 0 {name=p326 lab=VSSA}
C {lab_pin.sym} 20 2600 0 0 {name=p327 lab=VSSA}
T {loop outputs to their off rail} 40 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MOFFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=p328 lab=gb}
C {lab_pin.sym} 280 2600 0 0 {name=p329 lab=ENB}
C {lab_pin.sym} 320 2630 0 0 {name=p330 lab=VSSA}
C {lab_pin.sym} 320 2600 0 0 {name=p331 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MOFFL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 0 {name=p332 lab=pl}
C {lab_pin.sym} 580 2600 0 0 {name=p333 lab=EN}
C {lab_pin.sym} 620 2570 0 0 {name=p334 lab=VDDA}
C {lab_pin.sym} 620 2600 0 0 {name=p335 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MOFFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 0 {name=p336 lab=pt}
C {lab_pin.sym} 880 2600 0 0 {name=p337 lab=EN}
C {lab_pin.sym} 920 2570 0 0 {name=p338 lab=VDDA}
C {lab_pin.sym} 920 2600 0 0 {name=p339 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=p340 lab=nb_t}
C {lab_pin.sym} 1180 2600 0 0 {name=p341 lab=ENB}
C {lab_pin.sym} 1220 2630 0 0 {name=p342 lab=VSSA}
C {lab_pin.sym} 1220 2600 0 0 {name=p343 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MOFFPF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 0 {name=p344 lab=PF}
C {lab_pin.sym} 1480 2600 0 0 {name=p345 lab=EN}
C {lab_pin.sym} 1520 2570 0 0 {name=p346 lab=VDDA}
C {lab_pin.sym} 1520 2600 0 0 {name=p347 lab=VDDA}
T {PF held at VDDA} 1540 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2600 0 0 {name=MOFFNT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=p348 lab=NT}
C {lab_pin.sym} 1780 2600 0 0 {name=p349 lab=ENB}
C {lab_pin.sym} 1820 2630 0 0 {name=p350 lab=VSSA}
C {lab_pin.sym} 1820 2600 0 0 {name=p351 lab=VSSA}
T {NT held at VSSA} 1840 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MWT l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=p353 lab=pt}
C {lab_pin.sym} -20 2800 0 0 {name=p354 lab=NT}
C {lab_pin.sym} 20 2830 0 0 {name=p355 lab=wake_t}
C {lab_pin.sym} 20 2800 0 0 {name=p356 lab=VSSA}
T {wake sink, six copies of MNT, so pt reaches its level within the boost} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MWTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 0 {name=p357 lab=wake_t}
C {lab_pin.sym} 280 2800 0 0 {name=p358 lab=BOOST}
C {lab_pin.sym} 320 2830 0 0 {name=p359 lab=VSSA}
C {lab_pin.sym} 320 2800 0 0 {name=p360 lab=VSSA}
T {boost switch, narrow because the off stack leaks through it in power-down, and with MWT it sets the sink current} 340 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MWD l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=p401 lab=pt}
C {lab_pin.sym} 580 2800 0 0 {name=p402 lab=pt}
C {lab_pin.sym} 620 2770 0 0 {name=p403 lab=wake_d}
C {lab_pin.sym} 620 2800 0 0 {name=p404 lab=VDDA}
T {wake diode, W/L 12 times MPT's: takes most of the sink current, so pt stops near its own level} 640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MWDS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch at the diode's source, where its gate sees the whole supply} 940 2750 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2830 0 0 {name=p405 lab=wake_d}
C {lab_pin.sym} 880 2800 0 0 {name=p406 lab=BOOST_B}
C {lab_pin.sym} 920 2770 0 0 {name=p407 lab=VDDA}
C {lab_pin.sym} 920 2800 0 0 {name=p408 lab=VDDA}
