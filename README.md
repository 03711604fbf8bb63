# mekrctune

mekrctune is a second-order, single-bit, continuous-time delta-sigma modulator with
in-situ RC time-constant tuning, built at transistor level on IHP SG13G2 for an
always-on microphone channel. It samples at 6.144 MHz, converts a 24 kHz band
(OSR 128) and has a full scale of ±1.0 V differential, set by a 1.0 V reference
(`vref`) that drives its NRZ feedback DAC. It runs from 1.08 to 1.32 V between −20
and 100 °C.

The loop is its own tuning sensor. With the input muted, every clock period in which
the DAC level does not change moves the first integrator output x1 by
g·vref·Ts/(R·C1), where g is 0.973 to 0.983 over the corners because OTA1's finite
gain-bandwidth holds its virtual ground a few millivolts off while x1 ramps (design
notes, Gated increment). The detector samples x1 at falling clock edges, squares the
one-period difference of those periods, and compares it with the same squarer's
response to ±0.2444·(1 ± 0.5 %)·vref through the same sampling path, so the
squarer's gain and law cancel. The refdiv taps are centred on 0.9776 × 0.25, the
middle of g over the corners, so that RC itself, not the increment, is nominal
when the window is reached. A SAR search on rcode and then ccode (rtl/rcsearch.sv)
runs one detector measurement for each bit. This follows the in-situ estimation of "A 0.5 V 90 dB SNDR 24 kHz
Continuous Time Delta-Sigma Modulator & Automatic Tuning of Time Constants in
Single Bit Continuous Time Delta-Sigma Modulators" (Chapter 6, In-Situ
Time-Constant Estimation in CTDSMs), with a one-period increment in place of the
plain variance of x1, which depends on the idle pattern.

```
 inp/inn ─Rin bank─┬─vg1─[OTA1]─x1─┬─R2 bank─vg2─[OTA2]─x2
 (CM 0.5 V)        │  C1 bank      │   C2 bank
 DAC ───Rdac bank──┘  Rvg1 to vss  │   Rvg2 to vss
   ▲           x1 ─4 units─┬─ y ─[StrongARM]─[latch]─ bs
   │           x2 ─1 unit──┘                   │
   └── DAC driver on vref ◄────────────────────┘
 x1 ─► detector: CDS sampling at falling edges, squarer, gated averagers,
       two clocked comparators ─► fast, slow
 rctune (SystemVerilog): detseq ─► det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold
                         rcsearch ─► rcode, ccode
```

## Results

Every figure below comes from the schematics or from the model, except the int1
rows, which come from the drawn first integrator and its extracted netlist. Model
rows run the real-number model with its parameters simulated on the schematics at
the same corner. Slow is ss, 1.08 V, −20 °C, and fast is ff, 1.32 V, 100 °C.
These runs made them:

- run F, `.ci/run` in a clean clone of commit 383ede2 on 2026-12-21 from 04:34 UTC,
  with an empty HOME and the machine otherwise idle, the whole of `make test`;
- run E, the same on commit 701fa08 on 2026-12-21 from 03:31 UTC (58 minutes). It
  ended in SIGNOFF FAIL with seven whole-loop runs stopped, the flow script broken
  under `make -j2` and the refdiv fault not caught; each cause and change is in the
  design notes, section Sign-off run of 2026-12-21;
- run L, `signoff run signoff/int1.toml -j 1` on the drawn first integrator on
  2026-12-20 from 20:07 UTC, which runs E and F repeated;
- runs S and T, the study and convergence runs of 2026-12-20 at typical (design
  notes, Whole-loop numerics);
- run D, `.ci/run` in a clean clone of commit e168dde on 2026-12-20 from 14:41 UTC,
  before the model and the refdiv change, which the design notes and review cite.

At typical the runs with reltol, chgtol and the maximum step all ten times tighter
agree with the 5 ns options within 0.024 % FS at +0.4 and −0.4 FS (run T), so
dc_typ is converged by the project's rule. At 0 FS they read 0.024 % FS against
0.51 % FS with 5 ns and 0.012 % FS with the 2 ns step that the decks now take, which
has not been checked against 0.2 ns, so figures made with the input muted (detect,
agree) are not shown converged, and the slow and fast corners were not compared.
"pending" means the row is in `signoff/pending` with its reason.

| row | limit | typ | slow | fast | run | status |
|---|---|---|---|---|---|---|
| dc_typ, loop_dc.error_pct_fs | ≤ 1 % FS | 0.031 | | | F | met; 0.031 is the floor of the sinc2 window itself |
| dc_mismatch, 5 fixed-seed samples | ≤ 2 % FS | 0.017 to 0.126 | 0.029, 0.092; samples 2, 3 and 5 stopped | 0.019 to 0.114 | F | pending |
| detect, flag_cycles at RC 0.9 / 1.1 | ≤ 300 cycles | 225 / 225 | 225 / 225 | stopped / 225 | F | pending, the fast run at RC 0.9 stopped |
| ota1_pm, ota1_loop.pm_deg | ≥ 55° | 72.1 | 65.4 | 66.1 | F | met |
| ota1_cm_pm, ota1_loop.cm_pm_deg | ≥ 45° | 64.1 | 69.5 | 58.9 | F | met |
| ota2_pm, ota2_loop.pm_deg | ≥ 55° | 65.7 | 72.9 | 56.8 | F | met |
| ota2_cm_pm, ota2_loop.cm_pm_deg | ≥ 45° | 64.2 | 67.3 | 60.5 | F | met |
| bias_start, settle_ns, 1 µs / 1 ms ramp | ≤ 1000 ns | 20 / 0 | 72 / 0 | 38 / 0 | F | met |
| startup, valid_cycles | ≤ 20 cycles | 1 | 2 | 0 | F | met |
| power, total_uw | ≤ 300 µW | 165.9 | | | F | met |
| tune, worst RC error after tuning (model) | ≤ 3 % | 1.94 (run E) | 0.97 | 2.69 | F; typ E | met |
| sndr, peak SNDR in 24 kHz (model, thermal term from .noise, an estimate) | ≥ 72 dB | 79.4 (run E) | 78.8 | 78.6 | F; typ E | met |
| sndr_stretch (model) | ≥ 80 dB | 79.4 (run E) | 78.8 | 78.6 | F; typ E | missed (stretch, gates nothing) |
| agree, plain sigma of x1, model against transistors | ≤ 10 % | 4.30 (run E, 5 ns step) | 22.0 | 0.39 | F; typ E | pending, slow missed |
| logic_bench, logic_tb.failures (22 searches around the model) | 0 | 0 | | | F | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | F | met |
| flow_route, flow_setup, flow_hold (stock flow, slow and fast Liberty, 5 % derate) | 0, ≥ 0, ≥ 0 | 0 violations, 68.5 ns, 0.232 ns | | | F | met |
| int1 ota1_pm, int1_loop.pm_deg on the extracted int1 | ≥ 55° | 55.7 | 57.1 | 50.2 | F | pending; int2, the summer and the comparator in the deck are still schematics |
| int1 drc, lvs, pex | zero errors, match | pass, 131,170 µm² | | | F | met |

In run F the short det_ref of tune, sndr and agree stopped at typical with the
2 ns maximum step it then had, so those three gave no typical figure there. It now
takes the default step, as in run E, and runs once more with 2 ns only where that
stops (design notes, Sign-off run of 2026-12-21), so the typical model figures are
run E's, made with the same model decks.

The datasheet (doc/datasheet.md, written by `make datasheet` from run E, the last
run with every model bench at every corner) carries run E's table with its curves:
the model's spectrum at peak SNDR, SNDR against level, the RC after each tuning
measurement and OTA1's loop gain.

Project rows and printed figures:

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| loop_dc x1 peak, V differential (samples) | 0.44 to 0.48 | 0.36 to 0.41 | 0.57 to 0.76 | F |
| ota1_loop lag behind an ideal integrator, rcode 0 / 15, ns | 5.6 / 9.4 | 5.5 / 9.6 | 6.5 / 9.8 | F |
| ota1_loop GBW, MHz, and A0, dB | 37 / 59.6 | 46 / 61.8 | 27 / 53.3 | F |
| quant back-end delay (row backend_delay ≤ 5 ns), ns | 1.37 | 2.43 | 0.92 | F |
| rbank_ac admittance error at fs/4 (row rbank_admittance ≤ 1 %), % | 0.36 | 0.43 | 0.30 | F |
| rbank_ac monotonic R and C (rows rbank_monotonic, cbank_monotonic) | yes | yes | yes | F |
| detect RC set at 0.9 / 1.1 | 0.903 / 1.100 | 0.902 / 1.097 | 0.913 / 1.114 | F |
| detect gated increment over vref·Ts/(R·C), RC 0.9 / 1.1 | 0.979 / 0.982 | 0.970 / 0.977 | stopped / 0.985 | F |
| agree gated increment rms, transistors / model, V | 0.2445 / 0.2441 (run E) | 0.2024 / 0.2020 | 0.2973 / 0.2970 | F |
| sndr map_error_pct, model pulse response against the mapping, % | 1.50 (run E) | 1.09 | 1.86 | F; typ E |

The fast loop_dc runs use the typical codes, so RC is about 0.8 of nominal there and
x1 swings wider. The gated increment is below vref·Ts/(R·C) because of OTA1's finite
gain-bandwidth, and the refdiv taps are centred on it (design notes, Gated
increment). The blocks' shortest benches were also run at six crossings of the
supply and temperature ranges (`make crossed`), and every row held there (design
notes, Crossed corners).

CPU time, one ngspice thread: a loop_dc run takes 9 to 17 CPU-minutes and a detect
run about 20 at typical, against the budget of 10 and 15. tune takes 5.1 to 6.6
and sndr 7.2 to 8.1 CPU-minutes a corner with their block simulations (budget 5),
agree 8.7 to 9.8 (budget 12), logic_tb 0.5, logic_reset 0.1 and logic_flow 2.7
(measured with `signoff sim` at one corner on 2026-12-21). Run E took 58 minutes on
8 cores: the modulator's sign-off run 304 CPU-minutes in 50 minutes, the drawn
core's 31 CPU-minutes in 16 minutes. Run F took 53 minutes and
ended in SIGNOFF FAIL (the stopped det_ref at typical, and the refdiv fault, which
that made uncatchable): the modulator's sign-off run used 319 CPU-minutes in 53
minutes, the drawn core's 25 CPU-minutes in 12 minutes. Run G, a clean-clone `.ci/run`
of commit 5d1dc91 with the short det_ref as it now stands, started at 05:31 UTC;
it had not ended when this text was last written (06:16 UTC, 45 minutes in), and by then it had repeated run F's three stopped slow dc_mismatch samples at the same times.

## Use

Two commands set the project up and check it:

    make typ       # whole modulator on transistors at the typical corner
    make test      # netlists, RTL, the project's own tests and both sign-off runs

The project needs these tools on the machine: ngspice 45 with the XSPICE code models
and Icarus's `ivlng` bridge, xschem, Icarus Verilog, Magic, Netgen, KLayout with its
Python module, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, Python 3 with
pytest, numpy and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command. `make test` ends with two sign-off runs side by
side, `signoff run signoff/mekrctune.toml` for the modulator and `signoff run
signoff/int1.toml` for the drawn first integrator (`make core`). The last line of
each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which `make test` prints.

The detector's design benches (det_ref, det_seq and dcomp_os) run with
`signoff sim benches/detector.toml BENCH --corner typ`. They are kept out of the
sign-off run because det_ref and det_seq take 10 to 20 CPU-minutes each. dcomp_os
takes about one CPU-minute a run. It has no row, so its mismatch samples run only
when `--samples` is given (20 for the figures in the design notes, section
Comparator offset).

`make crossed` runs the blocks' shortest benches (OTA loops, bias start-up, back
end, banks and dcomp_os) at six crossings of the supply and temperature ranges,
set in `benches/crossed.toml`. It is not part of `make test` or CI. Its figures
are in the design notes, section Crossed corners.

`make corners` runs the same sign-off. `make core` draws the first integrator
(`layout/int1.tcl` in Magic, into build/gds/int1.gds) and runs
`signoff run signoff/int1.toml` on it. `make tune` runs the tune bench at the three
corners and prints, for every start and offset combination, the codes that the
search went through and the RC it settled at. `make datasheet` writes
doc/datasheet.md and its plots from the tables and run folders that the last
`make test` left in build/signoff. `make flow` runs the tuning logic through the
stock OpenROAD flow outside the sign-off run (build/logic_flow).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 1.0 V DAC and detector reference |
| inp, inn | input | analog input, CM 0.5 V, full scale ±1.0 V differential, muted during tuning |
| clk | input | 6.144 MHz clock; the comparator decides on the rising edge |
| bs | output | bitstream, high for +FS |
| r0..r3 (rcode) | input | R bank code, shared by both integrators; rcode 0 gives 0.75 R, 15 gives 1.33 R |
| c0..c3 (ccode) | input | C bank code; ccode 0 gives 0.945 C, 15 gives 1.055 C |
| det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk | input | detector enable, phases, period gate and comparator clock from detseq |
| dac_hold | input | keeps the latch, so the DAC repeats its bit for one cycle |
| fast, slow | output | detector comparator outputs, registered by detseq |

Logic pins swing from vss to vdd.

The tuning logic `rctune` (rtl/rctune.sv) drives these pins. It clocks on the
falling edge of clk and runs one detector measurement for each code bit, first the
four bits of rcode with ccode at 4, then the four of ccode.

| port | direction | description |
|---|---|---|
| clk, rst_n | input | the modulator's clock, reset low |
| start | input | a rising edge starts a search |
| bs | input | bitstream, for the period gate and dac_hold |
| cmp_fast, cmp_slow | input | the detector's fast and slow |
| det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold | output | to the modulator pins of the same names |
| rcode[3:0], ccode[3:0] | output | bank codes; 7 and 4 after reset, which give 0.994 of nominal RC |
| done | output | high once the search has ended, inside the window or after the last ccode bit |

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells (schematics, with the reasons for sizes beside the devices) |
| spice/ | int1, int2, detector and the top level `mekrctune`, hand-written SPICE |
| layout/ | int1's Magic script, the EXTBlock fix-up of its GDS and the script for its picture |
| benches/ | ngspice decks, one per family of rows |
| rtl/ | detseq (the detector sequencer), rcsearch (the SAR code search) and rctune, which holds both |
| model/ | real-number SystemVerilog model of the loop and detector, its parameter decks and scripts, the tune and sndr benches, and the impulse-invariance mapping (model/README.md) |
| flow/ | the tuning logic's stock OpenROAD flow script, its SDC and its timing script |
| measure/ | figure scripts for the benches (sinc² mean, start-up, detector flag, agree, logic benches) and the datasheet generator |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the figure scripts, the model's measurement code, the mapping, the logic benches' parsers and the datasheet generator, and tb_detseq_idle.sv (detseq against a behavioural loop idling in +-+-, run by test_detseq_idle.py), with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design notes and the design review table |
