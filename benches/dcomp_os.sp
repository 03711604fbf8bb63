dcomp_os: input offset of the detector comparator

* inp ramps from 8 mV below inn to 8 mV above it over 160 decisions at
* 20 MHz. offset_mv is inp - inn at the first decision that reads high,
* to within the 0.1 mV step. Both inputs sit at 0.75 V, the middle of the
* averager range.

.param vcm=0.75 tclk=50n

vdd vdd 0 {vdd}
vdb vddb 0 {vdd}
vss vss 0 0

* INPUTS
* Averager hold nodes: 40 fF cap_cmim fed from the bench through 10k.
vip ipr 0 pwl(0 {vcm-8m} 100n {vcm-8m} {100n+160*tclk} {vcm+8m})
vin inr 0 {vcm}
rip ipr inp 10k
rin inr inn 10k
xcp inp vss cap_cmim w=5.2u l=5.2u m=1
xcn inn vss cap_cmim w=5.2u l=5.2u m=1

* CLOCK
* Rising edges 40 ns after each 50 ns step start, so the ramp has settled.
vck ckr 0 pulse(0 {vdd} 140n 0.5n 0.5n {tclk/2-0.5n} {tclk})
rck ckr ckin 1k
xck clk ckin vddb vss sg13g2_buf_2

xdut inp inn clk out vdd vss dcomp
xld outb out vddb vss sg13g2_inv_1
rh1 vddb half 1meg
rh2 half 0 1meg

.save v(out) v(ipr) v(inr) v(inp) v(inn) v(clk) v(half)

.control
set num_threads=1
tran 0.1n 8200n
meas tran tfirst when v(out)=v(half) rise=1
meas tran vip_at find v(ipr) at=tfirst
meas tran vin_at find v(inr) at=tfirst
let offset_mv = (vip_at - vin_at) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
