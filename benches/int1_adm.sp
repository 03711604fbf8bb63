int1_adm: admittance of the drawn trim strings at fs/4 against DC, rcode 15

* SUPPLIES, BIAS AND CODES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcmo 0 0.55
Iib ib vss 5u
Vr0 r0 0 {vdd}
Vr1 r1 0 {vdd}
Vr2 r2 0 {vdd}
Vr3 r3 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0

* STRING ENDS
* The virtual grounds are held at their level at rcode 15 (0.318 V) and x1 at
* its CM, so the OTA passes no signal and every current into vg1 comes through
* the strings and their wiring.
Vinp inp 0 dc 0.5 ac 0.5
Vinn inn 0 dc 0.5 ac 0.5 180
Vdacp dacp 0 dc 0.5 ac 0
Vdacn dacn 0 dc 0.5 ac 0 180
Vg1p vg1p 0 0.318
Vg1n vg1n 0 0.318
Vx1p x1p 0 0.555
Vx1n x1n 0 0.555

Xint1 inp inn dacp dacn x1p x1n vcmo ib r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n vg1n vg1p cmctl cmctl int1

* Seeded, because the unseeded operating point falls back on gmin stepping.
.nodeset v(cmctl)=0.36 v(ib)={vdd-0.5}

.control
set num_threads=1

* The drive is 1 V differential, so Y is the difference of the currents into
* vg1p and vg1n. DC is taken at 10 Hz, and delay is the phase of Y at fs/4
* turned into time. The input strings are run first, then the DAC strings.
let dev = vector(2)
let delay = vector(2)
let rk = vector(2)
let k = 0
while k < 2
  if k = 1
    alter vinp acmag = 0
    alter vinn acmag = 0
    alter vdacp acmag = 0.5
    alter vdacn acmag = 0.5
  end
  ac lin 3 10 1.536meg
  let y = i(vg1p) - i(vg1n)
  let y0 = real(y[0])
  let y1 = mag(y[2])
  let dev[k] = 100 * abs(y1 / y0 - 1)
  let delay[k] = -1e9 * cph(y[2]) / (2 * pi * 1.536e6)
  let rk[k] = 1e-3 / y0
  let k = k + 1
end

let devin = dev[0]
let devdac = dev[1]
let devmax = vecmax(dev)
let delin = delay[0]
let deldac = delay[1]
let rin = rk[0]
let rdac = rk[1]
echo "adm_in_dev_pct = $&devin"
echo "adm_dac_dev_pct = $&devdac"
echo "delay_in_ns = $&delin"
echo "delay_dac_ns = $&deldac"
echo "rin_kohm = $&rin"
echo "rdac_kohm = $&rdac"
echo "adm_dev_pct = $&devmax"
.endc
.end
