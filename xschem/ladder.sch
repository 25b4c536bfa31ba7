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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSW l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=p152 lab=bottom}
C {lab_pin.sym} -20 1200 0 0 {name=p153 lab=EN}
C {lab_pin.sym} 20 1230 0 0 {name=p154 lab=VSSA}
C {lab_pin.sym} 20 1200 0 0 {name=p155 lab=VSSA}
T {the same switch sits under R_set, so the ratio holds} 40 1150 0 0 0.2 0.2 {}
