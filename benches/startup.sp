startup: whole modulator from a supply ramp from zero, cycles until the bitstream stays valid
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

* A cycle is valid when, read 1 ns before the clock starts to fall (while the
* comparator still evaluates):
* - bs is a clean logic level (below 10 % or above 90 % of vdd)
* - neither integrator is saturated (abs(x1) and abs(x2) at most 0.6 V
*   differential, against 0.49 V and 0.38 V peaks in normal use)
* - the output CM of each integrator ((x1p+x1n)/2 and (x2p+x2n)/2) lies within
*   0.45 to 0.65 V
* - the comparator has decided (abs(cmpp - cmpn) above 0.8 vdd)
* The CM loops hold 0.55 V +- 30 mV in normal use. At a CM of 0.45 V the lower
* output at x1's 0.49 V peak is at 0.2 V, below the 0.25 V that OTA1's output
* stage reaches, so a larger CM error costs swing.
* valid_cycles counts the clock cycles after the ramp ends before the first cycle from
* which every cycle stays valid for the rest of the run (at least 40 more cycles);
* 9999 means it never settled. The script also prints the same count for each
* condition alone.

.param ts=162.76n

* WHOLE-LOOP OPTIONS (loop_dc.sp)
.options reltol=1e-3 chgtol=1e-14 rshunt=1e12 method=trap klu
.param ramp=1u

* SUPPLIES
* vdd and vref rise together from zero, the clock swings with vdd
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref 0 pwl(0 0 {ramp} {vref})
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
vr1 r1 0 pwl(0 0 {ramp} {vdd})
vr2 r2 0 pwl(0 0 {ramp} {vdd})
vr3 r3 0 0
vc0 c0 0 0
vc1 c1 0 pwl(0 0 {ramp} {vdd})
vc2 c2 0 0
vc3 c3 0 pwl(0 0 {ramp} {vdd})

* DETECTOR OFF
vdet det_en 0 0
vhi ph_hi 0 0
vlo ph_lo 0 0
vsig ph_sig 0 0
vgate gate 0 0
vcmp cmp_clk 0 0
vhold dac_hold 0 0

xdut vdd vss vref inp inn clk bs r0 r1 r2 r3 c0 c1 c2 c3
+ det_en ph_hi ph_lo ph_sig gate cmp_clk dac_hold fast slow mekrctune
cbs bs 0 10f

.save v(bs) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.cmpp) v(xdut.cmpn)

.control
set num_threads=1
* One sample a cycle, 1 ns before the clock starts to fall, from the first cycle
* that starts after the ramp. The StrongARM's evaluation ends when clkc falls, so
* its outputs are read there and not three quarters into the cycle, when they are
* reset. bs has long settled by then.
let tfirst = 7 * 162.76n + 0.5 * 162.76n
let tlast = tfirst + 79 * 162.76n
tran 162.76n $&tlast $&tfirst 2n
linearize v(bs) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.cmpp) v(xdut.cmpn)
let bsn = v(bs) / v(vdd)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let x1cm = (v(xdut.x1p) + v(xdut.x1n)) / 2
let x2cm = (v(xdut.x2p) + v(xdut.x2n)) / 2
let split = abs(v(xdut.cmpp) - v(xdut.cmpn)) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata cycles.txt bsn x1 x2 x1cm x2cm split
.endc
.end
