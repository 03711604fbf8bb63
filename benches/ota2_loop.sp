ota2_loop: OTA2 loop gains in the second integrator with its real loads
.include spice/int2.spice
.param rc=0 cc=15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
XRCMT1 vref vcmo vss rppd w=0.5u l=88.340u m=1 b=0
XRCMB1 vcmo vss vss rppd w=0.5u l=108.032u m=1 b=0

* 5 uA bias currents pulled out of each OTA by long-channel NMOS mirrors
Iref2 vdd nref2 5u
XMR2 nref2 nref2 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB2 ib2 nref2 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1

* BANK CODES
Vr0 r0 0 {vdd*(floor(rc/1)-2*floor(rc/2))}
Vr1 r1 0 {vdd*(floor(rc/2)-2*floor(rc/4))}
Vr2 r2 0 {vdd*(floor(rc/4)-2*floor(rc/8))}
Vr3 r3 0 {vdd*(floor(rc/8)-2*floor(rc/16))}
Vc0 c0 0 {vdd*(floor(cc/1)-2*floor(cc/2))}
Vc1 c1 0 {vdd*(floor(cc/2)-2*floor(cc/4))}
Vc2 c2 0 {vdd*(floor(cc/4)-2*floor(cc/8))}
Vc3 c3 0 {vdd*(floor(cc/8)-2*floor(cc/16))}

* x1 at its 0.55 V common mode through 1 kOhm, standing in for OTA1's output
Vx1 vx1 0 0.55
XRX1P1 vx1 x1p vss rppd w=0.5u l=1.694u m=1 b=0
XRX1N1 vx1 x1n vss rppd w=0.5u l=1.694u m=1 b=0

* SECOND INTEGRATOR, loop opened at the OTA gates and at the CM control gate,
* each break with a series voltage source and a current source into its gate
* side for double injection, as in ota1_loop
Xint2 x1p x1n x2p x2n vcmo ib2 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg2p vg2n gatep gaten cmctl cmgate int2_core
Vinjp gatep vg2n dc 0 ac 0.5
Vinjn gaten vg2p dc 0 ac 0.5 180
Vinjc cmgate cmctl dc 0 ac 0
Iinjp 0 gatep dc 0 ac 0
Iinjn 0 gaten dc 0 ac 0 180
Iinjc 0 cmgate dc 0 ac 0

* LOADS: summer and comparator
Xsum x1p x1n x2p x2n yp yn vss ffsum
Xcmp yp yn vss cmpp cmpn vdd vss sacomp

* DC GAIN COPY: a second integrator opened the same way, whose output drives
* the summer with its x1 side held at 0.55 V.
XRXAP1 vx1 x1ap vss rppd w=0.5u l=1.694u m=1 b=0
XRXAN1 vx1 x1an vss rppd w=0.5u l=1.694u m=1 b=0
Xint2a x1ap x1an x2ap x2an vcmo ib3 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg2ap vg2an gateap gatean cmctla cmctla int2_core
Vinjap gateap vg2an dc 0 ac 0.5
Vinjan gatean vg2ap dc 0 ac 0.5 180
Iref3 vdd nref3 5u
XMR3 nref3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB3 ib3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
Xsuma x1h x1h x2ap x2an yha yhb vss ffsum
Vx1h x1h 0 0.55

.control
set num_threads=1
save vg2p vg2n gatep gaten cmctl cmgate x2p x2n x2ap x2an gateap gatean
save vinjp#branch vinjn#branch vinjc#branch

* Both extreme codes are run, and every figure is the worse of the two.
let pmw = 1000
let cmw = 1000
let gbww = 1e12
let a0w = 1000
let run = 0
while run < 2
  if run = 1
    alterparam rc=15
    alterparam cc=0
    reset
  end

  * DIFFERENTIAL LOOP
  * T = (Tv Ti - 1)/(Tv + Ti + 2), from a voltage run and a current run
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjap acmag = 0.5
  alter vinjan acmag = 0.5
  alter vinjc acmag = 0
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter iinjc acmag = 0
  ac dec 40 1k 1g
  let tv = -(v(vg2n) - v(vg2p)) / (v(gatep) - v(gaten))
  let a = (v(x2p) - v(x2n)) / (v(gatep) - v(gaten))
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
  ac dec 40 1k 1g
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
  end
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter vinjap acmag = 0.5
  alter vinjan acmag = 0.5

  * OTA DC GAIN with its loads
  ac dec 5 1 10
  let a = (v(x2ap) - v(x2an)) / (v(gateap) - v(gatean))
  let adb = db(a)
  meas ac a0 find adb at=10
  if a0 < a0w
    let a0w = a0
  end

  * CM LOOP, the same two runs at the CM control gate
  alter vinjap acmag = 0
  alter vinjan acmag = 0
  alter vinjc acmag = 1
  ac dec 40 1k 1g
  let tvcm = -v(cmctl) / v(cmgate)
  set vplot = $curplot
  alter vinjc acmag = 0
  alter iinjc acmag = 1
  ac dec 40 1k 1g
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
  let run = run + 1
end

* OUTPUT COMMON MODE, at rcode 15 and ccode 0
op
let vocm = (v(x2p) + v(x2n)) / 2
echo "vocm_v = $&vocm"

echo "pm_deg = $&pmw"
echo "cm_pm_deg = $&cmw"
echo "gbw_mhz = $&gbww"
echo "a0_db = $&a0w"
.endc
.end
