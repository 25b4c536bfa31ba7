v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=L0}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=L1}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=L2}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=L3}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=L4}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=L5}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=L6}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=L7}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=L8}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=L9}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=L10}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=L11}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=L12}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=L13}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=L14}
C {iopin.sym} -400 -60 0 0 {name=p18 lab=L15}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=L16}
C {iopin.sym} -400 -20 0 0 {name=p20 lab=L17}
C {iopin.sym} -400 0 0 0 {name=p21 lab=L18}
C {iopin.sym} -400 20 0 0 {name=p22 lab=L19}
C {iopin.sym} -400 40 0 0 {name=p23 lab=L20}
C {iopin.sym} -400 60 0 0 {name=p24 lab=L21}
C {iopin.sym} -400 80 0 0 {name=p25 lab=L22}
C {iopin.sym} -400 100 0 0 {name=p26 lab=L23}
C {iopin.sym} -400 120 0 0 {name=p27 lab=L24}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL24 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p28 lab=L24}
C {lab_pin.sym} 0 30 0 0 {name=p29 lab=L23}
T {Ru 4u x 2u, about 147 Ohm, wide for matching} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RL23 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=p30 lab=L23}
C {lab_pin.sym} 300 30 0 0 {name=p31 lab=L22}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL22 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p32 lab=L22}
C {lab_pin.sym} 600 30 0 0 {name=p33 lab=L21}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RL21 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p34 lab=L21}
C {lab_pin.sym} 900 30 0 0 {name=p35 lab=L20}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL20 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p36 lab=L20}
C {lab_pin.sym} 1200 30 0 0 {name=p37 lab=L19}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RL19 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=p38 lab=L19}
C {lab_pin.sym} 1500 30 0 0 {name=p39 lab=L18}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RL18 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p40 lab=L18}
C {lab_pin.sym} 1800 30 0 0 {name=p41 lab=L17}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RL17 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=p42 lab=L17}
C {lab_pin.sym} 2100 30 0 0 {name=p43 lab=L16}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RL16 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=p44 lab=L16}
C {lab_pin.sym} 2400 30 0 0 {name=p45 lab=L15}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RL15 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=p46 lab=L15}
C {lab_pin.sym} 2700 30 0 0 {name=p47 lab=L14}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RL14 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=p48 lab=L14}
C {lab_pin.sym} 3000 30 0 0 {name=p49 lab=L13}
C {sg13g2_pr/rppd.sym} 3300 0 0 0 {name=RL13 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 0 {name=p50 lab=L13}
C {lab_pin.sym} 3300 30 0 0 {name=p51 lab=L12}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RL12 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=p52 lab=L12}
C {lab_pin.sym} 0 230 0 0 {name=p53 lab=L11}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RL11 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=p54 lab=L11}
C {lab_pin.sym} 300 230 0 0 {name=p55 lab=L10}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RL10 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p56 lab=L10}
C {lab_pin.sym} 600 230 0 0 {name=p57 lab=L9}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RL9 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=p58 lab=L9}
C {lab_pin.sym} 900 230 0 0 {name=p59 lab=L8}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RL8 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=p60 lab=L8}
C {lab_pin.sym} 1200 230 0 0 {name=p61 lab=L7}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RL7 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=p62 lab=L7}
C {lab_pin.sym} 1500 230 0 0 {name=p63 lab=L6}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RL6 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=p64 lab=L6}
C {lab_pin.sym} 1800 230 0 0 {name=p65 lab=L5}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RL5 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=p66 lab=L5}
C {lab_pin.sym} 2100 230 0 0 {name=p67 lab=L4}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RL4 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=p68 lab=L4}
C {lab_pin.sym} 2400 230 0 0 {name=p69 lab=L3}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=RL3 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 170 0 0 {name=p70 lab=L3}
C {lab_pin.sym} 2700 230 0 0 {name=p71 lab=L2}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RL2 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=p72 lab=L2}
C {lab_pin.sym} 3000 230 0 0 {name=p73 lab=L1}
C {sg13g2_pr/rppd.sym} 3300 200 0 0 {name=RL1 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 170 0 0 {name=p74 lab=L1}
C {lab_pin.sym} 3300 230 0 0 {name=p75 lab=L0}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB1 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=p76 lab=L0}
C {lab_pin.sym} 0 430 0 0 {name=p77 lab=n1}
T {38 more units below L0, 50 from L12 to the switch} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RB2 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=p78 lab=n1}
C {lab_pin.sym} 300 430 0 0 {name=p79 lab=n2}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RB3 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=p80 lab=n2}
C {lab_pin.sym} 600 430 0 0 {name=p81 lab=n3}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RB4 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=p82 lab=n3}
C {lab_pin.sym} 900 430 0 0 {name=p83 lab=n4}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB5 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=p84 lab=n4}
C {lab_pin.sym} 1200 430 0 0 {name=p85 lab=n5}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RB6 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=p86 lab=n5}
C {lab_pin.sym} 1500 430 0 0 {name=p87 lab=n6}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RB7 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=p88 lab=n6}
C {lab_pin.sym} 1800 430 0 0 {name=p89 lab=n7}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RB8 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=p90 lab=n7}
C {lab_pin.sym} 2100 430 0 0 {name=p91 lab=n8}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RB9 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=p92 lab=n8}
C {lab_pin.sym} 2400 430 0 0 {name=p93 lab=n9}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=RB10 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=p94 lab=n9}
C {lab_pin.sym} 2700 430 0 0 {name=p95 lab=n10}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RB11 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=p96 lab=n10}
C {lab_pin.sym} 3000 430 0 0 {name=p97 lab=n11}
C {sg13g2_pr/rppd.sym} 3300 400 0 0 {name=RB12 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 370 0 0 {name=p98 lab=n11}
C {lab_pin.sym} 3300 430 0 0 {name=p99 lab=n12}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB13 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=p100 lab=n12}
C {lab_pin.sym} 0 630 0 0 {name=p101 lab=n13}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RB14 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=p102 lab=n13}
C {lab_pin.sym} 300 630 0 0 {name=p103 lab=n14}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RB15 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=p104 lab=n14}
C {lab_pin.sym} 600 630 0 0 {name=p105 lab=n15}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RB16 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=p106 lab=n15}
C {lab_pin.sym} 900 630 0 0 {name=p107 lab=n16}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RB17 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p108 lab=n16}
C {lab_pin.sym} 1200 630 0 0 {name=p109 lab=n17}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RB18 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=p110 lab=n17}
C {lab_pin.sym} 1500 630 0 0 {name=p111 lab=n18}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RB19 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=p112 lab=n18}
C {lab_pin.sym} 1800 630 0 0 {name=p113 lab=n19}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RB20 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=p114 lab=n19}
C {lab_pin.sym} 2100 630 0 0 {name=p115 lab=n20}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RB21 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=p116 lab=n20}
C {lab_pin.sym} 2400 630 0 0 {name=p117 lab=n21}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=RB22 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=p118 lab=n21}
C {lab_pin.sym} 2700 630 0 0 {name=p119 lab=n22}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RB23 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=p120 lab=n22}
C {lab_pin.sym} 3000 630 0 0 {name=p121 lab=n23}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=RB24 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 570 0 0 {name=p122 lab=n23}
C {lab_pin.sym} 3300 630 0 0 {name=p123 lab=n24}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB25 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=p124 lab=n24}
C {lab_pin.sym} 0 830 0 0 {name=p125 lab=n25}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RB26 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=p126 lab=n25}
C {lab_pin.sym} 300 830 0 0 {name=p127 lab=n26}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RB27 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=p128 lab=n26}
C {lab_pin.sym} 600 830 0 0 {name=p129 lab=n27}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RB28 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=p130 lab=n27}
C {lab_pin.sym} 900 830 0 0 {name=p131 lab=n28}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RB29 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=p132 lab=n28}
C {lab_pin.sym} 1200 830 0 0 {name=p133 lab=n29}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RB30 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=p134 lab=n29}
C {lab_pin.sym} 1500 830 0 0 {name=p135 lab=n30}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RB31 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=p136 lab=n30}
C {lab_pin.sym} 1800 830 0 0 {name=p137 lab=n31}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RB32 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=p138 lab=n31}
C {lab_pin.sym} 2100 830 0 0 {name=p139 lab=n32}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RB33 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=p140 lab=n32}
C {lab_pin.sym} 2400 830 0 0 {name=p141 lab=n33}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RB34 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 0 {name=p142 lab=n33}
C {lab_pin.sym} 2700 830 0 0 {name=p143 lab=n34}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=RB35 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 0 {name=p144 lab=n34}
C {lab_pin.sym} 3000 830 0 0 {name=p145 lab=n35}
C {sg13g2_pr/rppd.sym} 3300 800 0 0 {name=RB36 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 770 0 0 {name=p146 lab=n35}
C {lab_pin.sym} 3300 830 0 0 {name=p147 lab=n36}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB37 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p148 lab=n36}
C {lab_pin.sym} 0 1030 0 0 {name=p149 lab=n37}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RB38 w=4e-6 l=2e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=p150 lab=n37}
C {lab_pin.sym} 300 1030 0 0 {name=p151 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSW l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p152 lab=bottom}
C {lab_pin.sym} -20 1200 0 0 {name=p153 lab=EN}
C {lab_pin.sym} 20 1230 0 0 {name=p154 lab=VSSA}
C {lab_pin.sym} 20 1200 0 0 {name=p155 lab=VSSA}
T {about 20 Ohm at ss_hot, 0.3% of the 50 units below L12, so every tap keeps its 4 mV; the same switch sits under R_set} 40 1150 0 0 0.2 0.2 {}
C {iopin.sym} -400 140 0 0 {name=p156 lab=M5}
C {iopin.sym} -400 160 0 0 {name=p157 lab=M6}
C {iopin.sym} -400 180 0 0 {name=p158 lab=M7}
C {iopin.sym} -400 200 0 0 {name=p159 lab=M8}
C {iopin.sym} -400 220 0 0 {name=p160 lab=M9}
C {iopin.sym} -400 240 0 0 {name=p161 lab=M10}
C {iopin.sym} -400 260 0 0 {name=p162 lab=M11}
C {iopin.sym} -400 280 0 0 {name=p163 lab=M12}
C {iopin.sym} -400 300 0 0 {name=p164 lab=M13}
C {iopin.sym} -400 320 0 0 {name=p165 lab=M14}
C {iopin.sym} -400 340 0 0 {name=p166 lab=M15}
C {iopin.sym} -400 360 0 0 {name=p167 lab=M16}
C {iopin.sym} -400 380 0 0 {name=p168 lab=M17}
C {iopin.sym} -400 400 0 0 {name=p169 lab=M18}
T {Each midpoint divider is 2 x 41.2 kOhm of rppd across a 147 Ohm unit, so it takes 0.18% of the unit's current at every corner, and the seven above L12 lower L24 by about 50 uV} 0 1330 0 0 0.2 0.2 {}
T {0.4 pF on each midpoint holds its kT/C noise near 0.1 mV rms while a comparator samples it under CAL.
At 200 MHz and tt the comparator's kickback then leaves the mean within 1 uV of DC, a ripple of 1.5 mV pp
and about 30 uV at the decision edge. 0.8 pF would halve the last two.} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RM5A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=p170 lab=L6}
C {lab_pin.sym} 0 1530 0 0 {name=p171 lab=M5}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RM5B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=p172 lab=M5}
C {lab_pin.sym} 0 1630 0 0 {name=p173 lab=L5}
C {sg13g2_pr/cap_cmim.sym} 120 1550 0 0 {name=CM5 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1520 0 0 {name=p174 lab=M5}
C {lab_pin.sym} 120 1580 0 0 {name=p175 lab=VSSA}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=RM6A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 0 {name=p176 lab=L7}
C {lab_pin.sym} 300 1530 0 0 {name=p177 lab=M6}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RM6B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1570 0 0 {name=p178 lab=M6}
C {lab_pin.sym} 300 1630 0 0 {name=p179 lab=L6}
C {sg13g2_pr/cap_cmim.sym} 420 1550 0 0 {name=CM6 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1520 0 0 {name=p180 lab=M6}
C {lab_pin.sym} 420 1580 0 0 {name=p181 lab=VSSA}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RM7A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=p182 lab=L8}
C {lab_pin.sym} 600 1530 0 0 {name=p183 lab=M7}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RM7B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=p184 lab=M7}
C {lab_pin.sym} 600 1630 0 0 {name=p185 lab=L7}
C {sg13g2_pr/cap_cmim.sym} 720 1550 0 0 {name=CM7 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1520 0 0 {name=p186 lab=M7}
C {lab_pin.sym} 720 1580 0 0 {name=p187 lab=VSSA}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=RM8A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=p188 lab=L9}
C {lab_pin.sym} 900 1530 0 0 {name=p189 lab=M8}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RM8B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1570 0 0 {name=p190 lab=M8}
C {lab_pin.sym} 900 1630 0 0 {name=p191 lab=L8}
C {sg13g2_pr/cap_cmim.sym} 1020 1550 0 0 {name=CM8 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 0 {name=p192 lab=M8}
C {lab_pin.sym} 1020 1580 0 0 {name=p193 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RM9A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=p194 lab=L10}
C {lab_pin.sym} 1200 1530 0 0 {name=p195 lab=M9}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RM9B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=p196 lab=M9}
C {lab_pin.sym} 1200 1630 0 0 {name=p197 lab=L9}
C {sg13g2_pr/cap_cmim.sym} 1320 1550 0 0 {name=CM9 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1520 0 0 {name=p198 lab=M9}
C {lab_pin.sym} 1320 1580 0 0 {name=p199 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RM10A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=p200 lab=L11}
C {lab_pin.sym} 1500 1530 0 0 {name=p201 lab=M10}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=RM10B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=p202 lab=M10}
C {lab_pin.sym} 1500 1630 0 0 {name=p203 lab=L10}
C {sg13g2_pr/cap_cmim.sym} 1620 1550 0 0 {name=CM10 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1520 0 0 {name=p204 lab=M10}
C {lab_pin.sym} 1620 1580 0 0 {name=p205 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1800 1500 0 0 {name=RM11A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1470 0 0 {name=p206 lab=L12}
C {lab_pin.sym} 1800 1530 0 0 {name=p207 lab=M11}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RM11B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=p208 lab=M11}
C {lab_pin.sym} 1800 1630 0 0 {name=p209 lab=L11}
C {sg13g2_pr/cap_cmim.sym} 1920 1550 0 0 {name=CM11 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1520 0 0 {name=p210 lab=M11}
C {lab_pin.sym} 1920 1580 0 0 {name=p211 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RM12A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=p212 lab=L13}
C {lab_pin.sym} 0 1830 0 0 {name=p213 lab=M12}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=RM12B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 0 {name=p214 lab=M12}
C {lab_pin.sym} 0 1930 0 0 {name=p215 lab=L12}
C {sg13g2_pr/cap_cmim.sym} 120 1850 0 0 {name=CM12 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1820 0 0 {name=p216 lab=M12}
C {lab_pin.sym} 120 1880 0 0 {name=p217 lab=VSSA}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RM13A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1770 0 0 {name=p218 lab=L14}
C {lab_pin.sym} 300 1830 0 0 {name=p219 lab=M13}
C {sg13g2_pr/rppd.sym} 300 1900 0 0 {name=RM13B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1870 0 0 {name=p220 lab=M13}
C {lab_pin.sym} 300 1930 0 0 {name=p221 lab=L13}
C {sg13g2_pr/cap_cmim.sym} 420 1850 0 0 {name=CM13 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 0 {name=p222 lab=M13}
C {lab_pin.sym} 420 1880 0 0 {name=p223 lab=VSSA}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RM14A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=p224 lab=L15}
C {lab_pin.sym} 600 1830 0 0 {name=p225 lab=M14}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RM14B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1870 0 0 {name=p226 lab=M14}
C {lab_pin.sym} 600 1930 0 0 {name=p227 lab=L14}
C {sg13g2_pr/cap_cmim.sym} 720 1850 0 0 {name=CM14 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1820 0 0 {name=p228 lab=M14}
C {lab_pin.sym} 720 1880 0 0 {name=p229 lab=VSSA}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RM15A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=p230 lab=L16}
C {lab_pin.sym} 900 1830 0 0 {name=p231 lab=M15}
C {sg13g2_pr/rppd.sym} 900 1900 0 0 {name=RM15B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1870 0 0 {name=p232 lab=M15}
C {lab_pin.sym} 900 1930 0 0 {name=p233 lab=L15}
C {sg13g2_pr/cap_cmim.sym} 1020 1850 0 0 {name=CM15 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1820 0 0 {name=p234 lab=M15}
C {lab_pin.sym} 1020 1880 0 0 {name=p235 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RM16A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=p236 lab=L17}
C {lab_pin.sym} 1200 1830 0 0 {name=p237 lab=M16}
C {sg13g2_pr/rppd.sym} 1200 1900 0 0 {name=RM16B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1870 0 0 {name=p238 lab=M16}
C {lab_pin.sym} 1200 1930 0 0 {name=p239 lab=L16}
C {sg13g2_pr/cap_cmim.sym} 1320 1850 0 0 {name=CM16 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1820 0 0 {name=p240 lab=M16}
C {lab_pin.sym} 1320 1880 0 0 {name=p241 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RM17A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=p242 lab=L18}
C {lab_pin.sym} 1500 1830 0 0 {name=p243 lab=M17}
C {sg13g2_pr/rppd.sym} 1500 1900 0 0 {name=RM17B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1870 0 0 {name=p244 lab=M17}
C {lab_pin.sym} 1500 1930 0 0 {name=p245 lab=L17}
C {sg13g2_pr/cap_cmim.sym} 1620 1850 0 0 {name=CM17 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 0 {name=p246 lab=M17}
C {lab_pin.sym} 1620 1880 0 0 {name=p247 lab=VSSA}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RM18A w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1770 0 0 {name=p248 lab=L19}
C {lab_pin.sym} 1800 1830 0 0 {name=p249 lab=M18}
C {sg13g2_pr/rppd.sym} 1800 1900 0 0 {name=RM18B w=0.5e-6 l=80e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1870 0 0 {name=p250 lab=M18}
C {lab_pin.sym} 1800 1930 0 0 {name=p251 lab=L18}
C {sg13g2_pr/cap_cmim.sym} 1920 1850 0 0 {name=CM18 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1820 0 0 {name=p252 lab=M18}
C {lab_pin.sym} 1920 1880 0 0 {name=p253 lab=VSSA}
