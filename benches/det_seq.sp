det_seq: detector with its sequencer in d_cosim, x1 idling in ++--
.include spice/detector.spice

* The loop is emulated: bs idles in ++-- from a pulse source and x1 ramps by
* inc_scale * 0.2448 V differential (the centre of the refdiv taps) in every
* period, turning 3 ns after the rising edge as the DAC would. inc_scale 0.9
* stands for RC 10 % slow (slow must flag), 1.1 for RC 10 % fast (fast must
* flag).
*   flag_cycles  clock cycles from start to done, rounded
*   fast, slow   the registered decisions

.param ts=162.76n inc_scale=1.0
.param inc={0.2448*inc_scale}
.options reltol=3e-4

* SUPPLIES
* The supplies ramp up and the run starts from zero (uic), because the
* operating point of the floating sampling and hold nodes fails at slow.
vdd vdd 0 pwl(0 0 50n {vdd})
vdb vddb 0 pwl(0 0 50n {vdd})
rh1 vddb half 1meg
rh2 half 0 1meg
vss vss 0 0
vrf vref 0 pwl(0 0 50n {vref})

* CLOCK
vck ckr 0 pulse(0 {vdd} 99.500n 1n 1n {ts/2-1n} {ts})
rck ckr clk 1k

* EMULATED LOOP
vbs bsr 0 pulse(0 {vdd} 103.000n 0.5n 0.5n {2*ts-0.5n} {4*ts})
rbs bsr bsin 1k
xbs bs bsin vddb vss sg13g2_buf_1
vxp xpr 0 pulse({0.55+inc/2} {0.55-inc/2} 103.000n {2*ts} {2*ts} 1p {4*ts})
vxn xnr 0 pulse({0.55-inc/2} {0.55+inc/2} 103.000n {2*ts} {2*ts} 1p {4*ts})
rxp xpr x1p 1k
rxn xnr x1n 1k

* START AND RESET
vst str 0 pwl(0 0 435.520n 0 436.020n {vdd} 598.280n {vdd} 598.780n 0)
rst str stin 1k
xst start stin vddb vss sg13g2_buf_1
vrs rsr 0 pwl(0 0 80n 0 80.5n {vdd})
rrs rsr rsin 1k
xrs rst_n rsin vddb vss sg13g2_buf_1

* BIAS
* A mirror stands in for the bias block, which pulls 5 uA out of ibias.
ibb vddb nb 5u
xmb1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmb2 ibias nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* SEQUENCER
.model tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/detseq.vvp"]
aib [clk rst_n start bs fast slow] [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow] tobit
aseq [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow]
+ [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow] seq
aob [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow]
+ [b_det_en b_ph_hi b_ph_lo b_ph_sig b_gate b_cmp_clk dac_hold done rfast rslow] toana

* KIT BUFFERS
xb1 det_en b_det_en vddb vss sg13g2_buf_2
xb2 ph_hi b_ph_hi vddb vss sg13g2_buf_2
xb3 ph_lo b_ph_lo vddb vss sg13g2_buf_2
xb4 ph_sig b_ph_sig vddb vss sg13g2_buf_2
xb5 gate b_gate vddb vss sg13g2_buf_2
xb6 cmp_clk b_cmp_clk vddb vss sg13g2_buf_2

xdet x1p x1n vref clk det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ibias vdd vss detector

.save v(half) v(done) v(rfast) v(rslow) v(start) v(xdet.hold_hi) v(xdet.hold_lo) v(xdet.hold_sf) v(xdet.hold_ss)

.control
set num_threads=1
tran 10n 39487.920n uic
meas tran tst when v(start)=v(half) rise=1 td=100n
meas tran tdone when v(done)=v(half) rise=1
meas tran fst find v(rfast) at=39325.160n
meas tran slw find v(rslow) at=39325.160n
let flag_cycles = floor((tdone - tst) / 162.76e-9 + 0.5)
let fast = fst gt v(half)[0]
let slow = slw gt v(half)[0]
echo "flag_cycles = $&flag_cycles"
echo "fast = $&fast"
echo "slow = $&slow"
.endc
.end
