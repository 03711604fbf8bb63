power: every block on, average power from vdd and vref over 64 cycles
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

* The detector is held in a reference phase with its gate open, which is its
* largest draw, and the loop converts +0.4 FS at the same time. The supplies
* ramp up from zero in 1 us, because a latch-filled operating point with the
* detector enabled does not converge.

.param ts=162.76n

* WHOLE-LOOP OPTIONS (loop_dc.sp)
.options reltol=1e-3 chgtol=1e-14 rshunt=1e12 method=trap klu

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

* CLOCK and decision breakpoints (as in loop_dc.sp)
vclk clk_s 0 pulse(0 {vdd} 1n 0.1n 0.1n {ts/2 - 0.1n} {ts})
rclk clk_s clk_in 1k
vbrk1 brk1 0 pulse(0 1 {1.2n} 0.2n 0.2n 0.2n {ts})
vbrk2 brk2 0 pulse(0 1 {2.0n} 0.2n 0.2n 0.2n {ts})
vbrk3 brk3 0 pulse(0 1 {2.8n} 0.2n 0.2n 0.2n {ts})
rbrk1 brk1 0 1k
rbrk2 brk2 0 1k
rbrk3 brk3 0 1k
xclkdrv clk clk_in vdd vss sg13g2_buf_2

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
vcmp cmp_clk_s 0 pulse(0 {vdd} {ts/4} 0.1n 0.1n {ts/2} {ts})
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
tran 162.76n $&tto 0 2n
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
