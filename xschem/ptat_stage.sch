v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=20u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {6 unit legs as one device, 0.6 uA tail} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MT2 l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=pcas}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=common}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
T {unit-leg cascode, 6 legs} 70 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=M11 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l9 lab=vin}
C {lab_pin.sym} -180 270 0 1 {name=l10 lab=common}
C {lab_pin.sym} -180 330 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} -180 300 0 1 {name=l12 lab=common}
T {K1 = 1, 390 um2 for offset} -130 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M12 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 220 270 0 1 {name=l14 lab=common}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=vout}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=common}
T {W/L 2.3: inversion level about 2 at 133 nA, so VSD = VSG keeps headroom} 270 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=kick}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=vdd}
T {precharges the mirror while kick is low at power-up; the mirror gates lag the output otherwise} 470 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 600 0 0 {name=MD1 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 600 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} -580 570 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} -580 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -580 600 0 1 {name=l24 lab=vss}
T {K2 unit, 100 um2: a small mirror keeps its pole above the loop} -530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 600 0 0 {name=MD2 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -460 600 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} -420 570 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} -420 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -420 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 600 0 0 {name=MD3 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -300 600 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} -260 570 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} -260 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -260 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 600 0 0 {name=MD4 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 600 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} -100 570 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} -100 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -100 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 600 0 0 {name=MD5 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 60 570 0 1 {name=l38 lab=mirror}
C {lab_pin.sym} 60 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MD6 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 220 570 0 1 {name=l42 lab=mirror}
C {lab_pin.sym} 220 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=MD7 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 600 0 0 {name=l45 lab=mirror}
C {lab_pin.sym} 380 570 0 1 {name=l46 lab=mirror}
C {lab_pin.sym} 380 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MD8 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 540 570 0 1 {name=l50 lab=mirror}
C {lab_pin.sym} 540 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 600 0 0 {name=MD9 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 600 0 0 {name=l53 lab=mirror}
C {lab_pin.sym} 700 570 0 1 {name=l54 lab=mirror}
C {lab_pin.sym} 700 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 700 600 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MD10 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 860 570 0 1 {name=l58 lab=mirror}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MD11 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l61 lab=mirror}
C {lab_pin.sym} 1020 570 0 1 {name=l62 lab=mirror}
C {lab_pin.sym} 1020 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 800 0 0 {name=MO1 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 800 0 0 {name=l65 lab=mirror}
C {lab_pin.sym} -580 770 0 1 {name=l66 lab=vout}
C {lab_pin.sym} -580 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -580 800 0 1 {name=l68 lab=vss}
T {output: 6 units, 600 um2 for matching} -530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 800 0 0 {name=MO2 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -460 800 0 0 {name=l69 lab=mirror}
C {lab_pin.sym} -420 770 0 1 {name=l70 lab=vout}
C {lab_pin.sym} -420 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -420 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 800 0 0 {name=MO3 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -300 800 0 0 {name=l73 lab=mirror}
C {lab_pin.sym} -260 770 0 1 {name=l74 lab=vout}
C {lab_pin.sym} -260 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -260 800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 800 0 0 {name=MO4 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 800 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} -100 770 0 1 {name=l78 lab=vout}
C {lab_pin.sym} -100 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -100 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 800 0 0 {name=MO5 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} 60 770 0 1 {name=l82 lab=vout}
C {lab_pin.sym} 60 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 60 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MO6 l=25u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l85 lab=mirror}
C {lab_pin.sym} 220 770 0 1 {name=l86 lab=vout}
C {lab_pin.sym} 220 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l88 lab=vss}
T {K2 = 11/6: diode units under M11, output units under M12} -600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 450 0 0 {name=CC1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 1 {name=l89 lab=vout}
C {lab_pin.sym} 800 480 0 1 {name=l90 lab=vss}
T {2 pF MIM: makes the output pole dominant, crossover near 200 kHz} 820 440 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=pbias}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=pcas}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vin}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vout}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=fb}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=kick}
T {Generated by xschem/generate_ptat_cells.py} -400 -480 0 0 0.2 0.2 {}
