int1_rc: R and C of the first integrator itself at every bank code
* R is taken from the DC current into inp and inn with the virtual grounds held
* at 0.35 V, C from the current at fs/4 that x1 drives into the held virtual
* grounds. The OTA gates are held apart from vg1, so the OTA carries no signal
* and C holds every capacitance between x1 and vg1 of the core, wiring included.
.options klu

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
XRCMT1 vref vcmo vss rppd w=0.5u l=88.340u m=1 b=0
XRCMB1 vcmo vss vss rppd w=0.5u l=108.032u m=1 b=0
Xbias ib1 ib2 ib3 vdd vss bias

* BANK CODES
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0

* HELD NODES
Vinp inp 0 0.5
Vinn inn 0 0.5
Vdacp dacp 0 0.5
Vdacn dacn 0 0.5
Vxp x1p 0 dc 0.55 ac 1
Vxn x1n 0 dc 0.55 ac -1
Vgp vg1p 0 0.35
Vgn vg1n 0 0.35
Vgate gate 0 0.35

Xint1 inp inn dacp dacn x1p x1n vcmo ib1 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n gate gate cmctl cmctl int1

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
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  op
  let rone = 0.3 / (abs(i(vinp)) + abs(i(vinn)))
  set rvalue = "$&rone"
  ac lin 1 1.536meg 1.536meg
  let cone = (imag(i(vgp)) - imag(i(vgn))) / (4 * pi * 1.536e6)
  echo "core $&code r1 $rvalue c1 $&cone"
  let code = code + 1
end
.endc
.end
