v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {weak tail keeps the pair in weak inversion, high gm/I against the latch offset} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1 l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 580 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vss}
T {60 um2 for 0.7 mV pair sigma, half the drain overlap of 20/3 against leakage into the hold node, W/L 1.7 to decide within cmp_clk from 125 fF holds} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2 l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
T {separate instance, own mismatch draw} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=op}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=on}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
T {latch NMOS, 16 um2, its offset is divided by the pair gain} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=on}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=op}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1660 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=on}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=op}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {latch PMOS, 16 um2} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 0 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2340 0 0 0 {name=l26 lab=op}
C {lab_pin.sym} 2380 -30 0 0 {name=l27 lab=on}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2700 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2740 -30 0 0 {name=l31 lab=op}
C {lab_pin.sym} 2740 0 0 0 {name=l32 lab=vdd}
T {reset to vdd} 2760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=on}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 580 170 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=vdd}
T {resets the pair drains, no memory} 600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 940 170 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 940 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l46 lab=op}
C {lab_pin.sym} 1300 170 0 0 {name=l47 lab=opb}
C {lab_pin.sym} 1300 200 0 0 {name=l48 lab=vdd}
T {inverters on both latch sides} 1320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l49 lab=opb}
C {lab_pin.sym} 1620 200 0 0 {name=l50 lab=op}
C {lab_pin.sym} 1660 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=on}
C {lab_pin.sym} 2020 170 0 0 {name=l55 lab=onb}
C {lab_pin.sym} 2020 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 200 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 170 0 0 {name=l57 lab=onb}
C {lab_pin.sym} 2340 200 0 0 {name=l58 lab=on}
C {lab_pin.sym} 2380 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 200 0 0 {name=MOA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2700 200 0 0 {name=l62 lab=op}
C {lab_pin.sym} 2740 170 0 0 {name=l63 lab=oa}
C {lab_pin.sym} 2740 200 0 0 {name=l64 lab=vdd}
T {out = NOR(op, onb): high only after the latch has split, no glitch while both sides fall} 2760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MOA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l65 lab=oa}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=onb}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=out}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MOA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l69 lab=out}
C {lab_pin.sym} 540 400 0 0 {name=l70 lab=op}
C {lab_pin.sym} 580 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 400 0 0 {name=MOA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 0 {name=l73 lab=out}
C {lab_pin.sym} 900 400 0 0 {name=l74 lab=onb}
C {lab_pin.sym} 940 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 940 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=MOB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l78 lab=on}
C {lab_pin.sym} 1300 370 0 0 {name=l79 lab=ob}
C {lab_pin.sym} 1300 400 0 0 {name=l80 lab=vdd}
T {mirror NOR balances the latch load} 1320 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 400 0 0 {name=MOB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 430 0 0 {name=l81 lab=ob}
C {lab_pin.sym} 1620 400 0 0 {name=l82 lab=opb}
C {lab_pin.sym} 1660 370 0 0 {name=l83 lab=dum}
C {lab_pin.sym} 1660 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MOB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l85 lab=dum}
C {lab_pin.sym} 1980 400 0 0 {name=l86 lab=on}
C {lab_pin.sym} 2020 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 400 0 0 {name=MOB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 370 0 0 {name=l89 lab=dum}
C {lab_pin.sym} 2340 400 0 0 {name=l90 lab=opb}
C {lab_pin.sym} 2380 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2380 400 0 0 {name=l92 lab=vss}
