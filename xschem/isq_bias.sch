v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -400 -900 -400 800 {}
N -400 -900 20 -900 {}
N -400 800 -80 800 {}
N -300 0 -300 400 {}
N -300 0 20 0 {}
N -300 400 -300 1700 {}
N -300 400 0 400 {}
N -300 1700 2520 1700 {}
N -80 -440 -20 -440 {}
N -80 800 -80 890 {}
N -80 800 -40 800 {}
N -80 920 -40 920 {}
N -80 950 -80 980 {}
N -80 980 -80 1010 {}
N -80 1040 -40 1040 {}
N -80 1070 -80 1140 {}
N -80 1140 150 1140 {}
N -40 800 -40 920 {}
N -40 800 150 800 {}
N -40 920 -40 1040 {}
N -20 -830 -20 -780 {}
N -20 -830 250 -830 {}
N -20 -710 -20 -660 {}
N -20 -710 280 -710 {}
N -20 -440 -20 -380 {}
N -20 -440 20 -440 {}
N 0 330 0 400 {}
N 0 400 180 400 {}
N 20 -900 20 -810 {}
N 20 -900 60 -900 {}
N 20 -780 60 -780 {}
N 20 -750 20 -720 {}
N 20 -720 20 -690 {}
N 20 -660 60 -660 {}
N 20 -630 20 -440 {}
N 20 -440 20 -410 {}
N 20 -440 280 -440 {}
N 20 -380 60 -380 {}
N 20 -350 20 0 {}
N 20 0 60 0 {}
N 60 -900 60 -780 {}
N 60 -900 320 -900 {}
N 60 -780 60 -660 {}
N 60 -380 60 0 {}
N 60 0 360 0 {}
N 150 800 150 870 {}
N 150 800 2120 800 {}
N 150 930 150 1140 {}
N 150 1140 230 1140 {}
N 180 330 180 400 {}
N 180 400 360 400 {}
N 250 -830 250 -600 {}
N 250 -830 280 -830 {}
N 250 -600 320 -600 {}
N 280 -830 280 -780 {}
N 280 -830 580 -830 {}
N 280 -710 280 -660 {}
N 280 -710 580 -710 {}
N 280 -560 280 -500 {}
N 280 -560 880 -560 {}
N 280 -440 280 -380 {}
N 320 -900 320 -810 {}
N 320 -900 360 -900 {}
N 320 -780 360 -780 {}
N 320 -750 320 -720 {}
N 320 -720 320 -690 {}
N 320 -660 360 -660 {}
N 320 -630 320 -600 {}
N 320 -600 320 -530 {}
N 320 -500 360 -500 {}
N 320 -470 320 -440 {}
N 320 -440 320 -410 {}
N 320 -380 360 -380 {}
N 320 -350 320 -320 {}
N 320 -320 620 -320 {}
N 360 -900 360 -780 {}
N 360 -900 620 -900 {}
N 360 -780 360 -660 {}
N 360 -500 360 -380 {}
N 360 -380 360 0 {}
N 360 0 620 0 {}
N 360 330 360 400 {}
N 360 400 540 400 {}
N 540 330 540 400 {}
N 540 400 720 400 {}
N 560 940 720 940 {}
N 580 -830 580 -780 {}
N 580 -830 880 -830 {}
N 580 -710 580 -660 {}
N 580 -710 880 -710 {}
N 580 -440 580 -380 {}
N 580 -440 620 -440 {}
N 580 -380 580 -260 {}
N 620 -900 620 -810 {}
N 620 -900 660 -900 {}
N 620 -780 660 -780 {}
N 620 -750 620 -720 {}
N 620 -720 620 -690 {}
N 620 -660 660 -660 {}
N 620 -630 620 -600 {}
N 620 -600 620 -440 {}
N 620 -600 690 -600 {}
N 620 -440 620 -410 {}
N 620 -380 660 -380 {}
N 620 -350 620 -320 {}
N 620 -320 620 -290 {}
N 620 -260 660 -260 {}
N 620 -230 620 0 {}
N 620 0 660 0 {}
N 660 -900 660 -780 {}
N 660 -900 920 -900 {}
N 660 -780 660 -660 {}
N 660 -380 660 -260 {}
N 660 -260 660 0 {}
N 660 0 920 0 {}
N 720 330 720 400 {}
N 720 400 900 400 {}
N 720 940 720 970 {}
N 720 940 760 940 {}
N 720 1000 760 1000 {}
N 720 1030 720 1060 {}
N 720 1060 1120 1060 {}
N 760 940 760 1000 {}
N 760 940 1120 940 {}
N 880 -830 880 -780 {}
N 880 -710 880 -660 {}
N 880 -710 1320 -710 {}
N 880 -560 880 -500 {}
N 880 -560 920 -560 {}
N 880 -440 880 -380 {}
N 880 -440 920 -440 {}
N 900 330 900 400 {}
N 900 400 1080 400 {}
N 920 -900 920 -810 {}
N 920 -900 960 -900 {}
N 920 -780 960 -780 {}
N 920 -750 920 -720 {}
N 920 -720 920 -690 {}
N 920 -660 960 -660 {}
N 920 -630 920 -560 {}
N 920 -560 920 -530 {}
N 920 -560 990 -560 {}
N 920 -500 960 -500 {}
N 920 -470 920 -440 {}
N 920 -440 920 -410 {}
N 920 -380 960 -380 {}
N 920 -350 920 0 {}
N 920 0 960 0 {}
N 960 -900 960 -780 {}
N 960 -900 1320 -900 {}
N 960 -780 960 -660 {}
N 960 -500 960 -380 {}
N 960 -380 960 0 {}
N 960 0 1320 0 {}
N 1080 330 1080 400 {}
N 1080 400 1260 400 {}
N 1120 940 1120 970 {}
N 1120 940 1160 940 {}
N 1120 1000 1160 1000 {}
N 1120 1030 1120 1060 {}
N 1120 1060 1480 1060 {}
N 1160 940 1160 1000 {}
N 1160 940 1480 940 {}
N 1260 330 1260 400 {}
N 1260 400 1440 400 {}
N 1280 -780 1280 -740 {}
N 1280 -740 1320 -740 {}
N 1320 -900 1320 -810 {}
N 1320 -900 1360 -900 {}
N 1320 -780 1360 -780 {}
N 1320 -750 1320 -740 {}
N 1320 -740 1320 -710 {}
N 1320 -710 1320 -530 {}
N 1320 -710 1700 -710 {}
N 1320 -500 1360 -500 {}
N 1320 -470 1320 -440 {}
N 1320 -440 1320 -410 {}
N 1320 -380 1360 -380 {}
N 1320 -350 1320 0 {}
N 1320 0 1360 0 {}
N 1360 -900 1360 -780 {}
N 1360 -900 1700 -900 {}
N 1360 -500 1360 -380 {}
N 1360 -380 1360 0 {}
N 1360 0 2120 0 {}
N 1440 330 1440 400 {}
N 1440 400 1620 400 {}
N 1480 940 1480 970 {}
N 1480 1030 1480 1060 {}
N 1480 1060 1700 1060 {}
N 1620 330 1620 400 {}
N 1620 400 1800 400 {}
N 1700 -900 1700 -830 {}
N 1700 -900 2120 -900 {}
N 1700 -770 1700 -710 {}
N 1700 -710 1780 -710 {}
N 1700 1060 1700 1110 {}
N 1700 1060 1780 1060 {}
N 1800 330 1800 400 {}
N 1800 400 1980 400 {}
N 1980 330 1980 400 {}
N 1980 400 2160 400 {}
N 2030 1140 2030 1170 {}
N 2030 1140 2120 1140 {}
N 2055 -780 2055 -600 {}
N 2055 -780 2080 -780 {}
N 2055 -600 2120 -600 {}
N 2120 -900 2120 -810 {}
N 2120 -900 2160 -900 {}
N 2120 -780 2160 -780 {}
N 2120 -750 2120 -720 {}
N 2120 -720 2120 -690 {}
N 2120 -660 2160 -660 {}
N 2120 -630 2120 -600 {}
N 2120 -600 2120 -530 {}
N 2120 -600 2500 -600 {}
N 2120 -500 2160 -500 {}
N 2120 -470 2120 -440 {}
N 2120 -440 2120 -410 {}
N 2120 -380 2160 -380 {}
N 2120 -350 2120 0 {}
N 2120 0 2160 0 {}
N 2120 800 2120 890 {}
N 2120 800 2160 800 {}
N 2120 920 2160 920 {}
N 2120 950 2120 980 {}
N 2120 980 2120 1010 {}
N 2120 1040 2160 1040 {}
N 2120 1070 2120 1140 {}
N 2120 1140 2120 1220 {}
N 2120 1220 2120 1280 {}
N 2120 1220 2450 1220 {}
N 2160 -900 2160 -780 {}
N 2160 -900 2500 -900 {}
N 2160 -780 2160 -660 {}
N 2160 -500 2160 -380 {}
N 2160 -380 2160 0 {}
N 2160 0 2920 0 {}
N 2160 330 2160 400 {}
N 2160 400 2340 400 {}
N 2160 800 2160 920 {}
N 2160 800 2520 800 {}
N 2160 920 2160 1040 {}
N 2340 330 2340 400 {}
N 2340 400 2520 400 {}
N 2450 920 2450 1220 {}
N 2450 920 2480 920 {}
N 2500 -900 2500 -830 {}
N 2500 -900 2920 -900 {}
N 2500 -770 2500 -600 {}
N 2500 -600 2580 -600 {}
N 2520 330 2520 400 {}
N 2520 400 2700 400 {}
N 2520 800 2520 890 {}
N 2520 800 2560 800 {}
N 2520 920 2560 920 {}
N 2520 950 2520 1100 {}
N 2520 1100 2520 1140 {}
N 2520 1100 2590 1100 {}
N 2520 1140 2520 1290 {}
N 2520 1140 2780 1140 {}
N 2520 1320 2560 1320 {}
N 2520 1350 2520 1700 {}
N 2520 1700 2560 1700 {}
N 2560 800 2560 920 {}
N 2560 800 2820 800 {}
N 2560 1320 2560 1700 {}
N 2560 1700 2820 1700 {}
N 2700 330 2700 400 {}
N 2700 400 2880 400 {}
N 2780 1040 2780 1140 {}
N 2780 1140 2780 1320 {}
N 2820 800 2820 890 {}
N 2820 800 2860 800 {}
N 2820 920 2860 920 {}
N 2820 950 2820 980 {}
N 2820 980 2820 1010 {}
N 2820 1040 2860 1040 {}
N 2820 1070 2820 1180 {}
N 2820 1180 2820 1290 {}
N 2820 1180 2890 1180 {}
N 2820 1320 2860 1320 {}
N 2820 1350 2820 1700 {}
N 2820 1700 2860 1700 {}
N 2855 -780 2855 -600 {}
N 2855 -780 2880 -780 {}
N 2855 -600 2920 -600 {}
N 2860 800 2860 920 {}
N 2860 800 3320 800 {}
N 2860 920 2860 1040 {}
N 2860 1320 2860 1700 {}
N 2860 1700 3500 1700 {}
N 2880 330 2880 400 {}
N 2880 400 3060 400 {}
N 2920 -900 2920 -810 {}
N 2920 -900 2960 -900 {}
N 2920 -780 2960 -780 {}
N 2920 -750 2920 -720 {}
N 2920 -720 2920 -690 {}
N 2920 -660 2960 -660 {}
N 2920 -630 2920 -600 {}
N 2920 -600 2920 -530 {}
N 2920 -600 3130 -600 {}
N 2920 -500 2960 -500 {}
N 2920 -470 2920 -440 {}
N 2920 -440 2920 -410 {}
N 2920 -380 2960 -380 {}
N 2920 -350 2920 0 {}
N 2920 0 2960 0 {}
N 2960 -900 2960 -780 {}
N 2960 -900 3320 -900 {}
N 2960 -780 2960 -660 {}
N 2960 -500 2960 -380 {}
N 2960 -380 2960 0 {}
N 2960 0 3320 0 {}
N 3060 330 3060 400 {}
N 3060 400 3240 400 {}
N 3240 330 3240 400 {}
N 3240 400 3420 400 {}
N 3280 -780 3280 -740 {}
N 3280 -740 3320 -740 {}
N 3320 -900 3320 -810 {}
N 3320 -900 3360 -900 {}
N 3320 -780 3360 -780 {}
N 3320 -750 3320 -740 {}
N 3320 -740 3320 -620 {}
N 3320 -620 3320 -530 {}
N 3320 -620 3530 -620 {}
N 3320 -500 3360 -500 {}
N 3320 -470 3320 -440 {}
N 3320 -440 3320 -410 {}
N 3320 -380 3360 -380 {}
N 3320 -350 3320 0 {}
N 3320 0 3360 0 {}
N 3320 800 3320 890 {}
N 3320 800 5120 800 {}
N 3320 920 3360 920 {}
N 3320 950 3320 980 {}
N 3320 980 3360 980 {}
N 3360 -900 3360 -780 {}
N 3360 -900 3820 -900 {}
N 3360 -500 3360 -380 {}
N 3360 -380 3360 0 {}
N 3360 0 3820 0 {}
N 3360 920 3360 980 {}
N 3360 980 3500 980 {}
N 3420 330 3420 400 {}
N 3420 400 3600 400 {}
N 3500 980 3500 1020 {}
N 3500 980 3670 980 {}
N 3500 1080 3500 1700 {}
N 3500 1700 3670 1700 {}
N 3600 330 3600 400 {}
N 3600 400 3780 400 {}
N 3670 980 3670 1010 {}
N 3670 980 3710 980 {}
N 3670 1040 3710 1040 {}
N 3670 1070 3670 1200 {}
N 3670 1200 3670 1290 {}
N 3670 1200 3800 1200 {}
N 3670 1320 3710 1320 {}
N 3670 1350 3670 1700 {}
N 3670 1700 3710 1700 {}
N 3710 980 3710 1040 {}
N 3710 980 4150 980 {}
N 3710 1320 3710 1700 {}
N 3710 1700 3860 1700 {}
N 3780 330 3780 400 {}
N 3780 400 3960 400 {}
N 3800 1200 3800 1260 {}
N 3800 1260 3820 1260 {}
N 3820 -900 3820 -810 {}
N 3820 -900 3860 -900 {}
N 3820 -780 3860 -780 {}
N 3820 -750 3820 -690 {}
N 3820 -660 3860 -660 {}
N 3820 -630 3820 -570 {}
N 3820 -540 3860 -540 {}
N 3820 -510 3820 -470 {}
N 3820 -470 3820 -450 {}
N 3820 -470 4050 -470 {}
N 3820 -450 3820 -410 {}
N 3820 -450 4060 -450 {}
N 3820 -380 3860 -380 {}
N 3820 -350 3820 0 {}
N 3820 0 3860 0 {}
N 3860 -900 3860 -780 {}
N 3860 -900 4050 -900 {}
N 3860 -780 3860 -660 {}
N 3860 -660 3860 -540 {}
N 3860 -380 3860 0 {}
N 3860 0 4220 0 {}
N 3860 1200 3860 1230 {}
N 3860 1260 3900 1260 {}
N 3860 1290 3860 1700 {}
N 3860 1700 3900 1700 {}
N 3900 1260 3900 1700 {}
N 3900 1700 4150 1700 {}
N 3960 330 3960 400 {}
N 3960 400 4140 400 {}
N 4050 -900 4050 -830 {}
N 4050 -900 5200 -900 {}
N 4050 -770 4050 -470 {}
N 4060 -450 4060 -300 {}
N 4060 -300 4180 -300 {}
N 4140 330 4140 400 {}
N 4140 400 4320 400 {}
N 4150 980 4150 1010 {}
N 4150 980 4190 980 {}
N 4150 1040 4190 1040 {}
N 4150 1070 4150 1120 {}
N 4150 1120 4150 1170 {}
N 4150 1120 4400 1120 {}
N 4150 1200 4190 1200 {}
N 4150 1230 4150 1260 {}
N 4150 1260 4150 1290 {}
N 4150 1320 4190 1320 {}
N 4150 1350 4150 1700 {}
N 4150 1700 4190 1700 {}
N 4180 -380 4180 -300 {}
N 4180 -300 4380 -300 {}
N 4190 980 4190 1040 {}
N 4190 980 4310 980 {}
N 4190 1200 4190 1320 {}
N 4190 1320 4190 1700 {}
N 4190 1700 4470 1700 {}
N 4220 -440 4220 -410 {}
N 4220 -380 4260 -380 {}
N 4220 -350 4220 0 {}
N 4220 0 4260 0 {}
N 4260 -380 4260 0 {}
N 4260 0 4420 0 {}
N 4320 330 4320 400 {}
N 4320 400 4500 400 {}
N 4380 -380 4380 -300 {}
N 4380 -300 4580 -300 {}
N 4400 1080 4400 1120 {}
N 4400 1120 4400 1320 {}
N 4400 1120 4700 1120 {}
N 4400 1320 4430 1320 {}
N 4420 -440 4420 -410 {}
N 4420 -380 4460 -380 {}
N 4420 -350 4420 0 {}
N 4420 0 4460 0 {}
N 4460 -380 4460 0 {}
N 4460 0 4620 0 {}
N 4470 1260 4470 1290 {}
N 4470 1320 4510 1320 {}
N 4470 1350 4470 1700 {}
N 4470 1700 4510 1700 {}
N 4500 330 4500 400 {}
N 4500 400 4680 400 {}
N 4510 1320 4510 1700 {}
N 4510 1700 4810 1700 {}
N 4580 -380 4580 -300 {}
N 4580 -300 4780 -300 {}
N 4620 -440 4620 -410 {}
N 4620 -380 4660 -380 {}
N 4620 -350 4620 0 {}
N 4620 0 4660 0 {}
N 4660 -380 4660 0 {}
N 4660 0 4820 0 {}
N 4680 330 4680 400 {}
N 4680 400 4860 400 {}
N 4700 1120 4700 1320 {}
N 4700 1320 4730 1320 {}
N 4770 1260 4770 1290 {}
N 4770 1320 4810 1320 {}
N 4780 -380 4780 -300 {}
N 4780 -300 4980 -300 {}
N 4810 1320 4810 1700 {}
N 4810 1700 5120 1700 {}
N 4820 -440 4820 -410 {}
N 4820 -380 4860 -380 {}
N 4820 -350 4820 0 {}
N 4820 0 4860 0 {}
N 4860 -380 4860 0 {}
N 4860 0 5020 0 {}
N 4860 330 4860 400 {}
N 4860 400 5040 400 {}
N 4980 -380 4980 -300 {}
N 5020 -440 5020 -410 {}
N 5020 -380 5060 -380 {}
N 5020 -350 5020 0 {}
N 5020 0 5060 0 {}
N 5040 330 5040 400 {}
N 5040 400 5220 400 {}
N 5060 -380 5060 0 {}
N 5060 0 5200 0 {}
N 5080 1200 5080 1250 {}
N 5080 1250 5080 1320 {}
N 5080 1250 5120 1250 {}
N 5120 800 5120 890 {}
N 5120 800 5160 800 {}
N 5120 920 5160 920 {}
N 5120 950 5120 980 {}
N 5120 980 5120 1010 {}
N 5120 1040 5160 1040 {}
N 5120 1070 5120 1140 {}
N 5120 1140 5120 1170 {}
N 5120 1140 5160 1140 {}
N 5120 1200 5160 1200 {}
N 5120 1230 5120 1250 {}
N 5120 1250 5120 1260 {}
N 5120 1260 5120 1290 {}
N 5120 1260 5380 1260 {}
N 5120 1320 5160 1320 {}
N 5120 1350 5120 1700 {}
N 5120 1700 5160 1700 {}
N 5160 800 5160 920 {}
N 5160 800 5420 800 {}
N 5160 920 5160 1040 {}
N 5160 1140 5160 1200 {}
N 5160 1320 5160 1700 {}
N 5160 1700 5420 1700 {}
N 5220 330 5220 400 {}
N 5220 400 5400 400 {}
N 5380 1260 5380 1320 {}
N 5400 330 5400 400 {}
N 5400 400 5580 400 {}
N 5420 800 5420 890 {}
N 5420 800 5460 800 {}
N 5420 920 5460 920 {}
N 5420 950 5420 980 {}
N 5420 980 5420 1010 {}
N 5420 1040 5460 1040 {}
N 5420 1070 5420 1180 {}
N 5420 1180 5420 1280 {}
N 5420 1180 5490 1180 {}
N 5420 1280 5420 1290 {}
N 5420 1280 5600 1280 {}
N 5420 1320 5460 1320 {}
N 5420 1350 5420 1700 {}
N 5420 1700 5460 1700 {}
N 5460 800 5460 920 {}
N 5460 800 5820 800 {}
N 5460 920 5460 1040 {}
N 5460 1320 5460 1700 {}
N 5460 1700 5600 1700 {}
N 5580 330 5580 400 {}
N 5580 400 5760 400 {}
N 5600 1280 5600 1420 {}
N 5600 1280 5820 1280 {}
N 5600 1480 5600 1700 {}
N 5600 1700 6520 1700 {}
N 5760 330 5760 400 {}
N 5760 400 5940 400 {}
N 5820 800 5820 890 {}
N 5820 800 5860 800 {}
N 5820 920 5860 920 {}
N 5820 950 5820 980 {}
N 5820 980 5820 1010 {}
N 5820 1040 5860 1040 {}
N 5820 1070 5820 1140 {}
N 5820 1140 5820 1170 {}
N 5820 1140 6120 1140 {}
N 5820 1230 5820 1280 {}
N 5860 800 5860 920 {}
N 5860 800 6520 800 {}
N 5860 920 5860 1040 {}
N 5940 330 5940 400 {}
N 5940 400 6120 400 {}
N 6120 330 6120 400 {}
N 6120 400 6300 400 {}
N 6120 1140 6120 1170 {}
N 6300 330 6300 400 {}
N 6300 400 6480 400 {}
N 6420 1100 6480 1100 {}
N 6480 330 6480 400 {}
N 6480 400 6660 400 {}
N 6480 920 6480 1100 {}
N 6480 1100 6480 1320 {}
N 6520 800 6520 890 {}
N 6520 800 6560 800 {}
N 6520 920 6560 920 {}
N 6520 950 6520 1140 {}
N 6520 1140 6520 1290 {}
N 6520 1140 6590 1140 {}
N 6520 1320 6560 1320 {}
N 6520 1350 6520 1700 {}
N 6520 1700 6560 1700 {}
N 6560 800 6560 920 {}
N 6560 800 7600 800 {}
N 6560 1320 6560 1700 {}
N 6560 1700 6920 1700 {}
N 6660 330 6660 400 {}
N 6660 400 6840 400 {}
N 6840 330 6840 400 {}
N 6840 400 7020 400 {}
N 6920 1260 6920 1290 {}
N 6920 1320 6960 1320 {}
N 6920 1350 6920 1700 {}
N 6920 1700 6960 1700 {}
N 6960 1320 6960 1700 {}
N 6960 1700 7320 1700 {}
N 7020 330 7020 400 {}
N 7020 400 7200 400 {}
N 7200 330 7200 400 {}
N 7200 400 7380 400 {}
N 7320 1260 7320 1290 {}
N 7320 1320 7360 1320 {}
N 7320 1350 7320 1700 {}
N 7320 1700 7360 1700 {}
N 7360 1320 7360 1700 {}
N 7360 1700 7600 1700 {}
N 7380 330 7380 400 {}
T {isq_bias: specific-current bias of the reference, its start-up and its supply-event helpers} -300 -1240 0 0 0.5 0.5 {}
T {Unit leg: a 1u/20u source under a 1u/2u cascode, one loop current I (100 nA at tt). Nets that leave their group are labelled; each device's note gives the reason for its size.} -300 -1160 0 0 0.25 0.25 {}
T {Loop core: four legs on pcore, the thermal-voltage pair MN4 MN5, the specific-current cell MN2 MN3} -100 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -780 0 0 {name=MPBS l=24u w=9.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -660 0 0 {name=MPBC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 x MPDS: 4 I into vn,} 100 -808 0 0 0.16 0.16 {}
T {about 3 pF of gates there} 100 -794 0 0 0.16 0.16 {}
T {4 x MPDC} 100 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 20 -720 0 0 {name=l1 lab=mb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -780 0 0 {name=MPDS l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -660 0 0 {name=MPDC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S 0.1, 58 um2 for matching:} 400 -808 0 0 0.16 0.16 {}
T {the loop current sets every step} 400 -794 0 0 0.16 0.16 {}
T {low-voltage cascode diode} 400 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 320 -720 0 0 {name=l2 lab=md}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -780 0 0 {name=MPAS l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -660 0 0 {name=MPAC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MPDS} 700 -808 0 0 0.16 0.16 {}
T {same as MPDC} 700 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 620 -720 0 0 {name=l3 lab=ma}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -780 0 0 {name=MPES l=24u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -660 0 0 {name=MPEC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MPDS: one I into} 1000 -808 0 0 0.16 0.16 {}
T {the NMOS cascode bias} 1000 -794 0 0 0.16 0.16 {}
T {same as MPDC} 1000 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 920 -720 0 0 {name=l4 lab=me}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=MN4 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {S 40 at 4 I, weak inversion;} 100 -408 0 0 0.16 0.16 {}
T {640 um2 against vx offset, ng 8} 100 -394 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 0 {name=MN5C l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode: MN5's drain near vn} 400 -528 0 0 0.16 0.16 {}
T {(DIBL gave 15% over supply); L 4u} 400 -514 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -380 0 0 {name=MN5 l=4u w=320u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {S 80 at 2 x MN4's current:} 400 -408 0 0 0.16 0.16 {}
T {vx = phi_t ln 8, ng 16} 400 -394 0 0 0.16 0.16 {}
C {lab_wire.sym} 320 -440 0 0 {name=l5 lab=dn5}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -380 0 0 {name=MN2 l=14u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {S 0.57, 112 um2: moderate inversion} 700 -408 0 0 0.16 0.16 {}
T {sets 100 nA; area holds 1% mismatch} 700 -394 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -260 0 0 {name=MN3 l=14u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode under MN2, carries 2 I;} 700 -288 0 0 0.16 0.16 {}
T {S equal to MN2} 700 -274 0 0 0.16 0.16 {}
C {lab_wire.sym} 320 -320 0 0 {name=l6 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=MNE1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MN5C: the cascodes' VGS cancels} 1000 -528 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -380 0 0 {name=MNE2 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {density of MN4: cascoded} 1000 -408 0 0 0.16 0.16 {}
T {drains sit at vn} 1000 -394 0 0 0.16 0.16 {}
T {Keep a whole I in MNE1 MNE2: with a quarter,} 900 -200 0 0 0.16 0.16 {}
T {ngspice found no operating point at slow_cold} 900 -186 0 0 0.16 0.16 {}
C {lab_wire.sym} 920 -440 0 0 {name=l7 lab=vc1}
C {lab_pin.sym} 990 -560 0 1 {name=l8 lab=vcb}
C {lab_pin.sym} -80 -440 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 250 -600 0 0 {name=l10 lab=pcore}
C {lab_pin.sym} 690 -600 0 1 {name=l11 lab=vg}
T {Cascode bias} 1250 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -780 0 0 {name=MPP l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S 1/40: VSG about 0.3 V above} 1400 -808 0 0 0.16 0.16 {}
T {the unit source, which stays saturated} 1400 -794 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -500 0 0 {name=MNCC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode: keeps the MPP} 1400 -528 0 0 0.16 0.16 {}
T {current, and pcas, off the supply} 1400 -514 0 0 0.16 0.16 {}
C {lab_pin.sym} 1280 -500 0 0 {name=l12 lab=vcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -380 0 0 {name=MNC l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter of MN4: one I into MPP} 1400 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 1280 -380 0 0 {name=l13 lab=vn}
C {lab_wire.sym} 1320 -440 0 0 {name=l14 lab=dnc}
C {sg13g2_pr/cap_cmim.sym} 1700 -800 0 0 {name=CPC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF: a third of pcas} 1670 -755 0 0 0.16 0.16 {}
T {sat on vss, 0.5% more} 1670 -741 0 0 0.16 0.16 {}
T {VREF peak on a step} 1670 -727 0 0 0.16 0.16 {}
C {iopin.sym} 1780 -710 0 1 {name=p4 lab=pcas}
T {Output line} 2050 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -780 0 0 {name=MPOS l=20u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -660 0 0 {name=MPOC l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 unit legs as one: the diode} 2200 -808 0 0 0.16 0.16 {}
T {slews about 25 pF at power-up} 2200 -794 0 0 0.16 0.16 {}
T {cascode of the output diode} 2200 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 2120 -720 0 0 {name=l15 lab=mo}
C {lab_pin.sym} 2080 -660 0 0 {name=l16 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -500 0 0 {name=MNOC l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode at MN5C's density:} 2200 -528 0 0 0.16 0.16 {}
T {MNO's drain near vn, ng 2} 2200 -514 0 0 0.16 0.16 {}
C {lab_pin.sym} 2080 -500 0 0 {name=l17 lab=vcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -380 0 0 {name=MNO l=4u w=320u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 x MN4: sinks the 8 units, ng 16} 2200 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 2080 -380 0 0 {name=l18 lab=vn}
C {lab_wire.sym} 2120 -440 0 0 {name=l19 lab=dno}
C {sg13g2_pr/cap_cmim.sym} 2500 -800 0 0 {name=CPD model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
T {15 pF: pbias_diode follows vdd;} 2470 -755 0 0 0.16 0.16 {}
T {2% of pbias on vss made} 2470 -741 0 0 0.16 0.16 {}
T {30 mV and a 5.6% peak} 2470 -727 0 0 0.16 0.16 {}
C {lab_pin.sym} 2580 -600 0 1 {name=l20 lab=pbias_diode}
T {Comparator lines} 2850 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -780 0 0 {name=MPQS l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -660 0 0 {name=MPQC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 unit legs: the comparator's own} 3000 -808 0 0 0.16 0.16 {}
T {diode, loaded only by its switches} 3000 -794 0 0 0.16 0.16 {}
T {unit leg cascode} 3000 -688 0 0 0.16 0.16 {}
C {lab_wire.sym} 2920 -720 0 0 {name=l21 lab=mq}
C {lab_pin.sym} 2880 -660 0 0 {name=l22 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -500 0 0 {name=MNQC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode at MNOC's density} 3000 -528 0 0 0.16 0.16 {}
C {lab_pin.sym} 2880 -500 0 0 {name=l23 lab=vcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -380 0 0 {name=MNQ l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN4: sinks 2 units, ng 4} 3000 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 2880 -380 0 0 {name=l24 lab=vn}
C {lab_wire.sym} 2920 -440 0 0 {name=l25 lab=dnq}
C {iopin.sym} 3130 -600 0 1 {name=p5 lab=pbias_cmp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -780 0 0 {name=MPR l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPP: the comparator's} 3400 -808 0 0 0.16 0.16 {}
T {own cascode bias} 3400 -794 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -500 0 0 {name=MNRC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MNCC} 3400 -528 0 0 0.16 0.16 {}
C {lab_pin.sym} 3280 -500 0 0 {name=l26 lab=vcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -380 0 0 {name=MNR l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MNC} 3400 -408 0 0 0.16 0.16 {}
C {lab_pin.sym} 3280 -380 0 0 {name=l27 lab=vn}
C {lab_wire.sym} 3320 -440 0 0 {name=l28 lab=dnr}
C {iopin.sym} 3530 -620 0 1 {name=p6 lab=pcas_cmp}
T {Start-up: st pulls the loop on until MNK sees it running} 3750 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -780 0 0 {name=MPU1 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -780 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -660 0 0 {name=MPU2 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -660 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -540 0 0 {name=MPU3 l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 -540 0 0 {name=l31 lab=vss}
T {stack of 3, L 200u each: always-on} 3900 -808 0 0 0.16 0.16 {}
T {pull-up of st, under MNK's 2 I} 3900 -794 0 0 0.16 0.16 {}
T {at 3.6 V and slow_cold} 3900 -780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -380 0 0 {name=MNK l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN4: sinks 2 I, releases st} 3900 -408 0 0 0.16 0.16 {}
T {once the loop runs above I/4} 3900 -394 0 0 0.16 0.16 {}
C {lab_pin.sym} 3780 -380 0 0 {name=l32 lab=vn}
C {sg13g2_pr/cap_cmim.sym} 4050 -800 0 0 {name=CST model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {50 fF: lifts st in a fast ramp;} 4020 -755 0 0 0.16 0.16 {}
T {a larger kick overshoots the loop} 4020 -741 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -380 0 0 {name=MNS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pcore low} 4180 -180 0 0 0.16 0.16 {}
T {while the loop is off} 4180 -166 0 0 0.16 0.16 {}
C {lab_pin.sym} 4220 -440 0 1 {name=l33 lab=pcore}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -380 0 0 {name=MNS2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pcas low: the} 4380 -220 0 0 0.16 0.16 {}
T {cascodes block otherwise} 4380 -206 0 0 0.16 0.16 {}
C {lab_pin.sym} 4420 -440 0 1 {name=l34 lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -380 0 0 {name=MNS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pbias low: MNO alone} 4580 -180 0 0 0.16 0.16 {}
T {slews it 20 us at slow_cold} 4580 -166 0 0 0.16 0.16 {}
C {lab_pin.sym} 4620 -440 0 1 {name=l35 lab=pbias_diode}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -380 0 0 {name=MNKR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {resets kick while} 4780 -220 0 0 0.16 0.16 {}
T {the start-up runs} 4780 -206 0 0 0.16 0.16 {}
C {lab_pin.sym} 4820 -440 0 1 {name=l36 lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -380 0 0 {name=MNRL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {resets release while} 4980 -180 0 0 0.16 0.16 {}
T {the start-up runs} 4980 -166 0 0 0.16 0.16 {}
C {lab_pin.sym} 5020 -440 0 1 {name=l37 lab=release}
C {lab_pin.sym} 4980 -300 0 1 {name=l38 lab=st}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p2 lab=vss}
T {Mirror precharge timing: kick} -150 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 920 0 0 {name=MPKS l=20u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1040 0 0 {name=MPKC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 unit legs charge kick: the stages} 0 892 0 0 0.16 0.16 {}
T {start 35 us after the bias at slow_cold} 0 906 0 0 0.16 0.16 {}
T {unit leg cascode} 0 1012 0 0 0.16 0.16 {}
C {lab_wire.sym} -80 980 0 0 {name=l39 lab=mk}
C {lab_pin.sym} -120 920 0 0 {name=l40 lab=pbias_diode}
C {lab_pin.sym} -120 1040 0 0 {name=l41 lab=pcas}
C {sg13g2_pr/cap_cmim.sym} 150 900 0 0 {name=CKICK model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF on vdd: kick follows a step,} 120 945 0 0 0.16 0.16 {}
T {the precharge fires only after a reset} 120 959 0 0 0.16 0.16 {}
C {iopin.sym} 230 1140 0 1 {name=p3 lab=kick}
T {Low-pass filter of pbias and its bypass} 550 660 0 0 0.3 0.3 {}
C {lab_pin.sym} 560 940 0 0 {name=l42 lab=pbias_diode}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MPF l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {triode, gate on vss: 4.4 Mohm} 800 972 0 0 0.16 0.16 {}
T {at tt, 11 Mohm at 2.2 V} 800 986 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1000 0 0 {name=MPFB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bypass of the filter} 1200 972 0 0 0.16 0.16 {}
T {while bypass_gate is low} 1200 986 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 2 0 {name=MNFB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS half of the bypass: empties the filter} 1540 960 0 0 0.16 0.16 {}
T {when vdd dips; the PMOS alone let pbias} 1540 974 0 0 0.16 0.16 {}
T {sit at -0.36 V and VREF peak at 108%} 1540 988 0 0 0.16 0.16 {}
C {lab_pin.sym} 680 1000 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1080 1000 0 0 {name=l44 lab=bypass_gate}
C {lab_pin.sym} 1520 1000 0 1 {name=l45 lab=bypass}
C {lab_pin.sym} 1480 1000 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 1140 0 0 {name=CF1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
T {7 pF, bottom plate on vdd} 1670 1185 0 0 0.16 0.16 {}
C {lab_pin.sym} 1700 1170 0 1 {name=l47 lab=vdd}
C {iopin.sym} 1780 1060 0 1 {name=p7 lab=pbias}
T {The filter wells sit on pbias_diode, so no junction on pbias is reverse biased.} 550 1180 0 0 0.16 0.16 {}
T {Keep MPF short: ngspice's gmin draws about 70 pA from pbias at 3.3 V, and a 70 Mohm} 550 1194 0 0 0.16 0.16 {}
T {stack turned that into a 6 mV pbias error and a trim code two steps off.} 550 1208 0 0 0.16 0.16 {}
T {Bypass release, well after kick} 2050 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 920 0 0 {name=MPLS l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MPLC l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter unit leg: the bypass opens} 2200 892 0 0 0.16 0.16 {}
T {168 to 573 us after VDD rises} 2200 906 0 0 0.16 0.16 {}
T {unit leg cascode} 2200 1012 0 0 0.16 0.16 {}
C {lab_wire.sym} 2120 980 0 0 {name=l48 lab=ml}
C {lab_pin.sym} 2080 920 0 0 {name=l49 lab=pbias_diode}
C {lab_pin.sym} 2080 1040 0 0 {name=l50 lab=pcas}
C {sg13g2_pr/cap_cmim.sym} 2030 1200 0 0 {name=CREL model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {CREL, 2.4 pF on vss: release lags a} 1830 1320 0 0 0.16 0.16 {}
T {fast rise, so the bypass recloses} 1830 1334 0 0 0.16 0.16 {}
C {lab_pin.sym} 2030 1230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l52 lab=release}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 920 0 0 {name=MPB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switches at release = vdd - |Vt|} 2600 892 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1320 0 0 {name=MNB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5 nA, MN4 at 1/160} 2600 1292 0 0 0.16 0.16 {}
C {lab_pin.sym} 2480 1320 0 0 {name=l53 lab=vn}
C {lab_pin.sym} 2590 1100 0 1 {name=l54 lab=bypass}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 920 0 0 {name=MPBL l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1040 0 0 {name=MPB2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1320 0 0 {name=MNB2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.5 nA: bypass_gate rises over tens} 2900 892 0 0 0.16 0.16 {}
T {of us; a fast edge put 1.3 mV into pbias} 2900 906 0 0 0.16 0.16 {}
T {L 20u slows the edge: at 1u the} 2900 1012 0 0 0.16 0.16 {}
T {transient op stopped, timestep too small} 2900 1026 0 0 0.16 0.16 {}
T {plain inverter: pulls bypass_gate} 2900 1292 0 0 0.16 0.16 {}
T {low after a dip before vn returns} 2900 1306 0 0 0.16 0.16 {}
C {lab_pin.sym} 2780 920 0 0 {name=l55 lab=pbias_diode}
C {lab_wire.sym} 2820 980 0 0 {name=l56 lab=mbl}
C {lab_pin.sym} 2890 1180 0 1 {name=l57 lab=bypass_gate}
T {Fall one-shot: hold trails vdd; deep-dip reset powered from hold} 3250 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 920 0 0 {name=MPHR l=200u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 15 Mohm both ways:} 3400 892 0 0 0.16 0.16 {}
T {hold trails vdd by a few us} 3400 906 0 0 0.16 0.16 {}
C {lab_pin.sym} 3280 920 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 1050 0 0 {name=CHOLD model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF: falls slower than} 3530 1060 0 0 0.16 0.16 {}
T {5 mV/us never fire} 3530 1074 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 1040 0 0 {name=MPFD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on once vdd falls a threshold} 3750 1012 0 0 0.16 0.16 {}
T {below hold; well on hold} 3750 1026 0 0 0.16 0.16 {}
C {lab_pin.sym} 3630 1040 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 1320 0 0 {name=MNFL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5 nA: holds fall low} 3750 1292 0 0 0.16 0.16 {}
T {between events} 3750 1306 0 0 0.16 0.16 {}
C {lab_pin.sym} 3630 1320 0 0 {name=l60 lab=vn}
C {lab_wire.sym} 3670 1200 0 0 {name=l61 lab=fall}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1260 0 0 {name=MNRF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {resets release on a fast fall:} 3920 1460 0 0 0.16 0.16 {}
T {the bypass recloses} 3920 1474 0 0 0.16 0.16 {}
C {lab_pin.sym} 3860 1200 0 1 {name=l62 lab=release}
C {sg13g2_pr/sg13_hv_pmos.sym} 4130 1040 0 0 {name=MPDP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {S 0.075 from hold: deep rises once} 4230 1012 0 0 0.16 0.16 {}
T {vdd is below a threshold while hold} 4230 1026 0 0 0.16 0.16 {}
T {still holds the supply before the dip} 4230 1040 0 0 0.16 0.16 {}
C {lab_pin.sym} 4110 1040 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 4310 980 0 1 {name=l64 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 4130 1200 0 0 {name=MNDP1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4110 1200 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4130 1320 0 0 {name=MNDP2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4110 1320 0 0 {name=l66 lab=vdd}
T {stack of two, S 1 each: outpulls MPDP} 4230 1172 0 0 0.16 0.16 {}
T {40 times for any vdd in the range} 4230 1186 0 0 0.16 0.16 {}
C {lab_wire.sym} 4150 1260 0 0 {name=l67 lab=dd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4450 1320 0 0 {name=MNDV l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 1260 0 1 {name=l68 lab=vn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 1320 0 0 {name=MNDD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4770 1260 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 4770 1350 0 1 {name=l70 lab=pbias_diode}
T {MNDV empties vn, so st rises on the return and the start-up runs as at power-up;} 4450 1500 0 0 0.16 0.16 {}
T {MNDD lifts pbias_diode to vdd, so CPD no longer holds the mirrors' drive through the dip} 4450 1514 0 0 0.16 0.16 {}
C {lab_pin.sym} 4400 1080 0 1 {name=l71 lab=deep}
T {Supply-low detector: a replica of the last stage's stack against half a unit, with hysteresis} 5050 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 920 0 0 {name=MPVS l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 1040 0 0 {name=MPVC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit leg, as in a stage tail} 5200 892 0 0 0.16 0.16 {}
T {unit leg cascode} 5200 1012 0 0 0.16 0.16 {}
C {lab_wire.sym} 5120 980 0 0 {name=l72 lab=mv}
C {lab_pin.sym} 5080 920 0 0 {name=l73 lab=pbias_diode}
C {lab_pin.sym} 5080 1040 0 0 {name=l74 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 1200 0 0 {name=MPVR l=13u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M12 at its density,} 5200 1172 0 0 0.16 0.16 {}
T {in its own well} 5200 1186 0 0 0.16 0.16 {}
C {lab_wire.sym} 5120 1140 0 0 {name=l75 lab=rc}
C {lab_wire.sym} 5120 1250 0 0 {name=l76 lab=rn}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 1320 0 0 {name=MNVR l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {near its zero-TC density:} 5200 1292 0 0 0.16 0.16 {}
T {stands in for VREF under M12} 5200 1306 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1320 0 0 {name=MNVM l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies the replica} 5500 1292 0 0 0.16 0.16 {}
T {current onto supply_low} 5500 1306 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 920 0 0 {name=MPWS l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 1040 0 0 {name=MPWC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half unit leg: supply_low rises} 5500 892 0 0 0.16 0.16 {}
T {once the replica carries under half} 5500 906 0 0 0.16 0.16 {}
T {unit leg cascode} 5500 1012 0 0 0.16 0.16 {}
C {lab_wire.sym} 5420 980 0 0 {name=l77 lab=mw}
C {lab_pin.sym} 5380 920 0 0 {name=l78 lab=pbias_diode}
C {lab_pin.sym} 5380 1040 0 0 {name=l79 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 920 0 0 {name=MPYS l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1040 0 0 {name=MPYC l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eighth of a unit: hysteresis,} 5900 892 0 0 0.16 0.16 {}
T {the replica needs 5/8 to release} 5900 906 0 0 0.16 0.16 {}
T {unit leg cascode} 5900 1012 0 0 0.16 0.16 {}
C {lab_wire.sym} 5820 980 0 0 {name=l80 lab=my}
C {lab_pin.sym} 5780 920 0 0 {name=l81 lab=pbias_diode}
C {lab_pin.sym} 5780 1040 0 0 {name=l82 lab=pcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 1200 0 0 {name=MPYW l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {steers the eighth into} 5900 1172 0 0 0.16 0.16 {}
T {supply_low while it is high} 5900 1186 0 0 0.16 0.16 {}
C {lab_pin.sym} 5780 1200 0 0 {name=l83 lab=supply_ok}
C {lab_pin.sym} 5820 1200 0 1 {name=l84 lab=vdd}
C {lab_wire.sym} 5820 1140 0 0 {name=l85 lab=hy}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 1200 0 0 {name=MPYX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {and into vss otherwise: hy never} 6200 1172 0 0 0.16 0.16 {}
T {floats (timestep too small at the} 6200 1186 0 0 0.16 0.16 {}
T {switch-over when it did)} 6200 1200 0 0 0.16 0.16 {}
C {lab_pin.sym} 6080 1200 0 0 {name=l86 lab=supply_low}
C {lab_pin.sym} 6120 1200 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 6120 1230 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 5490 1180 0 1 {name=l89 lab=supply_low}
C {sg13g2_pr/cap_cmim.sym} 5600 1450 0 0 {name=CLOW model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {0.1 pF: switch-over at about 1 V/us;} 5630 1440 0 0 0.16 0.16 {}
T {at 10 fF ngspice stopped there} 5630 1454 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 920 0 0 {name=MPI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 1320 0 0 {name=MNI l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter: supply_ok drives} 6600 1292 0 0 0.16 0.16 {}
T {the hysteresis switch} 6600 1306 0 0 0.16 0.16 {}
C {lab_pin.sym} 6420 1100 0 0 {name=l90 lab=supply_low}
C {lab_pin.sym} 6590 1140 0 1 {name=l91 lab=supply_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 1320 0 0 {name=MNKL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {resets kick within a few us} 7000 1292 0 0 0.16 0.16 {}
T {below the stages' headroom} 7000 1306 0 0 0.16 0.16 {}
C {lab_pin.sym} 6880 1320 0 0 {name=l92 lab=supply_low}
C {lab_pin.sym} 6920 1260 0 1 {name=l93 lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 1320 0 0 {name=MNRLL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {resets release: the bypass holds} 7400 1292 0 0 0.16 0.16 {}
T {pbias on pbias_diode in the dip} 7400 1306 0 0 0.16 0.16 {}
C {lab_pin.sym} 7280 1320 0 0 {name=l94 lab=supply_low}
C {lab_pin.sym} 7320 1260 0 1 {name=l95 lab=release}
T {Estimated wire loads, each on the net it names} -100 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l96 lab=pbias}
C {sg13g2_pr/cap_cpara.sym} 180 300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l97 lab=pcas}
C {sg13g2_pr/cap_cpara.sym} 360 300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 270 0 0 {name=l98 lab=pcore}
C {sg13g2_pr/cap_cpara.sym} 540 300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l99 lab=vg}
C {sg13g2_pr/cap_cpara.sym} 720 300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l100 lab=vx}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l101 lab=vn}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l102 lab=st}
C {sg13g2_pr/cap_cpara.sym} 1260 300 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l103 lab=md}
C {sg13g2_pr/cap_cpara.sym} 1440 300 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 270 0 0 {name=l104 lab=ma}
C {sg13g2_pr/cap_cpara.sym} 1620 300 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l105 lab=mb}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l106 lab=mo}
C {sg13g2_pr/cap_cpara.sym} 1980 300 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l107 lab=vcb}
C {sg13g2_pr/cap_cpara.sym} 2160 300 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 270 0 0 {name=l108 lab=vc1}
C {sg13g2_pr/cap_cpara.sym} 2340 300 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2340 270 0 0 {name=l109 lab=me}
C {sg13g2_pr/cap_cpara.sym} 2520 300 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l110 lab=dn5}
C {sg13g2_pr/cap_cpara.sym} 2700 300 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l111 lab=dno}
C {sg13g2_pr/cap_cpara.sym} 2880 300 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 270 0 0 {name=l112 lab=dnc}
C {sg13g2_pr/cap_cpara.sym} 3060 300 0 0 {name=CW18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3060 270 0 0 {name=l113 lab=kick}
C {sg13g2_pr/cap_cpara.sym} 3240 300 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3240 270 0 0 {name=l114 lab=mk}
C {sg13g2_pr/cap_cpara.sym} 3420 300 0 0 {name=CW20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l115 lab=pbias_cmp}
C {sg13g2_pr/cap_cpara.sym} 3600 300 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l116 lab=pcas_cmp}
C {sg13g2_pr/cap_cpara.sym} 3780 300 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3780 270 0 0 {name=l117 lab=mq}
C {sg13g2_pr/cap_cpara.sym} 3960 300 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3960 270 0 0 {name=l118 lab=dnq}
C {sg13g2_pr/cap_cpara.sym} 4140 300 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4140 270 0 0 {name=l119 lab=dnr}
C {sg13g2_pr/cap_cpara.sym} 4320 300 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4320 270 0 0 {name=l120 lab=pbias_diode}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CW26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l121 lab=release}
C {sg13g2_pr/cap_cpara.sym} 4680 300 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4680 270 0 0 {name=l122 lab=ml}
C {sg13g2_pr/cap_cpara.sym} 4860 300 0 0 {name=CW28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4860 270 0 0 {name=l123 lab=bypass}
C {sg13g2_pr/cap_cpara.sym} 5040 300 0 0 {name=CW29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5040 270 0 0 {name=l124 lab=bypass_gate}
C {sg13g2_pr/cap_cpara.sym} 5220 300 0 0 {name=CW30 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l125 lab=mbl}
C {sg13g2_pr/cap_cpara.sym} 5400 300 0 0 {name=CW31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5400 270 0 0 {name=l126 lab=hold}
C {sg13g2_pr/cap_cpara.sym} 5580 300 0 0 {name=CW32 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5580 270 0 0 {name=l127 lab=fall}
C {sg13g2_pr/cap_cpara.sym} 5760 300 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5760 270 0 0 {name=l128 lab=rc}
C {sg13g2_pr/cap_cpara.sym} 5940 300 0 0 {name=CW34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5940 270 0 0 {name=l129 lab=rn}
C {sg13g2_pr/cap_cpara.sym} 6120 300 0 0 {name=CW35 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6120 270 0 0 {name=l130 lab=mv}
C {sg13g2_pr/cap_cpara.sym} 6300 300 0 0 {name=CW36 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6300 270 0 0 {name=l131 lab=supply_low}
C {sg13g2_pr/cap_cpara.sym} 6480 300 0 0 {name=CW37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6480 270 0 0 {name=l132 lab=supply_ok}
C {sg13g2_pr/cap_cpara.sym} 6660 300 0 0 {name=CW38 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6660 270 0 0 {name=l133 lab=mw}
C {sg13g2_pr/cap_cpara.sym} 6840 300 0 0 {name=CW39 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6840 270 0 0 {name=l134 lab=my}
C {sg13g2_pr/cap_cpara.sym} 7020 300 0 0 {name=CW40 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7020 270 0 0 {name=l135 lab=hy}
C {sg13g2_pr/cap_cpara.sym} 7200 300 0 0 {name=CW41 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 7200 270 0 0 {name=l136 lab=deep}
C {sg13g2_pr/cap_cpara.sym} 7380 300 0 0 {name=CW42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 7380 270 0 0 {name=l137 lab=dd}
T {CW8 on md is taken at the top of its routing estimate: at 2 fF, ngspice stopped with timestep too small on md during the 1 ms ramp at slow_cold} -100 460 0 0 0.16 0.16 {}
