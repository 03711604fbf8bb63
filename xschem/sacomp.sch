v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input pair, 2 um2 for about 4 mV offset sigma} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {matched to M1, drawn apart} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {tail switch} 680 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {latch NMOS, outp falls when inp > inn} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {latch PMOS} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {precharge of the outputs while clk is low} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=vdd}
T {precharge of the pair drains} 360 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=vdd}
