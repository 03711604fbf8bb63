power: every block on, average power from vdd and vref over 64 cycles
.include spice/int1.spice
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

* The detector is held in a reference phase with its gate open, which is its
* largest draw, and the loop converts +0.4 FS at the same time. The supplies
* ramp up from zero in 1 us, because a latch-filled operating point with the
* detector enabled does not converge.

.param ts=162.76n

* A charge tolerance of 0.1 fC cuts the time points at each clock edge, where
* the logic nodes switch. The integrators hold about 0.8 pC a cycle, so the loop's
* charge balance is not disturbed. A looser truncation factor (trtol=20) was
* faster but made runs stop with "timestep too small". The disabled detector
* leaves its sampling and hold nodes floating, so 1 TOhm goes from every node to
* ground (1 pA at most).
.options chgtol=1e-13 rshunt=1e12

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})
vss vss 0 0

* INPUT
vinp inp_s 0 {0.5 + 0.2}
vinn inn_s 0 {0.5 - 0.2}
rinp inp_s inp 100
rinn inn_s inn 100
cinp inp 0 1p
cinn inn 0 1p

* CLOCK
vclk clk_i 0 pulse(0 1 1n 0.5n 0.5n {ts/2 - 0.5n} {ts})
bclk clk_s 0 v = v(clk_i) * v(vdd)
rclk clk_s clk 200

* CODES
vr0 r0 0 0
vr1 r1 0 pwl(0 0 1u {vdd})
vr2 r2 0 pwl(0 0 1u {vdd})
vr3 r3 0 0
vc0 c0 0 0
vc1 c1 0 pwl(0 0 1u {vdd})
vc2 c2 0 0
vc3 c3 0 pwl(0 0 1u {vdd})

* DETECTOR ON
vdet det_en_s 0 pwl(0 0 1u {vdd})
vhi ph_hi_s 0 pwl(0 0 1u {vdd})
vlo ph_lo 0 0
vsig ph_sig 0 0
vgate gate_s 0 pwl(0 0 1u {vdd})
vcmp cmp_i 0 pulse(0 1 {ts/4} 0.5n 0.5n {ts/2} {ts})
bcmp cmp_clk_s 0 v = v(cmp_i) * v(vdd)
vhold dac_hold 0 0
rdet det_en_s det_en 1k
rhi ph_hi_s ph_hi 1k
rgate gate_s gate 1k
rcmp cmp_clk_s cmp_clk 1k

xdut vdd vss vref inp inn clk bs r0 r1 r2 r3 c0 c1 c2 c3
+ det_en ph_hi ph_lo ph_sig gate cmp_clk dac_hold fast slow mekrctune
cbs bs 0 10f

.save i(vdd) i(vref) v(vdd) v(vref)

.control
set num_threads=1
* 16 cycles to settle, then 64 to average over
let tfrom = 16 * 162.76n
let tto = 80 * 162.76n
tran 0.5n $&tto 0 1n
meas tran idd avg i(vdd) from=$&tfrom to=$&tto
meas tran iref avg i(vref) from=$&tfrom to=$&tto
let pdd = -idd * v(vdd)[length(v(vdd)) - 1]
let pref = -iref * v(vref)[length(v(vref)) - 1]
let total = (pdd + pref) * 1e6
let vdd_uw = pdd * 1e6
let vref_uw = pref * 1e6
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total"
.endc
.end
