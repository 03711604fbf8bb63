v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB0 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {diode for the 5 uA that the bias block pulls} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {opens the bias path when disabled} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 940 -30 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vdd}
T {parks the mirror off when disabled} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MB1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=nd}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vdd}
T {1:1 copy of the 5 uA} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MN0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=vss}
T {4 sq, moderate inversion so the tails need little headroom} 1680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {tails off when disabled} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MTA l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l25 lab=sa}
C {lab_pin.sym} 2340 0 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 2380 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=vss}
T {5 uA tail of pair A} 2400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=MTB l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 2700 0 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 2740 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l32 lab=vss}
T {5 uA tail of pair B} 2760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=sa}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
T {small side, 1/6 of the tail; short L keeps square-law gain} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M2 l=0.4u w=0.4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 580 230 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=vss}
T {5x unbalance, even part of the pair current} 600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=M3 l=0.4u w=0.4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 940 230 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 940 200 0 0 {name=l44 lab=vss}
T {cross-coupled copy of M2, odd terms cancel} 960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M4 l=0.4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1260 200 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1300 230 0 0 {name=l47 lab=sb}
C {lab_pin.sym} 1300 200 0 0 {name=l48 lab=vss}
T {cross-coupled copy of M1} 1320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1640 200 0 0 {name=RL1 w=0.5u l=106u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1640 230 0 0 {name=l50 lab=rl1}
T {220k load in four pieces, 300 mV step from 1.4 uA} 1680 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RL2 w=0.5u l=106u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l51 lab=rl1}
C {lab_pin.sym} 2000 230 0 0 {name=l52 lab=rl2}
C {sg13g2_pr/rppd.sym} 2360 200 0 0 {name=RL3 w=0.5u l=106u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 170 0 0 {name=l53 lab=rl2}
C {lab_pin.sym} 2360 230 0 0 {name=l54 lab=rl3}
C {sg13g2_pr/rppd.sym} 2720 200 0 0 {name=RL4 w=0.5u l=106u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 170 0 0 {name=l55 lab=rl3}
C {lab_pin.sym} 2720 230 0 0 {name=l56 lab=out}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l57 lab=out}
C {lab_pin.sym} 200 430 0 0 {name=l58 lab=vss}
T {output route} 240 445 0 0 0.2 0.2 {}
