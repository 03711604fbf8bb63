v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 120 0 0 {name=p4 lab=tphi}
C {opin.sym} -400 160 0 0 {name=p5 lab=tplo}
C {opin.sym} -400 200 0 0 {name=p6 lab=tnlo}
C {opin.sym} -400 240 0 0 {name=p7 lab=tnhi}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RVREF1 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=vref_1}
T {unit 5k (19 sq), every ratio piece is a whole number of units} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RVREF2 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 lab=vref_1}
C {lab_pin.sym} 560 30 0 0 {name=l4 lab=vref_2}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=RVREF3 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 lab=vref_2}
C {lab_pin.sym} 920 30 0 0 {name=l6 lab=vref_3}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RVREF4 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l7 lab=vref_3}
C {lab_pin.sym} 1280 30 0 0 {name=l8 lab=vref_4}
C {sg13g2_pr/rppd.sym} 1640 0 0 0 {name=RVREF5 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l9 lab=vref_4}
C {lab_pin.sym} 1640 30 0 0 {name=l10 lab=vref_5}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RVREF6 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=vref_5}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vref_6}
C {sg13g2_pr/rppd.sym} 2360 0 0 0 {name=RVREF7 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -30 0 0 {name=l13 lab=vref_6}
C {lab_pin.sym} 2360 30 0 0 {name=l14 lab=vref_7}
C {sg13g2_pr/rppd.sym} 2720 0 0 0 {name=RVREF8 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l15 lab=vref_7}
C {lab_pin.sym} 2720 30 0 0 {name=l16 lab=vref_8}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RVREF9 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l17 lab=vref_8}
C {lab_pin.sym} 200 230 0 0 {name=l18 lab=vref_9}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=RVREF10 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 0 {name=l19 lab=vref_9}
C {lab_pin.sym} 560 230 0 0 {name=l20 lab=vref_10}
C {sg13g2_pr/rppd.sym} 920 200 0 0 {name=RVREF11 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=vref_10}
C {lab_pin.sym} 920 230 0 0 {name=l22 lab=vref_11}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=RVREF12 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l23 lab=vref_11}
C {lab_pin.sym} 1280 230 0 0 {name=l24 lab=vcm}
C {sg13g2_pr/rppd.sym} 1640 200 0 0 {name=RVCM1 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 170 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 1640 230 0 0 {name=l26 lab=vcm_1}
T {2 units, vcm to the hi tap} 1680 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RVCM2 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l27 lab=vcm_1}
C {lab_pin.sym} 2000 230 0 0 {name=l28 lab=tphi}
C {sg13g2_pr/rppd.sym} 2360 200 0 0 {name=RTPLO1 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 170 0 0 {name=l29 lab=tplo}
C {lab_pin.sym} 2360 230 0 0 {name=l30 lab=tplo_1}
T {4 units set alpha_lo} 2400 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 200 0 0 {name=RTPLO2 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 170 0 0 {name=l31 lab=tplo_1}
C {lab_pin.sym} 2720 230 0 0 {name=l32 lab=tplo_2}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RTPLO3 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l33 lab=tplo_2}
C {lab_pin.sym} 200 430 0 0 {name=l34 lab=tplo_3}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=RTPLO4 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 0 {name=l35 lab=tplo_3}
C {lab_pin.sym} 560 430 0 0 {name=l36 lab=tnlo}
C {sg13g2_pr/rppd.sym} 920 400 0 0 {name=RTNHI1 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 370 0 0 {name=l37 lab=tnhi}
C {lab_pin.sym} 920 430 0 0 {name=l38 lab=tnhi_1}
T {14 units to the bottom} 960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RTNHI2 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 0 0 {name=l39 lab=tnhi_1}
C {lab_pin.sym} 1280 430 0 0 {name=l40 lab=tnhi_2}
C {sg13g2_pr/rppd.sym} 1640 400 0 0 {name=RTNHI3 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 370 0 0 {name=l41 lab=tnhi_2}
C {lab_pin.sym} 1640 430 0 0 {name=l42 lab=tnhi_3}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RTNHI4 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l43 lab=tnhi_3}
C {lab_pin.sym} 2000 430 0 0 {name=l44 lab=tnhi_4}
C {sg13g2_pr/rppd.sym} 2360 400 0 0 {name=RTNHI5 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 370 0 0 {name=l45 lab=tnhi_4}
C {lab_pin.sym} 2360 430 0 0 {name=l46 lab=tnhi_5}
C {sg13g2_pr/rppd.sym} 2720 400 0 0 {name=RTNHI6 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 370 0 0 {name=l47 lab=tnhi_5}
C {lab_pin.sym} 2720 430 0 0 {name=l48 lab=tnhi_6}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RTNHI7 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l49 lab=tnhi_6}
C {lab_pin.sym} 200 630 0 0 {name=l50 lab=tnhi_7}
C {sg13g2_pr/rppd.sym} 560 600 0 0 {name=RTNHI8 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 570 0 0 {name=l51 lab=tnhi_7}
C {lab_pin.sym} 560 630 0 0 {name=l52 lab=tnhi_8}
C {sg13g2_pr/rppd.sym} 920 600 0 0 {name=RTNHI9 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=tnhi_8}
C {lab_pin.sym} 920 630 0 0 {name=l54 lab=tnhi_9}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RTNHI10 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=l55 lab=tnhi_9}
C {lab_pin.sym} 1280 630 0 0 {name=l56 lab=tnhi_10}
C {sg13g2_pr/rppd.sym} 1640 600 0 0 {name=RTNHI11 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 570 0 0 {name=l57 lab=tnhi_10}
C {lab_pin.sym} 1640 630 0 0 {name=l58 lab=tnhi_11}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RTNHI12 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l59 lab=tnhi_11}
C {lab_pin.sym} 2000 630 0 0 {name=l60 lab=tnhi_12}
C {sg13g2_pr/rppd.sym} 2360 600 0 0 {name=RTNHI13 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 570 0 0 {name=l61 lab=tnhi_12}
C {lab_pin.sym} 2360 630 0 0 {name=l62 lab=tnhi_13}
C {sg13g2_pr/rppd.sym} 2720 600 0 0 {name=RTNHI14 w=2u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 570 0 0 {name=l63 lab=tnhi_13}
C {lab_pin.sym} 2720 630 0 0 {name=l64 lab=trim}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RFP w=20u l=7.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l65 lab=tphi}
C {lab_pin.sym} 200 830 0 0 {name=l66 lab=tplo}
T {100 Ohm, splits alpha_hi from alpha_lo by 1 %. 20 um wide, because detect runs stopped with a quarter-square piece} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 800 0 0 {name=RFN w=20u l=7.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 770 0 0 {name=l67 lab=tnlo}
C {lab_pin.sym} 560 830 0 0 {name=l68 lab=tnhi}
C {sg13g2_pr/rppd.sym} 920 800 0 0 {name=RTRIM w=2u l=30.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 770 0 0 {name=l69 lab=trim}
C {lab_pin.sym} 920 830 0 0 {name=l70 lab=bot}
T {sets alpha to 0.9793 x 0.25, the middle of the gated increment of x1 over vref Ts/(R C) of int1 itself (0.977 to 0.981 over the corners), so tuning ends at int1's own RC} 960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MEN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l71 lab=bot}
C {lab_pin.sym} 1260 800 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1300 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l74 lab=vss}
T {wide so its 80 Ohm moves alpha by under 0.05 %} 1320 845 0 0 0.2 0.2 {}
