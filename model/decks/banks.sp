banks: R and C of every bank code at the corner

Vdd vdd 0 {vdd}
Vss vss 0 0
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0

* R BANKS, current taken at the virtual-ground end
Xdec r0 r1 r2 r3 s0 s1 t0 t1 t2 vdd vss rdec
Xrb1 top1 vg1 s0 s1 t0 t1 t2 vss rbank1
Xrb2 top2 vg2 s0 s1 t0 t1 t2 vss rbank2
Vt1 top1 0 0.5
Vg1 vg1 0 0.35
Vt2 top2 0 0.5
Vg2 vg2 0 0.35

* C BANKS, open branches parked on vss as in the integrators
Xcb1 out1 cg1 r0 r1 r2 r3 vss vdd vss cbank1
Xcb2 out2 cg2 r0 r1 r2 r3 vss vdd vss cbank2
Vo1 out1 0 dc 0.55 ac 1
Vc1 cg1 0 dc 0.35
Vo2 out2 0 dc 0.55 ac 1
Vc2 cg2 0 dc 0.35

* AVERAGER SHARE: its sampling capacitor, and a hold node with its averager
* switches open and the dcomp input on it, clocked low as between decisions
Xcav oav 0 cap_cmim w=5.2u l=5.2u m=1
Vav oav 0 dc 0.5 ac 1
Xavg sqo hold vss vdd vss vdd vdd vss averager
Vsq sqo 0 0.56
Xdc hold holdref vss dout vdd vss dcomp
Vhold hold 0 dc 0.56 ac 1
Vhref holdref 0 0.56

.csparam vddv = {vdd}

.control
set num_threads=1
let code = 0
while code < 16
  let b0 = vddv * (code - 2 * floor(code / 2))
  let b1 = vddv * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vddv * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vddv * (floor(code / 8) - 2 * floor(code / 16))
  alter vr0 dc = $&b0
  alter vr1 dc = $&b1
  alter vr2 dc = $&b2
  alter vr3 dc = $&b3
  op
  let rone = 0.15 / i(vg1)
  let rtwo = 0.15 / i(vg2)
  echo "code $&code r1 $&rone r2 $&rtwo"
  ac lin 1 1.536meg 1.536meg
  let cone = imag(i(vc1)) / (2 * pi * 1.536e6)
  let ctwo = imag(i(vc2)) / (2 * pi * 1.536e6)
  let cav = -imag(i(vav)) / (2 * pi * 1.536e6)
  let chold = -imag(i(vhold)) / (2 * pi * 1.536e6)
  echo "code $&code c1 $&cone c2 $&ctwo cav $&cav chold $&chold"
  let code = code + 1
end
.endc
.end
