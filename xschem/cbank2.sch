v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vg}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=c3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=park}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CF model=cap_cmim w=39.154u l=39.154u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=vg}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=out}
T {fixed 2.306 pF, bottom plate on the OTA output} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C0 model=cap_cmim w=3.401u l=3.401u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=b0}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=out}
T {unit 17.89 fF (0.733 % of nominal)} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=3.401u l=3.401u m=2 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=b1}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C2 model=cap_cmim w=3.401u l=3.401u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l7 lab=b2}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=3.401u l=3.401u m=8 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l9 lab=b3}
C {lab_pin.sym} 1800 30 0 0 {name=l10 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 2180 0 0 1 {name=l12 lab=c0}
C {lab_pin.sym} 2220 30 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 2220 0 0 0 {name=l14 lab=vss}
T {switch at the virtual ground, W scaled with the branch} 2240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MK0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 180 300 0 1 {name=l16 lab=k0}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=park}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=vss}
T {parks an open branch} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=k0}
C {lab_pin.sym} 580 300 0 1 {name=l20 lab=c0}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=k0}
C {lab_pin.sym} 980 300 0 1 {name=l24 lab=c0}
C {lab_pin.sym} 1020 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l27 lab=b1}
C {lab_pin.sym} 1380 300 0 1 {name=l28 lab=c1}
C {lab_pin.sym} 1420 330 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l31 lab=b1}
C {lab_pin.sym} 1780 300 0 1 {name=l32 lab=k1}
C {lab_pin.sym} 1820 330 0 0 {name=l33 lab=park}
C {lab_pin.sym} 1820 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l35 lab=k1}
C {lab_pin.sym} 2180 300 0 1 {name=l36 lab=c1}
C {lab_pin.sym} 2220 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l39 lab=k1}
C {lab_pin.sym} 180 600 0 1 {name=l40 lab=c1}
C {lab_pin.sym} 220 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=b2}
C {lab_pin.sym} 580 600 0 1 {name=l44 lab=c2}
C {lab_pin.sym} 620 630 0 0 {name=l45 lab=vg}
C {lab_pin.sym} 620 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l47 lab=b2}
C {lab_pin.sym} 980 600 0 1 {name=l48 lab=k2}
C {lab_pin.sym} 1020 630 0 0 {name=l49 lab=park}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l51 lab=k2}
C {lab_pin.sym} 1380 600 0 1 {name=l52 lab=c2}
C {lab_pin.sym} 1420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l55 lab=k2}
C {lab_pin.sym} 1780 600 0 1 {name=l56 lab=c2}
C {lab_pin.sym} 1820 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l59 lab=b3}
C {lab_pin.sym} 2180 600 0 1 {name=l60 lab=c3}
C {lab_pin.sym} 2220 630 0 0 {name=l61 lab=vg}
C {lab_pin.sym} 2220 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MK3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l63 lab=b3}
C {lab_pin.sym} 180 900 0 1 {name=l64 lab=k3}
C {lab_pin.sym} 220 930 0 0 {name=l65 lab=park}
C {lab_pin.sym} 220 900 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l67 lab=k3}
C {lab_pin.sym} 580 900 0 1 {name=l68 lab=c3}
C {lab_pin.sym} 620 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l71 lab=k3}
C {lab_pin.sym} 980 900 0 1 {name=l72 lab=c3}
C {lab_pin.sym} 1020 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l74 lab=vss}
