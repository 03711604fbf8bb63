v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib2}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode, 1 uA at 1 sq in moderate inversion} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {K = 4 against M1 sets gm = 2(1-1/sqrt K)/R} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=158u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=vss}
T {sets the core current, 1 uA typical} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=vdd}
T {mirror diode, L = 2u so the mirror ratio stays near 1} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=vdd}
T {mirror output into M1} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=ib1}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=vss}
T {ib1 output, 5x M1 for 5 uA} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M6 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l23 lab=ib2}
C {lab_pin.sym} 1900 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l26 lab=vss}
T {ib2 output, 5x M1 for 5 uA} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M7 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l27 lab=ib3}
C {lab_pin.sym} 2220 0 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l30 lab=vss}
T {ib3 output, 5x M1 for 5 uA} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=su1}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=vdd}
T {weak pull-up, four in series, under 0.2 uA} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l35 lab=su2}
C {lab_pin.sym} 300 260 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 340 230 0 0 {name=l37 lab=su1}
C {lab_pin.sym} 340 260 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l39 lab=su3}
C {lab_pin.sym} 620 260 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 660 230 0 0 {name=l41 lab=su2}
C {lab_pin.sym} 660 260 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l43 lab=st}
C {lab_pin.sym} 940 260 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=su3}
C {lab_pin.sym} 980 260 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l47 lab=st}
C {lab_pin.sym} 1260 260 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1300 290 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l50 lab=vss}
T {sinks about 2 uA once the core runs, ten times the pull-up, so st falls} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 1580 260 0 0 {name=l52 lab=st}
C {lab_pin.sym} 1620 290 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l54 lab=vss}
T {pulls pb low while st is high, kicks the core} 1640 305 0 0 0.2 0.2 {}
