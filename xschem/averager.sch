v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trk_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=shr}
C {ipin.sym} -400 200 0 0 {name=p6 lab=shr_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=trk}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {tracks the squarer in the low half} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=trk_b}
C {lab_pin.sym} 580 -30 0 0 {name=l7 lab=cs}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CS model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=cs}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=vss}
T {40 fF, two of them load the squarer in every phase} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=cs}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=shr}
C {lab_pin.sym} 1300 30 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 1300 0 0 0 {name=l14 lab=vss}
T {shares in the high half of gated periods, NMOS alone because a PMOS drain leaks from its well into the hold node} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CH model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
T {40 fF beside the comparator gate, sets the sharing step} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2360 0 0 0 {name=CW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 2360 30 0 0 {name=l22 lab=vss}
T {route to the comparator} 2400 45 0 0 0.2 0.2 {}
