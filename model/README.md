# Real-number model

`mekrctune_model` is the modulator and its tuning detector in real-number SystemVerilog
for Icarus (`iverilog -g2012 -I model`). Every block is a module of its own, and the
top advances the continuous-time states at 32 steps a clock period. A step that holds
the DAC edge is split at that edge, so the loop delay is not rounded to a step.

| file | block |
|---|---|
| `mekrctune_model.sv` | top level, loop equations, time steps, thermal noise, record |
| `integrator.sv` | active-RC integrator: leak of the OTA's DC gain, its lag, its output range |
| `banks.sv` | R and C of every code, from the parameter file, times the die's spread |
| `quantizer.sv` | summer (x2 four times x1), comparator offset, latch with `dac_hold`, NRZ DAC on vref |
| `detector.sv` | one-period difference at falling edges, refdiv references, squarer law, gated averagers, two comparators |
| `params.svh` | parameter file reader; a missing or garbled line stops the run with `$fatal` |

## Equations

With u the input and vdac = ±vref the DAC level,

- dv1/dt = g·(u − vdac)/(R1·C1) − v1/τleak1 and dx1/dt = (v1 − x1)/τlag1, where g is
  the gated-increment ratio of the transistor int1 and τleak1 = A0·R1·C1/2.86;
- dv2/dt = x1/(R2·C2) − v2/τleak2 and dx2/dt = (v2 − x2)/τlag2, with x2 clipped at
  OTA2's range;
- y = (x1 + 4·x2)/5, and bs = y > offset at the rising edge unless `dac_hold`; the DAC
  follows the back-end delay later.

The squarer's DC law is scaled about its zero-input level, so that the two
references give the window that the transistor detector averages in det_ref (its path
gain and settling). τlag1 is interpolated in rcode between the lags that the int1
deck reads at rcode 0 and 15, with OTA1 fed by the bias block as in the loop.
τlag2 is the noise gain of int2 (1.57) over 2π·GBW of OTA2. The detector squares
the difference of x1 between falling edges (the signal phase), or twice a refdiv tap
pair (the reference phases), and each gated period moves the averagers of its phase
by the share of the averager capacitors.

## Plusargs

| plusarg | meaning |
|---|---|
| `+params=FILE` | parameter file, "name = value" lines (required) |
| `+r_scale=X`, `+c_scale=X` | die spread of every R and every C against the corner's banks (1.0) |
| `+offset_fast=V`, `+offset_slow=V` | input offsets of the detector's two comparators (0) |
| `+x1_init=V`, `+x2_init=V` | start state, differential (0) |
| `+settled_start` | the start state is read from a running loop: each integrator's inner state is set ahead of its output by its lag times its drive at the start, as a few lags after a DAC edge (off) |
| `+seed=N` | seed of the thermal noise (1) |
| `+noise=X` | scale of the thermal noise, 0 turns it off (1) |
| `+record=FILE` | one line a clock period at the falling edge: x1 x2 bs |

## Parameter file

`python3 -m model.params FILE` runs the block simulations at the corner that
`signoff` sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) and writes FILE.
`python3 -m model.params --nominal model/nominal.params` writes the design values of
the plan, which are not a simulation.

| parameters | source |
|---|---|
| `r1_K`, `c1_K` for K = 0 to 15 | `model/decks/int1_rc.sp`: R and C of the extracted int1 itself at every code, R from the DC current into inp and inn, C from the current at 1.536 MHz that x1 drives into the held vg1 |
| `r2_K`, `c2_K` for K = 0 to 15 (and `r1bank_K`, `c1bank_K`, recorded only) | `model/decks/banks.sp`, DC resistance and C at 1.536 MHz of every code of the lone banks |
| `avg_share` | averager capacitor from the same deck, against the C of a hold node with its open switches and the dcomp input |
| `alpha_hi`, `alpha_lo`, `squarer_in_K`, `squarer_out_K` | `model/decks/detector.sp`, refdiv operating point and squarer DC sweep |
| `int1_gain` | `model/decks/int1.sp`: x1 increment over one period with the DAC held, against vref·Ts/(R·C) of int1 itself at codes 7 and 7 |
| `x2_range`, `noise_nv_rthz` | `model/decks/int1_noise.sp`: OTA2 driven hard; `.noise` of int1 and its input resistors, 20 Hz to 24 kHz (an estimate). It is a deck of its own because it needs the Sparse solver, while int1.sp runs KLU. Both include the circuit in `model/decks/int1_circuit.spice` |
| `ota1_lag_code0_ns`, `ota1_lag_code15_ns` | `model/decks/int1.sp`: delay of the settled x1 ramp behind the 50 % point of a full DAC swing, at rcode 0 with ccode 15 and at rcode 15 with ccode 0 |
| `ota1_a0_db`, `ota1_gbw_mhz` | `benches/ota1_loop.sp` |
| `ota2_a0_db`, `ota2_gbw_mhz` | `benches/ota2_loop.sp` |
| `quant_delay_ns`, `quant_offset_mv` | `benches/quant.sp` |
| `det_error_pct`, `det_window_mv` | `model/detref.py`: the detector with the bias block, cmref and clkbuf, sequenced by detseq with its own phase lengths, x1 idling in ++-- at the tap centre of the corner, holds read as cmp_clk rises |
| `dcomp_sigma_mv` | `model/decks/dcomp.sp`: the threshold shift that a 1 mV gate shift on one device of each dcomp pair causes, found by bisection over single decisions, times the kit's delvto mismatch of each device (both devices of a pair, root sum of squares); an estimate that leaves out the current-factor mismatch and the clocked devices |
| `ts`, `vref`, `noise_gain1`, `noise_gain2` | design values |

The command benches list every leaf cell and int1 in their `cell` key, so
$SIGNOFF_NETLIST holds each of them as the configuration simulates it (int1 as
its extracted layout), and a cell missing from it stops the bench. The other
SPICE levels (spice/) and the kit's logic cells are included as the plain decks
include them.

## Benches

- `tune` (`python3 -m model.tune`): 16 searches a corner, from RC at 0.80, 0.90, 1.10
  and 1.20 of nominal at the codes the search holds after reset, with the detector comparators at ±3σ in every
  sign combination. It prints each search's codes and final RC, and
  `rc_error_pct`, the largest error of R1·C1 against 4·Ts.
- `sndr` (`python3 -m model.sndr`): the same searches pick the start with the worst
  final RC, and a 3 kHz sine at 0.6, 0.75 and 0.9 FS runs at its codes with thermal
  noise, 32768 cycles after 512, Kaiser window (β = 16). It prints `peak_sndr_db` and
  `map_error_pct`, the largest difference of the open-loop pulse response from the
  impulse-invariant mapping of the same coefficients, in % of its peak.
