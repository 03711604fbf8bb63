int1: gated increment of x1 with the DAC held, OTA1 lag
* KLU: with the default Sparse solver each factorisation of the extracted int1
* in these transients is slow, and the deck took 5 minutes against 1. The noise
* analysis is in int1_noise.sp, because KLU gives no .noise result.
.options klu
.include int1_circuit.spice

.control
set num_threads=1

* GATED INCREMENT: the DAC is held high from 20 ns + ts on; x1 is read
* 100 ns and 100 ns + ts after that edge, once OTA1's lag has passed.
tran 0.2n 480n
let x1 = v(x1p) - v(x1n)
let ta = 120n + tsv
let tb = 120n + 2 * tsv
meas tran xa find x1 at=$&ta
meas tran xb find x1 at=$&tb
let inc = xb - xa
echo "increment = $&inc"

* LAG at rcode 0 with ccode 15 and at rcode 15 with ccode 0, over the full
* DAC swing of the loop. The settled ramps of x1 before and after the edge at
* 20 ns + ts are extended to their crossing, and the lag is the time from the
* 50 % point of the DAC edge to that crossing.
foreach rcode 0 15
  alterparam rc=$rcode
  if $rcode = 0
    alterparam cc=15
  else
    alterparam cc=0
  end
  reset
  tran 0.1n 360n
  let x1 = v(x1p) - v(x1n)
  let dac = v(dacp) - v(dacn)
  meas tran tdac when dac=0 rise=1 td=100n
  meas tran xa find x1 at=100n
  meas tran xb find x1 at=180n
  meas tran xc find x1 at=250n
  meas tran xd find x1 at=350n
  let before = (xb - xa) / 80n
  let after = (xd - xc) / 100n
  let cross = (xa - before * 100n - xc + after * 250n) / (after - before)
  let lag = (cross - tdac) / 1n
  if $rcode = 0
    echo "lag_rcode0_ns = $&lag"
  else
    echo "lag_rcode15_ns = $&lag"
  end
end
.endc
.end
