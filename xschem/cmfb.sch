v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcmo}
C {opin.sym} -400 120 0 0 {name=p4 lab=cmctl}
C {ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RSP1 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=rsp_1}
T {sense string 4 x 125 kOhm a side} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RSP2 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=rsp_1}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=rsp_2}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RSP3 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=rsp_2}
C {lab_pin.sym} 1000 30 0 0 {name=l6 lab=rsp_3}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RSP4 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l7 lab=rsp_3}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=cms}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RSN1 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1800 30 0 0 {name=l10 lab=rsn_1}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RSN2 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l11 lab=rsn_1}
C {lab_pin.sym} 2200 30 0 0 {name=l12 lab=rsn_2}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RSN3 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 1 {name=l13 lab=rsn_2}
C {lab_pin.sym} 200 330 0 0 {name=l14 lab=rsn_3}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RSN4 w=0.5u l=240u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l15 lab=rsn_3}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CSP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1000 330 0 0 {name=l18 lab=cms}
T {100 fF across each sense string, about its own line capacitance: keeps the sensed CM flat up to the CM crossover} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CSN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 1400 330 0 0 {name=l20 lab=cms}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MET l=10u w=7.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l21 lab=etail}
C {lab_pin.sym} 1780 300 0 1 {name=l22 lab=nbias}
C {lab_pin.sym} 1820 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l24 lab=vss}
T {error amp tail 2.6 uA: one NMOS mirror finger} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=ME1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l25 lab=ea}
C {lab_pin.sym} 2180 300 0 1 {name=l26 lab=cms}
C {lab_pin.sym} 2220 330 0 0 {name=l27 lab=etail}
C {lab_pin.sym} 2220 300 0 0 {name=l28 lab=vss}
T {error pair 1.3 uA a side: gate at 0.55 V leaves tail headroom} 2240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=ME2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=eb}
C {lab_pin.sym} 180 600 0 1 {name=l30 lab=vcmo}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=etail}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MEA l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l33 lab=ea}
C {lab_pin.sym} 580 600 0 1 {name=l34 lab=ea}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=vdd}
T {dummy diode keeps the pair drains equal} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MEB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l37 lab=eb}
C {lab_pin.sym} 980 600 0 1 {name=l38 lab=eb}
C {lab_pin.sym} 1020 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MEC l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l41 lab=cmctl}
C {lab_pin.sym} 1380 600 0 1 {name=l42 lab=eb}
C {lab_pin.sym} 1420 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l44 lab=vdd}
T {branch current 1:1 into the control diode, 1.3 uA nominal. Short L for a fast mirror pole} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MED l=2.4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l45 lab=cmctl}
C {lab_pin.sym} 1780 600 0 1 {name=l46 lab=cmctl}
C {lab_pin.sym} 1820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l48 lab=vss}
T {control diode: one finger of the adjust loads, which mirror it 1:2. Small gates keep the control pole near 17 MHz} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MCD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l49 lab=catch}
C {lab_pin.sym} 180 900 0 1 {name=l50 lab=cms}
C {lab_pin.sym} 220 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l52 lab=vss}
T {start-up catch: holds catch low once the sensed CM is above 0.15 V (fast) to 0.36 V (slow), far below the 0.55 V working point. MCD and MCF are minimum size, so cms and cmctl are barely loaded} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MCU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l53 lab=catch}
C {lab_pin.sym} 580 900 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l55 lab=catch_mid}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vdd}
T {weak pull-up of catch, two long PMOS in series: 0.21 to 0.34 uA, carried by MCD in normal use} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MCU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l57 lab=catch_mid}
C {lab_pin.sym} 980 900 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1020 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MCF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1380 900 0 1 {name=l62 lab=catch}
C {lab_pin.sym} 1420 930 0 0 {name=l63 lab=cmctl}
C {lab_pin.sym} 1420 900 0 0 {name=l64 lab=vss}
T {catch follower: while the outputs sit near vss after power-up it drives cmctl up (17 to 54 uA into 0.37 V), so the adjust loads pull the first stage down far harder than the CM loop, whose pull-down margin is 2.6 uA. Off in normal use, gate below source} 1440 940 0 0 0.2 0.2 {}
