v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -500 -840 -100 -840 {}
N -500 -800 -100 -800 {}
N -400 -900 -400 540 {}
N -400 -900 620 -900 {}
N -400 540 3720 540 {}
N -300 0 -300 1500 {}
N -300 0 120 0 {}
N -300 1500 -300 1900 {}
N -300 1500 20 1500 {}
N -300 1900 0 1900 {}
N -200 600 20 600 {}
N -200 1200 -100 1200 {}
N -80 860 -20 860 {}
N -20 720 -20 860 {}
N -20 860 -20 1000 {}
N 0 1830 0 1900 {}
N 0 1900 200 1900 {}
N 20 600 20 690 {}
N 20 600 60 600 {}
N 20 720 60 720 {}
N 20 750 20 860 {}
N 20 860 20 970 {}
N 20 860 90 860 {}
N 20 1000 60 1000 {}
N 20 1030 20 1500 {}
N 20 1500 60 1500 {}
N 60 600 60 720 {}
N 60 600 420 600 {}
N 60 1000 60 1500 {}
N 60 1500 420 1500 {}
N 80 -235 80 -180 {}
N 80 -235 120 -235 {}
N 120 -260 120 -235 {}
N 120 -260 320 -260 {}
N 120 -235 120 -210 {}
N 120 -180 160 -180 {}
N 120 -150 120 0 {}
N 120 0 160 0 {}
N 160 -180 160 0 {}
N 160 0 320 0 {}
N 200 1830 200 1900 {}
N 200 1900 400 1900 {}
N 280 -180 280 -120 {}
N 280 -120 880 -120 {}
N 320 -460 320 -410 {}
N 320 -460 360 -460 {}
N 320 -380 360 -380 {}
N 320 -350 320 -260 {}
N 320 -260 320 -210 {}
N 320 -180 360 -180 {}
N 320 -150 320 0 {}
N 320 0 360 0 {}
N 360 -460 360 -380 {}
N 360 -460 620 -460 {}
N 360 -180 360 0 {}
N 360 0 920 0 {}
N 400 1830 400 1900 {}
N 400 1900 600 1900 {}
N 420 600 420 690 {}
N 420 600 460 600 {}
N 420 720 460 720 {}
N 420 750 420 800 {}
N 420 800 420 970 {}
N 420 800 660 800 {}
N 420 1000 460 1000 {}
N 420 1030 420 1060 {}
N 420 1060 420 1090 {}
N 420 1120 460 1120 {}
N 420 1150 420 1500 {}
N 420 1500 460 1500 {}
N 460 600 460 720 {}
N 460 600 660 600 {}
N 460 1000 460 1120 {}
N 460 1120 460 1500 {}
N 460 1500 1020 1500 {}
N 600 1830 600 1900 {}
N 600 1900 800 1900 {}
N 620 -900 620 -810 {}
N 620 -900 660 -900 {}
N 620 -780 660 -780 {}
N 620 -750 620 -720 {}
N 620 -720 620 -690 {}
N 620 -660 660 -660 {}
N 620 -630 620 -600 {}
N 620 -600 620 -570 {}
N 620 -540 660 -540 {}
N 620 -510 620 -460 {}
N 620 -460 920 -460 {}
N 660 -900 660 -780 {}
N 660 -900 1520 -900 {}
N 660 -780 660 -660 {}
N 660 -660 660 -540 {}
N 660 600 660 690 {}
N 660 600 700 600 {}
N 660 720 700 720 {}
N 660 750 660 800 {}
N 660 800 720 800 {}
N 700 600 700 720 {}
N 700 600 1020 600 {}
N 800 1830 800 1900 {}
N 800 1900 1000 1900 {}
N 820 -380 880 -380 {}
N 880 -180 880 -120 {}
N 880 -120 1480 -120 {}
N 920 -460 920 -410 {}
N 920 -460 960 -460 {}
N 920 -380 960 -380 {}
N 920 -350 920 -260 {}
N 920 -260 920 -210 {}
N 920 -260 1120 -260 {}
N 920 -180 960 -180 {}
N 920 -150 920 0 {}
N 920 0 960 0 {}
N 960 -460 960 -380 {}
N 960 -180 960 0 {}
N 960 0 1120 0 {}
N 1000 1830 1000 1900 {}
N 1000 1900 1200 1900 {}
N 1020 600 1020 690 {}
N 1020 600 1060 600 {}
N 1020 720 1060 720 {}
N 1020 750 1020 800 {}
N 1020 800 1020 970 {}
N 1020 800 1260 800 {}
N 1020 1000 1060 1000 {}
N 1020 1030 1020 1060 {}
N 1020 1060 1020 1090 {}
N 1020 1120 1060 1120 {}
N 1020 1150 1020 1500 {}
N 1020 1500 1060 1500 {}
N 1060 600 1060 720 {}
N 1060 600 1260 600 {}
N 1060 1000 1060 1120 {}
N 1060 1120 1060 1500 {}
N 1060 1500 1620 1500 {}
N 1080 -235 1080 -180 {}
N 1080 -235 1120 -235 {}
N 1120 -260 1120 -235 {}
N 1120 -235 1120 -210 {}
N 1120 -180 1160 -180 {}
N 1120 -150 1120 0 {}
N 1120 0 1160 0 {}
N 1160 -180 1160 0 {}
N 1160 0 1520 0 {}
N 1200 1830 1200 1900 {}
N 1200 1900 1400 1900 {}
N 1260 600 1260 690 {}
N 1260 600 1300 600 {}
N 1260 720 1300 720 {}
N 1260 750 1260 800 {}
N 1260 800 1320 800 {}
N 1300 600 1300 720 {}
N 1300 600 1620 600 {}
N 1400 1830 1400 1900 {}
N 1400 1900 1600 1900 {}
N 1480 -240 1480 -180 {}
N 1480 -240 1520 -240 {}
N 1480 -180 1480 -120 {}
N 1520 -900 1520 -810 {}
N 1520 -900 1560 -900 {}
N 1520 -780 1560 -780 {}
N 1520 -750 1520 -720 {}
N 1520 -720 1520 -690 {}
N 1520 -660 1560 -660 {}
N 1520 -630 1520 -600 {}
N 1520 -600 1520 -570 {}
N 1520 -540 1560 -540 {}
N 1520 -510 1520 -240 {}
N 1520 -240 1520 -210 {}
N 1520 -180 1560 -180 {}
N 1520 -150 1520 0 {}
N 1520 0 1560 0 {}
N 1560 -900 1560 -780 {}
N 1560 -900 2620 -900 {}
N 1560 -780 1560 -660 {}
N 1560 -660 1560 -540 {}
N 1560 -180 1560 0 {}
N 1560 0 2120 0 {}
N 1600 1830 1600 1900 {}
N 1600 1900 1800 1900 {}
N 1620 600 1620 690 {}
N 1620 600 1660 600 {}
N 1620 720 1660 720 {}
N 1620 750 1620 800 {}
N 1620 800 1620 970 {}
N 1620 800 1860 800 {}
N 1620 1000 1660 1000 {}
N 1620 1030 1620 1060 {}
N 1620 1060 1620 1090 {}
N 1620 1120 1660 1120 {}
N 1620 1150 1620 1500 {}
N 1620 1500 1660 1500 {}
N 1660 600 1660 720 {}
N 1660 600 1860 600 {}
N 1660 1000 1660 1120 {}
N 1660 1120 1660 1500 {}
N 1660 1500 2220 1500 {}
N 1800 1830 1800 1900 {}
N 1800 1900 2000 1900 {}
N 1860 600 1860 690 {}
N 1860 600 1900 600 {}
N 1860 720 1900 720 {}
N 1860 750 1860 800 {}
N 1860 800 1920 800 {}
N 1900 600 1900 720 {}
N 1900 600 2220 600 {}
N 2000 1830 2000 1900 {}
N 2000 1900 2200 1900 {}
N 2120 -320 2120 -180 {}
N 2120 -320 2320 -320 {}
N 2120 -150 2160 -150 {}
N 2120 -120 2120 0 {}
N 2120 0 2160 0 {}
N 2140 860 2180 860 {}
N 2160 -150 2160 0 {}
N 2160 0 2320 0 {}
N 2180 720 2180 860 {}
N 2180 860 2180 1000 {}
N 2200 1830 2200 1900 {}
N 2200 1900 2400 1900 {}
N 2220 600 2220 690 {}
N 2220 600 2260 600 {}
N 2220 720 2260 720 {}
N 2220 750 2220 860 {}
N 2220 860 2220 970 {}
N 2220 860 2290 860 {}
N 2220 1000 2260 1000 {}
N 2220 1030 2220 1500 {}
N 2220 1500 2260 1500 {}
N 2240 -280 2240 -150 {}
N 2240 -280 2920 -280 {}
N 2240 -150 2280 -150 {}
N 2260 600 2260 720 {}
N 2260 600 2620 600 {}
N 2260 1000 2260 1500 {}
N 2260 1500 2620 1500 {}
N 2320 -460 2320 -410 {}
N 2320 -460 2360 -460 {}
N 2320 -380 2360 -380 {}
N 2320 -350 2320 -320 {}
N 2320 -320 2320 -250 {}
N 2320 -250 2320 -180 {}
N 2320 -250 2840 -250 {}
N 2320 -150 2360 -150 {}
N 2320 -120 2320 0 {}
N 2320 0 2360 0 {}
N 2360 -460 2360 -380 {}
N 2360 -460 2620 -460 {}
N 2360 -150 2360 0 {}
N 2360 0 2920 0 {}
N 2400 1830 2400 1900 {}
N 2400 1900 2600 1900 {}
N 2600 1830 2600 1900 {}
N 2600 1900 2800 1900 {}
N 2620 -900 2620 -810 {}
N 2620 -900 2660 -900 {}
N 2620 -780 2660 -780 {}
N 2620 -750 2620 -720 {}
N 2620 -720 2620 -690 {}
N 2620 -660 2660 -660 {}
N 2620 -630 2620 -600 {}
N 2620 -600 2620 -570 {}
N 2620 -540 2660 -540 {}
N 2620 -510 2620 -460 {}
N 2620 -460 2920 -460 {}
N 2620 600 2620 690 {}
N 2620 600 2660 600 {}
N 2620 720 2660 720 {}
N 2620 750 2620 800 {}
N 2620 800 2620 970 {}
N 2620 800 2860 800 {}
N 2620 1000 2660 1000 {}
N 2620 1030 2620 1060 {}
N 2620 1060 2620 1090 {}
N 2620 1120 2660 1120 {}
N 2620 1150 2620 1500 {}
N 2620 1500 2660 1500 {}
N 2660 -900 2660 -780 {}
N 2660 -900 3920 -900 {}
N 2660 -780 2660 -660 {}
N 2660 -660 2660 -540 {}
N 2660 600 2660 720 {}
N 2660 600 2860 600 {}
N 2660 1000 2660 1120 {}
N 2660 1120 2660 1500 {}
N 2660 1500 3220 1500 {}
N 2800 1830 2800 1900 {}
N 2800 1900 3000 1900 {}
N 2840 -250 2840 -150 {}
N 2840 -150 2880 -150 {}
N 2860 600 2860 690 {}
N 2860 600 2900 600 {}
N 2860 720 2900 720 {}
N 2860 750 2860 800 {}
N 2860 800 2920 800 {}
N 2900 600 2900 720 {}
N 2900 600 3220 600 {}
N 2920 -460 2920 -410 {}
N 2920 -460 2960 -460 {}
N 2920 -380 2960 -380 {}
N 2920 -350 2920 -320 {}
N 2920 -320 2920 -280 {}
N 2920 -320 3120 -320 {}
N 2920 -280 2920 -180 {}
N 2920 -150 2960 -150 {}
N 2920 -120 2920 0 {}
N 2920 0 2960 0 {}
N 2960 -460 2960 -380 {}
N 2960 -460 3320 -460 {}
N 2960 -150 2960 0 {}
N 2960 0 3120 0 {}
N 3000 1830 3000 1900 {}
N 3000 1900 3200 1900 {}
N 3120 -320 3120 -180 {}
N 3120 -150 3160 -150 {}
N 3120 -120 3120 0 {}
N 3120 0 3160 0 {}
N 3140 860 3180 860 {}
N 3160 -150 3160 0 {}
N 3160 0 3320 0 {}
N 3180 720 3180 860 {}
N 3180 860 3180 1000 {}
N 3200 1830 3200 1900 {}
N 3200 1900 3400 1900 {}
N 3220 600 3220 690 {}
N 3220 600 3260 600 {}
N 3220 720 3260 720 {}
N 3220 750 3220 860 {}
N 3220 860 3220 970 {}
N 3220 860 3320 860 {}
N 3220 1000 3260 1000 {}
N 3220 1030 3220 1500 {}
N 3220 1500 3260 1500 {}
N 3260 600 3260 720 {}
N 3260 600 4400 600 {}
N 3260 1000 3260 1500 {}
N 3260 1500 3720 1500 {}
N 3320 -460 3320 -330 {}
N 3320 -300 3360 -300 {}
N 3320 -270 3320 0 {}
N 3320 0 3360 0 {}
N 3360 -300 3360 0 {}
N 3360 0 3720 0 {}
N 3400 1830 3400 1900 {}
N 3400 1900 3600 1900 {}
N 3600 1830 3600 1900 {}
N 3680 720 3680 900 {}
N 3680 900 4060 900 {}
N 3720 -560 3720 -330 {}
N 3720 -560 3920 -560 {}
N 3720 -300 3760 -300 {}
N 3720 -270 3720 0 {}
N 3720 0 3760 0 {}
N 3720 540 3720 690 {}
N 3720 540 3760 540 {}
N 3720 720 3760 720 {}
N 3720 750 3720 850 {}
N 3720 850 3720 1020 {}
N 3720 850 4020 850 {}
N 3720 1020 3720 1090 {}
N 3720 1020 3780 1020 {}
N 3720 1120 3760 1120 {}
N 3720 1150 3720 1500 {}
N 3720 1500 3760 1500 {}
N 3760 -300 3760 0 {}
N 3760 0 3920 0 {}
N 3760 540 3760 720 {}
N 3760 540 4060 540 {}
N 3760 1120 3760 1500 {}
N 3760 1500 4060 1500 {}
N 3880 -780 3880 -680 {}
N 3880 -680 3880 -500 {}
N 3880 -680 4320 -680 {}
N 3920 -900 3920 -810 {}
N 3920 -900 3960 -900 {}
N 3920 -780 3960 -780 {}
N 3920 -750 3920 -720 {}
N 3920 -720 3920 -640 {}
N 3920 -720 3990 -720 {}
N 3920 -640 3920 -600 {}
N 3920 -640 4280 -640 {}
N 3920 -600 3920 -560 {}
N 3920 -600 4120 -600 {}
N 3920 -560 3920 -530 {}
N 3920 -500 3960 -500 {}
N 3920 -470 3920 0 {}
N 3920 0 3960 0 {}
N 3960 -900 3960 -780 {}
N 3960 -900 4320 -900 {}
N 3960 -500 3960 0 {}
N 3960 0 4120 0 {}
N 4020 720 4020 850 {}
N 4060 540 4060 690 {}
N 4060 540 4100 540 {}
N 4060 720 4100 720 {}
N 4060 750 4060 900 {}
N 4060 900 4060 1020 {}
N 4060 1020 4060 1090 {}
N 4060 1020 4120 1020 {}
N 4060 1120 4100 1120 {}
N 4060 1150 4060 1500 {}
N 4060 1500 4100 1500 {}
N 4100 540 4100 720 {}
N 4100 540 4320 540 {}
N 4100 1120 4100 1500 {}
N 4100 1500 4320 1500 {}
N 4120 -600 4120 -330 {}
N 4120 -300 4160 -300 {}
N 4120 -270 4120 0 {}
N 4120 0 4160 0 {}
N 4160 -300 4160 0 {}
N 4160 0 4320 0 {}
N 4280 -780 4280 -640 {}
N 4280 -640 4280 -500 {}
N 4280 720 4280 900 {}
N 4280 900 4660 900 {}
N 4320 -900 4320 -810 {}
N 4320 -900 4360 -900 {}
N 4320 -780 4360 -780 {}
N 4320 -750 4320 -680 {}
N 4320 -680 4320 -600 {}
N 4320 -600 4320 -530 {}
N 4320 -600 4520 -600 {}
N 4320 -500 4360 -500 {}
N 4320 -470 4320 0 {}
N 4320 0 4360 0 {}
N 4320 540 4320 690 {}
N 4320 540 4360 540 {}
N 4320 720 4360 720 {}
N 4320 750 4320 850 {}
N 4320 850 4320 1020 {}
N 4320 850 4620 850 {}
N 4320 1020 4320 1090 {}
N 4320 1020 4380 1020 {}
N 4320 1120 4360 1120 {}
N 4320 1150 4320 1500 {}
N 4320 1500 4360 1500 {}
N 4360 -900 4360 -780 {}
N 4360 -900 4400 -900 {}
N 4360 -500 4360 0 {}
N 4360 0 4520 0 {}
N 4360 540 4360 720 {}
N 4360 540 4660 540 {}
N 4360 1120 4360 1500 {}
N 4360 1500 4660 1500 {}
N 4520 -600 4520 -330 {}
N 4520 -300 4560 -300 {}
N 4520 -270 4520 0 {}
N 4520 0 4560 0 {}
N 4560 -300 4560 0 {}
N 4560 0 4600 0 {}
N 4620 720 4620 850 {}
N 4660 540 4660 690 {}
N 4660 540 4700 540 {}
N 4660 720 4700 720 {}
N 4660 750 4660 900 {}
N 4660 900 4660 1020 {}
N 4660 1020 4660 1090 {}
N 4660 1020 4720 1020 {}
N 4660 1120 4700 1120 {}
N 4660 1150 4660 1500 {}
N 4660 1500 4700 1500 {}
N 4700 540 4700 720 {}
N 4700 540 4920 540 {}
N 4700 1120 4700 1500 {}
N 4700 1500 4920 1500 {}
N 4880 720 4880 900 {}
N 4880 900 5260 900 {}
N 4920 540 4920 690 {}
N 4920 540 4960 540 {}
N 4920 720 4960 720 {}
N 4920 750 4920 850 {}
N 4920 850 4920 1020 {}
N 4920 850 5220 850 {}
N 4920 1020 4920 1090 {}
N 4920 1020 4980 1020 {}
N 4920 1120 4960 1120 {}
N 4920 1150 4920 1500 {}
N 4920 1500 4960 1500 {}
N 4960 -400 5020 -400 {}
N 4960 540 4960 720 {}
N 4960 540 5260 540 {}
N 4960 1120 4960 1500 {}
N 4960 1500 5260 1500 {}
N 5020 -620 5020 -530 {}
N 5020 -470 5020 -400 {}
N 5020 -400 5020 -330 {}
N 5020 -270 5020 -200 {}
N 5220 720 5220 850 {}
N 5260 540 5260 690 {}
N 5260 540 5300 540 {}
N 5260 720 5300 720 {}
N 5260 750 5260 900 {}
N 5260 900 5260 1020 {}
N 5260 1020 5260 1090 {}
N 5260 1020 5320 1020 {}
N 5260 1120 5300 1120 {}
N 5260 1150 5260 1500 {}
N 5260 1500 5300 1500 {}
N 5300 540 5300 720 {}
N 5300 540 5600 540 {}
N 5300 1120 5300 1500 {}
N 5300 1500 5600 1500 {}
N 5600 540 5620 540 {}
N 5600 1500 5920 1500 {}
N 5620 540 5620 690 {}
N 5620 540 5660 540 {}
N 5620 720 5660 720 {}
N 5620 750 5680 750 {}
N 5660 540 5660 720 {}
N 5660 540 6220 540 {}
N 5920 1050 5920 1090 {}
N 5920 1120 5960 1120 {}
N 5920 1150 5920 1500 {}
N 5920 1500 5960 1500 {}
N 5960 1120 5960 1500 {}
N 5960 1500 6520 1500 {}
N 6220 540 6220 690 {}
N 6220 540 6260 540 {}
N 6220 720 6260 720 {}
N 6220 750 6280 750 {}
N 6260 540 6260 720 {}
N 6260 540 6560 540 {}
N 6520 1050 6520 1090 {}
N 6520 1120 6560 1120 {}
N 6520 1150 6520 1500 {}
N 6520 1500 6560 1500 {}
N 6560 1120 6560 1500 {}
T {trim_comparator: preamplifier, latch and hold latch on vdd; its control logic on dvdd through level shifters} -300 -1250 0 0 0.45 0.45 {}
T {Powered down (en low): the tails are switched off, inp is open and the pair gate sits on inn, the hold latch is cleared, out is low; without dvdd the keepers hold that state.} -300 -1180 0 0 0.22 0.22 {}
T {Preamplifier} 0 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -780 0 0 {name=MT1A l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 8 units: recovers} 700 -808 0 0 0.16 0.16 {}
T {from 20 mV in one phase} 700 -794 0 0 0.16 0.16 {}
C {lab_pin.sym} 580 -780 0 0 {name=l1 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -660 0 0 {name=MT1B l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail cascode 8 units} 700 -688 0 0 0.16 0.16 {}
C {lab_pin.sym} 580 -660 0 0 {name=l2 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -540 0 0 {name=MT1S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down switch, drop under} 700 -568 0 0 0.16 0.16 {}
T {10 mV; no pull-down, so the tail} 700 -554 0 0 0.16 0.16 {}
T {decays after inp opens} 700 -540 0 0 0.16 0.16 {}
C {lab_pin.sym} 580 -540 0 0 {name=l3 lab=enb_h}
C {lab_wire.sym} 620 -720 0 0 {name=l4 lab=t1c}
C {lab_wire.sym} 620 -600 0 0 {name=l5 lab=t1d}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 0 {name=MP1 l=20u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -380 0 0 {name=MP2 l=20u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1, MP2: pair 1500 um2, 0.12 mV each,} 80 -300 0 0 0.16 0.16 {}
T {well on the source, ng 8} 80 -286 0 0 0.16 0.16 {}
C {lab_wire.sym} 620 -460 0 0 {name=l6 lab=tail1}
C {lab_pin.sym} 280 -380 0 0 {name=l7 lab=gp}
C {iopin.sym} 820 -380 0 1 {name=p7 lab=inn}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -180 0 0 {name=MN3S l=100u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -180 0 0 {name=MN3D l=45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 320 -300 0 0 {name=l8 lab=a1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -180 0 0 {name=MN4S l=100u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -180 0 0 {name=MN4D l=45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 920 -300 0 0 {name=l9 lab=a2}
T {MN3S, MN4S: sink 320 nA, 640 um2 in strong inversion, 0.09 mV;   MN3D, MN4D: diode takes the last 80 nA, 180 um2, 0.08 mV, gain near 8} -100 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -780 0 0 {name=MT3A l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sink reference 2 units} 1600 -808 0 0 0.16 0.16 {}
C {lab_pin.sym} 1480 -780 0 0 {name=l10 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -660 0 0 {name=MT3B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sink reference cascode 2 units} 1600 -688 0 0 0.16 0.16 {}
C {lab_pin.sym} 1480 -660 0 0 {name=l11 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -540 0 0 {name=MT3S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down switch} 1600 -568 0 0 0.16 0.16 {}
C {lab_pin.sym} 1480 -540 0 0 {name=l12 lab=enb_h}
C {lab_wire.sym} 1520 -720 0 0 {name=l13 lab=t3c}
C {lab_wire.sym} 1520 -600 0 0 {name=l14 lab=t3d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -180 0 0 {name=MNR l=100u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink reference diode,} 1600 -208 0 0 0.16 0.16 {}
T {ratio 1.6 to the sinks} 1600 -194 0 0 0.16 0.16 {}
C {lab_wire.sym} 1520 -300 0 0 {name=l15 lab=nref}
T {Latch: PMOS pair on the preamp outputs over an NMOS cross pair} 2000 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -780 0 0 {name=MT2A l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch tail 2 units} 2700 -808 0 0 0.16 0.16 {}
C {lab_pin.sym} 2580 -780 0 0 {name=l16 lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -660 0 0 {name=MT2B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch tail cascode 2 units} 2700 -688 0 0 0.16 0.16 {}
C {lab_pin.sym} 2580 -660 0 0 {name=l17 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -540 0 0 {name=MT2S l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down switch} 2700 -568 0 0 0.16 0.16 {}
C {lab_pin.sym} 2580 -540 0 0 {name=l18 lab=enb_h}
C {lab_wire.sym} 2620 -720 0 0 {name=l19 lab=t2c}
C {lab_wire.sym} 2620 -600 0 0 {name=l20 lab=t2d}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -300 0 0 {name=MT2D l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the latch} 3400 -328 0 0 0.16 0.16 {}
T {tail at vss when off} 3400 -314 0 0 0.16 0.16 {}
C {lab_pin.sym} 3280 -300 0 0 {name=l21 lab=enb_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -380 0 0 {name=MP5 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -380 0 0 {name=MP6 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP5, MP6: latch pair 100 um2,} 2080 -330 0 0 0.16 0.16 {}
T {0.45 mV over preamp gain 7} 2080 -316 0 0 0.16 0.16 {}
C {lab_wire.sym} 2620 -460 0 0 {name=l22 lab=tail2}
C {lab_pin.sym} 2280 -380 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 2880 -380 0 0 {name=l24 lab=a2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -150 0 0 {name=MN7 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -150 0 0 {name=MN8 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN7, MN8: cross pair 100 um2,} 2400 -60 0 0 0.16 0.16 {}
T {regenerates from vss} 2400 -46 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -150 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l25 lab=rst_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -150 0 0 {name=MN12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -150 0 0 {name=l26 lab=rst_h}
T {MN11, MN12: reset to vss,} 3180 -60 0 0 0.16 0.16 {}
T {clear the last decision} 3180 -46 0 0 0.16 0.16 {}
C {lab_wire.sym} 2320 -320 0 0 {name=l27 lab=b1}
C {lab_wire.sym} 2920 -320 0 0 {name=l28 lab=b2}
T {Hold latch: set by b1, reset by b2} 3700 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -780 0 0 {name=MPQ l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -500 0 0 {name=MNQ l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -780 0 0 {name=MPQB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -500 0 0 {name=MNQB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPQ, MPQB: weak pull-ups, lose to set and reset;  MNQ, MNQB: hold latch} 3700 -880 0 0 0.16 0.16 {}
C {lab_wire.sym} 3920 -720 0 0 {name=l29 lab=q}
C {lab_wire.sym} 4320 -720 0 0 {name=l30 lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -300 0 0 {name=MNQR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears the hold latch while} 4200 -328 0 0 0.16 0.16 {}
T {off: one state without dvdd} 4200 -314 0 0 0.16 0.16 {}
C {lab_pin.sym} 4080 -300 0 0 {name=l31 lab=enb_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -300 0 0 {name=MNR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset: off while b2} 3800 -328 0 0 0.16 0.16 {}
T {is reset, wins at 0.8 V} 3800 -314 0 0 0.16 0.16 {}
C {lab_pin.sym} 3680 -300 0 0 {name=l32 lab=b2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -300 0 0 {name=MNS1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set: off while b1} 4600 -328 0 0 0.16 0.16 {}
T {is reset, wins at 0.8 V} 4600 -314 0 0 0.16 0.16 {}
C {lab_pin.sym} 4480 -300 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 3990 -720 0 1 {name=l34 lab=q}
T {Input switch} 4900 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -500 0 0 {name=MSC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -300 0 0 {name=MSH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inp switch: 0.25 um2 keeps} 5100 -528 0 0 0.16 0.16 {}
T {injection near 1.5 fC} 5100 -514 0 0 0.16 0.16 {}
T {holds the pair gate on inn} 5100 -328 0 0 0.16 0.16 {}
T {while inp is open} 5100 -314 0 0 0.16 0.16 {}
C {lab_pin.sym} 4980 -500 0 0 {name=l35 lab=conn_h}
C {lab_pin.sym} 4980 -300 0 0 {name=l36 lab=connb_h}
C {lab_pin.sym} 5020 -500 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 5020 -300 0 1 {name=l38 lab=vss}
C {iopin.sym} 5020 -620 0 0 {name=p6 lab=inp}
C {lab_pin.sym} 4960 -400 0 0 {name=l39 lab=gp}
C {lab_pin.sym} 5020 -200 0 1 {name=l40 lab=inn}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -840 0 0 {name=p4 lab=pbias}
C {lab_pin.sym} -100 -840 0 1 {name=l41 lab=pbias}
C {iopin.sym} -500 -800 0 0 {name=p5 lab=pcas}
C {lab_pin.sym} -100 -800 0 1 {name=l42 lab=pcas}
C {iopin.sym} -200 600 0 0 {name=p3 lab=dvdd}
T {Control logic on dvdd (the upper rail of this tier is vdd, for the shifters)} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MPEI l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNEI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPEI, MNEI:} -20 1250 0 0 0.16 0.16 {}
T {dvdd inverter} -20 1264 0 0 0.16 0.16 {}
C {iopin.sym} -80 860 0 1 {name=p9 lab=en}
C {lab_pin.sym} 90 860 0 1 {name=l43 lab=enb_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 720 0 0 {name=MPSA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 720 0 0 {name=MPSA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNSA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1120 0 0 {name=MNSA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPSA1, MPSA2, MNSA1, MNSA2:} 380 1250 0 0 0.16 0.16 {}
T {set-side nand} 380 1264 0 0 0.16 0.16 {}
C {lab_wire.sym} 420 1060 0 0 {name=l44 lab=ns}
C {lab_pin.sym} 380 720 0 0 {name=l45 lab=clkgb_l}
C {lab_pin.sym} 380 1000 0 0 {name=l46 lab=clkgb_l}
C {lab_pin.sym} 620 720 0 0 {name=l47 lab=connb_l}
C {lab_pin.sym} 380 1120 0 0 {name=l48 lab=connb_l}
C {lab_pin.sym} 720 800 0 1 {name=l49 lab=conn_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 720 0 0 {name=MPSB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 720 0 0 {name=MPSB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MNSB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1120 0 0 {name=MNSB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPSB1, MPSB2, MNSB1, MNSB2: clear-side} 980 1250 0 0 0.16 0.16 {}
T {nand, en low opens inp first} 980 1264 0 0 0.16 0.16 {}
C {lab_wire.sym} 1020 1060 0 0 {name=l50 lab=nr}
C {lab_pin.sym} 980 720 0 0 {name=l51 lab=en}
C {lab_pin.sym} 980 1000 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1220 720 0 0 {name=l53 lab=conn_l}
C {lab_pin.sym} 980 1120 0 0 {name=l54 lab=conn_l}
C {lab_pin.sym} 1320 800 0 1 {name=l55 lab=connb_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=MPCA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 720 0 0 {name=MPCB l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MNCA l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1120 0 0 {name=MNCB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPCA, MPCB, MNCA, MNCB:} 1580 1250 0 0 0.16 0.16 {}
T {clk nand en} 1580 1264 0 0 0.16 0.16 {}
C {lab_wire.sym} 1620 1060 0 0 {name=l56 lab=nc}
C {lab_pin.sym} 1580 720 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 1580 1000 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1820 720 0 0 {name=l59 lab=en}
C {lab_pin.sym} 1580 1120 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1920 800 0 1 {name=l61 lab=clkgb_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 720 0 0 {name=MPCI l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MNCI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPCI, MNCI:} 2180 1250 0 0 0.16 0.16 {}
T {dvdd inverter} 2180 1264 0 0 0.16 0.16 {}
C {lab_pin.sym} 2140 860 0 0 {name=l62 lab=clkgb_l}
C {lab_pin.sym} 2290 860 0 1 {name=l63 lab=clkg_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 720 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 720 0 0 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=MNO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1120 0 0 {name=MNO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPO1, MPO2, MNO1, MNO2: q nand en,} 2580 1250 0 0 0.16 0.16 {}
T {shifts down, low when off} 2580 1264 0 0 0.16 0.16 {}
C {lab_wire.sym} 2620 1060 0 0 {name=l64 lab=no}
C {lab_pin.sym} 2580 720 0 0 {name=l65 lab=q}
C {lab_pin.sym} 2580 1000 0 0 {name=l66 lab=q}
C {lab_pin.sym} 2820 720 0 0 {name=l67 lab=en}
C {lab_pin.sym} 2580 1120 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2920 800 0 1 {name=l69 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 720 0 0 {name=MPOI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1000 0 0 {name=MNOI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MPOI, MNOI:} 3180 1250 0 0 0.16 0.16 {}
T {output driver} 3180 1264 0 0 0.16 0.16 {}
C {lab_pin.sym} 3140 860 0 0 {name=l70 lab=outb}
C {iopin.sym} 3320 860 0 1 {name=p10 lab=out}
C {iopin.sym} -200 1200 0 0 {name=p8 lab=clk}
C {lab_pin.sym} -100 1200 0 1 {name=l71 lab=clk}
T {Level shifters to vdd} 3700 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 720 0 0 {name=MPLS1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 720 0 0 {name=MPLS2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1120 0 0 {name=MNLS1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 1120 0 0 {name=MNLS2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNLS: pull-downs, win at a 1.08 V gate;} 3680 1250 0 0 0.16 0.16 {}
T {MPLS: weak pull-ups, rise after the other side falls} 3680 1264 0 0 0.16 0.16 {}
C {lab_pin.sym} 3680 1120 0 0 {name=l72 lab=conn_l}
C {lab_pin.sym} 4020 1120 0 0 {name=l73 lab=connb_l}
C {lab_pin.sym} 3780 1020 0 1 {name=l74 lab=connb_h}
C {lab_pin.sym} 4120 1020 0 1 {name=l75 lab=conn_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 720 0 0 {name=MPLE1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 720 0 0 {name=MPLE2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1120 0 0 {name=MNLE1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 1120 0 0 {name=MNLE2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNLE: pull-downs;} 4280 1250 0 0 0.16 0.16 {}
T {MPLE: weak pull-ups} 4280 1264 0 0 0.16 0.16 {}
C {lab_pin.sym} 4280 1120 0 0 {name=l76 lab=en}
C {lab_pin.sym} 4620 1120 0 0 {name=l77 lab=enb_l}
C {lab_pin.sym} 4380 1020 0 1 {name=l78 lab=enb_h}
C {lab_pin.sym} 4720 1020 0 1 {name=l79 lab=en_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 720 0 0 {name=MPLC1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 720 0 0 {name=MPLC2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1120 0 0 {name=MNLC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 1120 0 0 {name=MNLC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNLC: pull-downs;} 4880 1250 0 0 0.16 0.16 {}
T {MPLC: weak pull-ups} 4880 1264 0 0 0.16 0.16 {}
C {lab_pin.sym} 4880 1120 0 0 {name=l80 lab=clkg_l}
C {lab_pin.sym} 5220 1120 0 0 {name=l81 lab=clkgb_l}
C {lab_pin.sym} 4980 1020 0 1 {name=l82 lab=rstb_h}
C {lab_pin.sym} 5320 1020 0 1 {name=l83 lab=rst_h}
T {Keepers for an absent dvdd} 5500 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 720 0 0 {name=MPKS l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5680 750 0 1 {name=l84 lab=connb_h}
C {lab_pin.sym} 5580 720 0 0 {name=l85 lab=en_h}
T {keeper: MSH closed} 5580 850 0 0 0.16 0.16 {}
T {while off, also} 5580 864 0 0 0.16 0.16 {}
T {without dvdd} 5580 878 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 1120 0 0 {name=MNKS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 1050 0 1 {name=l86 lab=conn_h}
C {lab_pin.sym} 5880 1120 0 0 {name=l87 lab=enb_h}
T {keeper: MSC open} 5880 1250 0 0 0.16 0.16 {}
T {while off, also} 5880 1264 0 0 0.16 0.16 {}
T {without dvdd} 5880 1278 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 720 0 0 {name=MPKE l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6280 750 0 1 {name=l88 lab=enb_h}
C {lab_pin.sym} 6180 720 0 0 {name=l89 lab=pbias}
T {keeper 25 nA: off} 6180 850 0 0 0.16 0.16 {}
T {when dvdd is absent} 6180 864 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 1120 0 0 {name=MNKE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 1050 0 1 {name=l90 lab=en_h}
C {lab_pin.sym} 6480 1120 0 0 {name=l91 lab=enb_h}
T {keeper: en_h low} 6480 1250 0 0 0.16 0.16 {}
T {while enb_h is high} 6480 1264 0 0 0.16 0.16 {}
T {Estimated wire loads, each on the net it names} 0 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l92 lab=nref}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l93 lab=tail1}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l94 lab=gp}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l95 lab=conn_h}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l96 lab=connb_h}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l97 lab=conn_l}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l98 lab=connb_l}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l99 lab=a1}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l100 lab=a2}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 0 {name=l101 lab=tail2}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l102 lab=b1}
C {sg13g2_pr/cap_cpara.sym} 2200 1800 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 1770 0 0 {name=l103 lab=b2}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l104 lab=q}
C {sg13g2_pr/cap_cpara.sym} 2600 1800 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 1770 0 0 {name=l105 lab=qb}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l106 lab=rst_h}
C {sg13g2_pr/cap_cpara.sym} 3000 1800 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l107 lab=rstb_h}
C {sg13g2_pr/cap_cpara.sym} 3200 1800 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 1770 0 0 {name=l108 lab=en_h}
C {sg13g2_pr/cap_cpara.sym} 3400 1800 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 1770 0 0 {name=l109 lab=enb_h}
C {sg13g2_pr/cap_cpara.sym} 3600 1800 0 0 {name=CW19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 1770 0 0 {name=l110 lab=out}
