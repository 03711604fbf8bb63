v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=a}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {minimum L, Ron of a few kOhm at mid-rail on 60 fF} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 580 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=vdd}
T {twice the NMOS width to balance Ron and charge injection} 600 45 0 0 0.2 0.2 {}
