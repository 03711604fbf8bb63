int1_noise: input-referred noise of int1 and its input resistors, OTA2 range
* The default Sparse solver, because KLU gives no .noise result.
.include int1_circuit.spice

.control
set num_threads=1

* RANGE OF x2, both signs from the same open integrator
op
let x2max = v(x2hp) - v(x2hn)
echo "x2_range = $&x2max"

* NOISE of int1 and its input resistors, referred to the differential input
noise v(x1p, x1n) vinp dec 20 20 24k
setplot noise2
let vin_rms = inoise_total
echo "noise_in_rms = $&vin_rms"

* DENSITY from 20 Hz to 1 MHz for the datasheet, where the white floor shows
noise v(x1p, x1n) vinp dec 10 20 1meg
setplot noise3
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata int1_noise.txt density

.endc
.end
