v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -400 20 -400 {}
N 20 -400 60 -400 {}
N 60 -400 220 -400 {}
N 220 -400 260 -400 {}
N 260 -400 420 -400 {}
N 420 -400 460 -400 {}
N 460 -400 620 -400 {}
N 620 -400 660 -400 {}
N 660 -400 820 -400 {}
N 820 -400 860 -400 {}
N 860 -400 1020 -400 {}
N 1020 -400 1060 -400 {}
N 1060 -400 1220 -400 {}
N 1220 -400 1260 -400 {}
N 1260 -400 1420 -400 {}
N 1420 -400 1460 -400 {}
N 1460 -400 1620 -400 {}
N 1620 -400 1660 -400 {}
N 1660 -400 1820 -400 {}
N 1820 -400 1860 -400 {}
N -200 -350 -20 -350 {}
N -20 -350 180 -350 {}
N 180 -350 380 -350 {}
N 380 -350 580 -350 {}
N 580 -350 780 -350 {}
N 780 -350 980 -350 {}
N 980 -350 1180 -350 {}
N 1180 -350 1380 -350 {}
N 1380 -350 1580 -350 {}
N 1580 -350 1780 -350 {}
N -200 -230 -20 -230 {}
N -20 -230 180 -230 {}
N 180 -230 380 -230 {}
N 380 -230 580 -230 {}
N 580 -230 780 -230 {}
N 780 -230 980 -230 {}
N 980 -230 1180 -230 {}
N 1180 -230 1380 -230 {}
N 1380 -230 1580 -230 {}
N 1580 -230 1780 -230 {}
N 20 -400 20 -330 {}
N 20 -270 20 -210 {}
N 20 -150 20 -100 {}
N 60 -400 60 -300 {}
N 60 -300 60 -180 {}
N 20 -300 60 -300 {}
N 20 -180 60 -180 {}
N -20 -350 -20 -300 {}
N -20 -230 -20 -180 {}
N 220 -400 220 -330 {}
N 220 -270 220 -210 {}
N 220 -150 220 -100 {}
N 260 -400 260 -300 {}
N 260 -300 260 -180 {}
N 220 -300 260 -300 {}
N 220 -180 260 -180 {}
N 180 -350 180 -300 {}
N 180 -230 180 -180 {}
N 420 -400 420 -330 {}
N 420 -270 420 -210 {}
N 420 -150 420 -100 {}
N 460 -400 460 -300 {}
N 460 -300 460 -180 {}
N 420 -300 460 -300 {}
N 420 -180 460 -180 {}
N 380 -350 380 -300 {}
N 380 -230 380 -180 {}
N 620 -400 620 -330 {}
N 620 -270 620 -210 {}
N 620 -150 620 -100 {}
N 660 -400 660 -300 {}
N 660 -300 660 -180 {}
N 620 -300 660 -300 {}
N 620 -180 660 -180 {}
N 580 -350 580 -300 {}
N 580 -230 580 -180 {}
N 820 -400 820 -330 {}
N 820 -270 820 -210 {}
N 820 -150 820 -100 {}
N 860 -400 860 -300 {}
N 860 -300 860 -180 {}
N 820 -300 860 -300 {}
N 820 -180 860 -180 {}
N 780 -350 780 -300 {}
N 780 -230 780 -180 {}
N 1020 -400 1020 -330 {}
N 1020 -270 1020 -210 {}
N 1020 -150 1020 -100 {}
N 1060 -400 1060 -300 {}
N 1060 -300 1060 -180 {}
N 1020 -300 1060 -300 {}
N 1020 -180 1060 -180 {}
N 980 -350 980 -300 {}
N 980 -230 980 -180 {}
N 1220 -400 1220 -330 {}
N 1220 -270 1220 -210 {}
N 1220 -150 1220 -100 {}
N 1260 -400 1260 -300 {}
N 1260 -300 1260 -180 {}
N 1220 -300 1260 -300 {}
N 1220 -180 1260 -180 {}
N 1180 -350 1180 -300 {}
N 1180 -230 1180 -180 {}
N 1420 -400 1420 -330 {}
N 1420 -270 1420 -210 {}
N 1420 -150 1420 -100 {}
N 1460 -400 1460 -300 {}
N 1460 -300 1460 -180 {}
N 1420 -300 1460 -300 {}
N 1420 -180 1460 -180 {}
N 1380 -350 1380 -300 {}
N 1380 -230 1380 -180 {}
N 1620 -400 1620 -330 {}
N 1620 -270 1620 -210 {}
N 1620 -150 1620 -100 {}
N 1660 -400 1660 -300 {}
N 1660 -300 1660 -180 {}
N 1620 -300 1660 -300 {}
N 1620 -180 1660 -180 {}
N 1580 -350 1580 -300 {}
N 1580 -230 1580 -180 {}
N 1820 -400 1820 -330 {}
N 1820 -270 1820 -210 {}
N 1820 -150 1820 -100 {}
N 1860 -400 1860 -300 {}
N 1860 -300 1860 -180 {}
N 1820 -300 1860 -300 {}
N 1820 -180 1860 -180 {}
N 1780 -350 1780 -300 {}
N 1780 -230 1780 -180 {}
N 20 -100 220 -100 {}
N 220 -100 420 -100 {}
N 420 -100 620 -100 {}
N 620 -100 820 -100 {}
N 820 -100 1020 -100 {}
N 1020 -100 1220 -100 {}
N 1220 -100 1420 -100 {}
N 1420 -100 1620 -100 {}
N 1620 -100 1700 -100 {}
N 1700 -100 1820 -100 {}
N 1820 -100 1920 -100 {}
N 1920 -100 2000 -100 {}
N 1920 -100 1920 -60 {}
N 1920 -60 1920 -30 {}
N 1860 0 1880 0 {}
N 1860 -60 1860 0 {}
N 1860 -60 1920 -60 {}
N 1920 0 1960 0 {}
N 1960 0 1960 100 {}
N 1920 30 1920 100 {}
N 1700 -100 1700 -30 {}
N 1700 30 1700 100 {}
N -200 100 1700 100 {}
N 1700 100 1920 100 {}
N 1920 100 1960 100 {}
T {ctat_junction: the junction and its bias legs} -200 -560 0 0 0.4 0.4 {}
T {MP1S to MP10S: unit leg sources, 2u/20u; ten legs give 1 uA at tt.   MP1C to MP10C: unit leg cascodes, 2u/2u} -200 -500 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -350 0 0 {name=p3 lab=pbias}
C {iopin.sym} -200 -230 0 0 {name=p4 lab=pcas}
C {iopin.sym} 2000 -100 0 1 {name=p5 lab=vbe}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MP2C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP3S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 0 {name=MP3C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP4S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=MP4C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP5S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -180 0 0 {name=MP5C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP6S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=MP6C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP7S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=MP7C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP8S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -180 0 0 {name=MP8C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MP9S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -180 0 0 {name=MP9C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP10S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -180 0 0 {name=MP10C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {one emitter (Nx 1): VBE stays inside the model's fitted range at 1 uA} 1960 40 0 0 0.2 0.2 {}
T {selft 0: self-heating stalls the model at low current and cold} 1960 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {estimated wire load} 1720 40 0 0 0.2 0.2 {}
