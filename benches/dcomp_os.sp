dcomp_os: input offset of the detector comparator

* inp steps from 8 mV below inn to 8 mV above it in 0.1 mV steps, one step
* per decision (161 decisions). offset_mv is inp - inn at the first decision
* that reads high. Both inputs sit at 0.75 V, the middle of the averager range.
* undecided counts the reads at which the latch sides are less than half of
* vdd apart or out is between 10 % and 90 % of vdd, and reversals the low
* reads after the first high one.

* In the detector cmp_clk stays high for one clock period and detseq takes
* the outputs at the falling clock edge that ends it, so every decision here
* gets thigh = 162.76 ns and is read 1 ns before the clock falls. With the
* weak tail the latch needs up to 51 ns to split at tt_hot_low, so a shorter
* window reads a partly split latch there.
* tlow is kept at 37.24 ns because it must reset the pair drains completely.
* With 12.24 ns the previous decision still moved the threshold by 0.2 mV,
* while 162.76 ns read the same as 37.24 ns. The input steps 25 ns before each
* rising edge, away from the read and the clock edges.
.param vcm=0.75 thigh=162.76n tlow=37.24n tsettle=25n tedge=50n
.param tclk={thigh+tlow}
.csparam vddv = {vdd}
.csparam thigh = {thigh}
.csparam tclk = {tclk}
.csparam tedge = {tedge}

vdd vdd 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

* INPUTS
* Averager hold nodes: 40 fF cap_cmim fed from the bench through 10k.
.func step() {min(160, max(0, floor((time - tedge + tsettle)/tclk)))}
bip ipr 0 v = {vcm} - 8m + 0.1m*step()
vin inr 0 {vcm}
rip ipr inp 10k
rin inr inn 10k
xcp inp vss cap_cmim w=5.2u l=5.2u m=1
xcn inn vss cap_cmim w=5.2u l=5.2u m=1

* CLOCK
vck ckr 0 pulse(0 {vdd} {tedge} 0.5n 0.5n {thigh-0.5n} {tclk})
rck ckr ckin 1k
xck clk ckin vddb vss sg13g2_buf_2

xdut inp inn clk out vdd vss dcomp
xld outb out vddb vss sg13g2_inv_1

.save v(out) v(ipr) v(inr) v(clk) v(xdut.op) v(xdut.on)

.control
set num_threads=1
let low = 0.1*vddv
let half = 0.5*vddv
let high = 0.9*vddv
let tstop = tedge + 161*tclk
tran 0.1n $&tstop 0 1n

* READ-OUT
* tfirst stays past the end of the run when no decision reads high, so the
* find below fails and the run is void.
let tfirst = 2*tstop
let undecided = 0
let reversals = 0
let k = 0
while k < 161
  let tread = tedge + k*tclk + thigh - 1n
  meas tran vout find v(out) at=$&tread
  meas tran vop find v(xdut.op) at=$&tread
  meas tran von find v(xdut.on) at=$&tread
  if abs(vop - von) < half | (vout > low & vout < high)
    let undecided = undecided + 1
  end
  if vout > half & tfirst > tstop
    let tfirst = tread
  end
  if vout < half & tfirst < tstop
    let reversals = reversals + 1
  end
  let k = k + 1
end

meas tran vip_at find v(ipr) at=$&tfirst
meas tran vin_at find v(inr) at=$&tfirst
let offset_mv = (vip_at - vin_at)*1000
echo "offset_mv = $&offset_mv"
echo "undecided = $&undecided"
echo "reversals = $&reversals"
.endc
.end
