det_ref: detector sampling path against its own refdiv reference
.include spice/detector.spice

* The detector sees alpha_hi for 48 cycles, alpha_lo for 48, then an emulated x1
* that idles in ++-- with increments of inc (0.2448 V differential, the centre
* of the refdiv taps) for 64 cycles, then x1 held still for 48 cycles. Controls
* come from PWL sources that switch 2 ns after the falling clock edge, as the
* sequencer would, and gate follows its rule. The signal is compared with the
* mean of hi and lo.
* Figures are in the sense of the squared increment (the squarer output
* falls as it grows):
*   step_mv       output with x1 still minus the mean of hi and lo
*   window_mv     lo minus hi, the 1 % alpha window
*   avg_diff_mv   mean of hi and lo minus the signal
*   avg_diff_pct  the same as a share of alpha, in percent
*   sig_split_mv  difference of the two signal averagers (sf - ss)

.param ts=162.76n inc=0.2448
.options reltol=3e-4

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
vhi hir 0 pwl(0 0 834.420n 0 834.920n {vdd} 8646.900n {vdd} 8647.400n 0)
rhi hir ph_hi 1k
vlo lor 0 pwl(0 0 8646.900n 0 8647.400n {vdd} 16459.380n {vdd} 16459.880n 0)
rlo lor ph_lo 1k
vsg sgr 0 pwl(0 0 16459.380n 0 16459.880n {vdd})
rsg sgr ph_sig 1k
vgt gtr 0 pwl(0 0 1159.940n 0 1160.440n {vdd} 8646.900n {vdd} 8647.400n 0 8972.420n 0
+ 8972.920n {vdd} 16459.380n {vdd} 16459.880n 0 16784.900n 0 16785.400n {vdd} 16947.660n {vdd}
+ 16948.160n 0 17110.420n 0 17110.920n {vdd} 17273.180n {vdd} 17273.680n 0 17435.940n 0
+ 17436.440n {vdd} 17598.700n {vdd} 17599.200n 0 17761.460n 0 17761.960n {vdd} 17924.220n {vdd}
+ 17924.720n 0 18086.980n 0 18087.480n {vdd} 18249.740n {vdd} 18250.240n 0 18412.500n 0
+ 18413.000n {vdd} 18575.260n {vdd} 18575.760n 0 18738.020n 0 18738.520n {vdd} 18900.780n {vdd}
+ 18901.280n 0 19063.540n 0 19064.040n {vdd} 19226.300n {vdd} 19226.800n 0 19389.060n 0
+ 19389.560n {vdd} 19551.820n {vdd} 19552.320n 0 19714.580n 0 19715.080n {vdd} 19877.340n {vdd}
+ 19877.840n 0 20040.100n 0 20040.600n {vdd} 20202.860n {vdd} 20203.360n 0 20365.620n 0
+ 20366.120n {vdd} 20528.380n {vdd} 20528.880n 0 20691.140n 0 20691.640n {vdd} 20853.900n {vdd}
+ 20854.400n 0 21016.660n 0 21017.160n {vdd} 21179.420n {vdd} 21179.920n 0 21342.180n 0
+ 21342.680n {vdd} 21504.940n {vdd} 21505.440n 0 21667.700n 0 21668.200n {vdd} 21830.460n {vdd}
+ 21830.960n 0 21993.220n 0 21993.720n {vdd} 22155.980n {vdd} 22156.480n 0 22318.740n 0
+ 22319.240n {vdd} 22481.500n {vdd} 22482.000n 0 22644.260n 0 22644.760n {vdd} 22807.020n {vdd}
+ 22807.520n 0 22969.780n 0 22970.280n {vdd} 23132.540n {vdd} 23133.040n 0 23295.300n 0
+ 23295.800n {vdd} 23458.060n {vdd} 23458.560n 0 23620.820n 0 23621.320n {vdd} 23783.580n {vdd}
+ 23784.080n 0 23946.340n 0 23946.840n {vdd} 24109.100n {vdd} 24109.600n 0 24271.860n 0
+ 24272.360n {vdd} 24434.620n {vdd} 24435.120n 0 24597.380n 0 24597.880n {vdd} 24760.140n {vdd}
+ 24760.640n 0 24922.900n 0 24923.400n {vdd} 25085.660n {vdd} 25086.160n 0 25248.420n 0
+ 25248.920n {vdd} 25411.180n {vdd} 25411.680n 0 25573.940n 0 25574.440n {vdd} 25736.700n {vdd}
+ 25737.200n 0 25899.460n 0 25899.960n {vdd} 26062.220n {vdd} 26062.720n 0 26224.980n 0
+ 26225.480n {vdd} 26387.740n {vdd} 26388.240n 0 26550.500n 0 26551.000n {vdd} 26713.260n {vdd}
+ 26713.760n 0 26876.020n 0 26876.520n {vdd} 27038.780n {vdd} 27039.280n 0 27201.540n 0
+ 27202.040n {vdd})
rgt gtr gate 1k
vcc ccr 0 pwl(0 0 27038.780n 0 27039.280n {vdd} 27201.540n {vdd} 27202.040n 0)
rcc ccr cmp_clk 1k

* EMULATED X1
vxp xpr 0 pwl(0 {0.55+inc*0.5} 16541.760n {0.55+inc*0.5} 16867.280n {0.55+inc*-0.5} 17192.800n {0.55+inc*0.5}
+ 17518.320n {0.55+inc*-0.5} 17843.840n {0.55+inc*0.5} 18169.360n {0.55+inc*-0.5} 18494.880n {0.55+inc*0.5}
+ 18820.400n {0.55+inc*-0.5} 19145.920n {0.55+inc*0.5} 19471.440n {0.55+inc*-0.5} 19796.960n {0.55+inc*0.5}
+ 20122.480n {0.55+inc*-0.5} 20448.000n {0.55+inc*0.5} 20773.520n {0.55+inc*-0.5} 21099.040n {0.55+inc*0.5}
+ 21424.560n {0.55+inc*-0.5} 21750.080n {0.55+inc*0.5} 22075.600n {0.55+inc*-0.5} 22401.120n {0.55+inc*0.5}
+ 22726.640n {0.55+inc*-0.5} 23052.160n {0.55+inc*0.5} 23377.680n {0.55+inc*-0.5} 23703.200n {0.55+inc*0.5}
+ 24028.720n {0.55+inc*-0.5} 24354.240n {0.55+inc*0.5} 24679.760n {0.55+inc*-0.5} 25005.280n {0.55+inc*0.5}
+ 25330.800n {0.55+inc*-0.5} 25656.320n {0.55+inc*0.5} 25981.840n {0.55+inc*-0.5} 26307.360n {0.55+inc*0.5}
+ 26632.880n {0.55+inc*-0.5} 26958.400n {0.55+inc*0.5})
vxn xnr 0 pwl(0 {0.55-inc*0.5} 16541.760n {0.55-inc*0.5} 16867.280n {0.55-inc*-0.5} 17192.800n {0.55-inc*0.5}
+ 17518.320n {0.55-inc*-0.5} 17843.840n {0.55-inc*0.5} 18169.360n {0.55-inc*-0.5} 18494.880n {0.55-inc*0.5}
+ 18820.400n {0.55-inc*-0.5} 19145.920n {0.55-inc*0.5} 19471.440n {0.55-inc*-0.5} 19796.960n {0.55-inc*0.5}
+ 20122.480n {0.55-inc*-0.5} 20448.000n {0.55-inc*0.5} 20773.520n {0.55-inc*-0.5} 21099.040n {0.55-inc*0.5}
+ 21424.560n {0.55-inc*-0.5} 21750.080n {0.55-inc*0.5} 22075.600n {0.55-inc*-0.5} 22401.120n {0.55-inc*0.5}
+ 22726.640n {0.55-inc*-0.5} 23052.160n {0.55-inc*0.5} 23377.680n {0.55-inc*-0.5} 23703.200n {0.55-inc*0.5}
+ 24028.720n {0.55-inc*-0.5} 24354.240n {0.55-inc*0.5} 24679.760n {0.55-inc*-0.5} 25005.280n {0.55-inc*0.5}
+ 25330.800n {0.55-inc*-0.5} 25656.320n {0.55-inc*0.5} 25981.840n {0.55-inc*-0.5} 26307.360n {0.55-inc*0.5}
+ 26632.880n {0.55-inc*-0.5} 26958.400n {0.55-inc*0.5})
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

.save v(half) v(xdet.hold_hi) v(xdet.hold_lo) v(xdet.hold_sf) v(xdet.hold_ss) v(xdet.sqo) v(fast) v(slow) i(vdd) i(vrf)

.control
set num_threads=1
tran 10n 35093.400n uic
meas tran vhi find v(xdet.hold_hi) at=27275.920n
meas tran vlo find v(xdet.hold_lo) at=27275.920n
meas tran vsf find v(xdet.hold_sf) at=27275.920n
meas tran vss2 find v(xdet.hold_ss) at=27275.920n
meas tran fst find v(fast) at=27191.540n
meas tran slw find v(slow) at=27191.540n
meas tran v0 find v(xdet.hold_sf) at=35088.400n
meas tran ioff avg i(vdd) from=70n to=88n
meas tran ion avg i(vdd) from=18003.600n to=18654.640n
meas tran iref avg i(vrf) from=18003.600n to=18654.640n
let mid = (vhi + vlo) / 2
let step_mv = (v0 - mid) * 1000
let window_mv = (vlo - vhi) * 1000
let avg_diff_mv = (mid - vsf) * 1000
let avg_diff_pct = avg_diff_mv / window_mv
let sig_split_mv = (vsf - vss2) * 1000
let fast = fst gt v(half)[0]
let slow = slw gt v(half)[0]
let idd_on_ua = -ion * 1e6
let idd_off_ua = -ioff * 1e6
let iref_ua = -iref * 1e6
echo "step_mv = $&step_mv"
echo "window_mv = $&window_mv"
echo "avg_diff_mv = $&avg_diff_mv"
echo "avg_diff_pct = $&avg_diff_pct"
echo "sig_split_mv = $&sig_split_mv"
echo "fast = $&fast"
echo "slow = $&slow"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
