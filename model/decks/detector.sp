detector: refdiv fractions and the squarer law at the corner

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
Ven en 0 {vdd}
Venb en_b 0 0

* REFERENCE DIVIDER, enabled
Xrd vref en vcm tphi tplo tnlo tnhi vss refdiv

* SQUARER with 5 uA pulled out of ibias by a mirror, as from the bias block
Ib vdd nb 5u
XMB1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMB2 ibias nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
Vcm sqcm 0 0.5
Ed sqp sqcm vd 0 0.5
Ed2 sqcm sqn vd 0 0.5
Vd vd 0 0
Xsq sqp sqn sqo ibias en en_b vdd vss squarer

.csparam vrefv = {vref}

.control
set num_threads=1
op
let ahi = 2 * (v(tphi) - v(tnhi)) / vrefv
let alo = 2 * (v(tplo) - v(tnlo)) / vrefv
let cm = v(vcm)
echo "alpha_hi = $&ahi"
echo "alpha_lo = $&alo"
echo "ref_cm = $&cm"

* SQUARER LAW over the range that the sampled increments take
dc vd -0.4 0.4 0.02
let k = 0
while k < length(vd)
  let vk = vd[k]
  let ok = v(sqo)[k]
  echo "squarer $&vk $&ok"
  let k = k + 1
end
.endc
.end
