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

Every transistor figure below simulates the first integrator int1 from its drawn
layout (the compact cell of layout/int1.tcl, extracted by `signoff`) and the other
blocks from their schematics. Model rows run the real-number model with its
parameters simulated at the same corner on the same netlists. Slow is ss, 1.08 V,
−20 °C, and fast is ff, 1.32 V, 100 °C. These runs made them:

- run J, `.ci/run` in a clean clone of commit 22cf3e7 on 2026-12-21 from 17:16 UTC,
  with an empty HOME, the whole of `make test`, with loop_dc at a 5 ns maximum
  step: exit 0 in 5,914 s (99 minutes), both sign-off runs SIGNOFF PASS and the four planted faults caught. Every figure equals run I's but for loop_dc's, which equal
  the 5 ns pre-run of the design notes (section Whole-loop numerics);
- run I, `.ci/run` in a clean clone of commit 2afb422 on 2026-12-21 from 15:16 UTC,
  with an empty HOME, the whole of `make test`: exit 0 in 5,519 s (92 minutes).
  Both sign-off runs ended in SIGNOFF PASS, every row was met at every corner
  and the four planted faults were caught;
- run H, the same on commit 05e6b91 from 10:20 UTC, with the Sparse solver in
  every deck. It met the same rows with the same figures but for dc_typ, and was
  still running its planted faults after 120 minutes, so its verdict was not
  seen (design notes, Extracted core in the loop);
- run M, `make core` on commit fb08260 on 2026-12-21 from 10:00 UTC, the drawn
  cell's sign-off, which run H repeated to the digit;
- runs S and T, the study and convergence runs of 2026-12-20 at typical (design
  notes, Whole-loop numerics);
- runs D, E and F, the clean-clone runs of 2026-12-20 and 2026-12-21 on the
  schematic int1, which the design notes and review cite.

The whole-loop decks take a 2 ns maximum step (loop_dc 5 ns), breakpoints across
each comparator decision and the KLU solver (design notes, Whole-loop numerics, and
Extracted core in the loop). With them every whole-loop run of runs H and I
finished. At typical and +0.4 FS the loop_dc run and the same run with reltol,
chgtol and the maximum step all ten times tighter read the same mean, 0.40019
(the rule's own pair, on 3c4dde1), as does loop_dc at 5 ns in run J, and at slow an earlier tight run read the
breakpoint run's mean to the digit. No tight run of a muted-input figure has
finished, so detect and agree are not shown converged (pending
whole_loop_convergence).
"pending" means the row is in `signoff/pending` with its reason.

| row | limit | typ | slow | fast | run | status |
|---|---|---|---|---|---|---|
| dc_typ, loop_dc.error_pct_fs | ≤ 1 % FS | 0.019 | | | I, J | met |
| dc_mismatch, 5 fixed-seed samples | ≤ 2 % FS | 0.017 to 0.165 | 0.005 to 0.213 | 0.017 to 0.189 | J | met, all sixteen loop_dc runs finished |
| detect, flag_cycles at RC 0.9 / 1.1 | ≤ 300 cycles | 225 / 225 | 225 / 225 | 225 / 225 | I | met |
| ota1_pm, ota1_loop.pm_deg | ≥ 55° | 67.3 | 62.8 | 61.1 | I | met |
| ota1_cm_pm, ota1_loop.cm_pm_deg | ≥ 45° | 58.8 | 64.4 | 53.5 | I | met |
| ota2_pm, ota2_loop.pm_deg | ≥ 55° | 65.7 | 72.9 | 56.8 | I | met |
| ota2_cm_pm, ota2_loop.cm_pm_deg | ≥ 45° | 64.2 | 67.3 | 60.5 | I | met |
| bias_start, settle_ns, 1 µs / 1 ms ramp | ≤ 1000 ns | 20 / 0 | 72 / 0 | 38 / 0 | I | met |
| startup, valid_cycles | ≤ 20 cycles | 1 | 2 | 0 | I | met |
| power, total_uw | ≤ 300 µW | 166.1 | | | I | met |
| tune, worst RC error after tuning (model) | ≤ 3 % | 1.05 | 1.78 | 1.86 | I | met |
| sndr, peak SNDR in 24 kHz (model, thermal term from .noise, an estimate) | ≥ 72 dB | 79.0 | 79.0 | 79.8 | I | met |
| sndr_stretch (model) | ≥ 80 dB | 79.0 | 79.0 | 79.8 | I | missed (stretch, gates nothing) |
| agree, plain sigma of x1, model against transistors | ≤ 10 % | 6.89 | 4.05 | 0.18 | I | met |
| logic_bench, logic_tb.failures (22 searches around the model) | 0 | 0 | | | I | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | I | met |
| flow_route, flow_setup, flow_hold (stock flow, slow and fast Liberty, 5 % derate) | 0, ≥ 0, ≥ 0 | 0 violations, 68.5 ns, 0.232 ns | | | I | met |
| int1 ota1_pm, on the extracted int1 | ≥ 55° | 67.3 | 62.8 | 61.1 | I, M | met |
| int1 ota1_cm_pm (project row) | ≥ 45° | 58.8 | 64.4 | 53.5 | I, M | met |
| int1 rbank_admittance, drawn strings at rcode 15 (project row) | ≤ 1 % | 0.056 | 0.068 | 0.046 | I, M | met |
| int1 drc, lvs, pex | zero errors, match | pass, 74,389 µm² | | | I | met |

The datasheet (doc/datasheet.md, written by `make datasheet` in run I's clone
from its build/signoff) holds run I's tables, the model's spectrum at peak SNDR,
SNDR against level, the RC after each tuning measurement, OTA1's loop gain on the
extracted int1 and the int1 layout.

Project rows and printed figures:

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| loop_dc x1 peak, V differential (samples) | 0.42 to 0.47 | 0.37 to 0.38 | 0.52 to 0.70 | I |
| ota1_loop lag behind an ideal integrator, rcode 0 / 15, ns (schematic 5.6 / 9.4 at typical) | 5.87 / 10.03 | 5.75 / 10.41 | 6.78 / 10.97 | I |
| ota1_loop GBW, MHz, and A0, dB | 33.5 / 59.7 | 40.7 / 61.8 | 24.7 / 53.4 | I |
| quant back-end delay (row backend_delay ≤ 5 ns), ns | 1.37 | 2.43 | 0.92 | I |
| rbank_ac admittance error at fs/4 (row rbank_admittance ≤ 1 %), % | 0.36 | 0.43 | 0.30 | I |
| detect RC set at 0.9 / 1.1 | 0.903 / 1.100 | 0.902 / 1.097 | 0.913 / 1.114 | I |
| detect gated increment over vref·Ts/(R·C), RC 0.9 / 1.1 | 0.963 / 0.974 | 0.963 / 0.965 | 0.976 / 0.970 | I |
| agree gated increment rms, transistors / model, V | 0.2409 / 0.2412 | 0.1997 / 0.1998 | 0.2925 / 0.2931 | I |
| sndr map_error_pct, model pulse response against the mapping, % | 1.51 | 1.15 | 1.89 | I |

The fast loop_dc runs use the typical codes, so RC is about 0.8 of nominal there and
x1 swings wider. The gated increment is below vref·Ts/(R·C) because of OTA1's finite
gain-bandwidth, and the refdiv taps are centred on it (design notes, Gated
increment). On the extracted int1 the ratio reads about 1 % lower than on the
schematic, which the model carries into the tune row through its int1 deck. The
blocks' shortest benches were also run at six crossings of the supply and
temperature ranges on the schematics (`make crossed`, design notes, Crossed
corners); they were not repeated on the extracted int1.

CPU time, one ngspice thread a run, on the extracted int1 (run I, from the start
and end of each run's log, eight runs at once on the machine's 8 processors):

| bench | runs | CPU-minutes a run |
|---|---|---|
| loop_dc | 16 | 16 to 18 |
| detect | 6 | 27 to 29 |
| agree (128 transistor cycles, then block simulations and the model) | 3 | 15 |
| sndr | 3 | 9 to 10 |
| tune | 3 | 6.5 to 7 |
| startup / power | 3 / 1 | 5 / 7 |
| ota1_loop | 3 | 0.6 |
| planted faults: refdiv (tune, 3 corners), Miller (ota1_loop, 3 corners), fine step | | 21 / 2 / 0.6 in all |

The modulator's sign-off used 525 CPU-minutes (31,490 s user) in 91 minutes
(5,472 s), 77 of them in its rows and 14 in its planted faults; the drawn core's
used 2.2 CPU-minutes in 78 s beside it. The clean clone took 92 minutes (5,519
s) in all, against the 105-minute budget. Run J took 99 minutes (5,914 s), 645
CPU-minutes in the modulator's sign-off (38,722 s user, 5,834 s elapsed) and 4.1
in the drawn core's, although its loop_dc runs take a 5 ns step: the same detect
deck took 33 to 34 CPU-minutes a run there against 27 to 29 in run I, so the
host ran about a fifth slower than in run I, and the two times do not compare
the decks. A loop_dc run is still over its 10 CPU-minute budget and a detect run
over its 15 (pending whole_loop_time), and tune and sndr over their 5 (pending
model_cpu). Before the decks took KLU, run H was still running after 120
minutes: with the default Sparse solver each factorisation of the extracted int1
in a transient took up to 40 ms, and ota1_loop took 9 CPU-minutes against 0.6
now (design notes, Extracted core in the loop).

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
