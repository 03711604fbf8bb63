Design notes
============

Each design failure met while building mekrctune, with its cause and fix. Figures
name the bench and corner that gave them (``signoff sim`` on the schematics).

Comparator, latch and summer
----------------------------

* The first latch hung NAND set/reset gates straight on the StrongARM outputs. The
  load on each output then depended on the latch state and gave about 5 mV of
  hysteresis, so the wrong side won at +1 mV. Equal inverters now buffer both
  outputs into a gated NOR latch built from AOI21 gates, and ``hold`` gates both
  of its inputs.
* With 200 kOhm and 800 kOhm summer resistors the rppd capacitance and the
  comparator gates lagged y by 13.9 ns from x2 and 32 ns from x1, far over the
  10 ns loop-delay budget. Bypass capacitors did not help because the lag stays
  near R times the capacitance at y. The unit is now 50 kOhm (x2 through one
  unit, x1 through four), which gives 1.9 ns and 3.1 ns at typical (scratch deck
  with 25 fF for the comparator gates).
* The first bias resistor of 154 squares gave 10.9 uA per output. It is now 312
  squares, for 5.1 uA at typical.
* The start-up pull-up drew 0.34 uA at the fast corner. Four long PMOS in series
  bring it to 0.14 uA (typical) and 0.17 uA (fast).
* In the quant bench a ``meas`` on the losing comparator output failed and kept
  its old value. One measure on abs(outp - outn) replaces it. A value set with
  ``let`` was lost when the second run started, so it is now carried in a shell
  variable.

OTAs and integrators
--------------------

* A single 32 um PMOS finger carried 4.7 uA where 16 uA was expected, and a 4-finger
  device of the same width carried 15.9 uA. Fingers are now at most 8 um and the
  mirrors are built from identical unit fingers.
* Mirror ratios were off by up to 36 % from channel-length modulation at L = 1 um
  and from unequal finger widths. PMOS mirrors now use L = 2 um and unit fingers.
* When the fixed first-stage loads sank more than the input pair's current, the
  outputs stuck at vdd, because the CMFB only trims the adjust load. The fixed
  loads are now at most 3/4 (OTA1) and 2/3 (OTA2) of the pair current.
* With its well on vdd, the input pair needed 0.62 V of gate-source voltage and
  pushed the tail into triode at the slow corner. The well is now tied to the tail.
* The first CM loop had 27 degrees of margin, with the control-node pole at 3.5 MHz
  from long adjust loads and the line capacitance of the sense string. Small adjust
  devices, short error mirrors and 4 x 125 kOhm sense strings with 100 fF across
  each piece bring it to 62 degrees (ota1_loop, typical).
* A0 was 57 dB at typical and 47 dB at the fast corner, because the NMOS Early
  voltage is about 3 V and the loads left saturation when hot. A cascode on the
  second stage and longer load fingers fixed the typical corner. A0 at the fast
  corner is still 56 dB against the 60 dB budget, and GBW there is 25 MHz against
  30 MHz. A longer second-stage device cut the phase margin to 47 degrees and was
  dropped. This is open.
* OTA2's output CM sat 50 mV high after its tail was cut, because the adjust-load
  ratio unbalanced the error pair. The adjust load is now a 1:1 mirror.
* With 1 um wide resistor pieces the trim string's admittance at fs/4 was 2.4 %
  off its DC value. At 0.5 um it is 0.36 % (rbank_ac, typical), because the line
  capacitance scales with the square of the width at a given R.
* The first resistor lengths were 0.7 % short, because the kit model adds about
  12 nm to the width and 35 Ohm um per contact. Lengths are now computed with both.
* Switches sized for an on-resistance of 0.5 % of a trim step (40 um) loaded the
  string nodes so much that the current into the virtual ground lagged by 10.6 ns
  at rcode 15 and 7.5 ns at rcode 7. That lag adds straight to the loop delay, so
  the plan's 0.5 % figure was dropped. The on-resistance only adds a fixed 0.1 %
  of R, which tuning absorbs, and the virtual ground barely moves, so it adds no
  distortion. With 8 um switches the lag is 4.6 ns at rcode 15 and 3.1 ns at
  rcode 7, and the on-resistance is 2.1 % of a step (rbank_ac, typical).
* In the loop-gain bench the low-frequency crossing of the integrator (about
  4 kHz, where it has no DC feedback) was taken as the crossover. The measure now
  takes the falling crossing. A0 read 22 dB in the closed loop because int2
  integrates x1 with a large gain at 10 Hz and the summer then shorts x1. A0 is
  taken from a second, separately opened copy of int1.
* After the supply ramp both OTA1 outputs sat near vss (0.01 V) for about 0.5 us
  (startup at slow with the former CMFB, see Whole loop). We reproduced the start
  in a scratch deck with both integrators and the bias alone (supplies ramped,
  inputs and DAC at their CM, loop open, slow corner). Each OTA's PMOS tail
  conducts as soon as the bias starts, but nbias, which biases the fixed loads and
  the CMFB error tail, lags by about 0.3 us, because 2.6 uA charges the gates of
  the 10 um long loads. The input pair drives o1p and o1n to vdd meanwhile, so the
  second stage pulls x1 to vss. The CM loop then pulls the first stage down with a
  margin of only 2.6 uA (about 1.6 uA at the slow corner), and o1p and o1n fell at
  about 1 V/us. Once x1 left vss its CM rose by 0.5 V in 0.25 us, which lifted the
  CM of vg1p and vg1n through C1 to 0.72 V and nearly cut off the PMOS pair. The
  first stage then fell to 0.02 V, the CM of x1 overshot to 1.04 V, and it stayed
  outside 0.45 to 0.65 V until 2.0 us after the ramp.
* A start-up catch in the CMFB now drives cmctl up while the sensed CM is low
  (MCD, MCU1, MCU2 and MCF). The adjust loads then pull the first stage down with
  far more than the CM loop's margin. The catch lets go once the sensed CM passes
  0.15 V (fast) to 0.36 V (slow), and the CM loop does the rest. In the same scratch
  deck the CM of x1 is within the window 0.36, 0.48 and 0.13 us after the ramp at
  the typical, slow and fast corners, with at most 0.59 V of overshoot, and the
  catch node rests at 3 to 4 mV. The pull-up draws 0.21 to 0.34 uA in each CMFB.
  With a 1 um by 1 um detector and a 1 um by 0.5 um follower the CM phase margin of
  OTA1 at the fast corner fell by 1.2 degrees. At minimum size both cost 0.3 to 0.4
  degrees at every corner (run C in the README). The two pull-ups add about 0.7 uW
  at typical, which the power figure of run A does not include, because power was
  not rerun.

Whole loop
----------

* A 288-cycle loop_dc run first took about 18 CPU-minutes (reltol 1e-4) and
  did not finish within 30 minutes when six ran at once. ``rusage`` showed about 140
  accepted time points a cycle, most of them within a nanosecond of the two clock
  edges, and reltol had no effect on their number. A charge tolerance of 0.1 fC
  (chgtol=1e-13) and trtol=20 cut the run to about 10 CPU-minutes. trtol=20 was
  dropped again because runs stopped (below), and a run now takes about 16
  CPU-minutes, four times the 4 CPU-minute budget for a 300-cycle run, so CI takes
  longer than planned. The device count (PSP transistors and r3_cmc resistors evaluated at
  every iteration) sets the rest.
* The DC operating point of the whole loop does not converge at the slow corner,
  and when the detector is enabled it fails at every corner, because its flip-flops
  and the comparator latch have several stable states. Where it converges, the
  OTAs start at their rails, and the loop then needs about 40 cycles to recover
  (loop_dc at typical read 1.28 % FS from such a start). The loop_dc, detect,
  startup and power decks now ramp the supplies up from zero in 1 us, which is also
  how the part starts. After the ramp both integrators are within 0.3 V of zero and
  the bitstream was valid at once by the definition of that time (startup, typical,
  run A).
* With the plain operating point, ngspice's co-simulated sequencer cannot be
  restarted by a second analysis ("This VVP simulation has already run"). The
  detect deck therefore picks its codes from the bank equations at the corner's
  sheet values. An operating point after the run made the sign-off tool void the
  run on the co-simulator's warnings, so the replica banks are read inside the
  same transient run (R from a DC current, C from its current under a ramp).
* Whole-loop runs stopped with "timestep too small" in the first sign-off runs,
  at bench nodes (inp, inn, clk) or with no node named, after 0.4 to 37 us: 6 of 15
  loop_dc mismatch runs in the first run, and in a later run the nominal loop_dc at
  typical too, once the detector's final netlist was in. Every detect run stopped
  after 16 to 22 us. Shortening a failing run by its stop time made the failure go
  away, so it depends on the step history rather than on one circuit state. The
  disabled detector leaves its sampling and hold nodes floating, so every
  whole-loop deck now puts 1 TOhm from each node to ground (rshunt) and keeps the
  default trtol, which let a reproduced stop (slow mismatch sample 5) run on. A detector that parks those nodes on vcm while
  det_en is low is the fix in the circuit. This is open until the sign-off run
  shows no stopped run.
* loop_dc reads a bitstream mean above the input at every corner run so far
  (typical 0.408, slow 0.415 against 0.400; see the README for the runs). An ideal
  model of the same loop and measurement gives 0.400 +- 0.0001 over 40 start
  states, so the error is in the circuit. Its sign and its growth at the slow corner
  fit a systematic input offset of OTA1 of 3 to 5 mV (multiplied by the noise gain
  of 2.86) rather than a DAC gain error, because the DAC and input resistors are
  identical banks. This is open: dc_typ is met at typical with 0.82 % FS against
  1 %, which leaves little margin.
* The startup row first counted a cycle as valid when bs was a clean level and the
  differential x1 and x2 were within 0.6 V. At the slow corner both OTA1 outputs
  sat at 0.01 V until about 0.5 us after the ramp, and the comparator did not decide
  in the first three cycles, yet those cycles counted as valid, because x1 was read
  only as a difference (``signoff sim signoff/mekrctune.toml startup --corner
  slow`` with the former CMFB and the new record, 2026-12-20 08:30 UTC, 6.9
  CPU-minutes). The startup deck now reads each cycle 1 ns before the clock falls
  and also requires the output CM of both integrators within 0.45 to 0.65 V and a
  decided comparator (abs(cmpp - cmpn) above 0.8 vdd). The script prints the count
  for each condition beside valid_cycles. That run read 39 cycles. The CM of x1
  entered the window after 10 cycles, having overshot to 0.97 V in cycle 8, and
  the comparator had not decided in cycles 0 to 2 and 38. The OTA fix is under
  OTAs and integrators.
* At the whole-loop options the simulated comparator fails in two ways that a real
  one would not, and both make a cycle invalid:

  - A StrongARM that lands near its balance point stays there. Both outputs sat at
    0.528 V for the whole half period in cycle 38 at slow (former CMFB), and at
    0.59 V in cycle 69 at typical. On its own, at the whole-loop options and 1 uV
    of input, the comparator stayed balanced for 80 ns at maximum steps up to 1 ns
    (slow) and 0.2 ns (typical), at the same 0.528 V and 0.591 V, and decided at
    0.02 ns. With 0.1 mV it decided at every step. At steps much longer than the
    latch's time constant, Gear damps its unstable mode.
  - A time step that spans the clock edge can give the wrong decision. At the fast
    corner one 0.5 ns step covered the whole edge in cycles 40, 50 and 51, and in
    each the comparator decided against its input (17.7, 16.6 and 86.6 mV). After
    the two in a row x1 reached 0.72 V, and the swing check failed in cycle 55. At
    typical four edges were crossed in one 0.5 ns step and gave the right decision.
    At slow with the former CMFB no step across an edge was longer than 0.27 ns,
    and no decision went against its input.

  The typical and fast cases were found by rerunning a copy of each run folder
  with the comparator nodes saved, which gave the same record, and the slow case
  in a run of the same deck that saved every node from time zero. The wrong
  decisions also bear on every other whole-loop figure (loop_dc, detect, power),
  none of which was rerun. A shorter step around each clock edge is the likely
  cure, but it changes the whole-loop options, so this is open.
* Start-up after the catch, from ``signoff sim signoff/mekrctune.toml startup
  --corner CORNER`` on 2026-12-20 (typical and slow from 08:57 UTC, fast from 09:06
  UTC), and the five fixed-seed samples at slow from ``--corner slow --samples 5``
  (09:21 to 09:50 UTC, which also reran the nominal slow case and read 2 again).
  Each column gives the cycles before that condition alone holds for good, and
  valid_cycles is the worst of them (limit 20).

  ============  ============  =====  =====  ==  ========  =============================
  run           valid_cycles  level  swing  cm  decision  cause of the miss
  ============  ============  =====  =====  ==  ========  =============================
  typical       9999          0      0      1   9999      cycle 69 held balanced
  slow          2             0      0      2   0
  fast          9999          0      9999   0   0         x1 0.665 V in cycle 55
  slow, seed 1  9999          0      0      2   9999      cycle 76 undecided
  slow, seed 2  stopped                                   see below
  slow, seed 3  35            0      0      2   35        cycle 34 undecided
  slow, seed 4  9999          0      0      5   9999      cycle 65 undecided
  slow, seed 5  stopped                                   see below
  ============  ============  =====  =====  ==  ========  =============================

  Seeds 2 and 5 stopped with "timestep too small" at 1.468 us (node xclkdrv.net1)
  and 3.583 us (node clk_in), 1.7 and 1.9 ns after a rising clock edge, like
  the loop stops listed above. In the undecided cycles of seeds 1, 3 and 4 the two
  comparator outputs were equal within 0.7 % of vdd, which we take to be the held
  balance above; their waveforms were not saved. Over the last 40 cycles of every
  finished run the output CM stayed within 0.545 to 0.569 V. The integrators are in
  range within 5 cycles in every finished run, so the OTAs now start in time, and
  the row is missed only on the comparator faults and the stopped runs. The
  typical, slow and fast runs took 7.0, 6.5 and 6.1 CPU-minutes, and the sample
  command 28.2 CPU-minutes for its six runs, each one ngspice process.

Detector
--------

* The first det_ref and det_seq runs did not finish in 30 minutes, with a 0.2 ns
  maximum step, reltol 1e-4 and 521 transistors, 170 of them in five flip-flops.
  A 10 ns maximum step, a sequencer that works on the falling edge alone (which
  removed three select flip-flops) and reltol 3e-4 in these two decks brought them
  to 11 to 20 minutes on a loaded machine.
* With the clock fed through a kit buffer with 0.5 ns edges, det_seq stopped with
  "timestep too small" at a rising edge after about 23 us. The clock now reaches
  the detector through 1 kOhm with 1 ns edges.
* The detector's operating point failed at the slow corner because the sampling
  and hold nodes float. Its benches ramp the supplies and start from zero.
* With det_en low, 5 uA still flowed, because the bench's ideal current source
  pulled ibias below ground and turned the enable switch on. A transistor mirror
  now stands in for the bias block in the detector benches.
* dcomp fired on its first clock, because its output inverter went high while
  both latch sides fell together. The output is now taken from a NOR once the latch
  has split, with a matching NOR on the other side to balance the load.
* dcomp's offset sigma was 1.9 mV with a strong tail and small latch devices. A
  weak tail (0.5/2 um), an 8/2 um latch and a 20/3 um pair give 0.98 mV (17 of 20
  fixed-seed samples at typical, dcomp_os). This is at the 1 mV budget.
* With a 150 kOhm squarer load the averaged step was 211 mV. A 220 kOhm load gives
  275 mV at typical, 334 mV at slow and 180 mV at fast, still under the 300 mV
  budget at typical and fast. A larger load pushes the hold nodes at the slow corner
  down to where the NMOS-input comparator stops working. The next step is a PMOS
  source that carries the squarer's quiescent current, so that the load carries
  only the squared part. This is open.
* The signal averagers' sampling capacitors first tracked the squarer in every
  period, so they began each gated period from the zero-input level while the
  reference averagers began from the squared level. The signal read 0.9 % of alpha
  low at typical. They now track only in gated periods, and the error changed sign
  to +0.91 % (det_ref, typical). At slow and fast the error is -1.5 % and +2.5 %
  of alpha, from runs made before that change, against the 0.3 % budget of the
  sampling path. Part of the scatter is numerical, because reltol 1e-3 against
  3e-4 alone moved it by 3 mV. Finding 5 is therefore not yet shown. This is open.
* A comparator read-out in det_ref was taken after cmp_clk had fallen, so its
  fast and slow figures were invalid. The deck was corrected and not rerun.

Bias
----

* The constant-gm reference gives 5.1 uA per output at typical but 3.2 uA at the
  slow corner and 8.1 uA at the fast corner (bias_start), because its current goes
  as 1/(mu R^2) in strong inversion. The OTAs and the squarer are sized for that
  range, and the OTA rows hold at all three corners. The bias draws about 17 uA
  with its three outputs against a 12 uA budget, 15 uA of it in the outputs.

Corner runs
-----------

Every transistor bench ran at least once at the slow and fast corners, with these
results (run A and run B as named in the README; ``signoff sim`` runs are named
by their options).

* loop_dc: slow 1.48 % FS and typical 0.82 % FS with trtol=20 and no shunt
  (``signoff sim``). Fast 0.044 % FS from an earlier deck that started from a
  forced operating point. In run B, typical 0.75 % FS, typical samples 0.06 to
  0.20 % FS, fast samples 0.06 to 0.75 % FS, one slow sample 0.26 % FS, and four
  of five slow samples stopped with "timestep too small".
  In run A, samples read 0.09 to 1.36 % FS (typical), 0.79 and 3.16 % FS (slow)
  and 1.79 and 1.87 % FS (fast), and six of fifteen runs stopped.
* detect: in run A every run at typical and slow stopped with "timestep too
  small", and the fast runs had not finished after 36 CPU-minutes. In run B, with
  the default trtol and the node shunt, the typical run at RC 1.1 still stopped
  after 18.4 us and the slow run at RC 0.9 after 19.4 us. Every stop so far falls
  between 16 and 23 us, that is 90 to 130 cycles after start, while the detector
  averages the alpha_lo reference, so the next look is at the refdiv taps and the
  sampling switches in that phase. The codes and
  the RC they give were printed at every corner (README).
* ota1_loop and ota2_loop, bias_start, startup, quant and rbank_ac met their rows
  at all three corners in run A (README), startup by the definition of that time.
  ota1_loop and ota2_loop met them again in run C, with the start-up catch.
* det_ref: the signal read -1.54 % (slow) and +2.55 % (fast) of alpha against the
  reference, with an earlier detector. det_seq flagged slow correctly at the slow
  corner in 225 cycles, and the fast run did not finish. Both decks ran through
  ``signoff sim`` on the detector's own development configuration.
