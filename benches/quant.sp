quant: feed-forward summer, StrongARM, SR latch and DAC driver as in the loop

* offset_mv is the differential input at y at which the decision flips, read
* from a staircase of 0.5 mV per clock period from -15.75 mV to +15.75 mV
* (first run). It is the midpoint between the last low and the first high
* decision.
* The second run applies 1 mV of alternating overdrive around that threshold,
* so that every decision changes the DAC level.
* delay_ns is the worst time over six such decisions from the clock rising
* through 50 % of vdd at the clkbuf input to dacp or dacn crossing 50 % of vref.
* decide_ns is the worst time from the same clock edge until outp and outn
* are 50 % of vdd apart.
* ron_ohm is the largest on-resistance of the four DAC driver switches, each
* taken as its voltage drop over the current into its 200 kOhm load, 5 ns
* before a clock edge.
* idd_ua is the mean current from vdd in the second run (clock buffer,
* comparator, latch and driver gates, one DAC change per period).

.param tclk=162.76n tedge=20n mode=0 vtrim=0
.csparam vddv = {vdd}
.csparam vrefv = {vref}
.csparam tclk = {tclk}
.csparam tedge = {tedge}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vref 0 {vref}
vhold hold 0 0

* CLOCK
vclk clks 0 pulse(0 {vdd} {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clks ck 1k

* INPUT AT Y
* The input steps on falling clock edges, so each decision sees a settled
* value. Decision k takes the value set at the falling edge before it.
.func edge() {floor((time - tedge - tclk/2)/tclk) + 1}
bin vin 0 v = ({mode} < 0.5)
+ ? (edge() < 2 ? -15.75m : -15.75m + 0.5m*(edge() - 2))
+ : {vtrim} + 1m - 2m*(edge() - 2*floor(edge()/2))
rvin vin 0 1meg
bx1p sx1p 0 v = 0.55 + v(vin)/2
bx1n sx1n 0 v = 0.55 - v(vin)/2
rx1p sx1p x1p 1k
rx1n sx1n x1n 1k
rx2p sx1p x2p 1k
rx2n sx1n x2n 1k

* QUANTIZER
xsum x1p x1n x2p x2n yp yn vss ffsum
xclk ck clko vdd vss clkbuf
xcmp yp yn clko outp outn vdd vss sacomp
xlat outp outn hold bs vdd vss srlatch
xdrv bs dacp dacn vref vdd vss dacdrv
cbs bs 0 10f

* RDAC LOADS TO THE VIRTUAL GROUND
vvg vg 0 0.35
vmp vg vgp 0
vmn vg vgn 0
xrp1 dacp p1 vss rppd w=0.5u l=97u m=1 b=0
xrp2 p1 p2 vss rppd w=0.5u l=97u m=1 b=0
xrp3 p2 p3 vss rppd w=0.5u l=97u m=1 b=0
xrp4 p3 vgp vss rppd w=0.5u l=97u m=1 b=0
xrn1 dacn n1 vss rppd w=0.5u l=97u m=1 b=0
xrn2 n1 n2 vss rppd w=0.5u l=97u m=1 b=0
xrn3 n2 n3 vss rppd w=0.5u l=97u m=1 b=0
xrn4 n3 vgn vss rppd w=0.5u l=97u m=1 b=0

.save i(vdd) v(ck) v(outp) v(outn) v(bs) v(dacp) v(dacn) i(vmp) i(vmn)

.control
set num_threads=1
let half = vddv/2
let dachalf = vrefv/2

* OFFSET FROM THE STAIRCASE
let tstop = tedge + 66*tclk
tran 0.05n $&tstop 0 0.5n
let tramp = tedge + 1.5*tclk
meas tran tflip when v(bs)=$&half rise=1 td=$&tramp
let kflip = floor((tflip - tedge)/tclk)
let offset_mv = -15.75 + 0.5*(kflip - 2) - 0.25
let trim = offset_mv*1e-3
set offset_text = "$&offset_mv"

* DELAY OVER SIX ALTERNATING DECISIONS
alterparam mode = 1
alterparam vtrim = $&trim
reset
let tstop = tedge + 8*tclk
tran 0.05n $&tstop 0 0.2n
let split = abs(v(outp) - v(outn))
let delay = 0
let decide = 0
let k = 2
while k < 8
  let tstart = tedge + k*tclk - 5n
  meas tran dp trig v(ck) val=$&half td=$&tstart rise=1 targ v(dacp) val=$&dachalf td=$&tstart cross=1
  meas tran dn trig v(ck) val=$&half td=$&tstart rise=1 targ v(dacn) val=$&dachalf td=$&tstart cross=1
  meas tran dc trig v(ck) val=$&half td=$&tstart rise=1 targ split val=$&half td=$&tstart rise=1
  let delay = max(delay, max(dp, dn))
  let decide = max(decide, dc)
  let k = k + 1
end

* DRIVER ON-RESISTANCE
let ron = 0
foreach edge 6 7
  let tsample = tedge + $edge*tclk - 5n
  meas tran vp find v(dacp) at=$&tsample
  meas tran vn find v(dacn) at=$&tsample
  meas tran ip find i(vmp) at=$&tsample
  meas tran in find i(vmn) at=$&tsample
  if vp > dachalf
    let ron = max(ron, max((vrefv - vp)/abs(ip), vn/abs(in)))
  else
    let ron = max(ron, max((vrefv - vn)/abs(in), vp/abs(ip)))
  end
end

meas tran iavg avg i(vdd) from=$&tedge to=$&tstop
let idd_ua = -iavg*1e6
let delay_ns = delay*1e9
let decide_ns = decide*1e9
let ron_ohm = ron
echo "delay_ns = $&delay_ns"
echo "decide_ns = $&decide_ns"
echo "ron_ohm = $&ron_ohm"
echo "offset_mv = $offset_text"
echo "idd_ua = $&idd_ua"
.endc
.end
