v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trk}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trk_b}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rst_b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=sel}
C {ipin.sym} -400 400 0 0 {name=p11 lab=sel_b}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=botp}
T {61 fF, loads OTA1 lightly and keeps kT/C near 0.3 mV} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CN model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=topn}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=botn}
T {matches CP} 600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MTPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 900 0 0 0 {name=l6 lab=trk}
C {lab_pin.sym} 940 30 0 0 {name=l7 lab=botp}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=vss}
T {bottom plate follows the input, opens at the falling edge} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MTPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=trk_b}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=botp}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MTNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=trk}
C {lab_pin.sym} 1660 30 0 0 {name=l15 lab=botn}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MTNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=trk_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=botn}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 0 0 0 {name=MRPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l21 lab=topp}
C {lab_pin.sym} 2340 0 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 2380 30 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 2380 0 0 0 {name=l24 lab=vss}
T {half size, less charge onto the floating top plate} 2400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MRPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 30 0 0 {name=l25 lab=topp}
C {lab_pin.sym} 2700 0 0 0 {name=l26 lab=rst_b}
C {lab_pin.sym} 2740 -30 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 2740 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MRNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l29 lab=topn}
C {lab_pin.sym} 180 200 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MRNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l33 lab=topn}
C {lab_pin.sym} 540 200 0 0 {name=l34 lab=rst_b}
C {lab_pin.sym} 580 170 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MOPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l37 lab=topp}
C {lab_pin.sym} 900 200 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 940 230 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 940 200 0 0 {name=l40 lab=vss}
T {only gate load behind it} 960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MOPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l41 lab=topp}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=sel_b}
C {lab_pin.sym} 1300 170 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1300 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l45 lab=topn}
C {lab_pin.sym} 1620 200 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 1660 230 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1660 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l49 lab=topn}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=sel_b}
C {lab_pin.sym} 2020 170 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 2020 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2360 200 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2360 170 0 0 {name=l53 lab=topp}
C {lab_pin.sym} 2360 230 0 0 {name=l54 lab=vss}
T {top plate wire} 2400 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2720 200 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l55 lab=topn}
C {lab_pin.sym} 2720 230 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CBP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l57 lab=botp}
C {lab_pin.sym} 200 430 0 0 {name=l58 lab=vss}
T {bottom plate wire} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 400 0 0 {name=CBN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 560 370 0 0 {name=l59 lab=botn}
C {lab_pin.sym} 560 430 0 0 {name=l60 lab=vss}
