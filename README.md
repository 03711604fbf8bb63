# mekrctune

mekrctune is a second-order, single-bit, continuous-time delta-sigma modulator with
in-situ RC time-constant tuning, built at transistor level on IHP SG13G2 for an
always-on microphone channel. It samples at 6.144 MHz, converts a 24 kHz band
(OSR 128) and has a full scale of ±1.0 V differential, set by a 1.0 V reference
(`vref`) that drives its NRZ feedback DAC. It runs from 1.08 to 1.32 V between −20
and 100 °C.

The loop is its own tuning sensor. With the input muted, every clock period in which
the DAC level does not change moves the first integrator output x1 by
g·vref·Ts/(R·C1), where R and C1 are those of the drawn int1 itself (its wiring
included) and g is 0.977 to 0.981 over the corners because OTA1's finite
gain-bandwidth holds its virtual ground a few millivolts off while x1 ramps (design
notes, Gated increment). The detector samples x1 at falling clock edges, squares the
one-period difference of those periods, and compares it with the same squarer's
response to ±0.2448·(1 ± 0.5 %)·vref through the same sampling path, so the
squarer's gain and law cancel. The refdiv taps are centred on 0.9793 × 0.25, the
middle of g over the corners, so that int1's own RC, not the increment, is nominal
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
−20 °C, and fast is ff, 1.32 V, 100 °C. The OTA stability rows read each loop's
return ratio by double injection at the OTA gates and at the CM control gate
(design notes, Loop stability by double injection). These runs made them:

- run M, `.ci/run` in a clean clone of commit 50928ca on 2026-12-22 from 22:56
  UTC, with an empty HOME, on the re-centred taps, int1's own R and C in the
  model, the detector's new share switch and 10/6 µm comparator pair, and the
  det_window bench. It was still running when these notes were written, 50
  minutes in: the drawn core's sign-off had ended in SIGNOFF PASS (1.8
  CPU-minutes in 54 s), and of the modulator's rows every run of loop_dc,
  detect, startup, power, bias_start, ota1_loop, ota2_loop, tune and sndr, and
  agree at typical and fast, had finished and met its row. det_window, agree at
  slow, the logic benches and the planted faults had not finished, so its
  verdict, CPU-minutes and clean-clone time are not known here. Rows marked M below come from its finished runs;
- run N, `signoff sim` of det_window at the three corners, tune and detect at
  fast and dcomp_os with 20 samples at fast, on a copy of commit 33b8fc8 with
  the 10/6 µm pair (the design of run M) on 2026-12-22 from 21:38 UTC, about
  ten simulations on the machine;
- run L, the same as run M on commit bb27ce1 from 22:07 UTC, stopped after 48 minutes:
  det_ref in tune and sndr and every det_window run had failed at every corner,
  because ngspice lowercased the sequencer's path (design notes, Window under
  detseq);
- run K, `.ci/run` in a clean clone of commit c9ccae2 on 2026-12-21 from 22:46
  UTC, with an empty HOME, the whole of `make test`, on the recompensated OTA1
  and OTA2 and the redrawn int1: exit 0 in 3,338 s (56 minutes). Both sign-off
  runs ended in SIGNOFF PASS, every row was met at every corner and the four
  planted faults were caught (refdiv 36.6 to 41.6 % RC error, Miller 17.6 to
  22.9 degrees, fine step 55 failures, missing via by LVS);
- run J, `.ci/run` in a clean clone of commit 22cf3e7 on 2026-12-21 from 17:16 UTC,
  before the OTAs were recompensated, with their margins read by a voltage
  injection alone: exit 0 in 5,914 s (99 minutes), both sign-off runs SIGNOFF
  PASS. Its OTA margins were overstated (design review, row 13);
- run I, the same on commit 2afb422 from 15:16 UTC: exit 0 in 5,519 s (92
  minutes), SIGNOFF PASS in both;
- run H, the same on commit 05e6b91 from 10:20 UTC, with the Sparse solver in
  every deck, still running its planted faults after 120 minutes (design notes,
  Extracted core in the loop);
- run M, `make core` on commit fb08260 on 2026-12-21 from 10:00 UTC, the first
  sign-off of the compact cell;
- runs S and T, the study and convergence runs of 2026-12-20 at typical (design
  notes, Whole-loop numerics);
- runs D, E and F, the clean-clone runs of 2026-12-20 and 2026-12-21 on the
  schematic int1, which the design notes and review cite.

The whole-loop decks take a 2 ns maximum step (loop_dc 5 ns), breakpoints across
each comparator decision and the KLU solver (design notes, Whole-loop numerics, and
Extracted core in the loop). With them every whole-loop run of runs H to K
finished. On the circuit before the OTAs changed, at typical and +0.4 FS, the
loop_dc run and the same run with reltol, chgtol and the maximum step all ten
times tighter read the same mean, 0.40019 (the rule's own pair, on 3c4dde1).
On the recompensated OTAs run K's loop_dc at typical reads 0.400194, and a copy
of it with reltol 1e-4, chgtol 1e-15 and a 0.5 ns step reads 0.400073 (2026-12-21
from 23:44 UTC, 33 CPU-minutes). The two are one step of the sinc2 window apart
(0.012 % FS), inside the window's 0.0315 % FS floor (tests/test_sinc2_floor.py).
No tight run of a muted-input figure has finished, so detect and agree are not
shown converged (pending whole_loop_convergence).
"pending" means the row is in `signoff/pending` with its reason.

| row | limit | typ | slow | fast | run | status |
|---|---|---|---|---|---|---|
| dc_typ, loop_dc.error_pct_fs | ≤ 1 % FS | 0.019 | | | M | met |
| dc_mismatch, 5 fixed-seed samples | ≤ 2 % FS | 0.092 to 0.320 | 0.128 to 0.283 | 0.104 to 0.308 | M | met, all sixteen loop_dc runs finished |
| detect, flag_cycles at RC 0.9 / 1.1 | ≤ 300 cycles | 225 / 225 | 225 / 225 | 225 / 225 | M | met |
| ota1_pm, ota1_loop.pm_deg (double injection) | ≥ 55° | 70.5 | 63.2 | 64.4 | M | met |
| ota1_cm_pm, ota1_loop.cm_pm_deg | ≥ 45° | 55.0 | 59.8 | 48.7 | M | met |
| ota2_pm, ota2_loop.pm_deg (double injection) | ≥ 55° | 69.0 | 75.7 | 60.8 | M | met |
| ota2_cm_pm, ota2_loop.cm_pm_deg | ≥ 45° | 66.3 | 69.3 | 62.7 | M | met |
| bias_start, settle_ns, 1 µs / 1 ms ramp | ≤ 1000 ns | 20 / 0 | 72 / 0 | 38 / 0 | M | met |
| startup, valid_cycles | ≤ 20 cycles | 2 | 1 | 0 | M | met |
| power, total_uw | ≤ 300 µW | 208.1 | | | M | met |
| tune, worst error of int1's own RC after tuning (model) | ≤ 3 % | 1.06 | 1.29 | 1.97 | M | met |
| det_window_slow_at_low, slow registered at 0.98 of the tap centre, worst 3σ offsets (project row) | 1 | 1 | 1 | 1 | N | met |
| det_window_fast_at_high, fast registered at 1.02 of the tap centre, worst 3σ offsets (project row) | 1 | 1 | 1 | 1 | N | met |
| det_window_rc_high / rc_low, RC edges against the tap centre's, worst 3σ offsets (project rows) | ≤ 2 % / ≥ −2 % | 1.58 / −0.77 | 1.47 / −0.92 | 1.86 / −0.36 | N | met |
| sndr, peak SNDR in 24 kHz (model, thermal term from .noise, an estimate) | ≥ 72 dB | 78.1 | 77.2 | 78.4 | M | met |
| sndr_stretch (model) | ≥ 80 dB | 78.1 | 77.2 | 78.4 | M | missed (stretch, gates nothing) |
| agree, plain sigma of x1, model against transistors | ≤ 10 % | 0.14 | 0.04 | 1.65 | M (slow: K) | met |
| logic_bench, logic_tb.failures (22 searches around the model) | 0 | 0 | | | K | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | K | met |
| flow_route, flow_setup, flow_hold (stock flow, slow and fast Liberty, 5 % derate) | 0, ≥ 0, ≥ 0 | 0 violations, 68.5 ns, 0.232 ns | | | K | met |
| int1 ota1_pm, on the extracted int1 | ≥ 55° | 70.5 | 63.2 | 64.4 | K | met |
| int1 ota1_cm_pm (project row) | ≥ 45° | 55.0 | 59.8 | 48.7 | K | met |
| int1 rbank_admittance, drawn strings at rcode 15 (project row) | ≤ 1 % | 0.056 | 0.068 | 0.046 | K | met |
| int1 drc, lvs, pex | zero errors, match | pass, 74,389 µm² | | | K | met |

Rows marked K come from run K, before refdiv's taps, the detector's share
switch and comparator pair and the model's R and C changed, and have not been
rerun to the end on the present design (run M was unfinished). Rows marked N
come from run N.

The margins are the worse of rcode 0 with ccode 15 and rcode 15 with ccode 0.
Runs I and J printed 61.1 to 67.3 degrees for OTA1 and 56.8 to 72.9 for OTA2
from a voltage injection alone, where double injection read 38.4 to 46.2 and
46.1 to 66.0 on those circuits. OTA1's second stage now takes 26 µA a side and
OTA2's 13 µA, which raised power from 166 to 209 µW.

The datasheet (doc/datasheet.md, written by measure/datasheet.py, the generator of `make datasheet`, from run K's,
not yet rebuilt on the present design,
build/signoff) holds run K's tables with what each row simulated, the model's
spectrum at peak SNDR, SNDR against level, the RC after each tuning measurement,
int1's input-referred noise density (.noise, an estimate: 41.7 µV rms in band
at typical, 34.3 µV of it flicker, white floor 153 nV/√Hz), OTA1's loop gain on
the extracted int1 and the int1 layout.

Project rows and printed figures:

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| loop_dc x1 peak, V differential (samples) | 0.41 to 0.46 | 0.34 to 0.35 | 0.54 to 0.73 | K |
| ota1_loop lag behind an ideal integrator, rcode 0 / 15, ns (9.4 to 11.0 before the change) | 5.57 / 9.83 | 5.58 / 10.25 | 5.97 / 9.79 | K |
| ota1_loop GBW, MHz, and A0, dB | 44.3 / 64.9 | 57.8 / 66.7 | 32.8 / 60.8 | K |
| quant back-end delay (row backend_delay ≤ 5 ns), ns | 1.37 | 2.43 | 0.92 | K |
| rbank_ac admittance error at fs/4 (row rbank_admittance ≤ 1 %), % | 0.36 | 0.43 | 0.30 | K |
| detect RC set at 0.9 / 1.1 | 0.903 / 1.100 | 0.902 / 1.097 | 0.913 / 1.114 | K |
| detect gated increment over vref·Ts/(R·C), RC 0.9 / 1.1 | 0.964 / 0.975 | 0.965 / 0.966 | 0.977 / 0.971 | K |
| agree gated increment rms, transistors / model, V | 0.2411 / 0.2414 | 0.1999 / 0.2000 | 0.2931 / 0.2937 | K |
| sndr map_error_pct, model pulse response against the mapping, % | 1.14 | 1.07 | 1.49 | K |

The fast loop_dc runs use the typical codes, so RC is about 0.8 of nominal there and
x1 swings wider. The gated increment is below vref·Ts/(R·C) because of OTA1's finite
gain-bandwidth, and the refdiv taps are centred on it (design notes, Gated
increment). On the extracted int1 the ratio reads about 1 % lower than on the
schematic, which the model carries into the tune row through its int1 deck. The
blocks' shortest benches were also run at six crossings of the supply and
temperature ranges on the schematics (`make crossed`, design notes, Crossed
corners); of them only ota1_loop (extracted) and ota2_loop were repeated on the
new OTAs (design notes, Loop stability by double injection).

On the present design a det_window run took 32 CPU-minutes at typical (three
detector runs of about 226 cycles, at once) and tune 11.3 at fast, of which its
det_ref is about two thirds (run N, on a machine running about ten simulations),
against 4.9 to 5.0 for tune in run K (pending model_cpu).

CPU time, one ngspice thread a run, on the extracted int1 (run K, from the start
and end of each run's folder, eight runs at once on the machine's 8 processors):

| bench | runs | CPU-minutes a run |
|---|---|---|
| loop_dc | 16 | 8.5 to 9.3 |
| detect | 6 | 17.4 to 18.4 |
| agree (128 transistor cycles, then block simulations and the model) | 3 | 9.0 to 9.1 |
| sndr | 3 | 5.1 to 5.4 |
| tune | 3 | 4.9 to 5.0 |
| startup / power | 3 / 1 | 3.1 to 3.2 / 4.7 |
| ota1_loop | 3 | 0.4 to 0.5 |
| planted faults: refdiv (tune, 3 corners), Miller (ota1_loop, 3 corners), fine step | | 14.8 / 1.3 / 0.3 in all |

The modulator's sign-off used 345 CPU-minutes (20,702 s user) in 55 minutes
(3,299 s), 45 of them in its rows and 10 in its planted faults; the drawn core's
used 1.8 CPU-minutes in 54 s beside it. The clean clone took 56 minutes (3,338
s) in all, against the 105-minute budget. Runs I and J used 525 and 645
CPU-minutes in the modulator's sign-off and took 92 and 99 minutes. The decks of
loop_dc and detect did not change between runs J and K, yet a loop_dc run took
8.5 to 9.3 minutes in run K against 16 to 20 in run J, and a detect run 17 to 18
against 33 to 34, so most of the difference is the host and its load, not the
circuit, and these times do not compare the designs. In run K a loop_dc run was
within its 10 CPU-minute budget and tune within its 5, while a detect run was
over its 15 and sndr over its 5. On run J's host loop_dc and tune were over
theirs too, so both rows stay open (pending whole_loop_time and model_cpu).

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

The detector's design benches (det_ref, det_seq, det_hold and dcomp_os) run with
`signoff sim benches/detector.toml BENCH --corner typ`. det_hold reads the
reference holds at the end of their phases and at the comparator clock under
detseq's phase lengths. They are kept out of the sign-off run because det_ref,
det_seq and det_hold take 5 to 20 CPU-minutes each. dcomp_os
takes about one CPU-minute a run. It has no row, so its mismatch samples run only
when `--samples` is given (20 for the figures in the design notes, section
Comparator offset).

`signoff sim benches/ota1_break.toml ota1_break --corner typ` opens OTA1's loop
at its gates and at its outputs in one schematic circuit and reads the margin by
double injection at both, which must agree (design notes, Loop stability by
double injection). It takes a few seconds and is not part of the sign-off run.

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
| tests/ | tests of the figure scripts, the model's measurement code, the mapping, the logic benches' parsers, the datasheet generator and the double-injection method (on a loop known in closed form), and tb_detseq_idle.sv (detseq against a behavioural loop idling in +-+-, run by test_detseq_idle.py), with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design notes and the design review table |
