v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -180 20 -180 {}
N 20 -180 80 -180 {}
N 20 -180 20 -130 {}
N 80 -180 80 -100 {}
N 80 -100 80 60 {}
N 20 -100 80 -100 {}
N 20 60 80 60 {}
N 20 -70 20 -40 {}
N 20 -40 20 -10 {}
N 20 -10 20 30 {}
N -20 -100 -20 -40 {}
N -20 -40 20 -40 {}
N 20 -10 180 -10 {}
N 180 -10 240 -10 {}
N 180 -10 180 0 {}
N -20 60 -20 90 {}
N -20 90 20 90 {}
N 20 90 20 140 {}
N -200 140 20 140 {}
N 20 140 180 140 {}
N 180 60 180 140 {}
T {vdiv: two-transistor divider of vbe} -200 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPT l=8.5u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPB l=8.5u w=144u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv: the divider sees under 0.9 V, an hv PMOS passes only pA} 100 -150 0 0 0.2 0.2 {}
T {255 um2 for matching: its offset scales onto VREF} 100 -130 0 0 0.2 0.2 {}
T {4.8 x MPT, in MPT's n-well on vin} 100 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vin}
C {iopin.sym} 240 -10 0 1 {name=p2 lab=vout}
C {sg13g2_pr/cap_cpara.sym} 180 30 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 260 20 0 0 0.2 0.2 {}
C {iopin.sym} -200 140 0 0 {name=p3 lab=vss}
T {Both devices run in weak inversion, MPT at an inversion level near 0.007 at tt and MPB lower,} -200 200 0 0 0.2 0.2 {}
T {which raises the zero-TC voltage of junction and divider from 0.558 to 0.627 V at tt.} -200 220 0 0 0.2 0.2 {}
T {The divider carries about 0.5 nA at ss and -40 C, so vdiv is the slowest node at a cold start.} -200 240 0 0 0.2 0.2 {}
