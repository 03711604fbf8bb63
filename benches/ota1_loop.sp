ota1_loop: OTA1 loop gains in the first integrator, its loads drawn from kit devices
.include benches/int1_loads.spice

* FIRST INTEGRATOR, loop opened at the OTA gates and at the CM control gate
* Each break has a series voltage source and a current source into its gate
* side, for Middlebrook's double injection. A voltage source alone is not
* enough here, because near the crossover the input pair's Miller-multiplied
* Cgd loads the virtual ground as heavily as the banks drive it.
Xint1 inp inn dacp dacn x1p x1n vcmo ib1 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n gatep gaten cmctl cmgate int1
Vinjp gatep vg1n dc 0 ac 0.5
Vinjn gaten vg1p dc 0 ac 0.5 180
Vinjc cmgate cmctl dc 0 ac 0
Iinjp 0 gatep dc 0 ac 0
Iinjn 0 gaten dc 0 ac 0 180
Iinjc 0 cmgate dc 0 ac 0

* DC GAIN COPY
* A second int1, opened the same way, with the same resistive loads on x1. Only
* their DC value matters here, so each string is one piece.
Iref3 vdd nref3 5u
XMR3 nref3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB3 ib3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XRSAP1 vin inap vss rppd w=0.5u l=3.663u m=1 b=0
XRSAN1 vin inan vss rppd w=0.5u l=3.663u m=1 b=0
Vdaca daca0 0 0.5
XRDAP1 daca0 dacap vss rppd w=0.5u l=0.709u m=1 b=0
XRDAN1 daca0 dacan vss rppd w=0.5u l=0.709u m=1 b=0
Xint1a inap inan dacap dacan x1ap x1an vcmo ib3 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1ap vg1an gateap gatean cmctla cmctla int1
Vinjap gateap vg1an dc 0 ac 0.5
Vinjan gatean vg1ap dc 0 ac 0.5 180
XR2AP x1ap vg2 vss rppd w=0.5u l={4*lr2} m=1 b=0
XR2AN x1an vg2 vss rppd w=0.5u l={4*lr2} m=1 b=0
XSUAP x1ap yap vss rppd w=0.5u l=388u m=1 b=0
XSUAP5 x2h yap vss rppd w=0.5u l=97u m=1 b=0
XSUAN x1an yan vss rppd w=0.5u l=388u m=1 b=0
XSUAN5 x2h yan vss rppd w=0.5u l=97u m=1 b=0

* SOLVER
* KLU. With the default Sparse solver each factorisation of the extracted int1
* in the lag transient took about 40 ms, so that transient took 4 of a run's 5
* minutes; KLU gives the same figures to six digits in a tenth of the time
* (design notes, Extracted core in the loop).
.options klu

* OPERATING POINT
* Seeded on the bench's own nets and int1's ports, which both netlists share.
* Unseeded, every operating point fell back on gmin stepping, which took most
* of a run on the extracted netlist. The bias mirrors need their seed at the
* slow corner. cmctl is left unseeded, because a seed 20 mV off its level
* brought gmin stepping back.
.nodeset v(x1p)=0.555 v(x1n)=0.555 v(vg1p)=0.35 v(vg1n)=0.35
.nodeset v(x1ap)=0.555 v(x1an)=0.555 v(vg1ap)=0.35 v(vg1an)=0.35
.nodeset v(ib1)={vdd-0.5} v(ib3)={vdd-0.5} v(nref1)=0.47 v(nref3)=0.47

.control
set num_threads=1
save vg1p vg1n gatep gaten cmctl cmgate x1p x1n dacp x1ap x1an gateap gatean
save vinjp#branch vinjn#branch vinjc#branch

* Both extreme codes are run: rcode 0 with ccode 15 (lowest R2 load, largest C1)
* and rcode 15 with ccode 0. Every figure is the worse of the two.
let pmw = 1000
let cmw = 1000
let gbww = 1e12
let a0w = 1000
let lagw = 0
let lag0 = 0
let lag1 = 0
let worst = 0
let run = 0
while run < 2
  if run = 1
    alterparam rc=15
    alterparam cc=0
    reset
  end

  * DIFFERENTIAL LOOP
  * T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage run, Tv = -(return)/(forward)
  * at the OTA gates, and a current run, Ti = iy/ix, iy through the series
  * sources into the virtual grounds and ix = 1 - iy into the gates. 20 points
  * a decade from 100 kHz: on the extracted int1 each AC point is one complex
  * factorisation of its coupling capacitors, and both crossings lie above 1 MHz.
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjc acmag = 0
  alter vinjap acmag = 0.5
  alter vinjan acmag = 0.5
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter iinjc acmag = 0
  ac dec 20 100k 1g
  let tv = -(v(vg1n) - v(vg1p)) / (v(gatep) - v(gaten))
  let a = (v(x1p) - v(x1n)) / (v(gatep) - v(gaten))
  let adb = db(a)
  meas ac gbw when adb=0 fall=1
  let gbwm = gbw / 1e6
  echo "run $&run: OTA unity gain $&gbwm MHz"
  if gbwm < gbww
    let gbww = gbwm
  end
  set vplot = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter vinjap acmag = 0
  alter vinjan acmag = 0
  alter iinjp acmag = 0.5
  alter iinjn acmag = 0.5
  ac dec 20 100k 1g
  let iy = vinjp#branch - vinjn#branch
  let ti = iy / (1 - iy)
  let tvdm = {$vplot}.tv
  let t = (tvdm * ti - 1) / (tvdm + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  * cph unwraps the phase from the lowest frequency, so an unstable loop can
  * read past 360 degrees. Each margin is brought into -180 to 180.
  let pm = 180 + phc
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  let fcm = fc / 1e6
  echo "run $&run: pm $&pm deg, loop crossover $&fcm MHz"
  if pm < pmw
    let pmw = pm
    let worst = run
  end

  * LOOP GAIN CURVE for the datasheet
  set wr_singlescale
  set wr_vecnames
  if run = 0
    wrdata loop_gain_rcode0.txt tdb tph
  else
    wrdata loop_gain_rcode15.txt tdb tph
  end

  * OTA DC GAIN with its loads
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter vinjap acmag = 0.5
  alter vinjan acmag = 0.5
  ac dec 5 1 10
  let a = (v(x1ap) - v(x1an)) / (v(gateap) - v(gatean))
  let adb = db(a)
  meas ac a0 find adb at=10
  if a0 < a0w
    let a0w = a0
  end

  * CM LOOP, the same two runs at the CM control gate
  alter vinjap acmag = 0
  alter vinjan acmag = 0
  alter vinjc acmag = 1
  ac dec 20 100k 1g
  let tvcm = -v(cmctl) / v(cmgate)
  set vplot = $curplot
  alter vinjc acmag = 0
  alter iinjc acmag = 1
  ac dec 20 100k 1g
  let iy = vinjc#branch
  let ti = iy / (1 - iy)
  let tvcm = {$vplot}.tvcm
  let tc = (tvcm * ti - 1) / (tvcm + ti + 2)
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  meas ac fcc when tcdb=0 fall=1
  meas ac phcc find tcph when tcdb=0 fall=1
  let cmpm = 180 + phcc
  while cmpm > 180
    let cmpm = cmpm - 360
  end
  while cmpm <= -180
    let cmpm = cmpm + 360
  end
  let fccm = fcc / 1e6
  echo "run $&run: cm pm $&cmpm deg at $&fccm MHz"
  if cmpm < cmw
    let cmw = cmpm
  end
  alter iinjc acmag = 0

  * LAG: the DAC steps by +vref differential at 100 ns. Once the ramp of
  * x1 = x1p - x1n has settled (60 to 120 ns after the step) its line is
  * extended back to the level x1 had at the step. lag_ns is the time from the
  * 50 % point of the DAC edge at dacp to that crossing: the delay of x1 behind
  * an ideal integrator with the same slope.
  tran 0.1n 240n
  let x1 = v(x1p) - v(x1n)
  meas tran ts when v(dacp)=0.75 rise=1
  meas tran xs find x1 at=99n
  meas tran xa find x1 at=160n
  meas tran xb find x1 at=220n
  let slope = (xb - xa) / 60n
  let lag = (160n + (xs - xa) / slope - ts) / 1n
  echo "run $&run: lag $&lag ns"
  if run = 0
    let lag0 = lag
  else
    let lag1 = lag
  end
  if lag > lagw
    let lagw = lag
  end
  let run = run + 1
end

* OUTPUT COMMON MODE, at rcode 15 and ccode 0
op
let vocm = (v(x1p) + v(x1n)) / 2
echo "vocm_v = $&vocm"

if worst = 0
  echo "lowest phase margin at rcode 0, ccode 15"
else
  echo "lowest phase margin at rcode 15, ccode 0"
end
echo "pm_deg = $&pmw"
echo "cm_pm_deg = $&cmw"
echo "gbw_mhz = $&gbww"
echo "a0_db = $&a0w"
echo "lag_ns = $&lagw"
echo "lag_rcode0_ns = $&lag0"
echo "lag_rcode15_ns = $&lag1"
.endc
.end
