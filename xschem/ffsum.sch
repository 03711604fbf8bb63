v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=x1p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=x1n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=x2p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=x2n}
C {opin.sym} -400 160 0 0 {name=p5 lab=yp}
C {opin.sym} -400 200 0 0 {name=p6 lab=yn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=x1p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ap1}
T {Rff1 = 4 units of 50 kOhm. The small unit keeps the lag at y near 3 ns} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=ap1}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=ap2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=ap2}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=ap3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=ap3}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=yp}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=x1n}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=an1}
T {Rff1, negative side} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R6 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=an1}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=an2}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R7 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l13 lab=an2}
C {lab_pin.sym} 1920 30 0 0 {name=l14 lab=an3}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l15 lab=an3}
C {lab_pin.sym} 2240 30 0 0 {name=l16 lab=yn}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R9 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=x2p}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=yp}
T {Rff2 = one unit, so x2 weighs four times x1} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R10 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l19 lab=x2n}
C {lab_pin.sym} 320 290 0 0 {name=l20 lab=yn}
T {Rff2, negative side} 360 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 260 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 640 290 0 0 {name=l22 lab=vss}
T {wire to the comparator} 680 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 260 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l23 lab=yn}
C {lab_pin.sym} 960 290 0 0 {name=l24 lab=vss}
