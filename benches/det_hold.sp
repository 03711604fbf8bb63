det_hold: reference holds from the end of their phase to the comparator clock
.include spice/detector.spice

* The phases have detseq's lengths: 32 settle cycles, 48 cycles alpha_hi,
* 48 cycles alpha_lo, then 96 cycles of an emulated x1 that idles in ++-- with
* increments of inc (0.2444 V differential, the centre of the refdiv taps), then
* cmp_clk for one period. Controls come from PWL sources that switch 2 ns after
* the falling clock edge, as the sequencer would, and gate follows its rule.
* Each hold is read 30 ns after the edge that ends its phase, past the kick of
* the last share, and 30 ns before cmp_clk rises.
*   hi_end_mv, lo_end_mv    hold_hi and hold_lo at the end of their phases
*   hi_move_lo_mv           hold_hi at the end of ph_lo minus hi_end_mv
*   hi_move_mv, lo_move_mv  each hold before cmp_clk minus its value at the end of its phase
*   window_end_mv           lo_end_mv - hi_end_mv
*   window_fire_mv          hold_lo - hold_hi before cmp_clk
*   window_ratio            window_fire_mv / window_end_mv
*   sig_mid_mv              mean of the signal holds minus the mean of the references, before cmp_clk
*   fast, slow              the comparator outputs while cmp_clk is high

.param ts=162.76n inc=0.2444
* Gear stopped with "timestep too small" at a falling clock edge at typ and
* ff_hot_low_bcs, so this deck integrates with trap.
.options reltol=3e-4 method=trap

* SUPPLIES
* The supplies ramp up and the run starts from zero (uic), because the
* operating point of the floating sampling and hold nodes fails at slow.
vdd vdd 0 pwl(0 0 50n {vdd})
vdb vddb 0 pwl(0 0 50n {vdd})
vss vss 0 0
vrf vref 0 pwl(0 0 50n {vref})
rh1 vddb half 1meg
rh2 half 0 1meg

* CLOCK
vck ckr 0 pulse(0 {vdd} 99.500n 1n 1n {ts/2-1n} {ts})
rck ckr clk 1k

* CONTROLS
ven enr 0 pwl(0 0 90n 0 90.5n {vdd})
ren enr det_en 1k
vhi hir 0 pwl(0 0 5391.700n 0 5392.200n {vdd} 13204.180n {vdd} 13204.680n 0)
rhi hir ph_hi 1k
vlo lor 0 pwl(0 0 13204.180n 0 13204.680n {vdd} 21016.660n {vdd} 21017.160n 0)
rlo lor ph_lo 1k
vsg sgr 0 pwl(0 0 21016.660n 0 21017.160n {vdd} 36641.620n {vdd} 36642.120n 0)
rsg sgr ph_sig 1k
vgt gtr 0 pwl(0 0 5717.220n 0 5717.720n {vdd} 13204.180n {vdd} 13204.680n 0 13529.700n 0 13530.200n {vdd} 21016.660n {vdd} 21017.160n 0 21342.180n 0 21342.680n {vdd}
+ 21504.940n {vdd} 21505.440n 0 21667.700n 0 21668.200n {vdd} 21830.460n {vdd} 21830.960n 0 21993.220n 0 21993.720n {vdd} 22155.980n {vdd} 22156.480n 0 22318.740n 0 22319.240n {vdd}
+ 22481.500n {vdd} 22482.000n 0 22644.260n 0 22644.760n {vdd} 22807.020n {vdd} 22807.520n 0 22969.780n 0 22970.280n {vdd} 23132.540n {vdd} 23133.040n 0 23295.300n 0 23295.800n {vdd}
+ 23458.060n {vdd} 23458.560n 0 23620.820n 0 23621.320n {vdd} 23783.580n {vdd} 23784.080n 0 23946.340n 0 23946.840n {vdd} 24109.100n {vdd} 24109.600n 0 24271.860n 0 24272.360n {vdd}
+ 24434.620n {vdd} 24435.120n 0 24597.380n 0 24597.880n {vdd} 24760.140n {vdd} 24760.640n 0 24922.900n 0 24923.400n {vdd} 25085.660n {vdd} 25086.160n 0 25248.420n 0 25248.920n {vdd}
+ 25411.180n {vdd} 25411.680n 0 25573.940n 0 25574.440n {vdd} 25736.700n {vdd} 25737.200n 0 25899.460n 0 25899.960n {vdd} 26062.220n {vdd} 26062.720n 0 26224.980n 0 26225.480n {vdd}
+ 26387.740n {vdd} 26388.240n 0 26550.500n 0 26551.000n {vdd} 26713.260n {vdd} 26713.760n 0 26876.020n 0 26876.520n {vdd} 27038.780n {vdd} 27039.280n 0 27201.540n 0 27202.040n {vdd}
+ 27364.300n {vdd} 27364.800n 0 27527.060n 0 27527.560n {vdd} 27689.820n {vdd} 27690.320n 0 27852.580n 0 27853.080n {vdd} 28015.340n {vdd} 28015.840n 0 28178.100n 0 28178.600n {vdd}
+ 28340.860n {vdd} 28341.360n 0 28503.620n 0 28504.120n {vdd} 28666.380n {vdd} 28666.880n 0 28829.140n 0 28829.640n {vdd} 28991.900n {vdd} 28992.400n 0 29154.660n 0 29155.160n {vdd}
+ 29317.420n {vdd} 29317.920n 0 29480.180n 0 29480.680n {vdd} 29642.940n {vdd} 29643.440n 0 29805.700n 0 29806.200n {vdd} 29968.460n {vdd} 29968.960n 0 30131.220n 0 30131.720n {vdd}
+ 30293.980n {vdd} 30294.480n 0 30456.740n 0 30457.240n {vdd} 30619.500n {vdd} 30620.000n 0 30782.260n 0 30782.760n {vdd} 30945.020n {vdd} 30945.520n 0 31107.780n 0 31108.280n {vdd}
+ 31270.540n {vdd} 31271.040n 0 31433.300n 0 31433.800n {vdd} 31596.060n {vdd} 31596.560n 0 31758.820n 0 31759.320n {vdd} 31921.580n {vdd} 31922.080n 0 32084.340n 0 32084.840n {vdd}
+ 32247.100n {vdd} 32247.600n 0 32409.860n 0 32410.360n {vdd} 32572.620n {vdd} 32573.120n 0 32735.380n 0 32735.880n {vdd} 32898.140n {vdd} 32898.640n 0 33060.900n 0 33061.400n {vdd}
+ 33223.660n {vdd} 33224.160n 0 33386.420n 0 33386.920n {vdd} 33549.180n {vdd} 33549.680n 0 33711.940n 0 33712.440n {vdd} 33874.700n {vdd} 33875.200n 0 34037.460n 0 34037.960n {vdd}
+ 34200.220n {vdd} 34200.720n 0 34362.980n 0 34363.480n {vdd} 34525.740n {vdd} 34526.240n 0 34688.500n 0 34689.000n {vdd} 34851.260n {vdd} 34851.760n 0 35014.020n 0 35014.520n {vdd}
+ 35176.780n {vdd} 35177.280n 0 35339.540n 0 35340.040n {vdd} 35502.300n {vdd} 35502.800n 0 35665.060n 0 35665.560n {vdd} 35827.820n {vdd} 35828.320n 0 35990.580n 0 35991.080n {vdd}
+ 36153.340n {vdd} 36153.840n 0 36316.100n 0 36316.600n {vdd} 36478.860n {vdd} 36479.360n 0)
rgt gtr gate 1k
vcc ccr 0 pwl(0 0 36641.620n 0 36642.120n {vdd} 36804.380n {vdd} 36804.880n 0)
rcc ccr cmp_clk 1k

* EMULATED X1
vxp xpr 0 pwl(0 {0.55+inc*0.5} 21099.040n {0.55+inc*0.5} 21424.560n {0.55+inc*-0.5} 21750.080n {0.55+inc*0.5}
+ 22075.600n {0.55+inc*-0.5} 22401.120n {0.55+inc*0.5} 22726.640n {0.55+inc*-0.5} 23052.160n {0.55+inc*0.5}
+ 23377.680n {0.55+inc*-0.5} 23703.200n {0.55+inc*0.5} 24028.720n {0.55+inc*-0.5} 24354.240n {0.55+inc*0.5}
+ 24679.760n {0.55+inc*-0.5} 25005.280n {0.55+inc*0.5} 25330.800n {0.55+inc*-0.5} 25656.320n {0.55+inc*0.5}
+ 25981.840n {0.55+inc*-0.5} 26307.360n {0.55+inc*0.5} 26632.880n {0.55+inc*-0.5} 26958.400n {0.55+inc*0.5}
+ 27283.920n {0.55+inc*-0.5} 27609.440n {0.55+inc*0.5} 27934.960n {0.55+inc*-0.5} 28260.480n {0.55+inc*0.5}
+ 28586.000n {0.55+inc*-0.5} 28911.520n {0.55+inc*0.5} 29237.040n {0.55+inc*-0.5} 29562.560n {0.55+inc*0.5}
+ 29888.080n {0.55+inc*-0.5} 30213.600n {0.55+inc*0.5} 30539.120n {0.55+inc*-0.5} 30864.640n {0.55+inc*0.5}
+ 31190.160n {0.55+inc*-0.5} 31515.680n {0.55+inc*0.5} 31841.200n {0.55+inc*-0.5} 32166.720n {0.55+inc*0.5}
+ 32492.240n {0.55+inc*-0.5} 32817.760n {0.55+inc*0.5} 33143.280n {0.55+inc*-0.5} 33468.800n {0.55+inc*0.5}
+ 33794.320n {0.55+inc*-0.5} 34119.840n {0.55+inc*0.5} 34445.360n {0.55+inc*-0.5} 34770.880n {0.55+inc*0.5}
+ 35096.400n {0.55+inc*-0.5} 35421.920n {0.55+inc*0.5} 35747.440n {0.55+inc*-0.5} 36072.960n {0.55+inc*0.5}
+ 36398.480n {0.55+inc*-0.5} 36724.000n {0.55+inc*0.5})
vxn xnr 0 pwl(0 {0.55-inc*0.5} 21099.040n {0.55-inc*0.5} 21424.560n {0.55-inc*-0.5} 21750.080n {0.55-inc*0.5}
+ 22075.600n {0.55-inc*-0.5} 22401.120n {0.55-inc*0.5} 22726.640n {0.55-inc*-0.5} 23052.160n {0.55-inc*0.5}
+ 23377.680n {0.55-inc*-0.5} 23703.200n {0.55-inc*0.5} 24028.720n {0.55-inc*-0.5} 24354.240n {0.55-inc*0.5}
+ 24679.760n {0.55-inc*-0.5} 25005.280n {0.55-inc*0.5} 25330.800n {0.55-inc*-0.5} 25656.320n {0.55-inc*0.5}
+ 25981.840n {0.55-inc*-0.5} 26307.360n {0.55-inc*0.5} 26632.880n {0.55-inc*-0.5} 26958.400n {0.55-inc*0.5}
+ 27283.920n {0.55-inc*-0.5} 27609.440n {0.55-inc*0.5} 27934.960n {0.55-inc*-0.5} 28260.480n {0.55-inc*0.5}
+ 28586.000n {0.55-inc*-0.5} 28911.520n {0.55-inc*0.5} 29237.040n {0.55-inc*-0.5} 29562.560n {0.55-inc*0.5}
+ 29888.080n {0.55-inc*-0.5} 30213.600n {0.55-inc*0.5} 30539.120n {0.55-inc*-0.5} 30864.640n {0.55-inc*0.5}
+ 31190.160n {0.55-inc*-0.5} 31515.680n {0.55-inc*0.5} 31841.200n {0.55-inc*-0.5} 32166.720n {0.55-inc*0.5}
+ 32492.240n {0.55-inc*-0.5} 32817.760n {0.55-inc*0.5} 33143.280n {0.55-inc*-0.5} 33468.800n {0.55-inc*0.5}
+ 33794.320n {0.55-inc*-0.5} 34119.840n {0.55-inc*0.5} 34445.360n {0.55-inc*-0.5} 34770.880n {0.55-inc*0.5}
+ 35096.400n {0.55-inc*-0.5} 35421.920n {0.55-inc*0.5} 35747.440n {0.55-inc*-0.5} 36072.960n {0.55-inc*0.5}
+ 36398.480n {0.55-inc*-0.5} 36724.000n {0.55-inc*0.5})
rxp xpr x1p 1k
rxn xnr x1n 1k

* BIAS
* A mirror stands in for the bias block, which pulls 5 uA out of ibias.
ibb vddb nb 5u
xmb1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmb2 ibias nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

xdet x1p x1n vref clk det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ibias vdd vss detector
xlf fload fast vddb vss sg13g2_inv_1
xls sload slow vddb vss sg13g2_inv_1

.save v(half) v(xdet.hold_hi) v(xdet.hold_lo) v(xdet.hold_sf) v(xdet.hold_ss) v(xdet.sqo) v(fast) v(slow)
+ v(xdet.xcf.tail) v(xdet.xcs.tail) v(xdet.xahi.cs) v(xdet.xalo.cs) v(cmp_clk)

.control
set num_threads=1
tran 10n 36824.380n uic

meas tran hi_end find v(xdet.hold_hi) at=13234.180n
meas tran hi_lo_end find v(xdet.hold_hi) at=21046.660n
meas tran lo_end find v(xdet.hold_lo) at=21046.660n
meas tran hi_fire find v(xdet.hold_hi) at=36611.620n
meas tran lo_fire find v(xdet.hold_lo) at=36611.620n
meas tran sf_fire find v(xdet.hold_sf) at=36611.620n
meas tran ss_fire find v(xdet.hold_ss) at=36611.620n
meas tran fst find v(fast) at=36801.380n
meas tran slw find v(slow) at=36801.380n
let hi_end_mv = hi_end * 1000
let lo_end_mv = lo_end * 1000
let hi_move_lo_mv = (hi_lo_end - hi_end) * 1000
let hi_move_mv = (hi_fire - hi_end) * 1000
let lo_move_mv = (lo_fire - lo_end) * 1000
let window_end_mv = (lo_end - hi_end) * 1000
let window_fire_mv = (lo_fire - hi_fire) * 1000
let window_ratio = window_fire_mv / window_end_mv
let sig_mid_mv = ((sf_fire + ss_fire) / 2 - (hi_fire + lo_fire) / 2) * 1000
let fast = fst gt v(half)[0]
let slow = slw gt v(half)[0]
echo "hi_end_mv = $&hi_end_mv"
echo "lo_end_mv = $&lo_end_mv"
echo "hi_move_lo_mv = $&hi_move_lo_mv"
echo "hi_move_mv = $&hi_move_mv"
echo "lo_move_mv = $&lo_move_mv"
echo "window_end_mv = $&window_end_mv"
echo "window_fire_mv = $&window_fire_mv"
echo "window_ratio = $&window_ratio"
echo "sig_mid_mv = $&sig_mid_mv"
echo "fast = $&fast"
echo "slow = $&slow"
.endc
.end
