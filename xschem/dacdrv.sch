v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=bs}
C {opin.sym} -400 40 0 0 {name=p2 lab=dacp}
C {opin.sym} -400 80 0 0 {name=p3 lab=dacn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bs}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {gate of the dacp stage} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=bs}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {gate of the dacn stage} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=gn}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=dacp}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vref}
T {on with vsg = vref, under 200 Ohm at the slow corner} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=dacp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {on with vgs = vdd} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=dacn}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=gn}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vref}
T {well on vref, gate up to vdd keeps it off} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=dacn}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=dacp}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=vss}
T {line to the Rdac bank} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 260 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l35 lab=dacn}
C {lab_pin.sym} 320 290 0 0 {name=l36 lab=vss}
