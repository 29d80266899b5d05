v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=pcas}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=inn}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=clk}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=out}
T {tail 8 units: recovers from 20 mV in one phase} -60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1A l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=t1c}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=vdd}
T {tail cascode 8 units} 240 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MT1B l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=p15 lab=pcas}
C {lab_pin.sym} 320 -30 0 1 {name=p16 lab=t1c}
C {lab_pin.sym} 320 30 0 1 {name=p17 lab=t1d}
C {lab_pin.sym} 320 0 0 1 {name=p18 lab=vdd}
T {power-down switch, drop under 10 mV, no pull-down so the tail decays after inp opens} 540 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MT1S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=p19 lab=enb_h}
C {lab_pin.sym} 620 -30 0 1 {name=p20 lab=t1d}
C {lab_pin.sym} 620 30 0 1 {name=p21 lab=tail1}
C {lab_pin.sym} 620 0 0 1 {name=p22 lab=vdd}
T {pair 1500 um2: 0.12 mV each, well on source} 840 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=20u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=p23 lab=gp}
C {lab_pin.sym} 920 -30 0 1 {name=p24 lab=tail1}
C {lab_pin.sym} 920 30 0 1 {name=p25 lab=a1}
C {lab_pin.sym} 920 0 0 1 {name=p26 lab=tail1}
T {pair 1500 um2: 0.12 mV each, well on source} 1140 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=20u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=p27 lab=inn}
C {lab_pin.sym} 1220 -30 0 1 {name=p28 lab=tail1}
C {lab_pin.sym} 1220 30 0 1 {name=p29 lab=a2}
C {lab_pin.sym} 1220 0 0 1 {name=p30 lab=tail1}
T {sink 320 nA, 640 um2 in strong inversion: 0.09 mV} 1440 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN3S l=100u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=p31 lab=nref}
C {lab_pin.sym} 1520 -30 0 1 {name=p32 lab=a1}
C {lab_pin.sym} 1520 30 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=p34 lab=vss}
T {sink 320 nA, 640 um2 in strong inversion: 0.09 mV} 1740 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN4S l=100u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=p35 lab=nref}
C {lab_pin.sym} 1820 -30 0 1 {name=p36 lab=a2}
C {lab_pin.sym} 1820 30 0 1 {name=p37 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=p38 lab=vss}
T {diode takes the last 80 nA, 180 um2: 0.08 mV, gain near 8} 2040 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN3D l=45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=p39 lab=a1}
C {lab_pin.sym} 2120 -30 0 1 {name=p40 lab=a1}
C {lab_pin.sym} 2120 30 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=p42 lab=vss}
T {diode takes the last 80 nA, 180 um2: 0.08 mV, gain near 8} -60 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN4D l=45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=p43 lab=a2}
C {lab_pin.sym} 20 220 0 1 {name=p44 lab=a2}
C {lab_pin.sym} 20 280 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=p46 lab=vss}
T {sink reference 2 units} 240 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MT3A l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=p47 lab=pbias}
C {lab_pin.sym} 320 220 0 1 {name=p48 lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=p49 lab=t3c}
C {lab_pin.sym} 320 250 0 1 {name=p50 lab=vdd}
T {sink reference cascode 2 units} 540 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MT3B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=p51 lab=pcas}
C {lab_pin.sym} 620 220 0 1 {name=p52 lab=t3c}
C {lab_pin.sym} 620 280 0 1 {name=p53 lab=t3d}
C {lab_pin.sym} 620 250 0 1 {name=p54 lab=vdd}
T {power-down switch} 840 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MT3S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=p55 lab=enb_h}
C {lab_pin.sym} 920 220 0 1 {name=p56 lab=t3d}
C {lab_pin.sym} 920 280 0 1 {name=p57 lab=nref}
C {lab_pin.sym} 920 250 0 1 {name=p58 lab=vdd}
T {sink reference diode, ratio 1.6 to sinks} 1140 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNR l=100u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=p59 lab=nref}
C {lab_pin.sym} 1220 220 0 1 {name=p60 lab=nref}
C {lab_pin.sym} 1220 280 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=p62 lab=vss}
T {latch tail 2 units} 1440 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MT2A l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=p63 lab=pbias}
C {lab_pin.sym} 1520 220 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 1520 280 0 1 {name=p65 lab=t2c}
C {lab_pin.sym} 1520 250 0 1 {name=p66 lab=vdd}
T {latch tail cascode 2 units} 1740 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MT2B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=p67 lab=pcas}
C {lab_pin.sym} 1820 220 0 1 {name=p68 lab=t2c}
C {lab_pin.sym} 1820 280 0 1 {name=p69 lab=t2d}
C {lab_pin.sym} 1820 250 0 1 {name=p70 lab=vdd}
T {power-down switch} 2040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 250 0 0 {name=MT2S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=p71 lab=enb_h}
C {lab_pin.sym} 2120 220 0 1 {name=p72 lab=t2d}
C {lab_pin.sym} 2120 280 0 1 {name=p73 lab=tail2}
C {lab_pin.sym} 2120 250 0 1 {name=p74 lab=vdd}
T {parks latch tail at vss when off} -60 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MT2D l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=p75 lab=enb_h}
C {lab_pin.sym} 20 470 0 1 {name=p76 lab=tail2}
C {lab_pin.sym} 20 530 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=p78 lab=vss}
T {latch pair 100 um2: 0.45 mV over preamp gain 7} 240 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MP5 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=p79 lab=a1}
C {lab_pin.sym} 320 470 0 1 {name=p80 lab=tail2}
C {lab_pin.sym} 320 530 0 1 {name=p81 lab=b1}
C {lab_pin.sym} 320 500 0 1 {name=p82 lab=tail2}
T {latch pair 100 um2: 0.45 mV over preamp gain 7} 540 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MP6 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=p83 lab=a2}
C {lab_pin.sym} 620 470 0 1 {name=p84 lab=tail2}
C {lab_pin.sym} 620 530 0 1 {name=p85 lab=b2}
C {lab_pin.sym} 620 500 0 1 {name=p86 lab=tail2}
T {cross pair: 100 um2, regenerates from vss} 840 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MN7 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=p87 lab=b2}
C {lab_pin.sym} 920 470 0 1 {name=p88 lab=b1}
C {lab_pin.sym} 920 530 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=p90 lab=vss}
T {cross pair: 100 um2, regenerates from vss} 1140 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MN8 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=p91 lab=b1}
C {lab_pin.sym} 1220 470 0 1 {name=p92 lab=b2}
C {lab_pin.sym} 1220 530 0 1 {name=p93 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=p94 lab=vss}
T {reset to vss: clears the last decision} 1440 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=p95 lab=rst_h}
C {lab_pin.sym} 1520 470 0 1 {name=p96 lab=b1}
C {lab_pin.sym} 1520 530 0 1 {name=p97 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=p98 lab=vss}
T {reset to vss: clears the last decision} 1740 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=MN12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=p99 lab=rst_h}
C {lab_pin.sym} 1820 470 0 1 {name=p100 lab=b2}
C {lab_pin.sym} 1820 530 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=p102 lab=vss}
T {hold latch pull-up: weak, loses to set} 2040 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MPQ l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=p103 lab=qb}
C {lab_pin.sym} 2120 470 0 1 {name=p104 lab=vdd}
C {lab_pin.sym} 2120 530 0 1 {name=p105 lab=q}
C {lab_pin.sym} 2120 500 0 1 {name=p106 lab=vdd}
T {hold latch} -60 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNQ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=p107 lab=qb}
C {lab_pin.sym} 20 720 0 1 {name=p108 lab=q}
C {lab_pin.sym} 20 780 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=p110 lab=vss}
T {hold latch pull-up: weak, loses to set} 240 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MPQB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=p111 lab=q}
C {lab_pin.sym} 320 720 0 1 {name=p112 lab=vdd}
C {lab_pin.sym} 320 780 0 1 {name=p113 lab=qb}
C {lab_pin.sym} 320 750 0 1 {name=p114 lab=vdd}
T {hold latch} 540 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MNQB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=p115 lab=q}
C {lab_pin.sym} 620 720 0 1 {name=p116 lab=qb}
C {lab_pin.sym} 620 780 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=p118 lab=vss}
T {clears the hold latch while off, so it has one state without dvdd} 840 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNQR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=p119 lab=enb_h}
C {lab_pin.sym} 920 720 0 1 {name=p120 lab=q}
C {lab_pin.sym} 920 780 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=p122 lab=vss}
T {set: off while b1 is reset, wins at 0.8 V} 1140 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MNS1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=p123 lab=b1}
C {lab_pin.sym} 1220 720 0 1 {name=p124 lab=qb}
C {lab_pin.sym} 1220 780 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=p126 lab=vss}
T {reset: off while b2 is reset, wins at 0.8 V} 1440 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MNR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=p127 lab=b2}
C {lab_pin.sym} 1520 720 0 1 {name=p128 lab=q}
C {lab_pin.sym} 1520 780 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=p130 lab=vss}
T {inp switch: 0.25 um2 keeps injection near 1.5 fC} 1740 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=MSC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=p131 lab=conn_h}
C {lab_pin.sym} 1820 720 0 1 {name=p132 lab=inp}
C {lab_pin.sym} 1820 780 0 1 {name=p133 lab=gp}
C {lab_pin.sym} 1820 750 0 1 {name=p134 lab=vss}
T {holds the pair gate on inn while inp is open} 2040 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=MSH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=p135 lab=connb_h}
C {lab_pin.sym} 2120 720 0 1 {name=p136 lab=gp}
C {lab_pin.sym} 2120 780 0 1 {name=p137 lab=inn}
C {lab_pin.sym} 2120 750 0 1 {name=p138 lab=vss}
T {set side nand at dvdd} -60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPSA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=p139 lab=clkgb_l}
C {lab_pin.sym} 20 970 0 1 {name=p140 lab=dvdd}
C {lab_pin.sym} 20 1030 0 1 {name=p141 lab=conn_l}
C {lab_pin.sym} 20 1000 0 1 {name=p142 lab=dvdd}
T {set side nand at dvdd} 240 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPSA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=p143 lab=connb_l}
C {lab_pin.sym} 320 970 0 1 {name=p144 lab=dvdd}
C {lab_pin.sym} 320 1030 0 1 {name=p145 lab=conn_l}
C {lab_pin.sym} 320 1000 0 1 {name=p146 lab=dvdd}
T {set side nand at dvdd} 540 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNSA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=p147 lab=clkgb_l}
C {lab_pin.sym} 620 970 0 1 {name=p148 lab=conn_l}
C {lab_pin.sym} 620 1030 0 1 {name=p149 lab=ns}
C {lab_pin.sym} 620 1000 0 1 {name=p150 lab=vss}
T {set side nand at dvdd} 840 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MNSA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=p151 lab=connb_l}
C {lab_pin.sym} 920 970 0 1 {name=p152 lab=ns}
C {lab_pin.sym} 920 1030 0 1 {name=p153 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=p154 lab=vss}
T {clear side nand at dvdd: en low opens inp first} 1140 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPSB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=p155 lab=en}
C {lab_pin.sym} 1220 970 0 1 {name=p156 lab=dvdd}
C {lab_pin.sym} 1220 1030 0 1 {name=p157 lab=connb_l}
C {lab_pin.sym} 1220 1000 0 1 {name=p158 lab=dvdd}
T {clear side nand at dvdd} 1440 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MPSB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=p159 lab=conn_l}
C {lab_pin.sym} 1520 970 0 1 {name=p160 lab=dvdd}
C {lab_pin.sym} 1520 1030 0 1 {name=p161 lab=connb_l}
C {lab_pin.sym} 1520 1000 0 1 {name=p162 lab=dvdd}
T {clear side nand at dvdd} 1740 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNSB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=p163 lab=en}
C {lab_pin.sym} 1820 970 0 1 {name=p164 lab=connb_l}
C {lab_pin.sym} 1820 1030 0 1 {name=p165 lab=nr}
C {lab_pin.sym} 1820 1000 0 1 {name=p166 lab=vss}
T {clear side nand at dvdd} 2040 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MNSB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=p167 lab=conn_l}
C {lab_pin.sym} 2120 970 0 1 {name=p168 lab=nr}
C {lab_pin.sym} 2120 1030 0 1 {name=p169 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=p170 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} -60 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MNLS1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=p171 lab=conn_l}
C {lab_pin.sym} 20 1220 0 1 {name=p172 lab=connb_h}
C {lab_pin.sym} 20 1280 0 1 {name=p173 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=p174 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} 240 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1250 0 0 {name=MNLS2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=p175 lab=connb_l}
C {lab_pin.sym} 320 1220 0 1 {name=p176 lab=conn_h}
C {lab_pin.sym} 320 1280 0 1 {name=p177 lab=vss}
C {lab_pin.sym} 320 1250 0 1 {name=p178 lab=vss}
T {shifter pull-up: weak, rises after the other side falls} 540 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=MPLS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=p179 lab=conn_h}
C {lab_pin.sym} 620 1220 0 1 {name=p180 lab=vdd}
C {lab_pin.sym} 620 1280 0 1 {name=p181 lab=connb_h}
C {lab_pin.sym} 620 1250 0 1 {name=p182 lab=vdd}
T {shifter pull-up: weak, rises after the other side falls} 840 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1250 0 0 {name=MPLS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=p183 lab=connb_h}
C {lab_pin.sym} 920 1220 0 1 {name=p184 lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=p185 lab=conn_h}
C {lab_pin.sym} 920 1250 0 1 {name=p186 lab=vdd}
T {keeper: MSH closed while off, also without dvdd} 1140 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=MPKS l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=p187 lab=en_h}
C {lab_pin.sym} 1220 1220 0 1 {name=p188 lab=vdd}
C {lab_pin.sym} 1220 1280 0 1 {name=p189 lab=connb_h}
C {lab_pin.sym} 1220 1250 0 1 {name=p190 lab=vdd}
T {keeper: MSC open while off, also without dvdd} 1440 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1250 0 0 {name=MNKS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=p191 lab=enb_h}
C {lab_pin.sym} 1520 1220 0 1 {name=p192 lab=conn_h}
C {lab_pin.sym} 1520 1280 0 1 {name=p193 lab=vss}
C {lab_pin.sym} 1520 1250 0 1 {name=p194 lab=vss}
T {dvdd inverter} 1740 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1250 0 0 {name=MPEI l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=p195 lab=en}
C {lab_pin.sym} 1820 1220 0 1 {name=p196 lab=dvdd}
C {lab_pin.sym} 1820 1280 0 1 {name=p197 lab=enb_l}
C {lab_pin.sym} 1820 1250 0 1 {name=p198 lab=dvdd}
T {dvdd inverter} 2040 1170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1250 0 0 {name=MNEI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1250 0 0 {name=p199 lab=en}
C {lab_pin.sym} 2120 1220 0 1 {name=p200 lab=enb_l}
C {lab_pin.sym} 2120 1280 0 1 {name=p201 lab=vss}
C {lab_pin.sym} 2120 1250 0 1 {name=p202 lab=vss}
T {clk nand en at dvdd} -60 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPCA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=p203 lab=clk}
C {lab_pin.sym} 20 1470 0 1 {name=p204 lab=dvdd}
C {lab_pin.sym} 20 1530 0 1 {name=p205 lab=clkgb_l}
C {lab_pin.sym} 20 1500 0 1 {name=p206 lab=dvdd}
T {clk nand en at dvdd} 240 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=MPCB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=p207 lab=en}
C {lab_pin.sym} 320 1470 0 1 {name=p208 lab=dvdd}
C {lab_pin.sym} 320 1530 0 1 {name=p209 lab=clkgb_l}
C {lab_pin.sym} 320 1500 0 1 {name=p210 lab=dvdd}
T {clk nand en at dvdd} 540 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNCA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=p211 lab=clk}
C {lab_pin.sym} 620 1470 0 1 {name=p212 lab=clkgb_l}
C {lab_pin.sym} 620 1530 0 1 {name=p213 lab=nc}
C {lab_pin.sym} 620 1500 0 1 {name=p214 lab=vss}
T {clk nand en at dvdd} 840 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MNCB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=p215 lab=en}
C {lab_pin.sym} 920 1470 0 1 {name=p216 lab=nc}
C {lab_pin.sym} 920 1530 0 1 {name=p217 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=p218 lab=vss}
T {dvdd inverter} 1140 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPCI l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=p219 lab=clkgb_l}
C {lab_pin.sym} 1220 1470 0 1 {name=p220 lab=dvdd}
C {lab_pin.sym} 1220 1530 0 1 {name=p221 lab=clkg_l}
C {lab_pin.sym} 1220 1500 0 1 {name=p222 lab=dvdd}
T {dvdd inverter} 1440 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MNCI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=p223 lab=clkgb_l}
C {lab_pin.sym} 1520 1470 0 1 {name=p224 lab=clkg_l}
C {lab_pin.sym} 1520 1530 0 1 {name=p225 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=p226 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} 1740 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=MNLE1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=p227 lab=en}
C {lab_pin.sym} 1820 1470 0 1 {name=p228 lab=enb_h}
C {lab_pin.sym} 1820 1530 0 1 {name=p229 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=p230 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} 2040 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=MNLE2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=p231 lab=enb_l}
C {lab_pin.sym} 2120 1470 0 1 {name=p232 lab=en_h}
C {lab_pin.sym} 2120 1530 0 1 {name=p233 lab=vss}
C {lab_pin.sym} 2120 1500 0 1 {name=p234 lab=vss}
T {shifter pull-up: weak} -60 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MPLE1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=p235 lab=en_h}
C {lab_pin.sym} 20 1720 0 1 {name=p236 lab=vdd}
C {lab_pin.sym} 20 1780 0 1 {name=p237 lab=enb_h}
C {lab_pin.sym} 20 1750 0 1 {name=p238 lab=vdd}
T {shifter pull-up: weak} 240 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=MPLE2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1750 0 0 {name=p239 lab=enb_h}
C {lab_pin.sym} 320 1720 0 1 {name=p240 lab=vdd}
C {lab_pin.sym} 320 1780 0 1 {name=p241 lab=en_h}
C {lab_pin.sym} 320 1750 0 1 {name=p242 lab=vdd}
T {keeper 25 nA: off when dvdd is absent} 540 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1750 0 0 {name=MPKE l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=p243 lab=pbias}
C {lab_pin.sym} 620 1720 0 1 {name=p244 lab=vdd}
C {lab_pin.sym} 620 1780 0 1 {name=p245 lab=enb_h}
C {lab_pin.sym} 620 1750 0 1 {name=p246 lab=vdd}
T {keeper: en_h low while enb_h is high} 840 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1750 0 0 {name=MNKE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1750 0 0 {name=p247 lab=enb_h}
C {lab_pin.sym} 920 1720 0 1 {name=p248 lab=en_h}
C {lab_pin.sym} 920 1780 0 1 {name=p249 lab=vss}
C {lab_pin.sym} 920 1750 0 1 {name=p250 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} 1140 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MNLC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=p251 lab=clkg_l}
C {lab_pin.sym} 1220 1720 0 1 {name=p252 lab=rstb_h}
C {lab_pin.sym} 1220 1780 0 1 {name=p253 lab=vss}
C {lab_pin.sym} 1220 1750 0 1 {name=p254 lab=vss}
T {shifter pull-down: wins at 1.08 V gate} 1440 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1750 0 0 {name=MNLC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=p255 lab=clkgb_l}
C {lab_pin.sym} 1520 1720 0 1 {name=p256 lab=rst_h}
C {lab_pin.sym} 1520 1780 0 1 {name=p257 lab=vss}
C {lab_pin.sym} 1520 1750 0 1 {name=p258 lab=vss}
T {shifter pull-up: weak} 1740 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1750 0 0 {name=MPLC1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1750 0 0 {name=p259 lab=rst_h}
C {lab_pin.sym} 1820 1720 0 1 {name=p260 lab=vdd}
C {lab_pin.sym} 1820 1780 0 1 {name=p261 lab=rstb_h}
C {lab_pin.sym} 1820 1750 0 1 {name=p262 lab=vdd}
T {shifter pull-up: weak} 2040 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1750 0 0 {name=MPLC2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1750 0 0 {name=p263 lab=rstb_h}
C {lab_pin.sym} 2120 1720 0 1 {name=p264 lab=vdd}
C {lab_pin.sym} 2120 1780 0 1 {name=p265 lab=rst_h}
C {lab_pin.sym} 2120 1750 0 1 {name=p266 lab=vdd}
T {q nand en at dvdd: shifts down, low when off} -60 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=p267 lab=q}
C {lab_pin.sym} 20 1970 0 1 {name=p268 lab=dvdd}
C {lab_pin.sym} 20 2030 0 1 {name=p269 lab=outb}
C {lab_pin.sym} 20 2000 0 1 {name=p270 lab=dvdd}
T {q nand en at dvdd} 240 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=p271 lab=en}
C {lab_pin.sym} 320 1970 0 1 {name=p272 lab=dvdd}
C {lab_pin.sym} 320 2030 0 1 {name=p273 lab=outb}
C {lab_pin.sym} 320 2000 0 1 {name=p274 lab=dvdd}
T {q nand en at dvdd} 540 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MNO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=p275 lab=q}
C {lab_pin.sym} 620 1970 0 1 {name=p276 lab=outb}
C {lab_pin.sym} 620 2030 0 1 {name=p277 lab=no}
C {lab_pin.sym} 620 2000 0 1 {name=p278 lab=vss}
T {q nand en at dvdd} 840 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=MNO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=p279 lab=en}
C {lab_pin.sym} 920 1970 0 1 {name=p280 lab=no}
C {lab_pin.sym} 920 2030 0 1 {name=p281 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=p282 lab=vss}
T {output driver at dvdd} 1140 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MPOI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=p283 lab=outb}
C {lab_pin.sym} 1220 1970 0 1 {name=p284 lab=dvdd}
C {lab_pin.sym} 1220 2030 0 1 {name=p285 lab=out}
C {lab_pin.sym} 1220 2000 0 1 {name=p286 lab=dvdd}
T {output driver at dvdd} 1440 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MNOI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=p287 lab=outb}
C {lab_pin.sym} 1520 1970 0 1 {name=p288 lab=out}
C {lab_pin.sym} 1520 2030 0 1 {name=p289 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=p290 lab=vss}
T {estimated wire loads, routing not drawn} 0 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2350 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2320 0 1 {name=p291 lab=nref}
C {lab_pin.sym} 0 2380 0 1 {name=p292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 2350 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 2320 0 1 {name=p293 lab=tail1}
C {lab_pin.sym} 150 2380 0 1 {name=p294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2350 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2320 0 1 {name=p295 lab=gp}
C {lab_pin.sym} 300 2380 0 1 {name=p296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 2350 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 2320 0 1 {name=p297 lab=conn_h}
C {lab_pin.sym} 450 2380 0 1 {name=p298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2350 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2320 0 1 {name=p299 lab=connb_h}
C {lab_pin.sym} 600 2380 0 1 {name=p300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 2350 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 2320 0 1 {name=p301 lab=conn_l}
C {lab_pin.sym} 750 2380 0 1 {name=p302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2350 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2320 0 1 {name=p303 lab=connb_l}
C {lab_pin.sym} 900 2380 0 1 {name=p304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 2350 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 2320 0 1 {name=p305 lab=a1}
C {lab_pin.sym} 1050 2380 0 1 {name=p306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2350 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2320 0 1 {name=p307 lab=a2}
C {lab_pin.sym} 1200 2380 0 1 {name=p308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 2350 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 2320 0 1 {name=p309 lab=tail2}
C {lab_pin.sym} 1350 2380 0 1 {name=p310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2350 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 2320 0 1 {name=p311 lab=b1}
C {lab_pin.sym} 1500 2380 0 1 {name=p312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 2350 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1650 2320 0 1 {name=p313 lab=b2}
C {lab_pin.sym} 1650 2380 0 1 {name=p314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2350 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 2320 0 1 {name=p315 lab=q}
C {lab_pin.sym} 1800 2380 0 1 {name=p316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 2350 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1950 2320 0 1 {name=p317 lab=qb}
C {lab_pin.sym} 1950 2380 0 1 {name=p318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2350 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2320 0 1 {name=p319 lab=rst_h}
C {lab_pin.sym} 2100 2380 0 1 {name=p320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 2350 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2250 2320 0 1 {name=p321 lab=rstb_h}
C {lab_pin.sym} 2250 2380 0 1 {name=p322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2350 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2320 0 1 {name=p323 lab=en_h}
C {lab_pin.sym} 2400 2380 0 1 {name=p324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2550 2350 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2550 2320 0 1 {name=p325 lab=enb_h}
C {lab_pin.sym} 2550 2380 0 1 {name=p326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 2350 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 2320 0 1 {name=p327 lab=out}
C {lab_pin.sym} 2700 2380 0 1 {name=p328 lab=vss}
T {Generated by xschem/generate_trim_comparator.py} -400 -480 0 0 0.2 0.2 {}
