v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vg}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=s1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF1 w=0.5u l=73.521u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=top}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=rf_1}
T {fixed part 0.75 x 200 kOhm less five closed switches, in four pieces. 0.5 um wide keeps the line capacitance low} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF2 w=0.5u l=73.521u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=rf_1}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=rf_2}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RF3 w=0.5u l=73.521u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=rf_2}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=rf_3}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RF4 w=0.5u l=73.521u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l7 lab=rf_3}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=n5}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RU0 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 1800 30 0 0 {name=l10 lab=vg}
T {one unit 7.733 kOhm (3.87 % of nominal). Every segment is built of this piece, so the steps are equal} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RUA1 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 2200 30 0 0 {name=l12 lab=rua_1}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RUA2 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l13 lab=rua_1}
C {lab_pin.sym} 200 330 0 0 {name=l14 lab=n1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RT01 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l15 lab=n3}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=rt0_1}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RT02 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l17 lab=rt0_1}
C {lab_pin.sym} 1000 330 0 0 {name=l18 lab=rt0_2}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RT03 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 1 {name=l19 lab=rt0_2}
C {lab_pin.sym} 1400 330 0 0 {name=l20 lab=rt0_3}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RT04 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l21 lab=rt0_3}
C {lab_pin.sym} 1800 330 0 0 {name=l22 lab=n2}
C {sg13g2_pr/rppd.sym} 2200 300 0 0 {name=RT11 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 1 {name=l23 lab=n4}
C {lab_pin.sym} 2200 330 0 0 {name=l24 lab=rt1_1}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RT12 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l25 lab=rt1_1}
C {lab_pin.sym} 200 630 0 0 {name=l26 lab=rt1_2}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RT13 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l27 lab=rt1_2}
C {lab_pin.sym} 600 630 0 0 {name=l28 lab=rt1_3}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RT14 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l29 lab=rt1_3}
C {lab_pin.sym} 1000 630 0 0 {name=l30 lab=n3}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RT21 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l31 lab=n5}
C {lab_pin.sym} 1400 630 0 0 {name=l32 lab=rt2_1}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RT22 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l33 lab=rt2_1}
C {lab_pin.sym} 1800 630 0 0 {name=l34 lab=rt2_2}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RT23 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 1 {name=l35 lab=rt2_2}
C {lab_pin.sym} 2200 630 0 0 {name=l36 lab=rt2_3}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RT24 w=0.5u l=14.953u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l37 lab=rt2_3}
C {lab_pin.sym} 200 930 0 0 {name=l38 lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 580 900 0 1 {name=l40 lab=s0}
C {lab_pin.sym} 620 930 0 0 {name=l41 lab=vg}
C {lab_pin.sym} 620 900 0 0 {name=l42 lab=vss}
T {W=8u, minimum L: on resistance near 2 % of a step (0.1 % of R), which tuning absorbs; wider switches load the string and delay the DAC current} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 980 900 0 1 {name=l44 lab=s1}
C {lab_pin.sym} 1020 930 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 1020 900 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MT0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l47 lab=n3}
C {lab_pin.sym} 1380 900 0 1 {name=l48 lab=t0}
C {lab_pin.sym} 1420 930 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 1420 900 0 0 {name=l50 lab=vss}
T {thermometer: t2 (top) opens first, so a closed switch never has more than 3 open units below it} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MT1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 1780 900 0 1 {name=l52 lab=t1}
C {lab_pin.sym} 1820 930 0 0 {name=l53 lab=n3}
C {lab_pin.sym} 1820 900 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MT2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l55 lab=n5}
C {lab_pin.sym} 2180 900 0 1 {name=l56 lab=t2}
C {lab_pin.sym} 2220 930 0 0 {name=l57 lab=n4}
C {lab_pin.sym} 2220 900 0 0 {name=l58 lab=vss}
