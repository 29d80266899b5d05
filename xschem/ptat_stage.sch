v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -900 420 -900 {}
N -300 -100 20 -100 {}
N -20 -320 -20 -250 {}
N -20 -320 20 -320 {}
N 20 -500 80 -500 {}
N 20 -320 20 -280 {}
N 20 -320 120 -320 {}
N 20 -250 60 -250 {}
N 20 -220 20 -100 {}
N 20 -100 60 -100 {}
N 60 -250 60 -100 {}
N 60 -100 220 -100 {}
N 120 -600 120 -530 {}
N 120 -600 160 -600 {}
N 120 -500 160 -500 {}
N 120 -470 120 -320 {}
N 120 -320 180 -320 {}
N 160 -600 160 -500 {}
N 160 -600 420 -600 {}
N 180 -320 180 -250 {}
N 180 -320 220 -320 {}
N 220 -320 220 -280 {}
N 220 -320 380 -320 {}
N 220 -250 260 -250 {}
N 220 -220 220 -100 {}
N 220 -100 260 -100 {}
N 260 -250 260 -100 {}
N 260 -100 420 -100 {}
N 320 -780 380 -780 {}
N 320 -660 380 -660 {}
N 380 -320 380 -250 {}
N 380 -320 420 -320 {}
N 420 -900 420 -810 {}
N 420 -900 460 -900 {}
N 420 -780 460 -780 {}
N 420 -750 420 -720 {}
N 420 -720 420 -690 {}
N 420 -660 460 -660 {}
N 420 -630 420 -600 {}
N 420 -600 720 -600 {}
N 420 -320 420 -280 {}
N 420 -320 580 -320 {}
N 420 -250 460 -250 {}
N 420 -220 420 -100 {}
N 420 -100 460 -100 {}
N 460 -900 460 -780 {}
N 460 -900 1320 -900 {}
N 460 -780 460 -660 {}
N 460 -250 460 -100 {}
N 460 -100 620 -100 {}
N 580 -320 580 -250 {}
N 580 -320 620 -320 {}
N 620 -500 680 -500 {}
N 620 -320 620 -280 {}
N 620 -320 780 -320 {}
N 620 -250 660 -250 {}
N 620 -220 620 -100 {}
N 620 -100 660 -100 {}
N 660 -250 660 -100 {}
N 660 -100 820 -100 {}
N 720 -600 720 -530 {}
N 720 -600 760 -600 {}
N 720 -500 760 -500 {}
N 720 -470 720 -420 {}
N 720 -420 3500 -420 {}
N 760 -600 760 -500 {}
N 780 -320 780 -250 {}
N 780 -320 820 -320 {}
N 820 -320 820 -280 {}
N 820 -320 980 -320 {}
N 820 -250 860 -250 {}
N 820 -220 820 -100 {}
N 820 -100 860 -100 {}
N 860 -250 860 -100 {}
N 860 -100 1020 -100 {}
N 980 -320 980 -250 {}
N 980 -320 1020 -320 {}
N 1020 -320 1020 -280 {}
N 1020 -320 1180 -320 {}
N 1020 -250 1060 -250 {}
N 1020 -220 1020 -100 {}
N 1020 -100 1060 -100 {}
N 1060 -250 1060 -100 {}
N 1060 -100 1220 -100 {}
N 1180 -320 1180 -250 {}
N 1180 -320 1220 -320 {}
N 1220 -500 1280 -500 {}
N 1220 -320 1220 -280 {}
N 1220 -320 1320 -320 {}
N 1220 -250 1260 -250 {}
N 1220 -220 1220 -100 {}
N 1220 -100 1260 -100 {}
N 1260 -250 1260 -100 {}
N 1260 -100 1420 -100 {}
N 1320 -900 1320 -530 {}
N 1320 -900 1360 -900 {}
N 1320 -500 1360 -500 {}
N 1320 -470 1320 -320 {}
N 1320 -320 1380 -320 {}
N 1360 -900 1360 -500 {}
N 1380 -320 1380 -250 {}
N 1380 -320 1420 -320 {}
N 1420 -320 1420 -280 {}
N 1420 -320 1580 -320 {}
N 1420 -250 1460 -250 {}
N 1420 -220 1420 -100 {}
N 1420 -100 1460 -100 {}
N 1460 -250 1460 -100 {}
N 1460 -100 1620 -100 {}
N 1580 -320 1580 -250 {}
N 1580 -320 1620 -320 {}
N 1620 -320 1620 -280 {}
N 1620 -320 1780 -320 {}
N 1620 -250 1660 -250 {}
N 1620 -220 1620 -100 {}
N 1620 -100 1660 -100 {}
N 1660 -250 1660 -100 {}
N 1660 -100 1820 -100 {}
N 1780 -320 1780 -250 {}
N 1780 -320 1820 -320 {}
N 1820 -320 1820 -280 {}
N 1820 -320 1980 -320 {}
N 1820 -250 1860 -250 {}
N 1820 -220 1820 -100 {}
N 1820 -100 1860 -100 {}
N 1860 -250 1860 -100 {}
N 1860 -100 2020 -100 {}
N 1980 -320 1980 -250 {}
N 1980 -320 2020 -320 {}
N 2020 -320 2020 -280 {}
N 2020 -320 2380 -320 {}
N 2020 -250 2060 -250 {}
N 2020 -220 2020 -100 {}
N 2020 -100 2060 -100 {}
N 2060 -250 2060 -100 {}
N 2060 -100 2420 -100 {}
N 2380 -320 2380 -250 {}
N 2380 -320 2580 -320 {}
N 2420 -360 2420 -280 {}
N 2420 -360 2620 -360 {}
N 2420 -250 2460 -250 {}
N 2420 -220 2420 -100 {}
N 2420 -100 2460 -100 {}
N 2460 -250 2460 -100 {}
N 2460 -100 2620 -100 {}
N 2580 -320 2580 -250 {}
N 2580 -320 2780 -320 {}
N 2620 -360 2620 -280 {}
N 2620 -360 2820 -360 {}
N 2620 -250 2660 -250 {}
N 2620 -220 2620 -100 {}
N 2620 -100 2660 -100 {}
N 2660 -250 2660 -100 {}
N 2660 -100 2820 -100 {}
N 2780 -320 2780 -250 {}
N 2780 -320 2980 -320 {}
N 2820 -360 2820 -280 {}
N 2820 -360 3020 -360 {}
N 2820 -250 2860 -250 {}
N 2820 -220 2820 -100 {}
N 2820 -100 2860 -100 {}
N 2860 -250 2860 -100 {}
N 2860 -100 3020 -100 {}
N 2980 -320 2980 -250 {}
N 2980 -320 3180 -320 {}
N 3020 -360 3020 -280 {}
N 3020 -360 3220 -360 {}
N 3020 -250 3060 -250 {}
N 3020 -220 3020 -100 {}
N 3020 -100 3060 -100 {}
N 3060 -250 3060 -100 {}
N 3060 -100 3220 -100 {}
N 3180 -320 3180 -250 {}
N 3180 -320 3380 -320 {}
N 3220 -360 3220 -280 {}
N 3220 -360 3420 -360 {}
N 3220 -250 3260 -250 {}
N 3220 -220 3220 -100 {}
N 3220 -100 3260 -100 {}
N 3260 -250 3260 -100 {}
N 3260 -100 3420 -100 {}
N 3380 -320 3380 -250 {}
N 3420 -360 3420 -280 {}
N 3420 -360 3500 -360 {}
N 3420 -250 3460 -250 {}
N 3420 -220 3420 -100 {}
N 3420 -100 3460 -100 {}
N 3460 -250 3460 -100 {}
N 3460 -100 3650 -100 {}
N 3500 -420 3500 -360 {}
N 3500 -420 3800 -420 {}
N 3500 -360 3650 -360 {}
N 3650 -360 3650 -280 {}
N 3650 -220 3650 -100 {}
T {ptat_stage: unbalanced PMOS pair over a K2 = 11/6 NMOS mirror, closed through fb} -300 -1150 0 0 0.45 0.45 {}
T {vout - vin = n phi_t ln(K1 K2). Tail: 6 unit legs; M11 and M12 in one well on common; 11 diode and 6 output units} -300 -1080 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -780 0 0 {name=MT1 l=20u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -660 0 0 {name=MT2 l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 unit legs as one device, 0.6 uA tail} 500 -808 0 0 0.18 0.18 {}
T {unit-leg cascode, 6 legs} 500 -688 0 0 0.18 0.18 {}
C {iopin.sym} 320 -780 0 1 {name=p3 lab=pbias}
C {iopin.sym} 320 -660 0 1 {name=p4 lab=pcas}
C {lab_wire.sym} 420 -720 0 0 {name=l1 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=M11 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=M12 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {K1 = 1, 390 um2 for offset} -200 -460 0 0 0.18 0.18 {}
T {W/L 2.3: inversion level about 2 at 133 nA,} 800 -528 0 0 0.18 0.18 {}
T {so VSD = VSG keeps headroom} 800 -512 0 0 0.18 0.18 {}
C {iopin.sym} 20 -500 0 1 {name=p5 lab=vin}
C {iopin.sym} 620 -500 0 1 {name=p7 lab=fb}
C {lab_wire.sym} 420 -600 0 0 {name=l2 lab=common}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges the mirror while kick is low at power-up;} 1400 -528 0 0 0.18 0.18 {}
T {the mirror gates lag the output otherwise} 1400 -512 0 0 0.18 0.18 {}
C {iopin.sym} 1220 -500 0 1 {name=p8 lab=kick}
C {lab_wire.sym} 120 -360 0 0 {name=l3 lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MD1 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=MD2 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=MD3 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=MD4 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=MD5 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=MD6 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=MD7 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -250 0 0 {name=MD8 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -250 0 0 {name=MD9 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -250 0 0 {name=MD10 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -250 0 0 {name=MD11 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -250 0 0 {name=MO1 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -250 0 0 {name=MO2 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -250 0 0 {name=MO3 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -250 0 0 {name=MO4 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -250 0 0 {name=MO5 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -250 0 0 {name=MO6 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD1 to MD11: K2 units, 4u/25u, 100 um2: a small mirror keeps its pole above the loop} -20 -200 0 0 0.18 0.18 {}
T {MO1 to MO6: output, 600 um2 for matching} 2380 -200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3650 -250 0 0 {name=CC1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF MIM: makes the output pole dominant,} 3700 -300 0 0 0.18 0.18 {}
T {crossover near 200 kHz} 3700 -284 0 0 0.18 0.18 {}
C {iopin.sym} 3800 -420 0 1 {name=p6 lab=vout}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
