v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -900 420 -900 {}
N -300 -20 20 -20 {}
N -20 -320 -20 -250 {}
N -20 -320 20 -320 {}
N 20 -500 80 -500 {}
N 20 -320 20 -280 {}
N 20 -320 120 -320 {}
N 20 -250 60 -250 {}
N 20 -220 20 -190 {}
N 20 -190 20 -160 {}
N 20 -130 60 -130 {}
N 20 -100 20 -20 {}
N 20 -20 60 -20 {}
N 60 -250 60 -130 {}
N 60 -130 60 -20 {}
N 60 -20 300 -20 {}
N 120 -600 120 -530 {}
N 120 -600 160 -600 {}
N 120 -500 160 -500 {}
N 120 -470 120 -320 {}
N 120 -320 260 -320 {}
N 160 -600 160 -500 {}
N 160 -600 420 -600 {}
N 260 -320 260 -250 {}
N 260 -320 300 -320 {}
N 300 -320 300 -280 {}
N 300 -320 540 -320 {}
N 300 -250 340 -250 {}
N 300 -220 300 -190 {}
N 300 -190 300 -160 {}
N 300 -130 340 -130 {}
N 300 -100 300 -20 {}
N 300 -20 340 -20 {}
N 320 -780 380 -780 {}
N 320 -660 380 -660 {}
N 340 -250 340 -130 {}
N 340 -130 340 -20 {}
N 340 -20 580 -20 {}
N 420 -900 420 -810 {}
N 420 -900 460 -900 {}
N 420 -780 460 -780 {}
N 420 -750 420 -720 {}
N 420 -720 420 -690 {}
N 420 -660 460 -660 {}
N 420 -630 420 -600 {}
N 420 -600 720 -600 {}
N 460 -900 460 -780 {}
N 460 -900 1320 -900 {}
N 460 -780 460 -660 {}
N 540 -320 540 -250 {}
N 540 -320 580 -320 {}
N 580 -320 580 -280 {}
N 580 -320 820 -320 {}
N 580 -250 620 -250 {}
N 580 -220 580 -190 {}
N 580 -190 580 -160 {}
N 580 -130 620 -130 {}
N 580 -100 580 -20 {}
N 580 -20 620 -20 {}
N 620 -500 680 -500 {}
N 620 -250 620 -130 {}
N 620 -130 620 -20 {}
N 620 -20 860 -20 {}
N 720 -600 720 -530 {}
N 720 -600 760 -600 {}
N 720 -500 760 -500 {}
N 720 -470 720 -420 {}
N 720 -420 4100 -420 {}
N 760 -600 760 -500 {}
N 820 -320 820 -250 {}
N 820 -320 860 -320 {}
N 860 -320 860 -280 {}
N 860 -320 1100 -320 {}
N 860 -250 900 -250 {}
N 860 -220 860 -190 {}
N 860 -190 860 -160 {}
N 860 -130 900 -130 {}
N 860 -100 860 -20 {}
N 860 -20 900 -20 {}
N 900 -250 900 -130 {}
N 900 -130 900 -20 {}
N 900 -20 1140 -20 {}
N 1100 -320 1100 -250 {}
N 1100 -320 1140 -320 {}
N 1140 -320 1140 -280 {}
N 1140 -320 1320 -320 {}
N 1140 -250 1180 -250 {}
N 1140 -220 1140 -190 {}
N 1140 -190 1140 -160 {}
N 1140 -130 1180 -130 {}
N 1140 -100 1140 -20 {}
N 1140 -20 1180 -20 {}
N 1180 -250 1180 -130 {}
N 1180 -130 1180 -20 {}
N 1180 -20 1420 -20 {}
N 1220 -500 1280 -500 {}
N 1320 -900 1320 -530 {}
N 1320 -900 1360 -900 {}
N 1320 -500 1360 -500 {}
N 1320 -470 1320 -320 {}
N 1320 -320 1380 -320 {}
N 1360 -900 1360 -500 {}
N 1380 -320 1380 -250 {}
N 1380 -320 1420 -320 {}
N 1420 -320 1420 -280 {}
N 1420 -320 1660 -320 {}
N 1420 -250 1460 -250 {}
N 1420 -220 1420 -190 {}
N 1420 -190 1420 -160 {}
N 1420 -130 1460 -130 {}
N 1420 -100 1420 -20 {}
N 1420 -20 1460 -20 {}
N 1460 -250 1460 -130 {}
N 1460 -130 1460 -20 {}
N 1460 -20 1700 -20 {}
N 1660 -320 1660 -250 {}
N 1660 -320 1700 -320 {}
N 1700 -320 1700 -280 {}
N 1700 -320 2180 -320 {}
N 1700 -250 1740 -250 {}
N 1700 -220 1700 -190 {}
N 1700 -190 1700 -160 {}
N 1700 -130 1740 -130 {}
N 1700 -100 1700 -20 {}
N 1700 -20 1740 -20 {}
N 1740 -250 1740 -130 {}
N 1740 -130 1740 -20 {}
N 1740 -20 2220 -20 {}
N 2180 -320 2180 -250 {}
N 2180 -320 2460 -320 {}
N 2220 -360 2220 -280 {}
N 2220 -360 2500 -360 {}
N 2220 -250 2260 -250 {}
N 2220 -220 2220 -190 {}
N 2220 -190 2220 -160 {}
N 2220 -130 2260 -130 {}
N 2220 -100 2220 -20 {}
N 2220 -20 2260 -20 {}
N 2260 -250 2260 -130 {}
N 2260 -130 2260 -20 {}
N 2260 -20 2500 -20 {}
N 2460 -320 2460 -250 {}
N 2460 -320 2740 -320 {}
N 2500 -360 2500 -280 {}
N 2500 -360 2780 -360 {}
N 2500 -250 2540 -250 {}
N 2500 -220 2500 -190 {}
N 2500 -190 2500 -160 {}
N 2500 -130 2540 -130 {}
N 2500 -100 2500 -20 {}
N 2500 -20 2540 -20 {}
N 2540 -250 2540 -130 {}
N 2540 -130 2540 -20 {}
N 2540 -20 2780 -20 {}
N 2740 -320 2740 -250 {}
N 2740 -320 3020 -320 {}
N 2780 -360 2780 -280 {}
N 2780 -360 3060 -360 {}
N 2780 -250 2820 -250 {}
N 2780 -220 2780 -190 {}
N 2780 -190 2780 -160 {}
N 2780 -130 2820 -130 {}
N 2780 -100 2780 -20 {}
N 2780 -20 2820 -20 {}
N 2820 -250 2820 -130 {}
N 2820 -130 2820 -20 {}
N 2820 -20 3060 -20 {}
N 3020 -320 3020 -250 {}
N 3020 -320 3300 -320 {}
N 3060 -360 3060 -280 {}
N 3060 -360 3340 -360 {}
N 3060 -250 3100 -250 {}
N 3060 -220 3060 -190 {}
N 3060 -190 3060 -160 {}
N 3060 -130 3100 -130 {}
N 3060 -100 3060 -20 {}
N 3060 -20 3100 -20 {}
N 3100 -250 3100 -130 {}
N 3100 -130 3100 -20 {}
N 3100 -20 3340 -20 {}
N 3300 -320 3300 -250 {}
N 3300 -320 3580 -320 {}
N 3340 -360 3340 -280 {}
N 3340 -360 3620 -360 {}
N 3340 -250 3380 -250 {}
N 3340 -220 3340 -190 {}
N 3340 -190 3340 -160 {}
N 3340 -130 3380 -130 {}
N 3340 -100 3340 -20 {}
N 3340 -20 3380 -20 {}
N 3380 -250 3380 -130 {}
N 3380 -130 3380 -20 {}
N 3380 -20 3620 -20 {}
N 3580 -320 3580 -250 {}
N 3580 -320 3860 -320 {}
N 3620 -360 3620 -280 {}
N 3620 -360 3900 -360 {}
N 3620 -250 3660 -250 {}
N 3620 -220 3620 -190 {}
N 3620 -190 3620 -160 {}
N 3620 -130 3660 -130 {}
N 3620 -100 3620 -20 {}
N 3620 -20 3660 -20 {}
N 3660 -250 3660 -130 {}
N 3660 -130 3660 -20 {}
N 3660 -20 3900 -20 {}
N 3860 -320 3860 -250 {}
N 3900 -360 3900 -280 {}
N 3900 -360 4100 -360 {}
N 3900 -250 3940 -250 {}
N 3900 -220 3900 -190 {}
N 3900 -190 3900 -160 {}
N 3900 -130 3940 -130 {}
N 3900 -100 3900 -20 {}
N 3900 -20 3940 -20 {}
N 3940 -250 3940 -130 {}
N 3940 -130 3940 -20 {}
N 3940 -20 5020 -20 {}
N 4100 -420 4100 -360 {}
N 4100 -420 4400 -420 {}
N 4900 -600 4980 -600 {}
N 4940 -380 4980 -380 {}
N 4980 -600 5020 -600 {}
N 4980 -500 4980 -380 {}
N 4980 -380 4980 -250 {}
N 5020 -600 5020 -530 {}
N 5020 -600 5060 -600 {}
N 5020 -500 5060 -500 {}
N 5020 -470 5020 -380 {}
N 5020 -380 5020 -280 {}
N 5020 -380 5090 -380 {}
N 5020 -250 5060 -250 {}
N 5020 -220 5020 -20 {}
N 5020 -20 5060 -20 {}
N 5060 -600 5060 -500 {}
N 5060 -600 5280 -600 {}
N 5060 -250 5060 -20 {}
N 5060 -20 5280 -20 {}
N 5200 -380 5240 -380 {}
N 5240 -500 5240 -380 {}
N 5240 -380 5240 -250 {}
N 5280 -600 5280 -530 {}
N 5280 -600 5320 -600 {}
N 5280 -500 5320 -500 {}
N 5280 -470 5280 -380 {}
N 5280 -380 5280 -280 {}
N 5280 -380 5350 -380 {}
N 5280 -250 5320 -250 {}
N 5280 -220 5280 -20 {}
N 5280 -20 5320 -20 {}
N 5320 -600 5320 -500 {}
N 5320 -600 5540 -600 {}
N 5320 -250 5320 -20 {}
N 5320 -20 5540 -20 {}
N 5460 -380 5500 -380 {}
N 5500 -500 5500 -380 {}
N 5500 -380 5500 -250 {}
N 5540 -600 5540 -530 {}
N 5540 -600 5580 -600 {}
N 5540 -500 5580 -500 {}
N 5540 -470 5540 -380 {}
N 5540 -380 5540 -280 {}
N 5540 -380 5610 -380 {}
N 5540 -250 5580 -250 {}
N 5540 -220 5540 -20 {}
N 5540 -20 5580 -20 {}
N 5580 -600 5580 -500 {}
N 5580 -600 5800 -600 {}
N 5580 -250 5580 -20 {}
N 5580 -20 5800 -20 {}
N 5720 -380 5760 -380 {}
N 5760 -500 5760 -380 {}
N 5760 -380 5760 -250 {}
N 5800 -600 5800 -530 {}
N 5800 -600 5840 -600 {}
N 5800 -500 5840 -500 {}
N 5800 -470 5800 -380 {}
N 5800 -380 5800 -280 {}
N 5800 -380 5870 -380 {}
N 5800 -250 5840 -250 {}
N 5800 -220 5800 -20 {}
N 5800 -20 5840 -20 {}
N 5840 -600 5840 -500 {}
N 5840 -600 6060 -600 {}
N 5840 -250 5840 -20 {}
N 5840 -20 6060 -20 {}
N 5980 -380 6020 -380 {}
N 6020 -500 6020 -380 {}
N 6020 -380 6020 -250 {}
N 6060 -600 6060 -530 {}
N 6060 -600 6100 -600 {}
N 6060 -500 6100 -500 {}
N 6060 -470 6060 -380 {}
N 6060 -380 6060 -280 {}
N 6060 -380 6130 -380 {}
N 6060 -250 6100 -250 {}
N 6060 -220 6060 -20 {}
N 6060 -20 6100 -20 {}
N 6100 -600 6100 -500 {}
N 6100 -600 6320 -600 {}
N 6100 -250 6100 -20 {}
N 6100 -20 6320 -20 {}
N 6240 -380 6280 -380 {}
N 6280 -500 6280 -380 {}
N 6280 -380 6280 -250 {}
N 6320 -600 6320 -530 {}
N 6320 -600 6360 -600 {}
N 6320 -500 6360 -500 {}
N 6320 -470 6320 -380 {}
N 6320 -380 6320 -280 {}
N 6320 -380 6390 -380 {}
N 6320 -250 6360 -250 {}
N 6320 -220 6320 -20 {}
N 6320 -20 6360 -20 {}
N 6360 -600 6360 -500 {}
N 6360 -250 6360 -20 {}
T {ptat_trim_stage: the fourth pair over a K2 mirror whose units a 5-bit code and a half step switch} -300 -1150 0 0 0.45 0.45 {}
T {Mirror finger 0.5u x 25u; one K2 unit is 9 fingers under M11 (diode side) and 5 under M12 (output side); 78 fixed units on each side keep K2 at 9/5 at midscale and with DVDD off.} -300 -1080 0 0 0.22 0.22 {}
T {Each segment's switch has one 0.5u x 2u finger per mirror finger, so every mirror device sees the same drop (33 uV on DVDD, 10 uV on vdd).} -300 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -780 0 0 {name=MT1 l=20u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -660 0 0 {name=MT2 l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 unit legs as one device, 0.6 uA tail} 500 -808 0 0 0.18 0.18 {}
T {unit-leg cascode, 6 legs} 500 -688 0 0 0.18 0.18 {}
C {iopin.sym} 320 -780 0 1 {name=p4 lab=pbias}
C {iopin.sym} 320 -660 0 1 {name=p5 lab=pcas}
C {lab_wire.sym} 420 -720 0 0 {name=l1 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=M11 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=M12 l=13u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {K1 = 1, 390 um2 for offset} -200 -460 0 0 0.18 0.18 {}
T {W/L 2.3: inversion level about 2 at 133 nA,} 800 -528 0 0 0.18 0.18 {}
T {so VSD = VSG keeps headroom} 800 -512 0 0 0.18 0.18 {}
C {iopin.sym} 20 -500 0 1 {name=p6 lab=vin}
C {iopin.sym} 620 -500 0 1 {name=p8 lab=fb}
C {lab_wire.sym} 420 -600 0 0 {name=l2 lab=common}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -500 0 0 {name=MK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharges the mirror while kick is low at power-up;} 1400 -528 0 0 0.18 0.18 {}
T {the mirror gates lag the output otherwise} 1400 -512 0 0 0.18 0.18 {}
C {iopin.sym} 1220 -500 0 1 {name=p15 lab=kick}
C {lab_wire.sym} 120 -360 0 0 {name=l3 lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MDF l=25u w=351u ng=702 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -130 0 0 {name=SDF l=2u w=351u ng=702 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 -190 0 0 {name=l4 lab=sdf}
C {lab_pin.sym} -20 -130 0 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -250 0 0 {name=MD4 l=25u w=72u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -130 0 0 {name=SD4 l=2u w=72u ng=144 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -190 0 0 {name=l6 lab=sd4}
C {lab_pin.sym} 260 -130 0 0 {name=l7 lab=trim4}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -250 0 0 {name=MD3 l=25u w=36u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -130 0 0 {name=SD3 l=2u w=36u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 580 -190 0 0 {name=l8 lab=sd3}
C {lab_pin.sym} 540 -130 0 0 {name=l9 lab=trim3}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -250 0 0 {name=MD2 l=25u w=18u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -130 0 0 {name=SD2 l=2u w=18u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 860 -190 0 0 {name=l10 lab=sd2}
C {lab_pin.sym} 820 -130 0 0 {name=l11 lab=trim2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -250 0 0 {name=MD1 l=25u w=9u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -130 0 0 {name=SD1 l=2u w=9u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1140 -190 0 0 {name=l12 lab=sd1}
C {lab_pin.sym} 1100 -130 0 0 {name=l13 lab=trim1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -250 0 0 {name=MD0 l=25u w=4.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -130 0 0 {name=SD0 l=2u w=4.5u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1420 -190 0 0 {name=l14 lab=sd0}
C {lab_pin.sym} 1380 -130 0 0 {name=l15 lab=trim0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -250 0 0 {name=MDH l=25u w=2.25u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -130 0 0 {name=SDH l=2u w=2.25u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1700 -190 0 0 {name=l16 lab=sdh}
C {lab_pin.sym} 1660 -130 0 0 {name=l17 lab=halfb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -250 0 0 {name=MOF l=25u w=195u ng=390 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -130 0 0 {name=SOF l=2u w=195u ng=390 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2220 -190 0 0 {name=l18 lab=sof}
C {lab_pin.sym} 2180 -130 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -250 0 0 {name=MO4 l=25u w=40u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -130 0 0 {name=SO4 l=2u w=40u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2500 -190 0 0 {name=l20 lab=so4}
C {lab_pin.sym} 2460 -130 0 0 {name=l21 lab=trimb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -250 0 0 {name=MO3 l=25u w=20u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -130 0 0 {name=SO3 l=2u w=20u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2780 -190 0 0 {name=l22 lab=so3}
C {lab_pin.sym} 2740 -130 0 0 {name=l23 lab=trimb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -250 0 0 {name=MO2 l=25u w=10u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -130 0 0 {name=SO2 l=2u w=10u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3060 -190 0 0 {name=l24 lab=so2}
C {lab_pin.sym} 3020 -130 0 0 {name=l25 lab=trimb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -250 0 0 {name=MO1 l=25u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -130 0 0 {name=SO1 l=2u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3340 -190 0 0 {name=l26 lab=so1}
C {lab_pin.sym} 3300 -130 0 0 {name=l27 lab=trimb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -250 0 0 {name=MO0 l=25u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -130 0 0 {name=SO0 l=2u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3620 -190 0 0 {name=l28 lab=so0}
C {lab_pin.sym} 3580 -130 0 0 {name=l29 lab=trimb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -250 0 0 {name=MOH l=25u w=1.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -130 0 0 {name=SOH l=2u w=1.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3900 -190 0 0 {name=l30 lab=soh}
C {lab_pin.sym} 3860 -130 0 0 {name=l31 lab=half}
T {Diode side, under M11: 78 fixed units (switch on vdd), binary segments of 16 to 1 units switched by trim4 to trim0,} -20 40 0 0 0.18 0.18 {}
T {and a half unit (4 fingers) switched by halfb: with the output side's half unit, the half step moves VREF by about half an LSB} -20 56 0 0 0.18 0.18 {}
T {Output side, under M12: 78 fixed units and the complementary binary segments, switched by trimb4 to trimb0,} 2180 40 0 0 0.18 0.18 {}
T {so K2 moves on both sides at once; the half unit (2 fingers) is switched by half} 2180 56 0 0 0.18 0.18 {}
T {no output MIM, unlike ptat_stage: the stability bench} 4150 -330 0 0 0.18 0.18 {}
T {finds 71 to 77 deg for this loop at slow_cold without one} 4150 -314 0 0 0.18 0.18 {}
C {iopin.sym} 4400 -420 0 1 {name=p7 lab=vout}
T {DVDD inverters: trimb and halfb for the switches} 4900 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -500 0 0 {name=MIP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -250 0 0 {name=MIN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5090 -380 0 1 {name=l32 lab=trimb4}
C {iopin.sym} 4940 -380 0 1 {name=p9 lab=trim4}
C {sg13g2_pr/sg13_hv_pmos.sym} 5260 -500 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 -250 0 0 {name=MIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5350 -380 0 1 {name=l33 lab=trimb3}
C {iopin.sym} 5200 -380 0 1 {name=p10 lab=trim3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 -500 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5520 -250 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5610 -380 0 1 {name=l34 lab=trimb2}
C {iopin.sym} 5460 -380 0 1 {name=p11 lab=trim2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5780 -500 0 0 {name=MIP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5780 -250 0 0 {name=MIN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5870 -380 0 1 {name=l35 lab=trimb1}
C {iopin.sym} 5720 -380 0 1 {name=p12 lab=trim1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6040 -500 0 0 {name=MIP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6040 -250 0 0 {name=MIN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6130 -380 0 1 {name=l36 lab=trimb0}
C {iopin.sym} 5980 -380 0 1 {name=p13 lab=trim0}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -500 0 0 {name=MIP5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -250 0 0 {name=MIN5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6390 -380 0 1 {name=l37 lab=halfb}
C {iopin.sym} 6240 -380 0 1 {name=p14 lab=half}
T {1u/0.5u over 0.5u/0.5u: minimum inverters, their drive only charges switch gates} 5000 -150 0 0 0.18 0.18 {}
C {iopin.sym} 4900 -600 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=vss}
