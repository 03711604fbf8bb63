ota1_loop: OTA1 loop gains in the first integrator with its real loads
.include spice/int2.spice
.param rc=0 cc=15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
XRCMT1 vref vcmo vss rppd w=0.5u l=88.340u m=1 b=0
XRCMB1 vcmo vss vss rppd w=0.5u l=108.032u m=1 b=0

* 5 uA bias currents pulled out of each OTA by long-channel NMOS mirrors
Iref1 vdd nref1 5u
XMR1 nref1 nref1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB1 ib1 nref1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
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

* INPUT AND DAC at 0.5 V common mode, 2 kOhm source and 500 Ohm driver
Vin vin 0 0.5
XRSP1 vin inp vss rppd w=0.5u l=3.663u m=1 b=0
XRSN1 vin inn vss rppd w=0.5u l=3.663u m=1 b=0
Vdacp dacp0 0 dc 0.5 pwl(0 0.5 100n 0.5 100.5n {vref})
Vdacn dacn0 0 dc 0.5 pwl(0 0.5 100n 0.5 100.5n 0)
XRDP1 dacp0 dacp vss rppd w=0.5u l=0.709u m=1 b=0
XRDN1 dacn0 dacn vss rppd w=0.5u l=0.709u m=1 b=0

* FIRST INTEGRATOR, loop opened at the OTA gates and at the CM control gate
* A series source at a gate is exact, because the gate draws no current.
Xint1 inp inn dacp dacn x1p x1n vcmo ib1 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n gatep gaten cmctl cmgate int1
Vinjp gatep vg1n dc 0 ac 0.5
Vinjn gaten vg1p dc 0 ac 0.5 180
Vinjc cmgate cmctl dc 0 ac 0

* LOADS: second integrator, summer and comparator, detector sampling capacitors
Xint2 x1p x1n x2p x2n vcmo ib2 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss int2
Xsum x1p x1n x2p x2n yp yn vss ffsum
Xcmp yp yn vss cmpp cmpn vdd vss sacomp
* the detector's sampling path: its capacitors as seen through closed switches
XCsp x1p vss cap_cmim w=6.3u l=6.3u m=1
XCsn x1n vss cap_cmim w=6.3u l=6.3u m=1

* DC GAIN COPY: a second first integrator opened the same way, whose output
* drives the resistive loads (R2 banks into a held 0.35 V virtual ground, the
* summer with its x2 side held at 0.55 V). In the main circuit int2 integrates x1 with a
* gain of 16000 at 10 Hz, so there the summer would short x1 in a small-signal run.
XRSAP1 vin inap vss rppd w=0.5u l=3.663u m=1 b=0
XRSAN1 vin inan vss rppd w=0.5u l=3.663u m=1 b=0
Vdaca daca0 0 0.5
XRDAP1 daca0 dacap vss rppd w=0.5u l=0.709u m=1 b=0
XRDAN1 daca0 dacan vss rppd w=0.5u l=0.709u m=1 b=0
Xint1a inap inan dacap dacan x1ap x1an vcmo ib3 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1ap vg1an gateap gatean cmctla cmctla int1
Vinjap gateap vg1an dc 0 ac 0.5
Vinjan gatean vg1ap dc 0 ac 0.5 180
Iref3 vdd nref3 5u
XMR3 nref3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB3 ib3 nref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
Xdeca r0 r1 r2 r3 s0a s1a t0a t1a t2a vdd vss rdec
XR2ap x1ap vg2h s0a s1a t0a t1a t2a vss rbank2
XR2an x1an vg2h s0a s1a t0a t1a t2a vss rbank2
Vvg2h vg2h 0 0.35
Xsuma x1ap x1an x2h x2h yha yhb vss ffsum
Vx2h x2h 0 0.55

.control
set num_threads=1
save vg1p vg1n gatep gaten cmctl cmgate x1p x1n dacp x1ap x1an gateap gatean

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

  * DIFFERENTIAL LOOP: T = -(return)/(forward) at the OTA gates
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjc acmag = 0
  alter vinjap acmag = 0.5
  alter vinjan acmag = 0.5
  ac dec 40 1k 1g
  let t = -(v(vg1n) - v(vg1p)) / (v(gatep) - v(gaten))
  let a = (v(x1p) - v(x1n)) / (v(gatep) - v(gaten))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let adb = db(a)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  meas ac gbw when adb=0 fall=1
  let pm = 180 + phc
  let gbwm = gbw / 1e6
  let fcm = fc / 1e6
  echo "run $&run: pm $&pm deg, loop crossover $&fcm MHz, OTA unity gain $&gbwm MHz"
  if pm < pmw
    let pmw = pm
    let worst = run
  end
  if gbwm < gbww
    let gbww = gbwm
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
  ac dec 5 1 10
  let a = (v(x1ap) - v(x1an)) / (v(gateap) - v(gatean))
  let adb = db(a)
  meas ac a0 find adb at=10
  if a0 < a0w
    let a0w = a0
  end

  * CM LOOP: T = -(cmfb output)/(OTA control gate)
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter vinjap acmag = 0
  alter vinjan acmag = 0
  alter vinjc acmag = 1
  ac dec 40 1k 1g
  let tc = -v(cmctl) / v(cmgate)
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  meas ac fcc when tcdb=0 fall=1
  meas ac phcc find tcph when tcdb=0 fall=1
  let cmpm = 180 + phcc
  let fccm = fcc / 1e6
  echo "run $&run: cm pm $&cmpm deg at $&fccm MHz"
  if cmpm < cmw
    let cmw = cmpm
  end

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
