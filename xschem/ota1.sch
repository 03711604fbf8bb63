v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cmctl}
C {opin.sym} -400 200 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {bias diode 5 uA in two 5u fingers. Every PMOS mirror uses this finger} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {tail 21 uA: eight mirror fingers, gm1 for a loaded GBW above 30 MHz} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1P l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=o1p}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=inp}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=tail}
T {PMOS pair 10 uA a side at 0.16 uA/sq for gm, 64 um2 for 0.39 mV sigma. Well tied to the tail: no body effect, more headroom} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M1N l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l13 lab=o1n}
C {lab_pin.sym} 1380 0 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 1420 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M3P l=10u w=23.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=o1p}
C {lab_pin.sym} 1780 0 0 1 {name=l18 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {fixed loads 7.9 uA (three fingers): 3/4 of the pair current at every corner, so the CM loop cannot latch with the outputs high. 234 um2 for offset} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M3N l=10u w=23.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l21 lab=o1n}
C {lab_pin.sym} 2180 0 0 1 {name=l22 lab=nbias}
C {lab_pin.sym} 2220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M4P l=2.4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=o1p}
C {lab_pin.sym} 180 300 0 1 {name=l26 lab=cmctl}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {CM adjust loads: two control-diode fingers, 2.6 uA when the error pair is balanced, 0 to 5.2 uA range} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M4N l=2.4u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=o1n}
C {lab_pin.sym} 580 300 0 1 {name=l30 lab=cmctl}
C {lab_pin.sym} 620 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MBN l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 980 300 0 1 {name=l34 lab=ibias}
C {lab_pin.sym} 1020 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vdd}
T {one finger: 2.6 uA into the NMOS bias diode} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNB l=10u w=7.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1380 300 0 1 {name=l38 lab=nbias}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vss}
T {NMOS bias diode, one 7.8u/10u finger at 3.4 uA/sq: low Vdsat, so the loads stay saturated at the fast corner. Every NMOS mirror uses this finger} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M6P l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1780 300 0 1 {name=l42 lab=ibias}
C {lab_pin.sym} 1820 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l44 lab=vdd}
T {second stage 26 uA: ten mirror fingers. At 13 uA the output pole left 45 degrees of loop margin at the fast corner} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=M6N l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 2180 300 0 1 {name=l46 lab=ibias}
C {lab_pin.sym} 2220 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M5P l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=m5p}
C {lab_pin.sym} 180 600 0 1 {name=l50 lab=o1p}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vss}
T {second stage NMOS at 1.6 uA/sq for gm/Id. L = 1 um halves its gate load on o1, whose pole with RZ sat near the crossover at L = 2 um} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5N l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=m5n}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=o1n}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MCP l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 980 600 0 1 {name=l58 lab=ncas}
C {lab_pin.sym} 1020 630 0 0 {name=l59 lab=m5p}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=vss}
T {NMOS cascode: removes the poor ro of M5 from the output. Four fingers at 26 uA hold M5 at the edge of saturation at the slow corner, where two left it 26 mV into triode} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MCN l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1380 600 0 1 {name=l62 lab=ncas}
C {lab_pin.sym} 1420 630 0 0 {name=l63 lab=m5n}
C {lab_pin.sym} 1420 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MBC l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l65 lab=ncas}
C {lab_pin.sym} 1780 600 0 1 {name=l66 lab=ibias}
C {lab_pin.sym} 1820 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=vdd}
T {quarter finger: 0.6 uA for the cascode bias} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MNC l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 2180 600 0 1 {name=l70 lab=ncas}
C {lab_pin.sym} 2220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l72 lab=vss}
T {cascode bias diode: strong inversion, Vgs about 0.15 V above the cascode gate-source voltage, so M5 keeps about 0.16 V and the output still reaches 0.25 V} 2240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RZP w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l73 lab=o1p}
C {lab_pin.sym} 200 930 0 0 {name=l74 lab=zp}
T {zero-nulling resistor, about 8.7 kOhm: puts the zero below the crossover for phase lead. Longer costs margin at the slow corner (its pole with o1), shorter at the fast corner} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RZN w=1u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l75 lab=o1n}
C {lab_pin.sym} 600 930 0 0 {name=l76 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=CCP model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l77 lab=zp}
C {lab_pin.sym} 1000 930 0 0 {name=l78 lab=outp}
T {Miller cap 0.73 pF: GBW = gm1/(2 pi Cc), 44 MHz with the integrator load at typical. 22 um for CM margin at the fast corner, a larger one adds lag at rcode 15} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CCN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 1 {name=l79 lab=zn}
C {lab_pin.sym} 1400 930 0 0 {name=l80 lab=outn}
