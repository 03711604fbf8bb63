loop_dc: +0.4 FS DC through the whole modulator, sinc2 mean of the bitstream
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

.param ts=162.76n

* WHOLE-LOOP OPTIONS
* Trapezoidal integration, because Gear damps a latch's unstable mode at steps
* longer than its time constant and held the StrongARM balanced for whole half
* periods. reltol=1e-3 and chgtol=1e-14 agree with reltol=1e-4 within 0.02 % FS
* at +-0.4 FS (design notes, Whole-loop numerics). With the decision breakpoints
* below, a 5 ns maximum step serves at +0.4 FS: all sixteen runs of the sign-off
* set finished with it, and at typical it reads the mean of the run with reltol,
* chgtol and the step ten times tighter. Before the breakpoints seven runs of a
* sign-off run stopped at 5 ns. The muted decks keep 2 ns, because at 0 FS 5 ns
* was not converged.
* 1 TOhm from every node to ground holds the nodes that float while the detector
* is off (1 pA at most). KLU solves the same equations as the default Sparse
* solver and agrees with it to six digits, but Sparse's factorisation of the
* extracted int1 takes twice as long (design notes, Extracted core in the loop).
.options reltol=1e-3 chgtol=1e-14 rshunt=1e12 method=trap klu
.param settle=32 window=256

* SUPPLIES
* The supplies ramp up from zero in 1 us and the 32 settling cycles count from
* the first clock cycle after the ramp. A DC operating point of the loop does not
* converge at every corner, and where it does the OTAs start at their rails.
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})
vss vss 0 0

* INPUT
* +0.4 FS is 0.4 V differential at the DAC's 0.5 V CM, from a 100 Ohm source with pad capacitance
vinp inp_s 0 {0.5 + 0.2}
vinn inn_s 0 {0.5 - 0.2}
rinp inp_s inp 100
rinn inn_s inn 100
cinp inp 0 1p
cinn inn 0 1p

* CLOCK
* A kit buffer on vdd gives the clock real edges and follows the supply ramp.
* Its input edge is 0.1 ns, so that the buffer switches inside the short steps
* that follow the source's corners. On a 1 ns edge runs stopped with "timestep
* too small" while the buffer's input crossed its threshold.
* The three vbrk sources drive nothing. Their corners are breakpoints every
* 0.2 ns from 0.2 to 2.4 ns after each rising edge, and ngspice restarts its step
* at a tenth of the gap after each one, so no step across the comparator's and
* the latch's decision exceeds about 0.1 ns. Runs stopped with "timestep too
* small" at the first point after a 0.2 to 0.3 ns step over that decision.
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
* rcode 6 and ccode 10 put RC within 0.1% of nominal at the typical corner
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
* one bit a cycle, read three quarters into the cycle, long after the latch has
* settled, from the first cycle that starts after the ramp
let tfirst = 7 * 162.76n + 0.75 * 162.76n + 1n
let tlast = tfirst + (32 + 256) * 162.76n
tran 162.76n $&tlast $&tfirst 5n
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let tsettled = tfirst + 32 * 162.76n
meas tran x1max max x1 from=$&tsettled
meas tran x1min min x1 from=$&tsettled
meas tran x2max max x2 from=$&tsettled
meas tran x2min min x2 from=$&tsettled
let x1peak = max(abs(x1max), abs(x1min))
let x2peak = max(abs(x2max), abs(x2min))
echo "x1_peak_v = $&x1peak"
echo "x2_peak_v = $&x2peak"
linearize v(bs) v(vdd)
let bsn = v(bs) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata bits.txt bsn
.endc
.end
