rbank_ac: R and C trim banks against their codes

Vdd vdd 0 {vdd}
Vss vss 0 0

* R BANKS, ONE PER CODE
Xd1_0 vss vss vss vss s0_1_0 s1_1_0 t0_1_0 t1_1_0 t2_1_0 vdd vss rdec
Xr1_0 top1_0 vg1_0 s0_1_0 s1_1_0 t0_1_0 t1_1_0 t2_1_0 vss rbank1
Vt1_0 top1_0 0 dc 0.5 ac 1
Vg1_0 vg1_0 0 dc 0.35
Xd1_1 vdd vss vss vss s0_1_1 s1_1_1 t0_1_1 t1_1_1 t2_1_1 vdd vss rdec
Xr1_1 top1_1 vg1_1 s0_1_1 s1_1_1 t0_1_1 t1_1_1 t2_1_1 vss rbank1
Vt1_1 top1_1 0 dc 0.5 ac 1
Vg1_1 vg1_1 0 dc 0.35
Xd1_2 vss vdd vss vss s0_1_2 s1_1_2 t0_1_2 t1_1_2 t2_1_2 vdd vss rdec
Xr1_2 top1_2 vg1_2 s0_1_2 s1_1_2 t0_1_2 t1_1_2 t2_1_2 vss rbank1
Vt1_2 top1_2 0 dc 0.5 ac 1
Vg1_2 vg1_2 0 dc 0.35
Xd1_3 vdd vdd vss vss s0_1_3 s1_1_3 t0_1_3 t1_1_3 t2_1_3 vdd vss rdec
Xr1_3 top1_3 vg1_3 s0_1_3 s1_1_3 t0_1_3 t1_1_3 t2_1_3 vss rbank1
Vt1_3 top1_3 0 dc 0.5 ac 1
Vg1_3 vg1_3 0 dc 0.35
Xd1_4 vss vss vdd vss s0_1_4 s1_1_4 t0_1_4 t1_1_4 t2_1_4 vdd vss rdec
Xr1_4 top1_4 vg1_4 s0_1_4 s1_1_4 t0_1_4 t1_1_4 t2_1_4 vss rbank1
Vt1_4 top1_4 0 dc 0.5 ac 1
Vg1_4 vg1_4 0 dc 0.35
Xd1_5 vdd vss vdd vss s0_1_5 s1_1_5 t0_1_5 t1_1_5 t2_1_5 vdd vss rdec
Xr1_5 top1_5 vg1_5 s0_1_5 s1_1_5 t0_1_5 t1_1_5 t2_1_5 vss rbank1
Vt1_5 top1_5 0 dc 0.5 ac 1
Vg1_5 vg1_5 0 dc 0.35
Xd1_6 vss vdd vdd vss s0_1_6 s1_1_6 t0_1_6 t1_1_6 t2_1_6 vdd vss rdec
Xr1_6 top1_6 vg1_6 s0_1_6 s1_1_6 t0_1_6 t1_1_6 t2_1_6 vss rbank1
Vt1_6 top1_6 0 dc 0.5 ac 1
Vg1_6 vg1_6 0 dc 0.35
Xd1_7 vdd vdd vdd vss s0_1_7 s1_1_7 t0_1_7 t1_1_7 t2_1_7 vdd vss rdec
Xr1_7 top1_7 vg1_7 s0_1_7 s1_1_7 t0_1_7 t1_1_7 t2_1_7 vss rbank1
Vt1_7 top1_7 0 dc 0.5 ac 1
Vg1_7 vg1_7 0 dc 0.35
Xd1_8 vss vss vss vdd s0_1_8 s1_1_8 t0_1_8 t1_1_8 t2_1_8 vdd vss rdec
Xr1_8 top1_8 vg1_8 s0_1_8 s1_1_8 t0_1_8 t1_1_8 t2_1_8 vss rbank1
Vt1_8 top1_8 0 dc 0.5 ac 1
Vg1_8 vg1_8 0 dc 0.35
Xd1_9 vdd vss vss vdd s0_1_9 s1_1_9 t0_1_9 t1_1_9 t2_1_9 vdd vss rdec
Xr1_9 top1_9 vg1_9 s0_1_9 s1_1_9 t0_1_9 t1_1_9 t2_1_9 vss rbank1
Vt1_9 top1_9 0 dc 0.5 ac 1
Vg1_9 vg1_9 0 dc 0.35
Xd1_10 vss vdd vss vdd s0_1_10 s1_1_10 t0_1_10 t1_1_10 t2_1_10 vdd vss rdec
Xr1_10 top1_10 vg1_10 s0_1_10 s1_1_10 t0_1_10 t1_1_10 t2_1_10 vss rbank1
Vt1_10 top1_10 0 dc 0.5 ac 1
Vg1_10 vg1_10 0 dc 0.35
Xd1_11 vdd vdd vss vdd s0_1_11 s1_1_11 t0_1_11 t1_1_11 t2_1_11 vdd vss rdec
Xr1_11 top1_11 vg1_11 s0_1_11 s1_1_11 t0_1_11 t1_1_11 t2_1_11 vss rbank1
Vt1_11 top1_11 0 dc 0.5 ac 1
Vg1_11 vg1_11 0 dc 0.35
Xd1_12 vss vss vdd vdd s0_1_12 s1_1_12 t0_1_12 t1_1_12 t2_1_12 vdd vss rdec
Xr1_12 top1_12 vg1_12 s0_1_12 s1_1_12 t0_1_12 t1_1_12 t2_1_12 vss rbank1
Vt1_12 top1_12 0 dc 0.5 ac 1
Vg1_12 vg1_12 0 dc 0.35
Xd1_13 vdd vss vdd vdd s0_1_13 s1_1_13 t0_1_13 t1_1_13 t2_1_13 vdd vss rdec
Xr1_13 top1_13 vg1_13 s0_1_13 s1_1_13 t0_1_13 t1_1_13 t2_1_13 vss rbank1
Vt1_13 top1_13 0 dc 0.5 ac 1
Vg1_13 vg1_13 0 dc 0.35
Xd1_14 vss vdd vdd vdd s0_1_14 s1_1_14 t0_1_14 t1_1_14 t2_1_14 vdd vss rdec
Xr1_14 top1_14 vg1_14 s0_1_14 s1_1_14 t0_1_14 t1_1_14 t2_1_14 vss rbank1
Vt1_14 top1_14 0 dc 0.5 ac 1
Vg1_14 vg1_14 0 dc 0.35
Xd1_15 vdd vdd vdd vdd s0_1_15 s1_1_15 t0_1_15 t1_1_15 t2_1_15 vdd vss rdec
Xr1_15 top1_15 vg1_15 s0_1_15 s1_1_15 t0_1_15 t1_1_15 t2_1_15 vss rbank1
Vt1_15 top1_15 0 dc 0.5 ac 1
Vg1_15 vg1_15 0 dc 0.35
Xd2_0 vss vss vss vss s0_2_0 s1_2_0 t0_2_0 t1_2_0 t2_2_0 vdd vss rdec
Xr2_0 top2_0 vg2_0 s0_2_0 s1_2_0 t0_2_0 t1_2_0 t2_2_0 vss rbank2
Vt2_0 top2_0 0 dc 0.5 ac 1
Vg2_0 vg2_0 0 dc 0.35
Xd2_1 vdd vss vss vss s0_2_1 s1_2_1 t0_2_1 t1_2_1 t2_2_1 vdd vss rdec
Xr2_1 top2_1 vg2_1 s0_2_1 s1_2_1 t0_2_1 t1_2_1 t2_2_1 vss rbank2
Vt2_1 top2_1 0 dc 0.5 ac 1
Vg2_1 vg2_1 0 dc 0.35
Xd2_2 vss vdd vss vss s0_2_2 s1_2_2 t0_2_2 t1_2_2 t2_2_2 vdd vss rdec
Xr2_2 top2_2 vg2_2 s0_2_2 s1_2_2 t0_2_2 t1_2_2 t2_2_2 vss rbank2
Vt2_2 top2_2 0 dc 0.5 ac 1
Vg2_2 vg2_2 0 dc 0.35
Xd2_3 vdd vdd vss vss s0_2_3 s1_2_3 t0_2_3 t1_2_3 t2_2_3 vdd vss rdec
Xr2_3 top2_3 vg2_3 s0_2_3 s1_2_3 t0_2_3 t1_2_3 t2_2_3 vss rbank2
Vt2_3 top2_3 0 dc 0.5 ac 1
Vg2_3 vg2_3 0 dc 0.35
Xd2_4 vss vss vdd vss s0_2_4 s1_2_4 t0_2_4 t1_2_4 t2_2_4 vdd vss rdec
Xr2_4 top2_4 vg2_4 s0_2_4 s1_2_4 t0_2_4 t1_2_4 t2_2_4 vss rbank2
Vt2_4 top2_4 0 dc 0.5 ac 1
Vg2_4 vg2_4 0 dc 0.35
Xd2_5 vdd vss vdd vss s0_2_5 s1_2_5 t0_2_5 t1_2_5 t2_2_5 vdd vss rdec
Xr2_5 top2_5 vg2_5 s0_2_5 s1_2_5 t0_2_5 t1_2_5 t2_2_5 vss rbank2
Vt2_5 top2_5 0 dc 0.5 ac 1
Vg2_5 vg2_5 0 dc 0.35
Xd2_6 vss vdd vdd vss s0_2_6 s1_2_6 t0_2_6 t1_2_6 t2_2_6 vdd vss rdec
Xr2_6 top2_6 vg2_6 s0_2_6 s1_2_6 t0_2_6 t1_2_6 t2_2_6 vss rbank2
Vt2_6 top2_6 0 dc 0.5 ac 1
Vg2_6 vg2_6 0 dc 0.35
Xd2_7 vdd vdd vdd vss s0_2_7 s1_2_7 t0_2_7 t1_2_7 t2_2_7 vdd vss rdec
Xr2_7 top2_7 vg2_7 s0_2_7 s1_2_7 t0_2_7 t1_2_7 t2_2_7 vss rbank2
Vt2_7 top2_7 0 dc 0.5 ac 1
Vg2_7 vg2_7 0 dc 0.35
Xd2_8 vss vss vss vdd s0_2_8 s1_2_8 t0_2_8 t1_2_8 t2_2_8 vdd vss rdec
Xr2_8 top2_8 vg2_8 s0_2_8 s1_2_8 t0_2_8 t1_2_8 t2_2_8 vss rbank2
Vt2_8 top2_8 0 dc 0.5 ac 1
Vg2_8 vg2_8 0 dc 0.35
Xd2_9 vdd vss vss vdd s0_2_9 s1_2_9 t0_2_9 t1_2_9 t2_2_9 vdd vss rdec
Xr2_9 top2_9 vg2_9 s0_2_9 s1_2_9 t0_2_9 t1_2_9 t2_2_9 vss rbank2
Vt2_9 top2_9 0 dc 0.5 ac 1
Vg2_9 vg2_9 0 dc 0.35
Xd2_10 vss vdd vss vdd s0_2_10 s1_2_10 t0_2_10 t1_2_10 t2_2_10 vdd vss rdec
Xr2_10 top2_10 vg2_10 s0_2_10 s1_2_10 t0_2_10 t1_2_10 t2_2_10 vss rbank2
Vt2_10 top2_10 0 dc 0.5 ac 1
Vg2_10 vg2_10 0 dc 0.35
Xd2_11 vdd vdd vss vdd s0_2_11 s1_2_11 t0_2_11 t1_2_11 t2_2_11 vdd vss rdec
Xr2_11 top2_11 vg2_11 s0_2_11 s1_2_11 t0_2_11 t1_2_11 t2_2_11 vss rbank2
Vt2_11 top2_11 0 dc 0.5 ac 1
Vg2_11 vg2_11 0 dc 0.35
Xd2_12 vss vss vdd vdd s0_2_12 s1_2_12 t0_2_12 t1_2_12 t2_2_12 vdd vss rdec
Xr2_12 top2_12 vg2_12 s0_2_12 s1_2_12 t0_2_12 t1_2_12 t2_2_12 vss rbank2
Vt2_12 top2_12 0 dc 0.5 ac 1
Vg2_12 vg2_12 0 dc 0.35
Xd2_13 vdd vss vdd vdd s0_2_13 s1_2_13 t0_2_13 t1_2_13 t2_2_13 vdd vss rdec
Xr2_13 top2_13 vg2_13 s0_2_13 s1_2_13 t0_2_13 t1_2_13 t2_2_13 vss rbank2
Vt2_13 top2_13 0 dc 0.5 ac 1
Vg2_13 vg2_13 0 dc 0.35
Xd2_14 vss vdd vdd vdd s0_2_14 s1_2_14 t0_2_14 t1_2_14 t2_2_14 vdd vss rdec
Xr2_14 top2_14 vg2_14 s0_2_14 s1_2_14 t0_2_14 t1_2_14 t2_2_14 vss rbank2
Vt2_14 top2_14 0 dc 0.5 ac 1
Vg2_14 vg2_14 0 dc 0.35
Xd2_15 vdd vdd vdd vdd s0_2_15 s1_2_15 t0_2_15 t1_2_15 t2_2_15 vdd vss rdec
Xr2_15 top2_15 vg2_15 s0_2_15 s1_2_15 t0_2_15 t1_2_15 t2_2_15 vss rbank2
Vt2_15 top2_15 0 dc 0.5 ac 1
Vg2_15 vg2_15 0 dc 0.35

* C BANKS, ONE PER CODE
* Open branches park on vss, as in the integrators.
Xc1_0 out1_0 cg1_0 vss vss vss vss vss vdd vss cbank1
Vo1_0 out1_0 0 dc 0.55 ac 1
Vc1_0 cg1_0 0 dc 0.35
Xc1_1 out1_1 cg1_1 vdd vss vss vss vss vdd vss cbank1
Vo1_1 out1_1 0 dc 0.55 ac 1
Vc1_1 cg1_1 0 dc 0.35
Xc1_2 out1_2 cg1_2 vss vdd vss vss vss vdd vss cbank1
Vo1_2 out1_2 0 dc 0.55 ac 1
Vc1_2 cg1_2 0 dc 0.35
Xc1_3 out1_3 cg1_3 vdd vdd vss vss vss vdd vss cbank1
Vo1_3 out1_3 0 dc 0.55 ac 1
Vc1_3 cg1_3 0 dc 0.35
Xc1_4 out1_4 cg1_4 vss vss vdd vss vss vdd vss cbank1
Vo1_4 out1_4 0 dc 0.55 ac 1
Vc1_4 cg1_4 0 dc 0.35
Xc1_5 out1_5 cg1_5 vdd vss vdd vss vss vdd vss cbank1
Vo1_5 out1_5 0 dc 0.55 ac 1
Vc1_5 cg1_5 0 dc 0.35
Xc1_6 out1_6 cg1_6 vss vdd vdd vss vss vdd vss cbank1
Vo1_6 out1_6 0 dc 0.55 ac 1
Vc1_6 cg1_6 0 dc 0.35
Xc1_7 out1_7 cg1_7 vdd vdd vdd vss vss vdd vss cbank1
Vo1_7 out1_7 0 dc 0.55 ac 1
Vc1_7 cg1_7 0 dc 0.35
Xc1_8 out1_8 cg1_8 vss vss vss vdd vss vdd vss cbank1
Vo1_8 out1_8 0 dc 0.55 ac 1
Vc1_8 cg1_8 0 dc 0.35
Xc1_9 out1_9 cg1_9 vdd vss vss vdd vss vdd vss cbank1
Vo1_9 out1_9 0 dc 0.55 ac 1
Vc1_9 cg1_9 0 dc 0.35
Xc1_10 out1_10 cg1_10 vss vdd vss vdd vss vdd vss cbank1
Vo1_10 out1_10 0 dc 0.55 ac 1
Vc1_10 cg1_10 0 dc 0.35
Xc1_11 out1_11 cg1_11 vdd vdd vss vdd vss vdd vss cbank1
Vo1_11 out1_11 0 dc 0.55 ac 1
Vc1_11 cg1_11 0 dc 0.35
Xc1_12 out1_12 cg1_12 vss vss vdd vdd vss vdd vss cbank1
Vo1_12 out1_12 0 dc 0.55 ac 1
Vc1_12 cg1_12 0 dc 0.35
Xc1_13 out1_13 cg1_13 vdd vss vdd vdd vss vdd vss cbank1
Vo1_13 out1_13 0 dc 0.55 ac 1
Vc1_13 cg1_13 0 dc 0.35
Xc1_14 out1_14 cg1_14 vss vdd vdd vdd vss vdd vss cbank1
Vo1_14 out1_14 0 dc 0.55 ac 1
Vc1_14 cg1_14 0 dc 0.35
Xc1_15 out1_15 cg1_15 vdd vdd vdd vdd vss vdd vss cbank1
Vo1_15 out1_15 0 dc 0.55 ac 1
Vc1_15 cg1_15 0 dc 0.35
Xc2_0 out2_0 cg2_0 vss vss vss vss vss vdd vss cbank2
Vo2_0 out2_0 0 dc 0.55 ac 1
Vc2_0 cg2_0 0 dc 0.35
Xc2_1 out2_1 cg2_1 vdd vss vss vss vss vdd vss cbank2
Vo2_1 out2_1 0 dc 0.55 ac 1
Vc2_1 cg2_1 0 dc 0.35
Xc2_2 out2_2 cg2_2 vss vdd vss vss vss vdd vss cbank2
Vo2_2 out2_2 0 dc 0.55 ac 1
Vc2_2 cg2_2 0 dc 0.35
Xc2_3 out2_3 cg2_3 vdd vdd vss vss vss vdd vss cbank2
Vo2_3 out2_3 0 dc 0.55 ac 1
Vc2_3 cg2_3 0 dc 0.35
Xc2_4 out2_4 cg2_4 vss vss vdd vss vss vdd vss cbank2
Vo2_4 out2_4 0 dc 0.55 ac 1
Vc2_4 cg2_4 0 dc 0.35
Xc2_5 out2_5 cg2_5 vdd vss vdd vss vss vdd vss cbank2
Vo2_5 out2_5 0 dc 0.55 ac 1
Vc2_5 cg2_5 0 dc 0.35
Xc2_6 out2_6 cg2_6 vss vdd vdd vss vss vdd vss cbank2
Vo2_6 out2_6 0 dc 0.55 ac 1
Vc2_6 cg2_6 0 dc 0.35
Xc2_7 out2_7 cg2_7 vdd vdd vdd vss vss vdd vss cbank2
Vo2_7 out2_7 0 dc 0.55 ac 1
Vc2_7 cg2_7 0 dc 0.35
Xc2_8 out2_8 cg2_8 vss vss vss vdd vss vdd vss cbank2
Vo2_8 out2_8 0 dc 0.55 ac 1
Vc2_8 cg2_8 0 dc 0.35
Xc2_9 out2_9 cg2_9 vdd vss vss vdd vss vdd vss cbank2
Vo2_9 out2_9 0 dc 0.55 ac 1
Vc2_9 cg2_9 0 dc 0.35
Xc2_10 out2_10 cg2_10 vss vdd vss vdd vss vdd vss cbank2
Vo2_10 out2_10 0 dc 0.55 ac 1
Vc2_10 cg2_10 0 dc 0.35
Xc2_11 out2_11 cg2_11 vdd vdd vss vdd vss vdd vss cbank2
Vo2_11 out2_11 0 dc 0.55 ac 1
Vc2_11 cg2_11 0 dc 0.35
Xc2_12 out2_12 cg2_12 vss vss vdd vdd vss vdd vss cbank2
Vo2_12 out2_12 0 dc 0.55 ac 1
Vc2_12 cg2_12 0 dc 0.35
Xc2_13 out2_13 cg2_13 vdd vss vdd vdd vss vdd vss cbank2
Vo2_13 out2_13 0 dc 0.55 ac 1
Vc2_13 cg2_13 0 dc 0.35
Xc2_14 out2_14 cg2_14 vss vdd vdd vdd vss vdd vss cbank2
Vo2_14 out2_14 0 dc 0.55 ac 1
Vc2_14 cg2_14 0 dc 0.35
Xc2_15 out2_15 cg2_15 vdd vdd vdd vdd vss vdd vss cbank2
Vo2_15 out2_15 0 dc 0.55 ac 1
Vc2_15 cg2_15 0 dc 0.35

.control
set num_threads=1
ac lin 3 10 1.536meg

* RESISTANCE AND ADMITTANCE
* Current is taken at the virtual-ground end. delay is the phase of that
* admittance at fs/4 turned into time.
let r1k = vector(16)
let r2k = vector(16)
let dev = vector(32)
let delay = vector(16)
let cp1 = vector(16)
let cp2 = vector(16)
let y0 = real(i(vg1_0)[0])
let y1 = mag(i(vg1_0)[2])
let r1k[0] = 1e-3 / y0
let dev[0] = 100 * abs(y1 / y0 - 1)
let delay[0] = -1e9 * cph(i(vg1_0)[2]) / (2 * pi * 1.536e6)
let cp1[0] = 1e12 * imag(i(vc1_0)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_1)[0])
let y1 = mag(i(vg1_1)[2])
let r1k[1] = 1e-3 / y0
let dev[1] = 100 * abs(y1 / y0 - 1)
let delay[1] = -1e9 * cph(i(vg1_1)[2]) / (2 * pi * 1.536e6)
let cp1[1] = 1e12 * imag(i(vc1_1)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_2)[0])
let y1 = mag(i(vg1_2)[2])
let r1k[2] = 1e-3 / y0
let dev[2] = 100 * abs(y1 / y0 - 1)
let delay[2] = -1e9 * cph(i(vg1_2)[2]) / (2 * pi * 1.536e6)
let cp1[2] = 1e12 * imag(i(vc1_2)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_3)[0])
let y1 = mag(i(vg1_3)[2])
let r1k[3] = 1e-3 / y0
let dev[3] = 100 * abs(y1 / y0 - 1)
let delay[3] = -1e9 * cph(i(vg1_3)[2]) / (2 * pi * 1.536e6)
let cp1[3] = 1e12 * imag(i(vc1_3)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_4)[0])
let y1 = mag(i(vg1_4)[2])
let r1k[4] = 1e-3 / y0
let dev[4] = 100 * abs(y1 / y0 - 1)
let delay[4] = -1e9 * cph(i(vg1_4)[2]) / (2 * pi * 1.536e6)
let cp1[4] = 1e12 * imag(i(vc1_4)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_5)[0])
let y1 = mag(i(vg1_5)[2])
let r1k[5] = 1e-3 / y0
let dev[5] = 100 * abs(y1 / y0 - 1)
let delay[5] = -1e9 * cph(i(vg1_5)[2]) / (2 * pi * 1.536e6)
let cp1[5] = 1e12 * imag(i(vc1_5)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_6)[0])
let y1 = mag(i(vg1_6)[2])
let r1k[6] = 1e-3 / y0
let dev[6] = 100 * abs(y1 / y0 - 1)
let delay[6] = -1e9 * cph(i(vg1_6)[2]) / (2 * pi * 1.536e6)
let cp1[6] = 1e12 * imag(i(vc1_6)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_7)[0])
let y1 = mag(i(vg1_7)[2])
let r1k[7] = 1e-3 / y0
let dev[7] = 100 * abs(y1 / y0 - 1)
let delay[7] = -1e9 * cph(i(vg1_7)[2]) / (2 * pi * 1.536e6)
let cp1[7] = 1e12 * imag(i(vc1_7)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_8)[0])
let y1 = mag(i(vg1_8)[2])
let r1k[8] = 1e-3 / y0
let dev[8] = 100 * abs(y1 / y0 - 1)
let delay[8] = -1e9 * cph(i(vg1_8)[2]) / (2 * pi * 1.536e6)
let cp1[8] = 1e12 * imag(i(vc1_8)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_9)[0])
let y1 = mag(i(vg1_9)[2])
let r1k[9] = 1e-3 / y0
let dev[9] = 100 * abs(y1 / y0 - 1)
let delay[9] = -1e9 * cph(i(vg1_9)[2]) / (2 * pi * 1.536e6)
let cp1[9] = 1e12 * imag(i(vc1_9)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_10)[0])
let y1 = mag(i(vg1_10)[2])
let r1k[10] = 1e-3 / y0
let dev[10] = 100 * abs(y1 / y0 - 1)
let delay[10] = -1e9 * cph(i(vg1_10)[2]) / (2 * pi * 1.536e6)
let cp1[10] = 1e12 * imag(i(vc1_10)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_11)[0])
let y1 = mag(i(vg1_11)[2])
let r1k[11] = 1e-3 / y0
let dev[11] = 100 * abs(y1 / y0 - 1)
let delay[11] = -1e9 * cph(i(vg1_11)[2]) / (2 * pi * 1.536e6)
let cp1[11] = 1e12 * imag(i(vc1_11)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_12)[0])
let y1 = mag(i(vg1_12)[2])
let r1k[12] = 1e-3 / y0
let dev[12] = 100 * abs(y1 / y0 - 1)
let delay[12] = -1e9 * cph(i(vg1_12)[2]) / (2 * pi * 1.536e6)
let cp1[12] = 1e12 * imag(i(vc1_12)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_13)[0])
let y1 = mag(i(vg1_13)[2])
let r1k[13] = 1e-3 / y0
let dev[13] = 100 * abs(y1 / y0 - 1)
let delay[13] = -1e9 * cph(i(vg1_13)[2]) / (2 * pi * 1.536e6)
let cp1[13] = 1e12 * imag(i(vc1_13)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_14)[0])
let y1 = mag(i(vg1_14)[2])
let r1k[14] = 1e-3 / y0
let dev[14] = 100 * abs(y1 / y0 - 1)
let delay[14] = -1e9 * cph(i(vg1_14)[2]) / (2 * pi * 1.536e6)
let cp1[14] = 1e12 * imag(i(vc1_14)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg1_15)[0])
let y1 = mag(i(vg1_15)[2])
let r1k[15] = 1e-3 / y0
let dev[15] = 100 * abs(y1 / y0 - 1)
let delay[15] = -1e9 * cph(i(vg1_15)[2]) / (2 * pi * 1.536e6)
let cp1[15] = 1e12 * imag(i(vc1_15)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_0)[0])
let y1 = mag(i(vg2_0)[2])
let r2k[0] = 1e-3 / y0
let dev[16] = 100 * abs(y1 / y0 - 1)
let cp2[0] = 1e12 * imag(i(vc2_0)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_1)[0])
let y1 = mag(i(vg2_1)[2])
let r2k[1] = 1e-3 / y0
let dev[17] = 100 * abs(y1 / y0 - 1)
let cp2[1] = 1e12 * imag(i(vc2_1)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_2)[0])
let y1 = mag(i(vg2_2)[2])
let r2k[2] = 1e-3 / y0
let dev[18] = 100 * abs(y1 / y0 - 1)
let cp2[2] = 1e12 * imag(i(vc2_2)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_3)[0])
let y1 = mag(i(vg2_3)[2])
let r2k[3] = 1e-3 / y0
let dev[19] = 100 * abs(y1 / y0 - 1)
let cp2[3] = 1e12 * imag(i(vc2_3)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_4)[0])
let y1 = mag(i(vg2_4)[2])
let r2k[4] = 1e-3 / y0
let dev[20] = 100 * abs(y1 / y0 - 1)
let cp2[4] = 1e12 * imag(i(vc2_4)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_5)[0])
let y1 = mag(i(vg2_5)[2])
let r2k[5] = 1e-3 / y0
let dev[21] = 100 * abs(y1 / y0 - 1)
let cp2[5] = 1e12 * imag(i(vc2_5)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_6)[0])
let y1 = mag(i(vg2_6)[2])
let r2k[6] = 1e-3 / y0
let dev[22] = 100 * abs(y1 / y0 - 1)
let cp2[6] = 1e12 * imag(i(vc2_6)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_7)[0])
let y1 = mag(i(vg2_7)[2])
let r2k[7] = 1e-3 / y0
let dev[23] = 100 * abs(y1 / y0 - 1)
let cp2[7] = 1e12 * imag(i(vc2_7)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_8)[0])
let y1 = mag(i(vg2_8)[2])
let r2k[8] = 1e-3 / y0
let dev[24] = 100 * abs(y1 / y0 - 1)
let cp2[8] = 1e12 * imag(i(vc2_8)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_9)[0])
let y1 = mag(i(vg2_9)[2])
let r2k[9] = 1e-3 / y0
let dev[25] = 100 * abs(y1 / y0 - 1)
let cp2[9] = 1e12 * imag(i(vc2_9)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_10)[0])
let y1 = mag(i(vg2_10)[2])
let r2k[10] = 1e-3 / y0
let dev[26] = 100 * abs(y1 / y0 - 1)
let cp2[10] = 1e12 * imag(i(vc2_10)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_11)[0])
let y1 = mag(i(vg2_11)[2])
let r2k[11] = 1e-3 / y0
let dev[27] = 100 * abs(y1 / y0 - 1)
let cp2[11] = 1e12 * imag(i(vc2_11)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_12)[0])
let y1 = mag(i(vg2_12)[2])
let r2k[12] = 1e-3 / y0
let dev[28] = 100 * abs(y1 / y0 - 1)
let cp2[12] = 1e12 * imag(i(vc2_12)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_13)[0])
let y1 = mag(i(vg2_13)[2])
let r2k[13] = 1e-3 / y0
let dev[29] = 100 * abs(y1 / y0 - 1)
let cp2[13] = 1e12 * imag(i(vc2_13)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_14)[0])
let y1 = mag(i(vg2_14)[2])
let r2k[14] = 1e-3 / y0
let dev[30] = 100 * abs(y1 / y0 - 1)
let cp2[14] = 1e12 * imag(i(vc2_14)[2]) / (2 * pi * 1.536e6)
let y0 = real(i(vg2_15)[0])
let y1 = mag(i(vg2_15)[2])
let r2k[15] = 1e-3 / y0
let dev[31] = 100 * abs(y1 / y0 - 1)
let cp2[15] = 1e12 * imag(i(vc2_15)[2]) / (2 * pi * 1.536e6)

* MONOTONIC STEPS
let mono = 1
let cmono = 1
let stepmax = 0
let stepmin = 1e9
let k = 1
while k < 16
  if r1k[k] <= r1k[k - 1]
    let mono = 0
  end
  if r2k[k] <= r2k[k - 1]
    let mono = 0
  end
  if cp1[k] <= cp1[k - 1]
    let cmono = 0
  end
  if cp2[k] <= cp2[k - 1]
    let cmono = 0
  end
  let step = r1k[k] - r1k[k - 1]
  if step > stepmax
    let stepmax = step
  end
  if step < stepmin
    let stepmin = step
  end
  let k = k + 1
end

let devmax = vecmax(dev)
let stepmean = (r1k[15] - r1k[0]) / 15
let stepdev = 100 * max(stepmax - stepmean, stepmean - stepmin) / stepmean
echo "adm_dev_pct = $&devmax"
echo "monotonic = $&mono"
let r0k = r1k[0]
let r7k = r1k[7]
let r15k = r1k[15]
let rb0 = r2k[0]
let rb15 = r2k[15]
let c0p = cp1[0]
let c15p = cp1[15]
let cb0 = cp2[0]
let cb15 = cp2[15]
echo "r0_kohm = $&r0k"
echo "r7_kohm = $&r7k"
echo "r15_kohm = $&r15k"
echo "step_dev_pct = $&stepdev"
let delmax = vecmax(delay)
let del0 = delay[0]
let del7 = delay[7]
echo "delay_ns = $&delmax"
echo "delay_code0_ns = $&del0"
echo "delay_code7_ns = $&del7"

* CLOSED-SWITCH RESISTANCE at rcode 0
let ibank = real(i(vg1_0)[0])
let ron = vector(5)
let ron[0] = real(v(xr1_0.n1)[0] - v(vg1_0)[0]) / ibank
let ron[1] = real(v(xr1_0.n2)[0] - v(xr1_0.n1)[0]) / ibank
let ron[2] = real(v(xr1_0.n3)[0] - v(xr1_0.n2)[0]) / ibank
let ron[3] = real(v(xr1_0.n4)[0] - v(xr1_0.n3)[0]) / ibank
let ron[4] = real(v(xr1_0.n5)[0] - v(xr1_0.n4)[0]) / ibank
let ronmax = vecmax(ron)
let ronpct = 100 * ronmax / (1e3 * stepmean)
echo "ron_ohm = $&ronmax"
echo "ron_pct_step = $&ronpct"
echo "rb2_r0_kohm = $&rb0"
echo "rb2_r15_kohm = $&rb15"
echo "c0_pf = $&c0p"
echo "c15_pf = $&c15p"
echo "c_monotonic = $&cmono"
echo "cb2_c0_pf = $&cb0"
echo "cb2_c15_pf = $&cb15"
.endc
.end
