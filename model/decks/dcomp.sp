dcomp: input-referred threshold shift of one latch device, for the offset sigma
* The deck finds the input at which dcomp's decision flips, by bisection over
* single decisions, first as drawn and then with a gate shift on one device of
* each pair (dcomp_probe is dcomp with shift sources at those gates).

.param vcm=0.75 thigh=162.76n tedge=50n sh1=0 sh3=0 sh5=0
.csparam vddv = {vdd}
.csparam tread = {tedge + thigh - 1n}

vdd vdd 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

vip ipr 0 {vcm}
vin inr 0 {vcm}
rip ipr inp 10k
rin inr inn 10k
xcp inp vss cap_cmim w=5.2u l=5.2u m=1
xcn inn vss cap_cmim w=5.2u l=5.2u m=1

vck ckr 0 pulse(0 {vdd} {tedge} 0.5n 0.5n {thigh-0.5n} 1u)
rck ckr ckin 1k
xck clk ckin vddb vss sg13g2_buf_2

xdut inp inn clk out vdd vss dcomp_probe
xld outb out vddb vss sg13g2_inv_1

.save v(out)

.control
set num_threads=1
let half = 0.5 * vddv
let condition = 0
while condition < 4
  if condition = 1
    alterparam sh1 = 1m
  end
  if condition = 2
    alterparam sh1 = 0
    alterparam sh3 = 1m
  end
  if condition = 3
    alterparam sh3 = 0
    alterparam sh5 = 1m
  end
  reset
  let lowside = -8m
  let highside = 8m
  let k = 0
  while k < 12
    let vd = (lowside + highside) / 2
    let vp = 0.75 + vd
    alter vip dc = $&vp
    tran 0.1n $&tread 0 1n
    meas tran vout find v(out) at=$&tread
    if vout > half
      let highside = vd
    else
      let lowside = vd
    end
    let k = k + 1
  end
  let threshold = 1e3 * (lowside + highside) / 2
  echo "threshold $&condition $&threshold"
  let condition = condition + 1
end
.endc
.end
