agree: muted modulator on transistors, x1 at every falling clock edge
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

* The supplies ramp from zero as in loop_dc, and the loop idles in its own
* pattern from the state the ramp leaves. measure.agree takes the state at a
* falling edge after the settling cycles as the model's start state, so no
* operating point of the loop is needed. cycles.txt holds x1, x2 and bs at
* every falling edge from the first cycle after the ramp, with bs read a quarter
* period after the edge.

.param ts=162.76n cycles=128
.csparam agree_cycles = {cycles}

* WHOLE-LOOP OPTIONS (loop_dc.sp)
.options reltol=1e-3 chgtol=1e-14 rshunt=1e12 method=trap klu

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})
vss vss 0 0

* MUTED INPUT
vin in_s 0 0.5
rinp in_s inp 100
rinn in_s inn 100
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
* rcode 6 and ccode 10, as in loop_dc; measure.agree gives the model the same
vr0 r0 0 0
vr1 r1 0 pwl(0 0 1u {vdd})
vr2 r2 0 pwl(0 0 1u {vdd})
vr3 r3 0 0
vc0 c0 0 0
vc1 c1 0 pwl(0 0 1u {vdd})
vc2 c2 0 0
vc3 c3 0 pwl(0 0 1u {vdd})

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

.save v(bs) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.control
set num_threads=1
let tfirst = 7 * 162.76n + 0.5 * 162.76n + 1n
let tlast = tfirst + (agree_cycles - 1) * 162.76n + 0.25 * 162.76n
let step = 162.76n / 4
tran $&step $&tlast $&tfirst 2n
linearize v(bs) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let bsn = v(bs) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata cycles.txt x1 x2 bsn
.endc
.end
