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
T {mirror finger 0.5u x 25u; one K2 unit is 9 fingers under M11, 5 under M12} -800 480 0 0 0.2 0.2 {}
T {switch width follows the finger count, so every mirror device sees the same drop} -800 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 600 0 0 {name=MDF l=25u w=351u ng=702 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 600 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} -780 570 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} -780 630 0 1 {name=l19 lab=sdf}
C {lab_pin.sym} -780 600 0 1 {name=l20 lab=vss}
T {78 fixed units: K2 stays at midscale with DVDD off} -730 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 720 0 0 {name=SDF l=2u w=351u ng=702 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 720 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -780 690 0 1 {name=l22 lab=sdf}
C {lab_pin.sym} -780 750 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -780 720 0 1 {name=l24 lab=vss}
T {switch 0.5u a finger, L 2u: drop 33 uV on DVDD, 10 uV on vdd} -730 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 600 0 0 {name=MD4 l=25u w=72u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 600 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} -560 570 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} -560 630 0 1 {name=l27 lab=sd4}
C {lab_pin.sym} -560 600 0 1 {name=l28 lab=vss}
T {binary segment, 7 fingers a unit} -510 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 720 0 0 {name=SD4 l=2u w=72u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 720 0 0 {name=l29 lab=trim4}
C {lab_pin.sym} -560 690 0 1 {name=l30 lab=sd4}
C {lab_pin.sym} -560 750 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -560 720 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 600 0 0 {name=MD3 l=25u w=36u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 600 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} -340 570 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} -340 630 0 1 {name=l35 lab=sd3}
C {lab_pin.sym} -340 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 720 0 0 {name=SD3 l=2u w=36u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 0 {name=l37 lab=trim3}
C {lab_pin.sym} -340 690 0 1 {name=l38 lab=sd3}
C {lab_pin.sym} -340 750 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -340 720 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 600 0 0 {name=MD2 l=25u w=18u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 600 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} -120 570 0 1 {name=l42 lab=mirror}
C {lab_pin.sym} -120 630 0 1 {name=l43 lab=sd2}
C {lab_pin.sym} -120 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 720 0 0 {name=SD2 l=2u w=18u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 720 0 0 {name=l45 lab=trim2}
C {lab_pin.sym} -120 690 0 1 {name=l46 lab=sd2}
C {lab_pin.sym} -120 750 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -120 720 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 600 0 0 {name=MD1 l=25u w=9u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 600 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 100 570 0 1 {name=l50 lab=mirror}
C {lab_pin.sym} 100 630 0 1 {name=l51 lab=sd1}
C {lab_pin.sym} 100 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 720 0 0 {name=SD1 l=2u w=9u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 720 0 0 {name=l53 lab=trim1}
C {lab_pin.sym} 100 690 0 1 {name=l54 lab=sd1}
C {lab_pin.sym} 100 750 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 100 720 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MD0 l=25u w=4.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 320 570 0 1 {name=l58 lab=mirror}
C {lab_pin.sym} 320 630 0 1 {name=l59 lab=sd0}
C {lab_pin.sym} 320 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=SD0 l=2u w=4.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 720 0 0 {name=l61 lab=trim0}
C {lab_pin.sym} 320 690 0 1 {name=l62 lab=sd0}
C {lab_pin.sym} 320 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 720 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MDH l=25u w=2.25u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l65 lab=mirror}
C {lab_pin.sym} 540 570 0 1 {name=l66 lab=mirror}
C {lab_pin.sym} 540 630 0 1 {name=l67 lab=sdh}
C {lab_pin.sym} 540 600 0 1 {name=l68 lab=vss}
T {half-weight segment} 590 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=SDH l=2u w=2.25u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=l69 lab=halfb}
C {lab_pin.sym} 540 690 0 1 {name=l70 lab=sdh}
C {lab_pin.sym} 540 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 900 0 0 {name=MOF l=25u w=195u ng=390 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 900 0 0 {name=l73 lab=mirror}
C {lab_pin.sym} -780 870 0 1 {name=l74 lab=vout}
C {lab_pin.sym} -780 930 0 1 {name=l75 lab=sof}
C {lab_pin.sym} -780 900 0 1 {name=l76 lab=vss}
T {fixed output side, 78 units, 2 fingers a unit} -730 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 1020 0 0 {name=SOF l=2u w=195u ng=390 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 1020 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -780 990 0 1 {name=l78 lab=sof}
C {lab_pin.sym} -780 1050 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -780 1020 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 900 0 0 {name=MO4 l=25u w=40u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 900 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} -560 870 0 1 {name=l82 lab=vout}
C {lab_pin.sym} -560 930 0 1 {name=l83 lab=so4}
C {lab_pin.sym} -560 900 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 1020 0 0 {name=SO4 l=2u w=40u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 1020 0 0 {name=l85 lab=trimb4}
C {lab_pin.sym} -560 990 0 1 {name=l86 lab=so4}
C {lab_pin.sym} -560 1050 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -560 1020 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 900 0 0 {name=MO3 l=25u w=20u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 900 0 0 {name=l89 lab=mirror}
C {lab_pin.sym} -340 870 0 1 {name=l90 lab=vout}
C {lab_pin.sym} -340 930 0 1 {name=l91 lab=so3}
C {lab_pin.sym} -340 900 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 1020 0 0 {name=SO3 l=2u w=20u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1020 0 0 {name=l93 lab=trimb3}
C {lab_pin.sym} -340 990 0 1 {name=l94 lab=so3}
C {lab_pin.sym} -340 1050 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -340 1020 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 900 0 0 {name=MO2 l=25u w=10u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 900 0 0 {name=l97 lab=mirror}
C {lab_pin.sym} -120 870 0 1 {name=l98 lab=vout}
C {lab_pin.sym} -120 930 0 1 {name=l99 lab=so2}
C {lab_pin.sym} -120 900 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 1020 0 0 {name=SO2 l=2u w=10u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 1020 0 0 {name=l101 lab=trimb2}
C {lab_pin.sym} -120 990 0 1 {name=l102 lab=so2}
C {lab_pin.sym} -120 1050 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -120 1020 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 900 0 0 {name=MO1 l=25u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 900 0 0 {name=l105 lab=mirror}
C {lab_pin.sym} 100 870 0 1 {name=l106 lab=vout}
C {lab_pin.sym} 100 930 0 1 {name=l107 lab=so1}
C {lab_pin.sym} 100 900 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1020 0 0 {name=SO1 l=2u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1020 0 0 {name=l109 lab=trimb1}
C {lab_pin.sym} 100 990 0 1 {name=l110 lab=so1}
C {lab_pin.sym} 100 1050 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 100 1020 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MO0 l=25u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l113 lab=mirror}
C {lab_pin.sym} 320 870 0 1 {name=l114 lab=vout}
C {lab_pin.sym} 320 930 0 1 {name=l115 lab=so0}
C {lab_pin.sym} 320 900 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1020 0 0 {name=SO0 l=2u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1020 0 0 {name=l117 lab=trimb0}
C {lab_pin.sym} 320 990 0 1 {name=l118 lab=so0}
C {lab_pin.sym} 320 1050 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 1020 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MOH l=25u w=1.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 900 0 0 {name=l121 lab=mirror}
C {lab_pin.sym} 540 870 0 1 {name=l122 lab=vout}
C {lab_pin.sym} 540 930 0 1 {name=l123 lab=soh}
C {lab_pin.sym} 540 900 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1020 0 0 {name=SOH l=2u w=1.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1020 0 0 {name=l125 lab=half}
C {lab_pin.sym} 540 990 0 1 {name=l126 lab=soh}
C {lab_pin.sym} 540 1050 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1020 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 1200 0 0 {name=MIP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -820 1200 0 0 {name=l129 lab=trim4}
C {lab_pin.sym} -780 1170 0 1 {name=l130 lab=dvdd}
C {lab_pin.sym} -780 1230 0 1 {name=l131 lab=trimb4}
C {lab_pin.sym} -780 1200 0 1 {name=l132 lab=dvdd}
T {DVDD inverter} -730 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 1320 0 0 {name=MIN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 1320 0 0 {name=l133 lab=trim4}
C {lab_pin.sym} -780 1290 0 1 {name=l134 lab=trimb4}
C {lab_pin.sym} -780 1350 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -780 1320 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 1200 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -600 1200 0 0 {name=l137 lab=trim3}
C {lab_pin.sym} -560 1170 0 1 {name=l138 lab=dvdd}
C {lab_pin.sym} -560 1230 0 1 {name=l139 lab=trimb3}
C {lab_pin.sym} -560 1200 0 1 {name=l140 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 1320 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 1320 0 0 {name=l141 lab=trim3}
C {lab_pin.sym} -560 1290 0 1 {name=l142 lab=trimb3}
C {lab_pin.sym} -560 1350 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -560 1320 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 1200 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1200 0 0 {name=l145 lab=trim2}
C {lab_pin.sym} -340 1170 0 1 {name=l146 lab=dvdd}
C {lab_pin.sym} -340 1230 0 1 {name=l147 lab=trimb2}
C {lab_pin.sym} -340 1200 0 1 {name=l148 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 1320 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1320 0 0 {name=l149 lab=trim2}
C {lab_pin.sym} -340 1290 0 1 {name=l150 lab=trimb2}
C {lab_pin.sym} -340 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} -340 1320 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 1200 0 0 {name=MIP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 1200 0 0 {name=l153 lab=trim1}
C {lab_pin.sym} -120 1170 0 1 {name=l154 lab=dvdd}
C {lab_pin.sym} -120 1230 0 1 {name=l155 lab=trimb1}
C {lab_pin.sym} -120 1200 0 1 {name=l156 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 1320 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 1320 0 0 {name=l157 lab=trim1}
C {lab_pin.sym} -120 1290 0 1 {name=l158 lab=trimb1}
C {lab_pin.sym} -120 1350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} -120 1320 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1200 0 0 {name=MIP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1200 0 0 {name=l161 lab=trim0}
C {lab_pin.sym} 100 1170 0 1 {name=l162 lab=dvdd}
C {lab_pin.sym} 100 1230 0 1 {name=l163 lab=trimb0}
C {lab_pin.sym} 100 1200 0 1 {name=l164 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1320 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1320 0 0 {name=l165 lab=trim0}
C {lab_pin.sym} 100 1290 0 1 {name=l166 lab=trimb0}
C {lab_pin.sym} 100 1350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 100 1320 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MIP5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l169 lab=half}
C {lab_pin.sym} 320 1170 0 1 {name=l170 lab=dvdd}
C {lab_pin.sym} 320 1230 0 1 {name=l171 lab=halfb}
C {lab_pin.sym} 320 1200 0 1 {name=l172 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1320 0 0 {name=MIN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1320 0 0 {name=l173 lab=half}
C {lab_pin.sym} 320 1290 0 1 {name=l174 lab=halfb}
C {lab_pin.sym} 320 1350 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l176 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=pcas}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vin}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=vout}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=fb}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=trim4}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=trim3}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=trim2}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=trim1}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=trim0}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=half}
T {Generated by xschem/generate_ptat_cells.py} -400 -480 0 0 0.2 0.2 {}
