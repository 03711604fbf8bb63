detect: muted input, banks at rc_scale of nominal RC, cycles until the detector decides
.include spice/int2.spice
.include spice/detector.spice
.include spice/mekrctune.spice

* The codes are chosen from the bank equations (R from 0.75 to 1.33 of nominal,
* C from 0.945 to 1.055, in 15 equal steps each) scaled by this corner's rppd
* sheet resistance and MIM capacitance, so that R*C is closest to rc_scale times
* the nominal 200 kOhm * 3.26 pF. A replica rbank1 and cbank1 on their own supply
* are read at those codes in the same transient run (R from its current at 0.15 V,
* C from its current under a 0.3 V ramp in the first microsecond less the current
* before the ramp), and the RC they give is printed. The open bank switches leak
* at the fast corner, and without that subtraction C read 0.3 to 0.6 % low
* there. No other analysis is run, because the co-simulated sequencer cannot be
* restarted. The sequencer takes start at cycle 10; every
* cycle after that its registered fast and slow are recorded, and
* measure.detect counts the cycles to the first decision (9999 if it is the
* wrong direction or none comes within the run).

.param ts=162.76n rc_scale=0.9
.csparam rc_target = {rc_scale}
.csparam vdd_level = {vdd}
.csparam vref_level = {vref}
.csparam rsh_corner = {rsh_rppd}
.csparam carea_corner = {cap_carea}

* WHOLE-LOOP OPTIONS (loop_dc.sp)
.options reltol=1e-3 chgtol=1e-14 rshunt=1e12 method=trap klu

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vref})
vss vss 0 0
vrep vddrep 0 {vdd}
rh1 vdd half 1meg
rh2 half 0 1meg

* MUTED INPUT
vin in_s 0 0.5
rinp in_s inp 100
rinn in_s inn 100
cinp inp 0 1p
cinn inn 0 1p

* CLOCK and decision breakpoints (as in loop_dc.sp)
vclk clk_s 0 pulse(0 {vdd} 1n 0.1n 0.1n {ts/2 - 0.1n} {ts})
rclk clk_s clk_in 1k
vbrk1 brk1 0 pulse(0 1 {1.2n} 0.2n 0.2n 0.2n {ts})
vbrk2 brk2 0 pulse(0 1 {2.0n} 0.2n 0.2n 0.2n {ts})
vbrk3 brk3 0 pulse(0 1 {2.8n} 0.2n 0.2n 0.2n {ts})
rbrk1 brk1 0 1k
rbrk2 brk2 0 1k
rbrk3 brk3 0 1k
xclkdrv clk clk_in vdd vss sg13g2_buf_2

* CODES, set by the control block
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* BANK REPLICAS
vm0 m0 0 0
vm1 m1 0 0
vm2 m2 0 0
vm3 m3 0 0
xmdec m0 m1 m2 m3 ms0 ms1 mt0 mt1 mt2 vddrep vss rdec
vrtop rtop 0 0.5
vrvg rvg 0 0.35
xrrep rtop rvg ms0 ms1 mt0 mt1 mt2 vss rbank1
vctop ctop 0 pwl(0 0.4 0.2u 0.4 1u 0.7)
vcvg cvg 0 0.35
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
xcrep ctop cvg n0 n1 n2 n3 vss vddrep vss cbank1

* START AND RESET
vst st_s 0 pwl(0 0 {10*ts + 0.5n} 0 {10*ts + 1n} {vdd})
rst st_s stin 1k
xst start stin vdd vss sg13g2_buf_1
vrs rs_s 0 pwl(0 0 {8*ts} 0 {8*ts + 0.5n} {vdd})
rrs rs_s rsin 1k
xrs rst_n rsin vdd vss sg13g2_buf_1

* SEQUENCER
.model tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/detseq.vvp"]
aib [clk rst_n start bs fast slow] [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow] tobit
aseq [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow]
+ [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow] seq
aob [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow]
+ [b_det_en b_ph_hi b_ph_lo b_ph_sig b_gate b_cmp_clk b_dac_hold done rfast rslow] toana

* KIT BUFFERS
xb1 det_en b_det_en vdd vss sg13g2_buf_2
xb2 ph_hi b_ph_hi vdd vss sg13g2_buf_2
xb3 ph_lo b_ph_lo vdd vss sg13g2_buf_2
xb4 ph_sig b_ph_sig vdd vss sg13g2_buf_2
xb5 gate b_gate vdd vss sg13g2_buf_2
xb6 cmp_clk b_cmp_clk vdd vss sg13g2_buf_2
xb7 dac_hold b_dac_hold vdd vss sg13g2_buf_2

xdut vdd vss vref inp inn clk bs r0 r1 r2 r3 c0 c1 c2 c3
+ det_en ph_hi ph_lo ph_sig gate cmp_clk dac_hold fast slow mekrctune

* STOP AFTER THE DECISION
* The run stops one to two cycles after done rises, so the registered
* decision is in the record; a run with no decision goes on to tlast.
rdone done done_late 1meg
cdone done_late 0 200f

.save v(rfast) v(rslow) v(half) v(bs) v(xdut.x1p) v(xdut.x1n) v(done_late) vrvg#branch vcvg#branch

.control
set num_threads=1

* CODES FROM THE BANK EQUATIONS AT THIS CORNER
let rc_nominal = 200e3 * 3.26e-12
let rscale = rsh_corner / 260
let cscale = carea_corner / 1.5e-15
let best = 1e9
let rbest = 0
let cbest = 0
let rcode = 0
while rcode < 16
  let ccode = 0
  while ccode < 16
    let estimate = (0.75 + rcode * 0.58 / 15) * rscale * (0.945 + ccode * 0.11 / 15) * cscale
    let miss = abs(estimate - rc_target)
    if miss < best
      let best = miss
      let rbest = rcode
      let cbest = ccode
    end
    let ccode = ccode + 1
  end
  let rcode = rcode + 1
end
echo "rcode = $&rbest"
echo "ccode = $&cbest"
let rbits = vector(4)
let cbits = vector(4)
let rbits[0] = rbest - 2 * floor(rbest / 2)
let rbits[1] = floor(rbest / 2) - 2 * floor(rbest / 4)
let rbits[2] = floor(rbest / 4) - 2 * floor(rbest / 8)
let rbits[3] = floor(rbest / 8)
let cbits[0] = cbest - 2 * floor(cbest / 2)
let cbits[1] = floor(cbest / 2) - 2 * floor(cbest / 4)
let cbits[2] = floor(cbest / 4) - 2 * floor(cbest / 8)
let cbits[3] = floor(cbest / 8)
let level = rbits[0] * vdd_level
alter vr0 dc = $&level
alter vm0 dc = $&level
let level = rbits[1] * vdd_level
alter vr1 dc = $&level
alter vm1 dc = $&level
let level = rbits[2] * vdd_level
alter vr2 dc = $&level
alter vm2 dc = $&level
let level = rbits[3] * vdd_level
alter vr3 dc = $&level
alter vm3 dc = $&level
let level = cbits[0] * vdd_level
alter vc0 dc = $&level
alter vn0 dc = $&level
let level = cbits[1] * vdd_level
alter vc1 dc = $&level
alter vn1 dc = $&level
let level = cbits[2] * vdd_level
alter vc2 dc = $&level
alter vn2 dc = $&level
let level = cbits[3] * vdd_level
alter vc3 dc = $&level
alter vn3 dc = $&level

* RUN
* Four samples a cycle from the first falling clock edge: x1 at the edge (as
* the detector samples it), then bs and the registered decisions a quarter
* period later, when they have settled. start is taken at cycle 10. detseq
* decides at most 258 cycles after it takes start (32 + 48 + 48 + at most 128
* + 2), so a decision missing 265 cycles after start never comes.
let step = 162.76n / 4
let tfirst = 1n + 0.5 * 162.76n
let tlast = tfirst + 275 * 162.76n
let r_ohm = vector(1)
let c_farad = vector(1)
stop when v(done_late) > 0.8
tran $&step $&tlast $&tfirst 2n
set runplot = $curplot

* linearize fills the time after a stop with zeros, so the record is cut
* one sample short of the last time point.
let kept = floor((time[length(time) - 1] - tfirst) / step) - 1
set last_sample = "$&kept"

* BANKS AT THE CHOSEN CODES
setplot $runplot
meas tran ireplica avg vrvg#branch from=0.2u to=0.4u
meas tran icap avg vcvg#branch from=0.4u to=0.9u
meas tran ileak avg vcvg#branch from=0.1u to=0.2u
let r_ohm[0] = 0.15 / abs(ireplica)
let c_farad[0] = abs(icap - ileak) / (0.3 / 0.8u)
let rc_set = r_ohm * c_farad / rc_nominal
let r_kohm = r_ohm / 1e3
let c_pf = c_farad * 1e12
echo "rc_set = $&rc_set"
echo "r_kohm = $&r_kohm"
echo "c_pf = $&c_pf"

* RECORD
linearize v(rfast) v(rslow) v(half) v(bs) v(xdut.x1p) v(xdut.x1n)
let record_time = time[0,$last_sample]
setscale record_time
let x1 = v(xdut.x1p)[0,$last_sample] - v(xdut.x1n)[0,$last_sample]
let bsn = v(bs)[0,$last_sample] / v(half)[0,$last_sample] / 2
let fastn = v(rfast)[0,$last_sample] / v(half)[0,$last_sample] / 2
let slown = v(rslow)[0,$last_sample] / v(half)[0,$last_sample] / 2
let rcs = x1 * 0 + rc_target
let inc_ref = x1 * 0 + vref_level * 162.76n / (r_ohm * c_farad)
set wr_singlescale
set wr_vecnames
wrdata periods.txt x1 bsn fastn slown rcs inc_ref
.endc
.end
