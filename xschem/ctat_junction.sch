v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=pbias}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=pcas}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vbe}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP1S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {unit leg source; 10 legs give 1 uA at tt} 60 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MP1C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=vbe}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 20 -510 0 1 {name=l7 lab=m1}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vdd}
T {unit leg cascode} 60 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MP2S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l9 lab=m2}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdd}
T {unit leg source} 460 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=MP2C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l13 lab=vbe}
C {lab_pin.sym} 380 -480 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 420 -510 0 1 {name=l15 lab=m2}
C {lab_pin.sym} 420 -480 0 1 {name=l16 lab=vdd}
T {unit leg cascode} 460 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MP3S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l17 lab=m3}
C {lab_pin.sym} 780 -600 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 820 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -600 0 1 {name=l20 lab=vdd}
T {unit leg source} 860 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=MP3C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=l21 lab=vbe}
C {lab_pin.sym} 780 -480 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 820 -510 0 1 {name=l23 lab=m3}
C {lab_pin.sym} 820 -480 0 1 {name=l24 lab=vdd}
T {unit leg cascode} 860 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MP4S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l25 lab=m4}
C {lab_pin.sym} 1180 -600 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1220 -630 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l28 lab=vdd}
T {unit leg source} 1260 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=MP4C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l29 lab=vbe}
C {lab_pin.sym} 1180 -480 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 1220 -510 0 1 {name=l31 lab=m4}
C {lab_pin.sym} 1220 -480 0 1 {name=l32 lab=vdd}
T {unit leg cascode} 1260 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MP5S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l33 lab=m5}
C {lab_pin.sym} 1580 -600 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1620 -630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 -600 0 1 {name=l36 lab=vdd}
T {unit leg source} 1660 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -480 0 0 {name=MP5C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l37 lab=vbe}
C {lab_pin.sym} 1580 -480 0 0 {name=l38 lab=pcas}
C {lab_pin.sym} 1620 -510 0 1 {name=l39 lab=m5}
C {lab_pin.sym} 1620 -480 0 1 {name=l40 lab=vdd}
T {unit leg cascode} 1660 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -600 0 0 {name=MP6S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l41 lab=m6}
C {lab_pin.sym} 1980 -600 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 2020 -630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 -600 0 1 {name=l44 lab=vdd}
T {unit leg source} 2060 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -480 0 0 {name=MP6C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l45 lab=vbe}
C {lab_pin.sym} 1980 -480 0 0 {name=l46 lab=pcas}
C {lab_pin.sym} 2020 -510 0 1 {name=l47 lab=m6}
C {lab_pin.sym} 2020 -480 0 1 {name=l48 lab=vdd}
T {unit leg cascode} 2060 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MP7S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l49 lab=m7}
C {lab_pin.sym} 2380 -600 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 2420 -630 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 -600 0 1 {name=l52 lab=vdd}
T {unit leg source} 2460 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -480 0 0 {name=MP7C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -450 0 1 {name=l53 lab=vbe}
C {lab_pin.sym} 2380 -480 0 0 {name=l54 lab=pcas}
C {lab_pin.sym} 2420 -510 0 1 {name=l55 lab=m7}
C {lab_pin.sym} 2420 -480 0 1 {name=l56 lab=vdd}
T {unit leg cascode} 2460 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -600 0 0 {name=MP8S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -570 0 1 {name=l57 lab=m8}
C {lab_pin.sym} 2780 -600 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 2820 -630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2820 -600 0 1 {name=l60 lab=vdd}
T {unit leg source} 2860 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -480 0 0 {name=MP8C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -450 0 1 {name=l61 lab=vbe}
C {lab_pin.sym} 2780 -480 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 2820 -510 0 1 {name=l63 lab=m8}
C {lab_pin.sym} 2820 -480 0 1 {name=l64 lab=vdd}
T {unit leg cascode} 2860 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=MP9S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 1 {name=l65 lab=m9}
C {lab_pin.sym} 3180 -600 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 3220 -630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 3220 -600 0 1 {name=l68 lab=vdd}
T {unit leg source} 3260 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -480 0 0 {name=MP9C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -450 0 1 {name=l69 lab=vbe}
C {lab_pin.sym} 3180 -480 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 3220 -510 0 1 {name=l71 lab=m9}
C {lab_pin.sym} 3220 -480 0 1 {name=l72 lab=vdd}
T {unit leg cascode} 3260 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -600 0 0 {name=MP10S l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 1 {name=l73 lab=m10}
C {lab_pin.sym} 3580 -600 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 3620 -630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3620 -600 0 1 {name=l76 lab=vdd}
T {unit leg source} 3660 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -480 0 0 {name=MP10C l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -450 0 1 {name=l77 lab=vbe}
C {lab_pin.sym} 3580 -480 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 3620 -510 0 1 {name=l79 lab=m10}
C {lab_pin.sym} 3620 -480 0 1 {name=l80 lab=vdd}
T {unit leg cascode} 3660 -500 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 1 {name=l81 lab=vbe}
C {lab_pin.sym} -20 0 0 0 {name=l82 lab=vbe}
C {lab_pin.sym} 20 30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l84 lab=vss}
T {one emitter (Nx 1) keeps VBE inside the model's fitted range at 1 uA; selft 0 because self-heating stalls the model at low current and cold} 60 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l85 lab=vbe}
C {lab_pin.sym} 500 30 0 0 {name=l86 lab=vss}
T {estimated wire load} 530 -20 0 0 0.20 0.20 {}
T {Generated by xschem/generate_bias_cells.py} -400 -520 0 0 0.30 0.30 {}
