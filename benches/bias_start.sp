bias_start: self-biased reference start-up after a supply ramp from zero

* settle_ns is the time from the end of the supply ramp until every output
* current (ib1, ib2, ib3) has last entered a band of 2 % around its final
* value, the final value being the one at the end of the run, 6 us after the
* ramp. A current already within its band when the ramp ends counts as 0 ns.
* ib1_ua is the final ib1 current and idd_ua the final current from the
* supply, consumers included.

.param ramp_us=1
.csparam ramp = {ramp_us}

* SUPPLY RAMP
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vss vss 0 0

* CONSUMER DIODES
* Each output sees its consumer's bias diode and the gates of the mirrors
* that copy it (OTA1, OTA2 and the squarer).
vm1 vdd s1 0
vm2 vdd s2 0
vm3 vdd s3 0
xp1 ib1 ib1 s1 vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
xg1 vdd ib1 vdd vdd sg13_lv_pmos w=95u l=2u ng=19 m=1
xp2 ib2 ib2 s2 vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
xg2 vdd ib2 vdd vdd sg13_lv_pmos w=55u l=2u ng=11 m=1
xp3 ib3 ib3 s3 vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
xg3 vdd ib3 vdd vdd sg13_lv_pmos w=5u l=1u ng=1 m=1
xc1 ib1 vss cparasitic C=20f
xc2 ib2 vss cparasitic C=20f
xc3 ib3 vss cparasitic C=20f

xbias ib1 ib2 ib3 vdd vss bias

.save i(vm1) i(vm2) i(vm3) i(vsup)

.control
set num_threads=1
let tramp = ramp*1e-6
let tstop = tramp + 6e-6
let tmax = tstop/4000
if tmax > 5e-9
  let tmax = 5e-9
end
tran 1n $&tstop 0 $&tmax
let last = length(time) - 1
let worst = 0
foreach out vm1 vm2 vm3
  let cur = i($out)
  let final = cur[last]
  let excess = abs(cur - final) - 0.02*abs(final)
  let settle = 0
  if excess[last] < 0
    meas tran tin when excess=0 cross=last
    if tin > tramp
      let settle = tin - tramp
    end
  else
    let settle = 1
  end
  if settle > worst
    let worst = settle
  end
end
let ib1 = i(vm1)
let ib1_ua = ib1[last]*1e6
let idd = i(vsup)
let idd_ua = -idd[last]*1e6
let settle_ns = worst*1e9
echo "settle_ns = $&settle_ns"
echo "ib1_ua = $&ib1_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
