v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vref}
C {opin.sym} -400 40 0 0 {name=p2 lab=vcmo}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t1}
T {9 of 20 units of 50 kOhm above vcmo, 1 uA from vref} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=t2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=t2}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=t3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=t4}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 lab=t4}
C {lab_pin.sym} 1280 30 0 0 {name=l10 lab=t5}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R6 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=t5}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=t6}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R7 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l13 lab=t6}
C {lab_pin.sym} 1920 30 0 0 {name=l14 lab=t7}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l15 lab=t7}
C {lab_pin.sym} 2240 30 0 0 {name=l16 lab=t8}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R9 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l17 lab=t8}
C {lab_pin.sym} 2560 30 0 0 {name=l18 lab=vcmo}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=R10 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l19 lab=vcmo}
C {lab_pin.sym} 2880 30 0 0 {name=l20 lab=b1}
T {11 of 20 units below, vcmo = 0.55 vref} 2920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R11 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=b2}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R12 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=b2}
C {lab_pin.sym} 320 290 0 0 {name=l24 lab=b3}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R13 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l25 lab=b3}
C {lab_pin.sym} 640 290 0 0 {name=l26 lab=b4}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R14 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l27 lab=b4}
C {lab_pin.sym} 960 290 0 0 {name=l28 lab=b5}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R15 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l29 lab=b5}
C {lab_pin.sym} 1280 290 0 0 {name=l30 lab=b6}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R16 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l31 lab=b6}
C {lab_pin.sym} 1600 290 0 0 {name=l32 lab=b7}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=R17 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 0 {name=l33 lab=b7}
C {lab_pin.sym} 1920 290 0 0 {name=l34 lab=b8}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=R18 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 230 0 0 {name=l35 lab=b8}
C {lab_pin.sym} 2240 290 0 0 {name=l36 lab=b9}
C {sg13g2_pr/rppd.sym} 2560 260 0 0 {name=R19 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 230 0 0 {name=l37 lab=b9}
C {lab_pin.sym} 2560 290 0 0 {name=l38 lab=b10}
C {sg13g2_pr/rppd.sym} 2880 260 0 0 {name=R20 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 230 0 0 {name=l39 lab=b10}
C {lab_pin.sym} 2880 290 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=vcmo}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=vss}
T {0.3 pF holds vcmo against CMFB gate kick} 40 565 0 0 0.2 0.2 {}
