v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {opin.sym} -400 120 0 0 {name=p4 lab=bs}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=set}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {same load on outp and outn in every latch state} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=set}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=reset}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=holdb}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=holdb}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=set}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {AOI21: qb = not(q or (set and holdb))} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=a}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=holdb}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {hold high keeps the state} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=qb}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=q}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=c}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=set}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l41 lab=c}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=holdb}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 940 260 0 0 {name=l46 lab=q}
C {lab_pin.sym} 980 230 0 0 {name=l47 lab=c}
C {lab_pin.sym} 980 260 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l49 lab=q}
C {lab_pin.sym} 1260 260 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 1300 290 0 0 {name=l51 lab=b}
C {lab_pin.sym} 1300 260 0 0 {name=l52 lab=vss}
T {AOI21: q = not(qb or (reset and holdb))} 1320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l53 lab=b}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=holdb}
C {lab_pin.sym} 1620 290 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1900 260 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1940 290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l61 lab=d}
C {lab_pin.sym} 2220 260 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 2260 230 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2260 260 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l65 lab=d}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=holdb}
C {lab_pin.sym} 20 490 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l69 lab=q}
C {lab_pin.sym} 300 520 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 340 490 0 0 {name=l71 lab=d}
C {lab_pin.sym} 340 520 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M19n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l73 lab=qi}
C {lab_pin.sym} 620 520 0 0 {name=l74 lab=q}
C {lab_pin.sym} 660 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l76 lab=vss}
T {q buffer} 680 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M19p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l77 lab=qi}
C {lab_pin.sym} 940 520 0 0 {name=l78 lab=q}
C {lab_pin.sym} 980 490 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M21n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l81 lab=qbi}
C {lab_pin.sym} 1260 520 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1300 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l84 lab=vss}
T {dummy, loads qb like q} 1320 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M21p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l85 lab=qbi}
C {lab_pin.sym} 1580 520 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1620 490 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=M23n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l89 lab=bs}
C {lab_pin.sym} 1900 520 0 0 {name=l90 lab=qi}
C {lab_pin.sym} 1940 550 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l92 lab=vss}
T {bs drive for dacdrv and the output} 1960 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=M23p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l93 lab=bs}
C {lab_pin.sym} 2220 520 0 0 {name=l94 lab=qi}
C {lab_pin.sym} 2260 490 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2260 520 0 0 {name=l96 lab=vdd}
