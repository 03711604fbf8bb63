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

All figures are from the schematics, except the int1 rows, which come from the drawn
first integrator and its extracted netlist. These runs made them:

- run D, `.ci/run` in a clean clone of commit e168dde on 2026-12-20 from 14:41 UTC,
  the whole sign-off run `signoff run signoff/mekrctune.toml`, with the whole-loop
  decks on trap and a 0.1 ns clock source edge and the CMFB start-up catch in. It
  ended in SIGNOFF FAIL only because one dc_mismatch run stopped and dc_mismatch had
  no row in `signoff/pending`; the row was added after it;
- run S, the study runs of 2026-12-20 at typical on scratch copies of the loop_dc and
  detect decks, listed in the design notes under Whole-loop numerics;
- run T, the convergence runs of 2026-12-20 from 19:06 UTC at typical on scratch
  copies of the loop_dc deck, with reltol, chgtol and the maximum step all ten
  times tighter than the sign-off options, listed in the design notes under
  Whole-loop numerics;
- run L, `signoff run signoff/int1.toml -j 1` on the drawn first integrator (layout
  of commit 6cded0e) on 2026-12-20 from 20:07 UTC. The script has since changed
  only in comments and in no longer numbering the ports, and its GDS passed drc, lvs
  and pex again with the same area at 21:15 UTC.

At typical the runs with reltol, chgtol and the maximum step all ten times tighter
agree with the sign-off options within 0.024 % FS at +0.4 and −0.4 FS (run T), so
dc_typ is converged by the project's rule. At 0 FS they read 0.024 % FS against
0.51 % FS, so figures made with the input muted, which detect's are, are not shown
converged, and the slow and fast corners were not compared (design notes,
Whole-loop numerics). Slow is ss, 1.08 V, −20 °C, and fast is ff, 1.32 V, 100 °C.
"pending"
means the row is in `signoff/pending` with its reason.

| row | limit | typ | slow | fast | run | status |
|---|---|---|---|---|---|---|
| dc_typ, loop_dc.error_pct_fs | ≤ 1 % FS | 0.031 | | | D | met, 0.97 % FS of margin; 0.031 is the floor of the sinc2 window itself |
| dc_mismatch, 5 fixed-seed samples | ≤ 2 % FS | 0.005 to 0.114 | 0.005 to 0.090 | 0.019 to 0.102; sample 4 stopped | D | pending |
| detect, detect.flag_cycles at RC 0.9 / 1.1 | ≤ 300 cycles | 225 / 225 (RC 0.903 / 1.100) | 225 / 225 (0.902 / 1.097) | 225 / 225 (0.908 / 1.110) | D | met on the schematic; the extracted core is not drawn yet |
| ota1_pm, ota1_loop.pm_deg | ≥ 55° | 72.1 | 65.4 | 66.1 | D | met |
| ota1_cm_pm, ota1_loop.cm_pm_deg | ≥ 45° | 64.1 | 69.5 | 58.9 | D | met |
| ota2_pm, ota2_loop.pm_deg | ≥ 55° | 65.7 | 72.9 | 56.8 | D | met |
| ota2_cm_pm, ota2_loop.cm_pm_deg | ≥ 45° | 64.2 | 67.3 | 60.5 | D | met |
| bias_start, settle_ns, 1 µs / 1 ms ramp | ≤ 1000 ns | 20 / 0 | 72 / 0 | 38 / 0 | D | met |
| startup, valid_cycles | ≤ 20 cycles | 1 (samples 1) | 2 (samples 2 to 5) | 0 (samples 0) | D; samples outside CI | met; valid needs a clean bit, both integrators within swing and CM window, and a decided comparator |
| power, total_uw | ≤ 300 µW | 165.6 | | | D | met |
| tune, sndr, agree | | | | | | pending (model not built) |
| logic_bench, logic_reset, flow_* | | | | | | pending (search logic not built) |
| sndr_stretch | ≥ 80 dB | | | | | not built (stretch, gates nothing) |
| int1 ota1_pm, int1_loop.pm_deg on the extracted int1 | ≥ 55° | 55.7 | 57.1 | 50.2 | L | pending; int2, the summer and the comparator in the deck are still schematics |
| int1 drc, lvs, pex | zero errors, match | pass, 203 devices, 131,170 µm² | | | L | met |

Project rows and printed figures:

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| loop_dc x1 / x2 peak, V differential | 0.43 / 0.11 (samples 0.43 to 0.48) | 0.36 to 0.40 (samples) | 0.52 to 0.71 (samples) | D |
| ota1_loop lag behind an ideal integrator, rcode 0 / 15, ns | 5.6 / 9.4 | 5.5 / 9.6 | 6.5 / 9.8 | D |
| ota1_loop GBW, MHz, and A0, dB | 37 / 59.6 | 46 / 61.8 | 27 / 53.3 | D |
| quant back-end delay (row backend_delay ≤ 5 ns), ns | 1.37 | 2.43 | 0.92 | D |
| rbank_ac admittance error at fs/4 (row rbank_admittance ≤ 1 %), % | 0.36 | 0.43 | 0.30 | D |
| rbank_ac monotonic R and C (rows rbank_monotonic, cbank_monotonic) | yes | yes | yes | D |
| detect codes (rcode, ccode) and RC they give, at 0.9 / 1.1 | 3, 13 / 10, 3 | 1, 0 / 4, 8 | 11, 0 / 15, 10 | D |
| detect gated increment over vref·Ts/(R·C), RC 0.9 / 1.1 | 0.979 / 0.982 | 0.970 / 0.977 | 0.976 / 0.982 | D |

The fast loop_dc runs use the typical codes, so RC is about 0.8 of nominal there and
x1 swings wider. The blocks' shortest benches were also run at six crossings of the
supply and temperature ranges (`make crossed`), and every row held there (design
notes, Crossed corners).

CPU time, one ngspice thread: a loop_dc run (295 cycles) takes about 17
CPU-minutes and a detect run about 42 at typical (run S, trap), against the
budget of 10 and 15. On the extracted int1 an int1_loop run took about 20
minutes (run L). Run D took 84 minutes on 8 cores, with other runs sharing the
machine, and a clean-clone `.ci/run` of commit fa4c551 (2026-12-20 from 16:06 UTC,
machine otherwise idle) took 81 minutes, against the 30 planned. A clean-clone
`.ci/run` of commit 5b2fb1b, the first with `make core` beside the modulator's
run (2026-12-20 from 21:16 UTC, with six other runs for its first 3 minutes and two after),
took 103 minutes and ended in SIGNOFF OPEN for both configurations. It repeated
every figure of run D exactly, the stopped fast sample included, and two of its
three int1_loop runs passed the 30-minute limit that the bench had then.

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
