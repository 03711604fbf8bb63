v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=r0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=r1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=r2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=r3}
C {opin.sym} -400 160 0 0 {name=p5 lab=s0}
C {opin.sym} -400 200 0 0 {name=p6 lab=s1}
C {opin.sym} -400 240 0 0 {name=p7 lab=t0}
C {opin.sym} -400 280 0 0 {name=p8 lab=t1}
C {opin.sym} -400 320 0 0 {name=p9 lab=t2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=s0}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=r0}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {s0 = not r0} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=s0}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=r0}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=r1}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {s1 = not r1} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1380 0 0 1 {name=l14 lab=r1}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 1780 0 0 1 {name=l18 lab=r3}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vdd}
T {t1 = not r3} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 2180 0 0 1 {name=l22 lab=r3}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=t0}
C {lab_pin.sym} 180 300 0 1 {name=l26 lab=r3}
C {lab_pin.sym} 220 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd}
T {t0 = r3 nand r2} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=t0}
C {lab_pin.sym} 580 300 0 1 {name=l30 lab=r2}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=t0}
C {lab_pin.sym} 980 300 0 1 {name=l34 lab=r3}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=x0}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=x0}
C {lab_pin.sym} 1380 300 0 1 {name=l38 lab=r2}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l41 lab=x1}
C {lab_pin.sym} 1780 300 0 1 {name=l42 lab=r3}
C {lab_pin.sym} 1820 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=vdd}
T {t2 = r3 nor r2} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l45 lab=t2}
C {lab_pin.sym} 2180 300 0 1 {name=l46 lab=r2}
C {lab_pin.sym} 2220 270 0 0 {name=l47 lab=x1}
C {lab_pin.sym} 2220 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=t2}
C {lab_pin.sym} 180 600 0 1 {name=l50 lab=r3}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=r2}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
