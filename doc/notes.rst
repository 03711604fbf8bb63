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
  dropped. With the second stage at 26 uA and M5 at L = 1 um (Loop stability by
  double injection) the extracted int1 reads 60.8 dB and 32.8 MHz at fast.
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
  degrees at every corner (ota1_loop and ota2_loop with ``signoff sim`` at each
  corner, 2026-12-20 from 08:54 UTC). The two pull-ups add about 0.7 uW at typical.

Loop stability by double injection
----------------------------------

ota1_loop and ota2_loop first read each loop by one voltage source in series
with the OTA gates. That is exact only while the impedance into the gates is far
above that of the virtual ground which drives them. At the 25 to 45 MHz
crossover the 64 um2 PMOS pair of OTA1, whose Cgd the first stage multiplies by
its gain, is not. So the reading depended on where the loop was opened: on the
schematic int1 at typical and rcode 0 the voltage injection read 75.8 degrees at
the OTA gates and 150.5 at the OTA outputs for the same loop.

* Both benches now read the return ratio by Middlebrook's double injection at
  the same breaks (the OTA gates for the differential loop, the CM control gate
  for the CM loop). One AC run drives the series sources (Tv = -(return) /
  (forward)), a second drives current sources into the gate side (Ti = iy/ix,
  with iy through the series sources), and T = (Tv Ti - 1) / (Tv + Ti + 2).
* tests/test_return_ratio.py checks the method on tests/cases/return_ratio.sp,
  an inverting controlled source with one pole driving the break through 5 kOhm
  into 1 pF and 100 kOhm. The double injection matches the closed-form T within
  1e-6 at every point from 10 kHz to 1 GHz. The voltage injection alone is off by
  up to a factor of ten and misreads the phase margin by more than 20 degrees.
* benches/ota1_break.sp holds the schematic int1 with OTA1's outputs on nets of
  their own and opens the loop at the gates and at the outputs in one circuit
  (``signoff sim benches/ota1_break.toml ota1_break --corner typ``). Before the
  change (709d9ea, 2026-12-21 22:01 UTC) both breaks read 46.37 and 47.93
  degrees at rcode 0 and 15, and the voltage injection alone at the outputs
  150.5 and 159.8. On the recompensated OTA1 (2026-12-21 22:26 UTC) both breaks
  read 76.58 and 74.88 degrees, and the voltage injection alone 141.0 and 145.3.
  The two breaks agree to every printed digit.
* On the extracted int1 the new reading gave OTA1 45.3 / 46.2, 38.4 / 43.2 and
  45.8 / 42.9 degrees at typical, slow and fast (rcode 0 / 15), where the old one
  printed 61.1 to 67.3, so ota1_pm was not met. OTA2 read 58.8 / 53.8, 66.0 /
  60.0 and 50.2 / 46.1 degrees on the schematic, so ota2_pm was not met either.
  The CM loops kept 48 to 67 degrees.
* With the planted quarter-size Miller capacitors the CM loop of OTA1 read 386.5
  degrees at slow, because cph unwraps the phase from 100 kHz and the unstable
  loop passed -180 degrees more than once. The benches now bring every margin
  into -180 to 180 degrees, and the same copy reads 26.5 degrees (2026-12-21
  22:25 UTC).
* In ota2_loop the DC-gain copy's sources were left at zero after the current
  run, so a0_db could not be read. They are restored before the A0 sweep.

OTA1 recompensation
~~~~~~~~~~~~~~~~~~~

The old OTA1 put the zero of RZ (15 kOhm) below the crossover, and the pole of
RZ with the first-stage output node (M5's 16 um by 2 um gates) near it. A longer
RZ or more second-stage current alone raised the crossover faster than the
margin: at typical on the schematic RZ of 75 um read 33.8 degrees, eight M6
fingers 38.8, and M5, MC and M6 all widened 20.7. M5 at L = 1 um halves the gate
load on o1 and gained 8 to 11 degrees at typical, and then the second stage at 26
uA (ten M6 fingers) fixed the fast corner, where gm5 is lowest against the load.

* With two cascode fingers at 26 uA, M5 sat 26 mV into triode at slow. Four MC
  fingers leave it at the edge of saturation (Vds and Vdsat both 0.124 V).
* RZ pulls slow and fast apart: at slow and rcode 0 the margin reads 69.8, 62.2
  and 54.1 degrees for RZ of 30, 33 and 36 um, while fast gains about 0.6
  degrees a micron. RZ is 33 um (8.7 kOhm), so slow at rcode 0 is the reading
  most exposed to the spread of RZ.
* The shorter RZ cost CM margin at fast (48.1 / 46.5 degrees extracted). A 22 um
  Miller capacitor (0.73 pF, from 0.65) brings it to 50.2 / 48.7 at the cost of
  about 0.45 ns of lag at rcode 15. A 23 um capacitor would push the lag past its
  former value at slow.
* Redrawn (layout/int1.tcl): ten M6 fingers a side in the o1 row, M5 at 8 by 1
  um and four MC fingers a side in the o4 row, RZ as two 16.5 um pieces and the
  22 um capacitors. The o1 row sits 0.3 um left of centre because M6N7's drain
  via stood beside the x1n riser's via (V3.b); 0.6 um right shorted x1n to the
  ncas and nbias risers. The cell area is unchanged at 74,389 um2.
* OTA1's bench mirrors give it 5 uA. The modulator's bias block gives about 3.2
  uA at slow and 7.3 uA at fast. Copies of the extracted ota1_loop runs with
  those currents (2026-12-21 22:28 UTC) read 79.1 / 74.1 degrees and CM 56.4 at
  slow, and 66.0 / 64.8 and CM 51.1 at fast, so the bench's 5 uA is the harder
  case for the differential margin at slow. The lag at slow with 3.2 uA is 12.0
  ns at rcode 15, which the model takes from its int1 deck on the bias block.
* The input pair, tail and loads are unchanged, so the input noise and offset
  are those of the pair. The model's int1_noise deck read 42.57 uV rms before
  and 41.56 uV after (20 Hz to 24 kHz, typical, schematics, scratch copy). The
  16 by 1 um M5 pair adds about 0.03 mV to the input offset through a first-stage
  gain of about 53, which is an estimate from the operating point, not a
  mismatch run.

Final figures of OTA1 on the extracted int1, ``signoff sim ... ota1_loop`` on
437d0f1 (2026-12-21 from 22:26 UTC), with the schematic in parentheses (run at
22:11 UTC):

======  =====================  =====================  =========  ==========================
corner  pm_deg, rcode 0 / 15   cm_pm_deg, 0 / 15      gbw_mhz    lag, rcode 0 / 15 (ns)
======  =====================  =====================  =========  ==========================
typ     72.3 / 70.5 (76.6)     56.3 / 55.0 (60.3)     44.3       5.57 / 9.83 (was 10.03)
slow    63.2 / 67.8 (64.4)     60.1 / 59.8 (64.8)     57.8       5.58 / 10.25 (was 10.41)
fast    68.7 / 64.4 (68.7)     50.2 / 48.7 (54.4)     32.8       5.97 / 9.79 (was 10.97)
======  =====================  =====================  =========  ==========================

A0 is 64.9, 66.7 and 60.8 dB. At the crossed corners (``benches/crossed.toml``,
extracted, 22:17 to 22:19 UTC) the lowest margin is 58.4 degrees
(ss_cold_high_wcs, rcode 0) and the lowest CM margin 47.9 (ff_hot_low_bcs).

OTA2 recompensation
~~~~~~~~~~~~~~~~~~~

OTA2 missed at typical and fast at rcode 15 (53.8 and 46.1 degrees). Its second
stage had 123 uS of gm at typical against the integrator load, and its 13 kOhm
RZ left the zero too weak to help at fast, where gm and RZ are both lowest.

* A longer RZ alone could not serve both ends. From 9 to 19 kOhm the fast margin
  rose from 39 to 56 degrees, but at 26 kOhm the slow crossover rose to 41 MHz
  and its margin fell to 52.6 degrees, and at 39 kOhm to 27.6. With 50 fF more
  on o1 in that slow case the margin fell by 2 to 3 degrees, so there the limit
  is RZ's pole with o1.
* The second stage now takes 13 uA a side (five M6 fingers), M5 and MC are 16 um
  wide at the same 1.6 uA/sq, RZ is 40 um (10.3 kOhm, about twice 1/gm5) and CC
  19.9 um (0.6 pF). More gm alone raised GBW by up to 36 %, and the larger CC
  brings it back to within 6 % of the old value.

Final figures of OTA2 (schematic, ``signoff sim ... ota2_loop``, 2026-12-21 22:06
UTC): pm_deg 74.3 / 69.0, 82.0 / 75.7 and 65.3 / 60.8 degrees at typical, slow and
fast (rcode 0 / 15), cm_pm_deg 67.4 / 66.3, 69.8 / 69.3 and 64.0 / 62.7, gbw_mhz
18.9, 20.8 and 16.5 (18.3, 19.6 and 16.2 before), a0_db 63.4, 65.3 and 57.8 (59.4,
61.4 and 54.5 before). The output CM moved by under 1 mV. At the crossed corners
every margin is at least 60.6 degrees and every CM margin at least 62.7.

Whole loop on the new OTAs
~~~~~~~~~~~~~~~~~~~~~~~~~~

Run K (README) reran both sign-offs on the recompensated OTAs and the redrawn
int1. Against run I, on the old OTAs:

* tune improved from 1.05, 1.78 and 1.86 % to 1.12, 1.42 and 1.17 % at typical,
  slow and fast, and agree from 6.89, 4.05 and 0.18 % to 0.15, 0.04 and 0.24 %.
  detect's gated-increment ratios moved by at most 0.002. dc_mismatch reads 0.09
  to 0.31 % FS (0.005 to 0.21 before), within the sinc2 window's steps.
* Peak SNDR fell from 79.0, 79.0 and 79.8 dB to 78.0, 78.8 and 78.5 dB. The sndr
  bench at typical on the old commit 2759b36 (``signoff sim``, 2026-12-21 23:44
  UTC) against run K's: of the model's parameters only OTA1's A0 (59.7 to 64.9
  dB), GBW (33.5 to 44.3 MHz) and lag (10.16 to 9.92 ns at rcode 15), OTA2's A0
  and GBW, int1_gain (0.9680 to 0.9687) and the thermal density (275 to 271
  nV/rtHz) moved. The worst start moved from RC 1.20 (codes 2 and 6, 1.05 % RC
  error) to 0.80 (codes 14 and 4, 1.12 %), and the record at 0.6 FS reads 77.9
  and 78.0 dB in the two runs, while at 0.75 FS it reads 79.0 on the old design
  and 77.0 on the new. Which of these moved the 0.75 FS record was not isolated
  by a run.
* Power rose from 166.1 to 208.9 uW at typical, of which about 31 uW is OTA1's
  second stage and 12 uW OTA2's.
* The convergence pair of loop_dc at typical on the new OTAs: run K's run reads
  0.400194 (0.019 % FS), and a copy of its folder with reltol 1e-4, chgtol 1e-15
  and a 0.5 ns maximum step reads 0.400073 (0.007 % FS, 2026-12-21 from 23:44
  UTC, 33 CPU-minutes). They are one step of the sinc2 window apart, inside its
  0.0315 % FS floor.

Whole loop
----------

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
* Whole-loop runs stopped with "timestep too small": 6 of 15 loop_dc mismatch
  runs and every detect run in the first sign-off run, most of them on a rising
  clock edge after a long step, and every detect run inside the alpha_lo phase.
  The clock came from a behavioural source (a pulse times vdd) through 200 Ohm
  into a gate, a node with a picosecond time constant, and refdiv's two
  quarter-square split pieces made two more. Three changes went in together: the
  clock now comes from a kit buffer on vdd, the maximum step is 5 ns, and the
  split pieces are drawn 20 um wide with the same 100 Ohm. Every nominal run of
  the study below at chgtol=1e-14 then finished, and so did all six detect runs
  of the sign-off run of fd751d8 (2026-12-20 from 09:46 UTC), so the detector's
  stops are gone. The loop's are not. In that run nine of the fifteen loop_dc mismatch samples
  stopped, 1.5 to 38 us in, six of them at the new clock buffer (its input clk_in
  or its inner node net1) and three at bias nodes (xbias.nb, ib1), and the power
  run stopped at its comparator clock input. At chgtol=1e-15 with reltol=1e-3 the
  study runs stopped at the clock buffer too (6.3 and 40 us), and with the
  1 kOhm in front of it removed, inside it (20.4 us). The stops therefore follow
  the fastest nodes and the step history, not one circuit. The trap method and the
  0.1 ns clock edge below ended all but one of them.
* loop_dc read 0.408 at +0.4 FS, and this was put down to a 3 to 5 mV offset of
  OTA1. No run showed that offset, and the figure was numerical: it came from
  chgtol=1e-13. With reltol=1e-4 and chgtol=1e-14 the loop reads 0.400194
  (0.019 % FS) at +0.4 FS and -0.399709 (0.029 % FS) at -0.4 FS at typical, and
  gear and trap give the same mean to six digits. The explanation is withdrawn.
* What is left at typical is the estimator's own floor. The 256-cycle sinc2
  window of loop_dc weighs the bits with integers that sum to 16,512, so it reads
  in steps of 0.000121, and where the loop's start state places the bit pattern
  under the window moves the reading by a few steps. An ideal second-order loop
  at +0.4 FS from 200 random start states reads six values, 0.399709 to
  0.400315 (tests/test_sinc2_floor.py), and the transistor runs at typical read
  0.400073 to 0.400315 at +0.4 FS and -0.399830 to -0.399709 at -0.4 FS, inside
  the same set. dc_typ's 0.031 % FS is therefore the floor of its own window
  (0.0315 % FS), with 0.97 % FS of margin to the 1 % limit, and no circuit error
  is resolved below it. For the same reason two option sets whose readings differ
  by one step (0.012 % FS) are not told apart by loop_dc.

* At the slow corner both OTA1 outputs sat near vss for about 0.5 us after the
  supply ramp, and the startup row still counted those cycles as valid because it
  reads x1 only as a difference (``signoff sim signoff/mekrctune.toml startup
  --corner slow`` with a record that also holds the output CM and the comparator
  outputs, 2026-12-20 08:30 UTC: 39 cycles by that stricter reading). A scratch
  deck with both integrators and the bias alone showed the cause. Each OTA's PMOS
  tail conducts as soon as the bias starts, but nbias, which biases the fixed loads
  and the CMFB error tail, lags by about 0.3 us, because 2.6 uA charges the gates
  of the 10 um long loads. The first stage goes to vdd, x1 to vss, and the CM loop
  pulls back with a margin of only 2.6 uA. When x1 leaves vss its CM lifts the
  virtual grounds through C1 to 0.72 V and nearly cuts off the input pair, so the
  CM of x1 overshoots to 1.04 V and is not back within 0.45 to 0.65 V until 2.0 us
  after the ramp. A start-up catch in the CMFB was tried (a minimum-size NMOS
  detector on the sensed CM with two 0.15/10 um PMOS pull-ups, and a minimum-size
  follower that drives cmctl up while the sensed CM is below 0.15 to 0.36 V). In
  the same scratch deck the CM of x1 is then in the window 0.36, 0.48 and 0.13 us
  after the ramp at typical, slow and fast, and ota1_loop and ota2_loop keep every
  margin (CM margins 0.3 to 0.4 degrees lower). The catch and the stricter startup
  record are now in the design and the startup deck, and the row is met at every
  corner (run D in the README, and the seed runs below).
* At the whole-loop options the simulated StrongARM fails in two ways that a real
  one would not. A comparator that lands near balance stays there for the whole
  half period: on its own, at 1 uV of input, it stayed balanced for 80 ns at
  maximum steps up to 1 ns (slow) and 0.2 ns (typical) and decided at 0.02 ns,
  because at steps much longer than the latch's time constant Gear damps its
  unstable mode. A step that spans the clock edge can also give the wrong
  decision: at the fast corner one 0.5 ns step covered the edge in three cycles,
  and each decision went against 17 to 87 mV of input (startup, with the stricter
  record, 2026-12-20). Both bear on every whole-loop figure and are the likeliest
  cause of the option dependence below. The whole-loop decks now use trap (see
  the next entry).
* The stops and the comparator faults were traced on scratch copies of the
  failing sign-off runs at typical (2026-12-20 from 13:35 UTC, one ngspice thread
  each). A stop repeats at the same time and node when the run is repeated. Seven
  of the eight stops seen fell 0.3 to 0.6 ns into the 1 ns edge of the clock
  source, while the kit buffer's input crossed its threshold (loop_dc samples 2, 4
  and 5 at 16.60, 37.76 and 7.41 us, and five variants). Options that leave the
  steps alone up to the stop (itl4=100, gmin=1e-10, the Sparse solver instead of
  KLU) stopped at the same time and node, so neither the iteration limit nor the
  solver is the cause. A 2 ns maximum step let samples 2 and 5 and the power run
  finish, as did a 0.1 ns source edge for samples 2 and 5, but trap alone did not
  (power at 5.37 us, and the nominal run at +0.4 and -0.4 FS at 29.05 and
  19.29 us). The held comparator balance went away with trap: startup at typical
  read 1 cycle (comparator decided in every cycle) against 9999 with Gear, and at
  fast 0. With Gear, sample 2 read 0.38 % FS at a 2 ns maximum step and 4.23 %
  with the 0.1 ns edge, so Gear figures at these tolerances are not to be used.
* The whole-loop decks therefore run trap with a 0.1 ns clock source edge. With
  both, the nominal runs at +0.4 and -0.4 FS and samples 2, 4 and 5 at typical all
  finished in about 17 CPU-minutes each (against 23 to 25 with Gear), reading
  0.400073, -0.399830, 0.40625, 0.39935 and 0.40116. The nominal pair lies within
  0.012 % FS of the reltol=1e-4 runs of the study below. The power run finished
  too and read 164.9 uW.
* With these decks and the start-up catch, startup with the five locked mismatch
  seeds and the nominal case at each corner (``signoff sim
  signoff/mekrctune.toml startup --corner CORNER --samples 5``, 2026-12-20 from
  17:28 UTC, outside the sign-off run) read valid_cycles 1 at typical, 2 to 5 at
  slow and 0 at fast, against 20. Every run finished, the comparator decided in
  every cycle, and the output CM of both integrators stayed within 0.544 to
  0.568 V.
* In the sign-off run of those decks (run D in the README) the sixteen loop_dc
  runs read 0.005 to 0.114 % FS, but fast mismatch sample 4 stopped 22.95 us in
  (node xclkdrv.net1), 0.34 ns after the end of the 0.1 ns source edge, so the
  stops are rarer but not gone. A copy of that run with a 2 ns maximum step
  finished (0.14 % FS, 19.6 CPU-minutes). A 2 ns step in every whole-loop deck
  was not tried in a whole sign-off run, so dc_mismatch stays open.
* We first suspected the 1 kOhm in front of the clock buffer. With the gate
  capacitance behind it the node has a time constant of about 3 ps, which trap
  may treat as stiff at the corner of the 0.1 ns edge. No run showed this cause,
  and the runs below do not support it as the whole story. On a scratch copy of the stopped run (2026-12-20 from 19:30 UTC, one
  ngspice thread each) the unchanged deck stopped again at 22.95 us at
  xclkdrv.net1, while 20 fF at the buffer's input (a 20 ps corner) and the
  resistor cut to 1 Ohm both ran to the end and read 0.400315 (0.031 % FS), in
  16 to 17 CPU-minutes. The 20 fF was then put in every whole-loop deck and the
  sixteen loop_dc runs were started (``signoff sim signoff/mekrctune.toml
  loop_dc -j 4``, 2026-12-20 from 19:33 UTC). Typical mismatch sample 4, which
  had finished without it, stopped at 20.51 us at xclkdrv.net1, so the capacitor
  only moved the stop, and it was taken out again (the runs were stopped once
  that was seen, after four had read 0.031 to 0.114 % FS). On a scratch copy of
  that stopped sample, the resistor cut to 1 Ohm (no capacitor) finished and read
  0.400194 (17 CPU-minutes), and the capacitor with a 2 ns maximum step finished
  and read 0.400557 (25 CPU-minutes). Each cure has let both stopped runs
  finish, but neither has been through a whole sign-off run, whose sixteen
  loop_dc runs it must pass before the dc_mismatch row can be judged, so the
  decks keep the bare 1 kOhm and dc_mismatch stays open. These are the first
  three recorded attempts at the last stop (20 fF, 1 Ohm, 2 ns).

Whole-loop numerics
-------------------

A charge error on any node is summed by the integrators over every step of the
run, so each whole-loop option set must agree with the same run at reltol,
chgtol and maximum step ten times tighter. The runs below are scratch copies of
loop_dc and detect at typical (kit-buffer clock, wide split pieces, 1 TOhm node
shunt, 5 ns maximum step unless said), one run each, on a machine running seven
to nine such runs at once (2026-12-20).

=====================================  =========  ============================  =======
options                                input      result                        CPU min
=====================================  =========  ============================  =======
gear, reltol 1e-4, chgtol 1e-14        +0.4 FS    0.400194 (0.019 % FS)         39.7
trap, reltol 1e-4, chgtol 1e-14        +0.4 FS    0.400194 (0.019 % FS)         30.0
gear, reltol 1e-4, chgtol 1e-14        -0.4 FS    -0.399709 (0.029 % FS)        39.5
gear, reltol 1e-3, chgtol 1e-14        +0.4 FS    0.400315 (0.031 % FS)         23.4
gear, reltol 1e-3, chgtol 1e-14        -0.4 FS    -0.38469 (1.53 % FS)          24.6
gear, reltol 1e-3, chgtol 1e-15        -0.4 FS    stopped at 6.3 us (clk_in)
trap, reltol 1e-3, chgtol 1e-15        -0.4 FS    stopped at 40.0 us (clk_in)
gear, reltol 1e-3, chgtol 1e-14        detect,    225 cycles, right direction,  71.1
                                       RC 0.9     inc_ratio 0.979
trap, reltol 1e-3, chgtol 1e-14,       +0.4 FS    0.400073 (0.007 % FS)         17.1
0.1 ns clock edge
trap, reltol 1e-3, chgtol 1e-14,       -0.4 FS    -0.399830 (0.017 % FS)        17.0
0.1 ns clock edge
trap, reltol 1e-3, chgtol 1e-14,       detect,    225 cycles, right direction,  42.0
0.1 ns clock edge                      RC 0.9     inc_ratio 0.979
=====================================  =========  ============================  =======

* Gear at reltol=1e-3 is rejected: at -0.4 FS it reads 1.5 % FS away from
  reltol=1e-4. ngspice's charge tolerance is reltol times the larger of the
  charge and chgtol, so reltol scales the charge error of every node. Trap with
  the 0.1 ns clock edge at reltol=1e-3 reads within 0.012 % FS of reltol=1e-4 at
  both signs (the last two rows, run on 2026-12-20 from 14:21 UTC), and the
  whole-loop decks now use it. Its reference runs had the 1 ns edge.
* The tight runs (reltol 1e-5 or 1e-4, chgtol 1e-15, 0.5 ns, at +0.4 and
  -0.4 FS) and a detect run at reltol=1e-4 had not finished after 80 to 120
  CPU-minutes each and were stopped to free the machine for the sign-off run. So
  reltol=1e-4 with chgtol=1e-14 is not yet shown converged either, although two
  methods agree on it. 0 FS, the slow corner and the detect ratio were not
  studied.
* The sign-off decks run trap at reltol=1e-3, chgtol=1e-14 and 5 ns, because
  reltol=1e-4 takes about 30 CPU-minutes a loop_dc run and over two hours a
  detect run on a loaded machine, which does not fit the sign-off run's time.

The runs with all three tolerances ten times tighter (trap, reltol 1e-4, chgtol
1e-15, 0.5 ns maximum step) were made at typical on scratch copies of the loop_dc
run folder of commit f05fdcc (2026-12-20 from 19:06 UTC, one ngspice thread each,
on a machine running 9 to 17 processes on 8 cores). The sign-off options are the
base.

==========  =====================  ======================  ===========  =======
input       base options           ten times tighter       difference   CPU min
==========  =====================  ======================  ===========  =======
+0.4 FS     0.400315 (run D)       0.400073                0.024 % FS   77
-0.4 FS     -0.399830 (run S)      -0.399830               0            77
0 FS        0.005087 (18 CPU min)  0.000242                0.48 % FS    80
==========  =====================  ======================  ===========  =======

* At +-0.4 FS the base options agree with the tight runs within 0.024 % FS, two
  steps of the sinc2 window (section Whole loop), so dc_typ and dc_mismatch are
  converged by the study's rule of 0.1 % FS.
* At 0 FS they do not. The tight run reads the window's floor (0.024 % FS),
  while the base run reads 0.51 % FS. Both bitstreams idle in the patterns of a
  second-order loop at zero input (+-+--++- and +--++-), but the base run's
  pattern drifts by two extra high bits in the 256-cycle window, as an input of
  about 5 mV would make it. At zero input the DAC switches in nearly every cycle,
  so an error made at each DAC edge counts most there. The detector works with
  the input muted, so the detect figures are not shown converged by this study
  either.
* The maximum step is the lever at 0 FS. The sign-off options with a 0.5 ns
  maximum step (reltol 1e-3, chgtol 1e-14) read 0.000242, the same as the tight
  run, in 55 CPU-minutes (loaded machine). reltol 1e-4 with chgtol 1e-14 and 5 ns
  stopped with "timestep too small" at 0.83 us (node inn), in the supply ramp,
  and with chgtol 1e-15 as well it finished and read 0.000363 (0.036 % FS, within
  0.012 % FS of the tight run) in 53 CPU-minutes. Either a tighter tolerance or a
  shorter step therefore brings 0 FS to the window's floor, each at about three
  times the CPU time of the sign-off options.
* A 2 ns maximum step with the sign-off tolerances read 0.000121 (0.012 % FS,
  within 0.012 % FS of the tight run) in 22 CPU-minutes against 18 at 5 ns. The
  same step also let both stopped loop_dc samples finish (section Whole loop), so
  it is the next candidate for every whole-loop deck. Its own check by the rule
  needs runs at 0.2 ns, and all sixteen loop_dc runs, the detect runs and the
  detect ratio at 0.5 % must be seen with it before the decks change.

Where the time goes was measured on 47-cycle loop_dc runs at typical (reltol
1e-4, chgtol 1e-14, with ``rusage``):

===========================================  ========  ==============  ==========
variant                                      CPU s     points a cycle  iterations
===========================================  ========  ==============  ==========
whole loop                                   317       175             40.0 k
detector removed                             140       176             40.2 k
detector without its kit-cell logic          228       172             39.1 k
whole loop, ``bypass=1``                     392       175             40.0 k
whole loop, reltol 1e-3                      245       92              24.3 k
whole loop, reltol 1e-3, 10 ns step          216       77              21.9 k
===========================================  ========  ==============  ==========

* Matrix load (device evaluation) takes 85 % of the time, and the iteration
  count does not change when the detector goes, so the cost follows the device
  count. The disabled detector costs more than half of a loop_dc run, and its
  kit-cell logic about 28 % (the machine was loaded, so these shares carry about
  15 % of noise). ``bypass`` does not help the kit's compiled models.
* Most time points fall within 4 ns after the two clock edges (88 after the
  rising edge and 53 after the falling edge, of 175 a cycle).
* In a detect run (60 cycles, reltol 1e-3) the switching detector raises the
  count from 92 to about 240 time points a cycle, so a detect run costs three
  loop_dc runs. The detector's control logic (parity flops, selects, enables and
  clock gating, 278 of its 401 transistors) moved into detseq and brought in
  through kit buffers is the next step for both the time and the convergence.
* The detect deck now records 275 cycles after the first falling edge instead of
  320, because detseq decides at most 258 cycles after it takes start.

The last stops were traced on scratch copies of run folders of loop_dc at slow
(2026-12-21 from 07:45 UTC, one ngspice thread each). Slow mismatch sample 5 of
run F was reproduced by the deck of c2d3189 with int1's schematic and its four
estimated wire loads put back. It stopped where run F's had, at 1.30454 us at
node inp, in 26 CPU-seconds, with the same time and node when every node was
saved. The second case is slow sample 3 of the run with xmu=0.3 below, which
stopped at 24.5786 us at xdut.ib2.

* Both stops come 0.86 and 1.36 ns after the start of a rising clock edge, at
  the first point after a long accepted step (199 and 302 ps) across the
  comparator's decision. In that step the StrongARM's falling output dropped by
  0.3 to 0.4 V and the SR latch's set or reset node jumped from about 0 to 0.15
  to 0.25 V, so the latch began to flip inside one step. The steps before it had
  doubled from point to point (77, 92, 99, 199 ps) while the regeneration sped
  up, as a truncation estimate taken from past points lags an exponential.
* From that point no step converged. The time step in the message, 2.5e-21 s, is
  the minimum step (1e-11 of the 2 ns maximum) cut once more by eight, so the
  last cuts were Newton failures, at steps where the capacitors' companion
  conductances stand about 1e20 above gmin and the node shunt.
* The node in the message is the first node in ngspice's list that fails the
  convergence test. inp is the first node that no source sets, and clk_in,
  xclkdrv.net1 and clk follow it, while xdut.ib1 to ib3 are the first nodes of
  the top level. These are the nodes that every recorded stop named, so the name
  carries no cause, and the input network at inp is not involved.
* At reltol 1e-3 and chgtol 1e-14 the trapezoidal rule lets the stiff clock
  nodes ring from step to step through each clock phase. Before the stop clk
  alternated between 1.03 and 1.11 V from point to point after the edge (vdd
  1.08 V), and clk_in by 1.5 mV at each 2 ns step while the clock was low. Run
  from 1.26 to 3 us, more than 3 ns from an edge, xclkdrv.net1 and clk changed
  sign by more than 1 mV at about 840 successive points with the 1 Ohm clock
  resistor or the 20 fF at the buffer input (each of which passed the stop), and
  at 280 to 460 with a 0.2 ns maximum step. They did not at all with reltol 1e-4
  and chgtol 1e-15, with Gear, or with xmu of 0.45 or less.
* xmu=0.3 (trapezoidal rule damped towards backward Euler) was therefore tried
  in every whole-loop deck. The ringing went, but the stops did not, so the
  ringing is not their cause. ``signoff sim signoff/mekrctune.toml loop_dc
  --corner slow --samples 5 -j 2`` (4fd1875, from 08:08 UTC) and the detect case
  gave:

  ==========================  =======================  ==========
  run                         result                   CPU (s)
  ==========================  =======================  ==========
  loop_dc slow, nominal       0.425509 (2.55 % FS)     about 1100
  sample 1                    0.401163 (0.116 % FS)    about 1100
  sample 2                    stopped at 43.13 us      852
                              (node inp)
  sample 3                    stopped at 24.58 us      503
                              (node xdut.ib2)
  sample 4                    0.423207 (2.32 % FS)     1070
  sample 5                    0.398135 (0.187 % FS)    1094
  detect, fast, RC 0.9        225 cycles, inc_ratio    1823
                              0.977
  ==========================  =======================  ==========

  Without xmu (c2d3189) the slow nominal run stopped at 20.84 us (node inp,
  485 s), and sample 5 read 0.398377 (0.162 % FS, 1006 s).
* The stops therefore come from the long step over the decision. The decks now
  keep the plain trapezoidal rule and put breakpoints every 0.2 ns from 0.2 to
  2.4 ns after each rising clock edge (three pulse sources that drive nothing).
  After a breakpoint ngspice restarts with a tenth of the gap, so no step across
  the decision exceeds about 0.1 ns (107 ps in the sample 5 deck from 1.26 to
  3 us, against 302 ps without), at 175 points a cycle against about 125. On
  scratch copies of the stopped runs with the deck lines of f86932f:

  ==========================  =======================  ==========
  run                         result                   CPU (s)
  ==========================  =======================  ==========
  loop_dc slow, nominal       0.400557 (0.056 % FS)    1292
  sample 2                    0.400557 (0.056 % FS)    1305
  sample 3, with xmu=0.3      0.403222 (0.322 % FS)    1203
  sample 3                    0.403222 (0.322 % FS)    1044
  sample 4                    0.400194 (0.019 % FS)    1105
  detect, fast, RC 0.9        225 cycles, inc_ratio    1685
                              0.9771
  ==========================  =======================  ==========

  The detect row is ``signoff sim signoff/mekrctune.toml detect --corner fast
  --at rc_scale=0.9`` on f86932f (from 09:38 UTC). Without the breakpoints the
  slow nominal run had stopped at 20.84 us, and samples 2 and 3 (with xmu=0.3)
  at 43.13 and 24.58 us. The slow nominal run and sample 4 read 0.056 and
  0.019 % FS here against 2.55 and 2.32 % FS with xmu=0.3, so the damping moved
  the loop's figure by more than 2 % FS at slow, and xmu is not used. A run
  costs about a fifth more than without the breakpoints. loop_dc at typical with
  them (``signoff sim ... loop_dc --corner typ --samples 0``, from 09:59 UTC)
  read 0.400315 (0.031 % FS) in 902 CPU-seconds.
* The slow nominal run with reltol 1e-4, chgtol 1e-15 and a 0.2 ns maximum step
  (with xmu=0.3, started before xmu was dropped, 94 CPU-minutes) read 0.400557,
  the same as the run with the breakpoints at the sign-off options, while the
  run with xmu=0.3 at the sign-off options read 0.425509. The damped rule is
  therefore not converged. The tight run differs from the breakpoint run in xmu
  as well as in the three tolerances, so it is a tight reference that the
  breakpoint run agrees with, not the rule's own pair, which is still to be run.
  No other case has a tight run with the breakpoints, and startup, power and
  agree have not been run with them.
* The rule's own pair for the breakpoint decks, with KLU, at typical and
  +0.4 FS (``signoff sim signoff/mekrctune.toml loop_dc --corner typ --samples
  0`` on 3c4dde1, from 14:45 UTC; the tight run on a scratch copy with
  reltol 1e-4, chgtol 1e-15 and a 0.2 ns maximum step, from 14:48 UTC): the
  base run read 0.40019 (0.0194 % FS) in 956 CPU-seconds and the tight run
  0.40019 (0.0194 % FS) in 4,048, equal in every printed digit. The x1 peak
  read 0.418 V against 0.468 V, because the 0.2 ns step resolves the spikes at
  the DAC edges that the 2 ns step steps over; the peak is a printed figure that
  no row judges. A tight detect run at fast, RC 0.9, was started beside it and
  stopped unfinished after 60 minutes to give the clean-clone run the machine,
  so the muted-input figures (detect, agree) are still not shown converged.
* loop_dc then went back to a 5 ns maximum step, which the earlier study had
  found converged at +-0.4 FS and rejected only for its stops and for 0 FS.
  ``signoff sim signoff/mekrctune.toml loop_dc --samples 5 -j 6`` on 2afb422
  with the 5 ns step (2026-12-21 from 16:35 UTC, beside the end of run I)
  finished all sixteen runs in 212 CPU-minutes, against 272 for the same runs
  at 2 ns in run I, and read:

  ============  ===============================  ===============================
  corner        5 ns, % FS                       2 ns (run I), % FS
  ============  ===============================  ===============================
  typ nominal   0.0194 (mean 0.40019, as the     0.0194
                tight run)
  typ samples   0.0315, 0.1647, 0.0170, 0.0533,  0.0194, 0.1647, 0.0170, 0.0533,
                0.1139                           0.1260
  slow samples  0.0194, 0.2132, 0.0048, 0.0654,  0.0315, 0.2011, 0.0170, 0.0654,
                0.1260                           0.1260
  fast samples  0.0194, 0.1890, 0.0170, 0.0533,  0.0194, 0.1768, 0.0291, 0.0533,
                0.1017                           0.1381
  ============  ===============================  ===============================

  Eight of the sixteen agree to the digit, seven differ by one step of
  0.012 % FS (one bitstream edge moved) and fast sample 5 by three, all far
  inside the 2 % FS of the row. The decks with the input muted
  (detect, agree) and startup and power keep 2 ns.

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
* dcomp's offset sigma was 1.9 mV with a strong tail and small latch devices. With
  a weak tail (0.5/2 um), an 8/2 um latch and a 20/3 um pair, dcomp_os read
  0.98 mV (17 of 20 fixed-seed samples at typical). That deck clocked the
  comparator at 20 MHz and read it within a 25 ns evaluation, which the weak-tail
  latch does not finish near its threshold (section Crossed corners), so 0.98 mV
  was not the comparator's offset. The figures in section Comparator offset below
  replace it.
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
* det_ref's +0.8 % of alpha at typical is drift, not the sampling path. After
  their phase ends, hold_hi and hold_lo creep up by about 0.1 mV a cycle, while
  the signal copies are refreshed in every gated period, so the figure depends on
  the run length (+0.80 % in the full deck, -0.17 % in a scratch copy with
  16-cycle phases). dcomp's tail floats after a decision and charges up through
  the input pair for microseconds, and the pair's gate capacitance drags the hold
  node along. In a scratch deck with one averager at typical a hold node with
  dcomp on it rose 4.9 mV in 10 us, and 0.05 mV without it. At fast the hold nodes
  also leak, 58 pA into both dcomp inputs and 32 pA through one open averager
  switch (4.2 and 0.45 pA at typical, operating points at 0.57 V). On scratch
  copies of the detector, a PMOS that resets dcomp's tail with the other reset
  devices, a 120 fF hold capacitor and 0.15/0.3 um share switches brought
  avg_diff_pct to +0.33 % at typical and -0.007 % at slow, but +1.59 % at fast,
  where the hold nodes still rise about 0.13 mV/us. Those det_ref runs stopped at
  a clock edge after the read-out, and det_seq was not run to the end, so the
  change is not in the design yet (2026-12-20, ``signoff sim
  benches/detector.toml det_ref`` on the copies). Three attempts at a larger
  averaged step are recorded with it: a 1.3 uA PMOS source in the squarer with a
  507 kOhm load gave 473, 546 and 357 mV (typical, slow, fast) but settled in
  about 45 ns, which read the signal 11 % of alpha low in a scratch det_ref; tails
  1.6 to 1.8 times larger raised the step by 11 to 13 %; and the 220 kOhm load
  above. The best figure stays 275 mV at typical and 180 mV at fast.
* With detseq's phase lengths (32, 48, 48 and 96 cycles) the reference holds
  moved between the end of their phase and cmp_clk, mostly upwards. det_hold
  reads hold_hi and hold_lo 30 ns after the edge that ends their phase, past the
  kick of the last share, and 30 ns before cmp_clk rises. On the schematics of
  commit 585a253 it read (2026-12-22, ``signoff sim`` at each corner, 285 to
  390 CPU-seconds a run):

  ================  =========  =========  ===================  =====
  corner            hold_hi    hold_lo    window, end to fire  ratio
  ================  =========  =========  ===================  =====
  typ               +2.28      +1.78      4.50 to 4.00         0.89
  slow              +3.23      +2.43      4.78 to 3.97         0.83
  fast              +4.37      +2.76      3.24 to 1.63         0.50
  ff_hot_low_bcs    +3.85      +2.43      2.86 to 1.45         0.51
  ================  =========  =========  ===================  =====

  Figures are in mV. At fast and ff_hot_low_bcs the fast comparator read high
  with the increment at the centre of the taps. The first draft of the deck read
  the holds at the clock edge and took in the +2.8 mV kick that ends every share
  at fast. That kick is the same on every averager and is not drift.
* Two currents move the holds at the hot corners. We found them from the
  operating points of single devices biased as on a hold node (fast and
  ff_hot_low_bcs, hold at 0.77 and 0.57 V) and from scratch decks with one
  averager and one dcomp (2026-12-22, ``signoff sim`` on scratch configurations
  that include ``benches/crossed.toml``, not committed):

  * The PMOS half of the averager's share switch leaked 11.8 pA from its n-well
    into the hold at fast (16 pA at 0.57 V). Its gate voltage and a 1 um length
    changed this by less than 1 pA, so it is the drain junction, not the channel.
    The NMOS half takes 0.85 pA out, mostly into its gate.
  * dcomp's pair drains sit at vdd between decisions, and the 20/3 um pair
    tunnelled 14 pA from the drain overlap into each gate at fast with the tail
    floating (12.5 pA at ff_hot_low_bcs, 1.5 pA at typical). A tail reset to vdd
    adds the source overlap and raised it to 23 pA, which is why the earlier
    scratch attempt still rose 0.13 mV/us at fast. With both comparators replaced
    by 82 fF capacitors, hold_hi rose 2.18 mV at fast instead of 4.37 mV.

  At typical they are 1.5 and 0.2 pA (slow was not run), and the drift there is
  the floating tail dragging the gates, as found before.
* The share switch is now the NMOS alone, and the pair was first made 4/15 um,
  the same 60 um2 in a narrower device (it is now 10/6 um, see below). In the one-averager deck with the NMOS switch, one
  decision at 2.5 us and the hold read from 9.3 to 32.4 us after it, the hold
  moved 2.22, 1.05, 0.41, 0.25 and 0.06 mV with pairs of 20/3, 10/6, 5/12, 4/15
  and 3/20 um at fast (1.87, 0.92, 0.41, 0.29 and 0.14 mV at ff_hot_low_bcs).
  3/20 um left one of 161 decisions undecided in a dcomp_os copy at slow with
  both inputs at 0.44 V, the slow hold level, and 4/15 um decided them all. A
  tail reset to vdd with the 5/12 um pair read 1.02 mV at fast, against 0.03 mV
  at slow, so the tail still floats. The NMOS switch must pass the hold level,
  which is lowest against vdd at slow (0.44 V at 1.08 V). shr_b stays on the
  averager's symbol, because the banks deck uses it, but drives nothing.
* On commit ad62fe2 det_hold read:

  ================  =========  =========  ===================  =====
  corner            hold_hi    hold_lo    window, end to fire  ratio
  ================  =========  =========  ===================  =====
  fast              +0.19      -0.01      3.29 to 3.09         0.94
  ff_hot_low_bcs    +0.26      +0.05      3.11 to 2.90         0.93
  ================  =========  =========  ===================  =====

  Figures are in mV. Neither comparator read high at either corner. Each hold
  now moves less than the 0.3 mV we aimed at, and the window at cmp_clk keeps
  more than 90 % of its value at the end of ph_lo.
  det_hold did not finish at typ and slow on the new cells (next bullet), so
  there the change is shown by det_ref alone.
* det_hold on the new cells stopped with "timestep too small" at clock edges,
  which it never did on the old cells in the four runs above. With gear it
  stopped at ff_hot_low_bcs at 6.37 us, at 9.62 us with a 5 ns maximum step and
  at 4.09 us with reltol 1e-4, and at typ at 31.8 us. With trap it ran at
  ff_hot_low_bcs and stopped at typ at 9.95 us, and at 7.75 us with a 2 ns
  maximum step. Slow was not tried. The deck now uses trap. The fast row above was run with gear,
  the ff_hot_low_bcs rows of both tables with trap, and the typ, slow and fast
  rows of the first table with gear. det_ref finished with gear at every corner
  on the new cells. The cause is not known.
* det_ref on commit ad62fe2 (``signoff sim benches/detector.toml det_ref``,
  2026-12-22):

  ======  =========  ============  =======  ===============
  corner  window_mv  avg_diff_pct  step_mv  CPU per run (s)
  ======  =========  ============  =======  ===============
  typ     3.19       +0.32         293      355
  slow    4.18       +0.08         222      367
  fast    2.15       +0.45         261      364
  ======  =========  ============  =======  ===============

  The old cells were not run through det_ref here. Against the figures recorded
  above (+0.80 % of alpha at typical in the full deck, -1.5 and +2.5 % at slow
  and fast from older runs), avg_diff_pct is smaller at every corner. step_mv
  differs from the 275, 334 and 180 mV above, which were not rerun, so we do
  not attribute that change.
* The banks deck (model/decks/banks.sp) still measures the averager share
  correctly, because it takes chold from the averager with dcomp on the hold
  node and the sampling capacitor is unchanged. At 0.56 V chold fell from 130.7
  to 124.1 fF at typical and from 127.6 to 124.4 fF at fast (127.7 fF at slow
  on the new cells), so avg_share = cav/(cav+chold) rose from 0.241 to 0.250 at
  typical and from 0.226 to 0.231 at fast, and is 0.262 at slow. An averager
  moves about a quarter of the way per gated period, not a fifth, which makes
  detseq's 16-period bound (below 3 %) conservative: the loss is 1.5 % or less.
* With the increment moved by -10 and +10 % (det_hold at fast with inc at
  0.2200 and 0.2688 V on commit ad62fe2, trap, 2026-12-22, 365 and 359
  CPU-seconds), slow and fast read high as they must. The signal holds then sat
  29 and 32 mV from the references, and hold_hi moved +1.43 and -1.04 mV during
  ph_sig, against +0.14 mV with the increment at the centre. The comparator's
  floating tail follows the signal input and drags the reference input with it,
  by 3 to 5 % of their difference. Near the decision threshold that difference
  is a fraction of the window, so the drag is small there, but the 0.3 mV aim
  holds only near the centre of the taps.
* detect at fast on commit ad62fe2 (``signoff sim signoff/mekrctune.toml detect
  --corner fast -j 1``, 2026-12-22, 2430 CPU-seconds for both runs) missed its
  row: neither fast nor slow was registered at RC 0.913 or 1.114 (flag_cycles
  9999 in both, done rose after about 236 cycles), with inc_ratio 0.977 and
  0.971. Run H flagged in 225 cycles at every corner on commit 05e6b91. detect
  was not run on the old cells of this branch, so we do not know yet whether the
  new cells or a change since run H cause the miss. det_hold decides correctly
  at fast with the increment 10 % off in either direction. This is open.
* The 4/15 um pair caused it. det_window at fast on the merged design
  (commit 0d9f519, 2026-12-22 from 21:21 UTC) registered neither fast nor slow
  in all three runs, although hold_ss stood 3.4 mV above hold_lo in the low run
  and hold_hi 6.5 mV above hold_sf in the high run, beyond the 2.3 mV offsets.
  dcomp_os drives its inputs from sources, while in the detector each input is
  a 125 fF hold node. When the tail turns on, the pair's channel takes its charge
  from those nodes, and a pair at W/L 0.27 has too little overdrive left to
  finish within cmp_clk. The pair is now 10/6 um, the same 60 um2, which moved
  the hold 1.05 mV in the one-averager deck above against 2.22 mV for 20/3 um.
  With it det_window at fast registered slow at 0.98 and fast at 1.02 of the
  tap centre with the worst 3-sigma pairs, with a window of 2.76 mV, an error of
  +0.88 % of alpha and edges at +1.86 and -0.36 % RC (``signoff sim
  signoff/mekrctune.toml det_window --corner fast`` on a copy of 33b8fc8 with
  the 10/6 um pair, 2026-12-22 from 21:38 UTC).

Comparator offset
~~~~~~~~~~~~~~~~~

dcomp_os gives every decision the timing it has in the detector. The clock is
high for 162.76 ns, as cmp_clk is for one clock period, and the output is read
1 ns before the clock falls, because detseq registers it at the falling edge that
ends cmp_clk. inp steps by 0.1 mV from 8 mV below inn to 8 mV above it (161
decisions), 25 ns before each rising edge, and the clock is low for 37.24 ns
between decisions. offset_mv is inp - inn at the first decision that reads high,
so it lies up to 0.1 mV above the threshold. The deck also counts reads at which
the latch sides are less than half of vdd apart (undecided) and low reads after
the first high one (reversals).

The runs below were made on 2026-12-20 between 09:19 and 10:20 UTC, on the
schematics with the files of commit 88348c8, one at a time:

* nominal: ``signoff sim benches/detector.toml dcomp_os --corner typ`` (and
  ``slow``, ``fast``), and ``signoff sim benches/crossed.toml dcomp_os --corner
  tt_hot_low`` (and ``ff_hot_low_bcs``);
* mismatch: ``signoff sim benches/detector.toml dcomp_os --corner typ --samples
  20`` (and ``slow``, ``fast``).

dcomp_os has no row, so no sample count is set for it, and ``signoff sim`` runs
the nominal run alone unless ``--samples`` is given. We asked for 20 fixed-seed
samples, as in the earlier figure. Every run finished with no undecided read and
no reversal.

================  =======  =============  ======  ===========  ===============
corner            nominal  sample range   mean    sigma        CPU per run (s)
================  =======  =============  ======  ===========  ===============
typ               0.1      -2.1 to 1.3    0.005   0.973        65 / 58
slow              0.0      -2.2 to 1.5    0.025   0.999        62 / 51
fast              0.1      -1.9 to 1.3    -0.025  0.907        64 / 56
tt_hot_low        0.1                                          58
ff_hot_low_bcs    0.1                                          62
================  =======  =============  ======  ===========  ===============

Figures are in mV. sigma is the sample standard deviation of the 20 readings
(divided by 19), computed from the run logs and not judged by ``signoff``. CPU
time is the user time of ``signoff sim`` with its model load, for the nominal run
and per sample (the 20-sample run divided by 20). The crossed corners ran without
mismatch.

The readings per sample (same seed in every column):

======  =====  =====  =====
sample  typ    slow   fast
======  =====  =====  =====
1       0.1    0.0    0.2
2       0.7    0.8    0.5
3       -0.3   -0.3   -0.1
4       0.7    0.6    0.8
5       -1.2   -1.0   -1.3
6       -1.5   -1.7   -1.0
7       0.8    0.9    0.7
8       0.2    0.0    0.5
9       1.3    1.5    0.9
10      0.0    0.1    -0.2
11      0.3    0.2    0.3
12      1.0    1.0    0.9
13      -1.6   -1.6   -1.3
14      0.5    0.6    0.3
15      -0.4   -0.1   -1.1
16      0.9    0.8    0.9
17      -2.1   -2.2   -1.9
18      -0.2   -0.1   -0.4
19      1.2    1.2    1.3
20      -0.3   -0.2   -0.5
======  =====  =====  =====

No corner is above the 1 mV budget, but slow reads 0.999 mV and typical 0.973 mV.
From 20 samples the 95 % confidence interval of sigma spans 0.76 to 1.46 times the
estimate, so these runs do not show that the budget is met. This is open. By the
kit's mismatch figure (3.9 mV um) the 20/3 um pair alone gives about 0.71 mV,
which leaves about 0.6 to 0.7 mV to the latch.

Scratch copies of dcomp_os, not committed, were run with ``signoff sim`` on a
scratch configuration that includes ``benches/crossed.toml`` (2026-12-20), to
check the clock:

* At tt_hot_low without mismatch a low time of 37.24 ns and of 162.76 ns both
  read 0.1 mV, and every decision but the one at zero input split at the same
  time to within 0.3 ns. With 12.24 ns the reading moved to 0.3 mV and the split
  times became lopsided about the threshold. At slow the pair drains were then
  still 18 uV apart at the next rising edge.
* The latch split to half of vdd 29 ns after the edge at 8 mV and 51 ns after it
  at zero input (tt_hot_low), against the 162.76 ns window. A copy with a 25 ns
  window read 1.9 mV there and counted all 161 reads undecided.
* A copy with a 0.2 ns maximum step in place of 1 ns read 0.1 mV at tt_hot_low,
  and its split times agreed to within 0.6 ns.
* The floating tail recovers only to about 0.59 V in the 37.24 ns low time
  (slow), against 0.82 V at the first decision after the operating point, which
  is closer to its state after the detector's long idle. A copy with a 20 us low
  time (tail at 0.74 V at every rising edge) and steps from -2.5 to +1.7 mV read
  the same as dcomp_os for each of the first 10 slow samples.

Doubling both device areas is the candidate fix. A scratch copy of dcomp with a
40/3 um pair and 16/2 um latch devices, not committed, was run on the same scratch
configuration (2026-12-20). It read a sigma of 0.657 mV over the same 20 slow
samples (1185 CPU-seconds in all), and its latch split within 66 ns at
tt_hot_low. The larger pair adds gate capacitance to the 40 fF hold nodes, so
det_ref must be run again with it before the schematic changes.

The pair was first made 4/15 um (section Detector), which keeps the 60 um2 but
moves the hold nodes less, and then 10/6 um, because 4/15 um did not decide from
the hold nodes within cmp_clk. On commit ad62fe2 (2026-12-22) ``signoff sim
benches/detector.toml dcomp_os --corner fast --samples 20`` read a sigma of
0.931 mV (mean 0.030 mV, -1.8 to 1.3 mV, 488 CPU-seconds for the 20 samples),
against 0.907 mV for the 20/3 um pair on the same seeds. The nominal runs read
0.1 mV at typ and tt_hot_low and 0.0 mV at ff_hot_low_bcs (24 to 27
CPU-seconds each). No run had an undecided read or a reversal. Typical and slow
were not run with mismatch. A wider pair, as in the 40/3 um copy above, brings
the drain overlap leak back onto the hold nodes, so more pair area must go into
length.

The readings per sample at fast with the 4/15 um pair, samples 1 to 20: 0.6,
0.8, 0.4, 0.9, -1.5, 0.3, 1.0, 0.8, 0.2, -0.8, 0.2, 0.3, -0.7, -0.2, -1.8, 1.1,
-1.6, 0.0, 1.3 and -0.7 mV.

Window under detseq
~~~~~~~~~~~~~~~~~~~

det_window (``python3 -m measure.det_window``) runs the detector as the top
level instantiates it, with the bias block, cmref and clkbuf, and with detseq in
d_cosim on the modulator clock. Every phase therefore has the length that detseq
gives it (32 settle, 48 and 48 reference and 96 signal cycles), and the reference
holds wait about 100 cycles for cmp_clk. x1 idles in ++-- about cmref's common
mode, ramps by a set increment in every period and turns 3 ns after each rising
edge. ib1 and ib2 each sink into a diode-connected PMOS as in OTA1 and OTA2. The
deck is written by model/detref.py, which also gives the model's det_ref its run
(the centre run below). The model's det_window_mv and det_error_pct now come from
detseq's own phases, and det_step_mv is no longer simulated, because x1 is never
still inside the signal phase.

Each run reads the four holds as cmp_clk starts to rise, and the decisions that
detseq registers. The offsets are DC sources in series with the inp input of
each dcomp in a copy of the detector, with the model's sign (fast when hold_hi -
hold_sf + offset_fast > 0, slow when hold_ss - hold_lo + offset_slow > 0). Three
runs are made at each corner:

* centre: the increment at the middle of the refdiv taps at the corner, no offsets;
* low: 0.98 of it, with offset_fast = +3 sigma and offset_slow = -3 sigma, the pair
  that moves the window toward large RC;
* high: 1.02 of it, with the opposite pair.

Sigma is dcomp_sigma_mv, the estimate that the tune bench takes. hold_sf and
hold_ss are fitted by a straight line against the increment over the three runs,
and hold_hi and hold_lo are averaged over them. rc_high_pct is the RC, against
the tap centre's, above which slow registers with the large-RC pair, and
rc_low_pct the RC below which fast registers with the small-RC pair. The search
can stop only between them.

The runs below were made on 2026-12-22 from 20:03 UTC on commit e270e50, on the
schematics, with ``signoff sim signoff/mekrctune.toml det_window --corner typ``
(and ``fast``) and ``signoff sim benches/crossed.toml det_window --corner
ff_hot_low_bcs``. CPU is the user time of ``signoff sim`` under /usr/bin/time.

==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========  =====
corner          sigma  centre   slow_at_low  fast_at_high  neither_at_centre  window_mv  avg_diff_pct  rc_high_pct  rc_low_pct  CPU
==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========  =====
typ             0.899  0.24442  1            1             0                  3.674      0.82          1.86         -0.36       42.9
fast            0.794  0.24441  0            1             0                  1.207      5.05          2.82         0.95        40.9
ff_hot_low_bcs  1.085  0.24439  0            1             0                  0.967      3.14          2.66         -0.29       46.3
==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========  =====

sigma is in mV, the centre increment in V and CPU in minutes. The decisions of
each run, from the bench's log:

==============  =======================  =======================  =======================
corner          centre (fast, slow)      low (fast, slow)         high (fast, slow)
==============  =======================  =======================  =======================
typ             1, 0                     0, 1                     1, 0
fast            1, 0                     1, 0                     1, 0
ff_hot_low_bcs  1, 0                     1, 0                     1, 0
==============  =======================  =======================  =======================

* At every corner run, fast registers at the tap centre with no offset, so the
  window sits below the centre in increment (above it in RC). Without offsets the
  fitted edges put the stop range at RC +0.29 to +1.19 % at typical, +1.69 to
  +2.06 % at fast and +0.97 to +1.35 % at ff_hot_low_bcs.
* At fast the reference holds lose most of their difference before cmp_clk.
  hold_sf moves 3.33 mV for 1 % of increment, while the taps, 0.98 % apart,
  leave a window of 1.21 mV. At ff_hot_low_bcs the two figures are 2.60 and
  0.97 mV, and at typical 4.15 and 3.67 mV. avg_diff_pct is a share of that
  window, so at fast it reads 5.05 % where the edges are about 2 % of alpha off.
* The model's det_ref is the centre run. In ``signoff sim signoff/mekrctune.toml
  tune --corner typ`` (same commit and day, from 20:50 UTC) it read the same
  window_mv and avg_diff_pct as det_window at typical, and tune gave an
  rc_error_pct of 1.118 % in 20.1 CPU-minutes, of which det_ref took about 17.
* With 3-sigma offsets, typical met all four rows on those cells, and fast and
  ff_hot_low_bcs failed slow_at_low and rc_high_pct.

The same bench on the present cells (NMOS share switch, 10/6 um pair, taps at
0.9793 x 0.25), with the detector decks at trtol 7, on a copy of 33b8fc8 with
the 10/6 um pair (2026-12-22 from 21:38 UTC, about ten simulations on the
machine), 32 CPU-minutes at typical. At slow every run, and at typical the high
run, stopped once with "timestep too small" (at node xbias.nb where the log
names one) and finished with the 2 ns maximum step:

==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========
corner          sigma  centre   slow_at_low  fast_at_high  neither_at_centre  window_mv  avg_diff_pct  rc_high_pct  rc_low_pct
==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========
typ             0.848  0.24483  1            1             1                  4.042      0.44          1.58         -0.77
fast            0.761  0.24481  1            1             0                  2.758      0.88          1.86         -0.36
slow            0.965  0.24482  1            1             1                  2.802      0.33          1.47         -0.92
==============  =====  =======  ===========  ============  =================  =========  ============  ===========  ==========

At fast the window is 2.3 times what it was, and the holds keep it to the
comparator clock. The signal still reads 0.88 % of alpha above the mid of the
references at fast, more than half the 1 % window, so fast registers at the
centre without offsets there. ff_hot_low_bcs was not run on the present cells.

* The first clean-clone run of the bench (commit bb27ce1, 2026-12-22 from 22:07
  UTC, in a folder whose path held a capital letter) failed det_ref in tune and
  sndr and every det_window run at every corner. ngspice lowercases the netlist,
  the sim_args of d_cosim too, so ivlng opened no sequencer and reported zero
  ports, detseq never ran and cmp_clk never rose. Each deck now runs its own
  copy of the sequencer, named in lowercase beside it, as signoff does for the
  whole-loop decks.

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
results (run A and run B of the first sign-off runs; ``signoff sim`` runs are
named by their options). Every loop_dc and detect figure in this section came
from chgtol=1e-13 and is not converged (see whole-loop numerics).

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
  averages the alpha_lo reference. The codes and the RC they give were printed at
  every corner. With the kit-buffer clock, the 5 ns step and the wide split
  pieces, the typical run at RC 0.9 ran to the end and flagged in 225 cycles.
* ota1_loop and ota2_loop, bias_start, startup, quant and rbank_ac met their rows
  at all three corners in run A (README), startup by the definition of that time.
  ota1_loop and ota2_loop met them again with the start-up catch.
* det_ref: the signal read -1.54 % (slow) and +2.55 % (fast) of alpha against the
  reference, with an earlier detector. det_seq flagged slow correctly at the slow
  corner in 225 cycles, and the fast run did not finish. Both decks ran through
  ``signoff sim`` on the detector's own development configuration.

Crossed corners
---------------

The locked corners put slow transistors with cold, low supply and slow passives,
and fast transistors with heat, high supply and fast passives. The specification's
ranges (1.08 to 1.32 V, -20 to 100 C) also allow the crossings below, which
``benches/crossed.toml`` adds to the sign-off configuration's corners. They are
run outside CI with ``make crossed``, which runs each block's shortest bench at
every crossed corner, one run at a time, and leaves each run's log and folder in
``build/crossed``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - res, cap and hbt
   * - ss_cold_low_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_hot_low_bcs
     - ff
     - 1.08
     - 100
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 100
     - wcs
   * - ss_cold_high_wcs
     - ss
     - 1.32
     - -20
     - wcs
   * - tt_hot_low
     - tt
     - 1.08
     - 100
     - typical
   * - tt_cold_high
     - tt
     - 1.32
     - -20
     - typical

hbt is set with res and cap, as in the locked corners. The design has no HBT, so
it changes nothing.

Every figure below comes from ``signoff sim benches/crossed.toml BENCH --corner
NAME`` (through ``make crossed``, two benches at a time) on 2026-12-20 between
08:01 and 08:20 UTC, on the schematics and with the files of commit 9c6094c.
dcomp_os has no row, and its offset is compared with the comparator's 1 mV
budget. Every row was met at every crossed corner.

.. list-table::
   :header-rows: 1

   * - figure (row, limit)
     - ss_cold_low_bcs
     - ff_hot_low_bcs
     - ff_hot_low_wcs
     - ss_cold_high_wcs
     - tt_hot_low
     - tt_cold_high
   * - ota1_loop.pm_deg (ota1_pm, at least 55)
     - 70.5
     - 65.8
     - 73.1
     - 60.8
     - 71.2
     - 65.9
   * - ota1_loop.cm_pm_deg (ota1_cm_pm, at least 45)
     - 58.8
     - 58.5
     - 67.3
     - 72.6
     - 61.3
     - 67.7
   * - ota2_loop.pm_deg (ota2_pm, at least 55)
     - 63.2
     - 56.4
     - 64.1
     - 74.1
     - 59.6
     - 70.2
   * - ota2_loop.cm_pm_deg (ota2_cm_pm, at least 45)
     - 61.0
     - 60.8
     - 66.3
     - 68.9
     - 63.3
     - 65.8
   * - bias_start.settle_ns, 1 us / 1 ms ramp (bias_start, at most 1000)
     - 43 / 0
     - 15 / 0
     - 48 / 0
     - 111 / 0
     - 20 / 0
     - 96 / 0
   * - quant.delay_ns (backend_delay, at most 5)
     - 2.38
     - 1.15
     - 1.14
     - 1.87
     - 1.45
     - 1.35
   * - rbank_ac.adm_dev_pct (rbank_admittance, at most 1 %)
     - 0.29
     - 0.30
     - 0.44
     - 0.43
     - 0.37
     - 0.35
   * - rbank_ac.monotonic and c_monotonic (rbank_monotonic, cbank_monotonic)
     - yes, yes
     - yes, yes
     - yes, yes
     - yes, yes
     - yes, yes
     - yes, yes
   * - dcomp_os.offset_mv, no mismatch, 25 ns evaluation (no row)
     - 0.13
     - 0.73
     - 0.73
     - 0.11
     - 1.23
     - 0.11

The same runs printed these figures, which gate nothing but bear on open items:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_low_bcs
     - ff_hot_low_bcs
     - ff_hot_low_wcs
     - ss_cold_high_wcs
     - tt_hot_low
     - tt_cold_high
   * - ota1_loop GBW (MHz)
     - 41.9
     - 25.8
     - 26.8
     - 49.3
     - 26.1
     - 48.6
   * - ota1_loop A0 (dB)
     - 60.2
     - 52.8
     - 54.5
     - 62.3
     - 56.5
     - 61.4
   * - ota1_loop lag, rcode 0 / 15 (ns)
     - 4.8 / 8.1
     - 6.7 / 10.1
     - 7.7 / 11.7
     - 5.2 / 9.5
     - 7.0 / 10.7
     - 4.8 / 8.6
   * - bias_start ib1 (uA)
     - 3.97
     - 7.05
     - 5.78
     - 3.97
     - 5.89
     - 4.71

We read these points from the runs:

* The lowest OTA2 margin of any corner run so far is 56.4 degrees at
  ff_hot_low_bcs. That corner differs from the fast corner (56.8 degrees, run A)
  in its supply alone.
* Hot and at 1.08 V, OTA1's lag at rcode 15 reaches 10.1 to 11.7 ns, against 9.4 ns
  at typical and 9.8 ns at the fast corner (run A), and A0 falls to 52.8 dB and GBW
  to 25.8 MHz (fast corner: 53.3 dB and 27 MHz). This adds to the open loop-delay
  budget and to the open A0 and GBW budgets of OTA1.
* The OTA benches print "singular matrix" and go through dynamic gmin stepping to
  the operating point at some corners (ota1_loop at tt_cold_high, ota2_loop at
  ff_hot_low_wcs, tt_hot_low and tt_cold_high), and quant does so at the two
  ff_hot_low corners. Every such run finished and printed its figures.

dcomp_os at 1.08 V and 100 C reads 0.73 mV (ff) and 1.23 mV (tt) with no mismatch,
against 0.12 mV at typical and 0.13 mV at the fast corner
(``signoff sim benches/detector.toml dcomp_os --corner typ`` and ``--corner fast``,
2026-12-20). This comes from the bench's clock, not from an offset. The bench
evaluates for 25 ns at 20 MHz. A scratch copy of dcomp_os with the latch nodes
saved, not committed, was run with ``signoff sim`` on a scratch configuration that
includes ``benches/crossed.toml`` (2026-12-20):

* At tt_hot_low with the 20 MHz clock the latch does not regenerate in the window.
  For inputs within 1.6 mV of zero both sides stay near 0.62 V and less than
  0.08 V apart when the clock falls, and the output NOR first reads high at
  1.23 mV. At ff_hot_low_bcs the sides stay less than 0.15 V apart and the first
  high read-out is at 0.73 mV.
* With the clock period stretched to 325.52 ns (162.76 ns high, which is how long
  cmp_clk stays high in the detector) the copy reads 0.02 mV at tt_hot_low and at
  ff_hot_low_bcs. The latch splits to half of vdd 32 to 49 ns after the clock
  edge for inputs within 1.5 mV of the threshold.
* At typical with the 20 MHz clock the latch reaches half of vdd within the window
  only above 0.78 mV, so there the bench reads the sign from a partly regenerated
  latch.

The comparator therefore decides within a cmp_clk-long window at those two
corners, but dcomp_os with its 20 MHz clock did not measure offset at 1.08 V and
100 C, and the offset sigma of 0.98 mV once given in section Detector was taken
with that clock. dcomp_os now clocks every decision as cmp_clk does (section
Comparator offset). With it, tt_hot_low and ff_hot_low_bcs both read 0.1 mV
without mismatch (``signoff sim benches/crossed.toml dcomp_os --corner NAME``,
2026-12-20, commit 88348c8). The other four crossed corners have not been run
with the present deck.

CPU time per run (``signoff sim`` with its model load, one ngspice thread, on a
loaded machine):

===========  ===============  ======================
bench        one run (s)      six corners (min)
===========  ===============  ======================
ota1_loop    66 to 95         7.5
ota2_loop    7 to 18          1.1
bias_start   85 to 95         9.1 (both ramps)
quant        42 to 53         4.8
rbank_ac     9 to 14          1.2
dcomp_os     74 to 105        9.1 (25 ns evaluation)
===========  ===============  ======================

The whole-loop benches (loop_dc, detect, startup, power) and det_ref and det_seq
have not been run at the crossed corners.

First integrator layout
-----------------------

int1 is drawn by ``layout/int1.tcl``, a Magic script that places the kit's
generated devices by hand and wires every net with straps at coordinates written
in the script. ``make core`` builds it into build/gds/int1.gds and runs
``signoff run signoff/int1.toml``. The picture is doc/int1.png, written by
``layout/png.py`` (``make doc/int1.png``).

.. image:: int1.png
   :width: 60 %

The first cut (sign-off run of 6cded0e, 2026-12-20) placed every device in four
rows and joined the nets with a left-edge track allocator in channels and Metal4
spines, which is a channel router. It was 379 um by 346 um, and its long tracks
cost OTA1 most of its margin. On the extracted netlist int1_loop read a phase
margin of 55.7, 57.1 and 50.2 degrees and a CM margin of 41.3, 46.6 and 36.6
degrees at typical, slow and fast, an OTA GBW of 27.5, 32.5 and 21.0 MHz and a
lag at rcode 15 of 22.7, 23.7 and 22.1 ns. x1p carried 206 fF of wiring, vg1p
93 fF and each switch node of the trim strings 90 to 180 fF. It was replaced by
the compact cell below.

Floorplan
~~~~~~~~~

The cell is 321 um by 232 um (74,389 um²) and is mirrored about the input pair's
axis, with the P half on the left:

* OTA1 is in the middle, in four rows from the bottom: the second stage with
  its cascodes, the CM adjust loads and the cascode bias diode (o4), the
  long-channel loads with the NMOS bias diode (o3), the input pair in its own
  well on the tail (o2), and the PMOS mirrors on vdd (o1). Each row runs P half,
  centre devices, N half.
* Between two rows each net has a Metal3 strap at a height written in the
  script. A pin reaches a strap above it on Metal2 and a strap below it on Metal4,
  so the two rows of a channel never share a stub layer. Nets that need more than
  one channel rise on Metal4 at the rows' ends or over the middle of a
  long-channel load, where no pin is.
* Each zero resistor stands at the core's edge as two 28.5 um pieces joined at
  the top, the inner piece's foot on o1's strap and the outer one's on z. Beside
  it rises x1, which lands on the bank's sheet through five vias.
* Each output's bank is one Metal5 sheet, from the core outwards: the
  compensation capacitor, the 6 by 6 units and the feedback capacitor. The bank
  switches and inverters sit over the units, then the virtual-ground bias string,
  then the trim strings at the top, with the vg1 riser at their inner end.
* The CMFB is under OTA1: its PMOS, its NMOS and the two sense strings (24 pieces
  of 40 um a side) with cms joined in the middle. The sense capacitors stand at
  the edges next to the x1 risers, each on its own cms sheet.
* The decoder is in the middle above OTA1, between the banks' code lines (c0 to
  c3) and the trim switches' gate lines (s0 to t2). Both sets of lines cross the
  cell over the bias strings, clear of OTA1.

vg1 runs from the trim switches' straps down its riser to the bank switches'
strap and on to the feedback capacitor's pin, which sits on the units' side of
that capacitor. o1p and o1n, x1p and x1n and the two gate straps run side by
side at the same length. The NMOS bias (nbias) strap runs between o1p and o1n,
so the two halves see the same neighbour and no longer couple to each other.

Matching:

* The input pair is ABBA four times in one row with a dummy at each end. Every
  terminal of a dummy is on the tail, and LVS drops it as shorted.
* The loads are placed P N N B P P N (B the bias diode), which gives both halves
  one centroid on the bias diode.
* The second stage, cascodes and adjust loads of the two halves are mirrored
  about the cascode bias diode.
* On each side the Rin and Rdac strings are interleaved unit by unit in two rows
  with a dummy at each end: the fifteen 15.0 um units, and above them the fixed
  part as eight pieces of 36.8 um (two for each 73.5 um resistor). Rdac stands
  1 um higher than Rin, so Rin's Metal1 joints pass under Rdac's heads at the
  bottom and Rdac's pass over Rin's at the top, and neither string needs another
  layer to join its pieces.
* The ten trim switches are in one row right under the units, Rin and Rdac
  alternating. Each switch node drops on Metal2 from the middle of its joint to a
  short strap that reaches the two switches on that node.
* Each capacitor bank is a 4 by 4 array of 3.94 um units in common centroid
  inside a ring of 20 dummies, as in the first cut (codes below, bottom row first,
  D a dummy). The pins of one column are offset by row, so their Metal2 risers
  pass each other up to the code straps over the sheet.

  ====  ====  ====  ====
  1     3     2     3
  3     D     3     2
  2     3     0     3
  3     2     3     1
  ====  ====  ====  ====

* Every multi-finger device is drawn as separate one-finger devices of w/ng,
  which LVS merges back, and never as ``m``, because copies made with ``m``
  share one mismatch draw in simulation. Every dummy resistor has both heads on
  vss.

Not done: the fingers have no shared diffusion, the two sense strings are not
interleaved, and the rows carry no guard rings. With every extracted wiring
capacitor deleted, GBW came back to the schematic's (scratch runs in Sign-off of
the drawn cell), so the junctions of the separate fingers are not what costs GBW.

Extracted figures
~~~~~~~~~~~~~~~~~

Wiring capacitance of the layout of ab598e5 from ``signoff extract
signoff/int1.toml int1`` (each net's sum over its extracted capacitors). Of x1's
134 fF, 61 fF is its bank's Metal5 sheet to the substrate.

=================  =============  ==============
net                first cut      compact
=================  =============  ==============
x1p, x1n           206 fF         134 to 135 fF
vg1p, vg1n         93 fF          37 fF
o1p, o1n           82 fF          34 to 35 fF
trim switch nodes  90 to 180 fF   5 to 8 fF
=================  =============  ==============

The compact cell has 137 MOS (the first cut's 135 and the pair's two
dummies), 174 rppd, 78 cap_cmim and 2,010 extracted capacitors
(first cut 3,563).

Failures met while drawing the compact cell, with cause and fix:

* Metal2 runs that ended on a via1 pad (the ports, the virtual-ground runs, the
  dummies' ties) left less than the endcap enclosure (M2.c1). They now run
  0.2 um past the pad.
* A stub onto a strap at its own height (the sense capacitors' top plates, the
  first sense piece) and the one-pin vcmo strap were under the minimum area
  (M3.d, M4.d). Every stub is now at least 0.6 um long, and the vcmo strap runs
  1 um past its pin.
* The cms via of each sense capacitor sat 0.1 um outside its sheet (M5.c1). The
  sheets are wider.
* The bank switches' inner NMOS were 25 um from the one substrate tap at the
  row's outer end, more than LU.b allows (20 um). A second tap sits at the inner
  end.
* The fourth bank inverter's PMOS stuck out of the well drawn for the four, and
  Magic extracted two pnpmpa in place of MIP3 (LVS: port c3 lacked two PMOS
  gates). The well now covers the row.
* The N half's o1 riser had its middle via at the P half's strap height, which
  left a via3 on no Metal3 (V3.c1, M3.d). It now lands on o1n's strap.
* The two zero-resistor pieces were first 0.5 um apart, and their EXTBlock
  (grown 0.18 um by ``layout/extblock.py``) was 0.14 um apart (EXTB.b). They
  are 0.9 um apart.
* The dummy resistors were first joined end to end but left floating. ngspice
  found such a node singular and fell back from dynamic gmin stepping to true
  gmin and source stepping, and one int1_loop run took 16 to 19 CPU-minutes
  (run c1 below). The dummies are now tied to vss, and a run took 780 to 995
  CPU-seconds (run c2).
* Bank code risers on Metal4 ran up to 45 um right under the output sheet, and
  x1p carried 32 fF to b3 alone (151 fF in all). On Metal2 it carries 23 fF to b3
  and 135 fF in all.
* The cascode bias (ncas) rose on the P side only and the NMOS bias on the N side
  only, so x1p carried 3.2 fF to ncas and x1n 1.1 fF. Both biases now rise in
  mirrored pairs, and x1p and x1n carry 3.0 and 3.4 fF to ncas.

The kit and tool idioms that the first cut found are kept:

* Devices are generated without vias (``viasrc``, ``viadrn`` and ``viagate`` 0,
  and ``vias`` 0 on rppd), and the script places its own. The kit's default vias
  break M2.b and M2.d.
* rppd is generated with ``bar 0``.
* A hole in a Metal5 sheet is cut before the vias on it, because erasing Metal5
  also removes a via.
* ``layout/extblock.py`` adds EXTBlock to each resistor cell, over the whole
  resistor grown by 0.18 um, because Magic writes rppd without it.
* A unit's TopMetal1 strip stays on its own plate (TM1.a).
* On the 0.15 um PMOS of the start-up catch the gate run is lifted and the drain
  and source pads move down (M1.b, M1.d).

Sign-off of the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/int1.toml --only drc,lvs,pex`` on the layout of ab598e5
(2026-12-21 09:09 UTC) passed drc, lvs and pex, with int1.area_um2 74,389 and
int1.wiring_fF 1,906. ``make core`` on 557132a (same layout, 2026-12-21 from
09:48 UTC) passed drc, lvs and pex again and ended in SIGNOFF OPEN, with only
ota1_pm open (2,371 CPU-seconds, 883 s elapsed).

int1_loop was run on the extracted netlist of ab598e5 (``signoff sim
signoff/int1.toml int1_loop --corner C --out build/sim/c4_C``, 2026-12-21 from
09:06 UTC) and on the schematic (the same with ``--schematic``, runs sch_C,
2026-12-21 from 08:03 UTC), both with benches/int1_loop.sp as in 79f85ed. Each
cell gives the extracted figure and, in parentheses, the schematic's. pm_deg,
cm_pm_deg and gbw_mhz are the worse of rcode 0 with ccode 15 and rcode 15 with
ccode 0.

======  =============  =============  =============  ===============  ===============
corner  pm_deg         cm_pm_deg      gbw_mhz        lag, rcode 0     lag, rcode 15
======  =============  =============  =============  ===============  ===============
typ     67.4 (72.7)    58.8 (64.3)    33.5 (37.8)    5.85 (5.56) ns   10.03 (9.35) ns
slow    62.8 (65.9)    64.4 (69.7)    40.8 (46.6)    5.75 (5.47) ns   10.41 (9.63) ns
fast    61.3 (66.7)    53.4 (59.0)    24.7 (27.0)    6.76 (6.46) ns   10.94 (9.79) ns
======  =============  =============  =============  ===============  ===============

Against the targets for the drawn cell (a phase margin of at least 58 degrees, a
CM margin of at least 48 degrees, GBW within 15 % of the schematic's and the lag
within 2 ns of the schematic's at rcode 0 and 15) every figure is met at every
corner. The closest are the GBW at slow (12.5 % under the schematic's) and the
lag at rcode 15 at fast (1.15 ns over). OTA1's compensation was not resized.

The runs before this one, on the same bench and corners:

* c1, the first compact cell (6bf4de9, 2026-12-21 from 07:47 UTC): pm_deg 66.3,
  62.3 and 60.1, gbw_mhz 32.8, 39.8 and 24.3 at typical, slow and fast, the
  slow GBW 14.6 % under the schematic's.
* c2, with the zero resistors in two pieces at o1's strap, nbias between o1p and
  o1n, and the dummy resistors tied to vss (09fb7b5, 2026-12-21 from 08:29
  UTC): pm_deg 66.9, 62.6 and 60.7, gbw_mhz 33.1, 40.2 and 24.4.
* c3, with the bank code risers on Metal2 and the drain and source pads at the
  end facing their strap (fffe8da, 2026-12-21 from 08:47 UTC): pm_deg 67.4,
  62.8 and 61.3, cm_pm_deg 58.8, 64.4 and 53.5, gbw_mhz 33.6, 40.8 and 24.7
  (11.2, 12.5 and 8.7 % under the schematic's), lag at rcode 15 10.0, 10.4 and
  10.9 ns.

On scratch copies of the c1 slow run (rcode 15 and ccode 0 only, ngspice 45 run
in each copy under build/diag, 2026-12-21 from 08:05 to 08:22 UTC), deleting
the extracted capacitors of one group of nets showed where the GBW went (the
run itself read 39.8 MHz and 63.2 degrees):

=======================================  ========  =========
capacitors deleted                       gbw_mhz   pm_deg
=======================================  ========  =========
all wiring                               46.7      65.5
o1p and o1n                              42.5      66.2
x1p and x1n                              42.5      64.8
o1, m5, ncas, z and tail                 43.0      65.2
x1 to the bank code nets only            40.9      63.5
tail only                                40.5      62.4
=======================================  ========  =========

So o1 and x1 were the levers, and the changes of c2 and c3 went after them. c4
only makes the bias risers symmetric.

The extracted cell meets ota1_pm (at least 55 degrees) at every corner, so the
pending row for the extracted margin (ota1_pm/schematic) was removed. The
ota1_pm row itself stays open, because the loads in the deck (int2, the summer,
the comparator and the bench's own kit devices) have no layout and signoff
judges the row on their schematic.

An int1_loop run on the extracted netlist took 950 to 1,170 CPU-seconds with the
floating dummies (c1) and 770 to 1,045 CPU-seconds with the dummies tied (c4),
against about 57 s on the schematic. The operating point still starts with
dynamic gmin stepping, which now completes.

Loop bench of the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

int1_loop now holds int1 alone, and a second int1 for the DC gain. The loads
that int2, the summer and the comparator put on x1 are drawn from kit devices
with the values of their schematics, so signoff judges ota1_pm on the extracted
cell and no longer on the schematics of the loads. Per side:

==============  ==========================================  ======================
load            devices                                     stands for
==============  ==========================================  ======================
R2 string       four rppd pieces 0.5 um wide, each          int2's R2 bank at the
                (147.343 + 7.546 rcode) um, into vg2 held   code being run, into
                at 0.385 V (rcode 0) or 0.313 V (rcode 15)  its virtual ground
summer          four 97 um rppd pieces from x1 to y, one    ffsum, with int2's
                from y to x2, which is held at 0.550 V      output held
y wire          cparasitic, 5 fF                            ffsum's wire estimate
comparator      sg13_lv_nmos 8 um by 0.25 um, gate on y,    sacomp's input device
                the rest on vss (25 fF at 0.55 V)
detector        cap_cmim 6.3 um by 6.3 um                   sampling capacitor
                                                            behind closed switches
==============  ==========================================  ======================

vg2 is where int2's bias string (4 x 344.34 um) divides the CM of x1. x2 may be
held because int2 moves it by about 0.4 % of x1 at the 40 MHz crossover. The
comparator's gate presents 9.8 fF in reset (clk low, as the old deck ran it) and
25.1 fF as an inverted capacitor (scratch deck at typical), and we took the
larger. The DC-gain copy carries the same resistive loads, each string as one
piece. The bench has no instance of int2, ffsum, sacomp, rdec or rbank2.

On the schematic at typical the new deck reads within 0.15 degrees of the old one
(``signoff sim signoff/int1.toml int1_loop --corner typ --schematic``, the old
deck at 79f85ed and the new one at 2817d6d, 2026-12-21 from 07:29 UTC):

==================================  =============  =============
figure                              old deck       new deck
==================================  =============  =============
pm_deg, rcode 0 / rcode 15          75.72 / 72.67  75.80 / 72.55
cm_pm_deg, rcode 0 / rcode 15       66.90 / 64.31  66.91 / 64.36
gbw_mhz                             37.80          37.75
a0_db                               59.65          59.68
lag_rcode0_ns / lag_rcode15_ns      5.56 / 9.35    5.58 / 9.36
vocm_v                              0.5548         0.5548
==================================  =============  =============

Two scratch copies of the old deck split the change. With the comparator alone
replaced by the MOS capacitors the margins read 75.77 and 72.70 degrees. With
int2 then replaced by its rdec and two rbank2 into a held vg2, and x2 held, they
read 75.80 and 72.70. The last 0.15 degrees at rcode 15 come from the plain
string, which drops the bank's switches and, at rcode 15, puts a 260 um piece on
x1 where the bank has 147 um. We did not separate the two. rcode 0 did not move,
and it is the worse code on the extracted netlist.

Each operating point of the old deck (nine a run) fell back on dynamic gmin
stepping, on the schematic (run above) as well as on the extracted netlist
(Sign-off of the drawn cell). The deck now
seeds x1 (0.555 V), vg1 (0.35 V), the OTA bias port (vdd - 0.5 V) and the gates
of the bench's bias mirrors (0.47 V) in both copies. These are ports of int1 or
nets of the bench, so the same seeds serve both netlists. In scratch copies on
the schematic, the slow corner still stepped without the mirror seed, and with
it a seed of 0.36 V on cmctl (20 mV above its level at typical) brought stepping
back at typical and slow, so cmctl is not seeded. No log of the runs below holds
"gmin" or "singular". int1_adm seeds cmctl and the bias port for the same
reason.

Run times of int1_loop (``/usr/bin/time``, user CPU):

================================================  =======================
run                                               CPU
================================================  =======================
extracted, typical alone, earlier seeds, 07:31     316 s
extracted, three corners at once, 07:42 UTC       377 s (typ), 415 s
                                                  (slow), 387 s (fast)
schematic, each corner, 08:04 UTC                 20 to 25 s
old deck, schematic, typical, 07:29 UTC           32 s
================================================  =======================

The earlier seeds (cmctl 0.34 V, no mirror seed) also ran without stepping at
typical and gave the same figures. One lag transient on the extracted netlist
takes about 180 CPU seconds, so the two of them are most of a run. The three extracted runs took 6.6 to 7.2 minutes of wall time on a machine
running about ten simulations on 8 cores, so the bench's limit is now 21 minutes
instead of 90. ``signoff run signoff/int1.toml -j 3`` on 2817d6d (2026-12-21
from 07:52 UTC) ran the spec check, six runs, in 428 s and read:

======  ======  =========  =======  =====  ======  ===========  =========
corner  pm_deg  cm_pm_deg  gbw_mhz  a0_db  lag_ns  adm_dev_pct  schematic
                                                                pm_deg
======  ======  =========  =======  =====  ======  ===========  =========
typ     55.79   41.38      27.42    59.69  22.75   1.501        72.55
slow    57.19   46.65      32.47    61.80  23.75   1.789        65.98
fast    50.38   36.79      20.76    53.44  22.13   1.253        66.52
======  ======  =========  =======  =====  ======  ===========  =========

pm_deg is the margin at rcode 0 at every corner (63.97, 63.29 and 57.73 degrees
at rcode 15), and lag_ns the lag at rcode 15 (5.91, 5.21 and 6.79 ns at rcode 0).
The schematic column is from ``signoff sim ... --schematic`` at 2817d6d
(2026-12-21, 08:04 UTC). The drawing is that of 6cded0e, and the extracted
figures are within 0.2 degrees and 0.1 ns of the old deck's (Sign-off of the
drawn cell). The run ended in
SIGNOFF FAIL: ota1_pm misses at fast, ota1_cm_pm (at least 45 degrees) misses at
typical and fast, and rbank_admittance misses at every corner. signoff also
notes the 42 kit devices of the deck that are in no layout.

int1_adm drives inp and inn (then dacp and dacn) with 1 V differential, holds
vg1p and vg1n at their level at rcode 15 (0.318 V) and x1 at 0.555 V, and
compares the admittance of the string current into vg1 at fs/4 (1.536 MHz)
with its value at 10 Hz. adm_dev_pct is the worse of the input and DAC strings,
and the row rbank_admittance holds it to 1 %. x1 is held because the OTA's loop
is open with its gates held. With x1 left free in a scratch copy, typical read
1.52 % against 1.50 %.

* rbank_admittance is missed on the extracted first cut: 1.50 %, 1.79 % and
  1.25 % at typical, slow and fast, against 0.043, 0.052 and 0.036 % on the
  schematic (signoff run of 2817d6d above, and ``signoff sim ... --schematic``).
  The DAC strings are worse than the input strings (1.50 against 1.21 % at
  typical), and the current lags by 17.2 ns at fs/4 against 4.7 ns on the
  schematic. Each switch node of the strings carries 90 to 180 fF of wiring.
  With the wiring capacitance of the ten switch nodes deleted from a scratch
  copy of the extracted netlist, typical read 0.084 % and 6.2 ns, so those
  nodes are the cause. The same deletion in a scratch copy of int1_loop (the
  lag transient at rcode 15 alone, typical, 2026-12-21 from 08:05 UTC) cut the
  lag from 22.75 to 11.16 ns, against 9.36 ns on the schematic, so they are also
  the cause of the longer lag named in Sign-off of the drawn cell. The fix
  expected for both is the trim-string switches beside their strings, wired
  locally, and it is open.

On the compact cell that fix is in, and ``make core`` on fb08260 (2026-12-21
from 10:00 UTC, 27 CPU-minutes) met every row of the drawn cell:

======  ======  =========  =======  =============  ===========
corner  pm_deg  cm_pm_deg  gbw_mhz  lag, rcode 15  adm_dev_pct
======  ======  =========  =======  =============  ===========
typ     67.30   58.80      33.50    10.03 ns       0.056
slow    62.83   64.41      40.71    10.41 ns       0.068
fast    61.14   53.51      24.65    10.97 ns       0.046
======  ======  =========  =======  =============  ===========

The deck is now benches/ota1_loop.sp, which the modulator's configuration runs
as ota1_loop and the model's block simulations run for OTA1's gain and GBW, so
all three take the seeded operating point. Its loop-gain curves for the
datasheet are the only lines that int1_loop did not have.

Planted faults on the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* tests/faults/int1_missing_via.patch leaves out the via1 under the source stack
  of MS0 in the P side's input string. ``signoff run signoff/int1.toml --only
  lvs`` on a scratch copy (2026-12-21 from 09:55 UTC) failed with 83 nets in the
  layout against 82 and vg1p lacking one NMOS source, and ``make core`` at 10:00
  UTC caught it (faults, 1 of 1).
* The Miller fault (tests/faults/ota1_quarter_miller.patch) changed
  xschem/ota1.sch alone. Once the modulator's configuration simulates the
  extracted int1, a schematic change to OTA1 reaches no simulation there, so the
  fault could no longer be caught. The patch now halves the capacitors' side in
  the schematic and in the layout, as a designer would who carried the slip
  into the drawing. On a scratch copy with it LVS passed and ota1_loop read
  16.3 degrees at typical and 15.0 at fast (``signoff sim
  signoff/mekrctune.toml ota1_loop``, 2026-12-21 from 10:17 UTC).

Extracted core in the loop
--------------------------

signoff/mekrctune.toml gives int1 its layout, so every deck and command bench
that holds int1 simulates the netlist that ``signoff`` extracts from
build/gds/int1.gds, which ``make signoff`` now builds first. The decks no longer
include spice/int1.spice, the model's block simulations and agree take int1 from
$SIGNOFF_NETLIST (model.params stops if it is not there), and int1's estimated
wire loads (5 fF on each vg1, 15 fF on each x1, in the top level, ota1_loop and
the model's int1 deck) are gone. In each run folder below, cells.spice holds
int1 flat with 3,563 capacitors, 134 rppd pieces, 135 MOS and 78 MIM units, and
run.sp includes no schematic of it.

The runs below are ``signoff sim`` at typical on the files of c2d3189
(2026-12-21 from 07:37 UTC, one ngspice thread each, with six to eight processes
on the machine). The schematic column of ota1_loop is run F of the README, which
had the estimated wire loads.

=============================  ========================  ========================
figure                         schematic int1            extracted int1
=============================  ========================  ========================
ota1_loop pm_deg               72.1                      55.66
ota1_loop cm_pm_deg            64.1                      41.33
ota1_loop lag, rcode 0 / 15    5.6 / 9.4 ns              5.90 / 22.75 ns
loop_dc, nominal, +0.4 FS      0.400073 (0.007 % FS)     0.400194 (0.019 % FS)
loop_dc CPU time               600 s                     910 s
=============================  ========================  ========================

* ota1_loop now reads what int1_loop read on the drawn cell (section Sign-off of
  the drawn cell), so ota1_cm_pm is missed at typical (41.3 against 45 degrees),
  and from the drawn cell's runs ota1_cm_pm is expected to miss at fast (36.6)
  and ota1_pm at fast (50.2 against 55). These follow the layout, not the loop.
* The model's parameters now come from the same core, so the longer lag of the
  drawn OTA1 at rcode 15 reaches the tune and sndr rows. tune at typical
  (``signoff sim signoff/mekrctune.toml tune --corner typ``, c2d3189, from
  09:28 UTC) took ota1_lag_code15_ns 22.75 and int1_gain 0.9666 from the
  extracted core and read rc_error_pct 1.168 % (at most 3), in 16.8 CPU-minutes
  against 5.5 on the schematics, of which ota1_loop now takes about 7.5.
* The extracted core makes a loop_dc run about half as long again. The cause was
  measured on the first 8 us of both runs (``rusage all``, one run each):

  ===========================  =========  =========
  figure                       schematic  extracted
  ===========================  =========  =========
  circuit equations            3,612      4,162
  accepted time points         6,217      6,096
  Newton iterations            22,799     22,233
  CPU time                     130 s      172 s
  matrix load, share           86 %       76 %
  matrix factor, share         8 %        16 %
  ===========================  =========  =========

  The step count and iterations do not change, so the cost is per iteration.
  About half of the added time is the factorisation, which the 3,252 coupling
  capacitors between int1's nets fill in (1,728 of the 3,563 capacitors are
  below 0.1 fF), and the other half is device evaluation of the devices that the
  layout splits: 135 MOS instances where the schematic has 95 (every finger is
  its own device), 134 rppd pieces against 94 (the long pieces are drawn in two
  or four), and 78 MIM units against 14 instances. The layout should draw each
  multi-finger device as one device with shared diffusion, keep long resistors
  in one piece where the row allows, and route nets locally so that fewer net
  pairs run side by side.

The figures above are those of the first cut. The compact cell (section First
integrator layout) replaced it in this configuration with 2,010 capacitors
against 3,563, and its time in the whole loop is that of the sign-off run in
the README. Its fingers and long resistors are still separate devices.

The solver, not the layout, made most of the extracted core's cost. With the
compact cell in the loop a clean-clone ``.ci/run`` (run H of the README) took
over 120 minutes, and the landing CI run was stopped at 7,200 s. The time was
measured on scratch copies of run H's folders (05e6b91, 2026-12-21 from 14:30
UTC, with ``rusage all``, one ngspice thread each).

* ota1_loop at typical took 531 CPU-seconds with the default Sparse solver, of
  which its lag transients took 470: 4,989 Newton iterations cost 204 s of
  factorisation, about 40 ms each, against 18 s of device evaluation. With
  ``.options klu`` the same deck took 36 s and printed the same pm_deg, cm_pm_deg,
  gbw_mhz, a0_db and lags to six digits. The model's int1 deck took 298 s with
  Sparse and 71 s with KLU, with the same increment and lags; its ``.noise`` gave
  no result under KLU (ngspice prints an empty inoise_total), so the noise
  analysis now has a deck of its own, int1_noise.sp, on Sparse. tune at typical
  (``signoff sim signoff/mekrctune.toml tune --corner typ`` on 3c4dde1, from
  14:45 UTC) took 408 CPU-seconds against 1,001 in run H and read the same
  1.05 %; its parameter file matches run H's but for ota1_gbw_mhz (33.490
  against 33.497, from the shorter AC sweep of that deck). det_ref_short, on the
  schematic detector, took 208 s with Sparse and 203 s with KLU, so it keeps
  Sparse.
* 30-cycle loop_dc runs at typical (copies of run H's typical folder, ``tran``
  stopped after 30 cycles of the window):

  ===================================================  =====  ==========  ======  ========
  variant                                              CPU s  iterations  load s  factor s
  ===================================================  =====  ==========  ======  ========
  first batch, two to five runs on the machine
  extracted int1, Sparse (as in run H)                 122    20,204      97.2    13.4
  extracted int1, KLU                                  102    20,205      85.2    6.9
  extracted int1 without its 2,010 capacitors, Sparse  109    20,204      87.3    11.6
  the same, parallel fingers merged (137 to 96 MOS)    108    19,063      89.7    8.8
  schematic int1, Sparse                               82     20,549      70.1    5.8
  second batch, three runs at once
  schematic int1, KLU                                  111    20,548      97.3    5.3
  extracted int1, KLU                                  123    20,205      103.8   7.8
  extracted int1 without its capacitors, KLU           125    20,594      107.5   6.7
  ===================================================  =====  ==========  ======  ========

  The same deck read 102 s in the first batch and 123 s in the second, so CPU
  seconds compare only within a batch. In the second batch the extracted core
  costs 11 % over the schematic with KLU, inside the fifth that the plan allows,
  and its capacitors cost nothing measurable. Merging its parallel fingers did
  not change the time either, so the layout keeps its fingers, which the input
  pair's common centroid and the tail's interdigitation need. KLU's bitstream
  matched Sparse's to the seventh digit in the 30 cycles.
* Every whole-loop deck (loop_dc, detect, startup, power, agree) and ota1_loop
  now run ``.options klu``; the schematic-only decks keep Sparse. Whole runs
  with KLU (``signoff sim`` on 3c4dde1, 2026-12-21 from 14:45 UTC, five runs on
  the machine) against run H's Sparse runs:

  =====================================  =======================================  ======================================
  run                                    Sparse, run H                            KLU
  =====================================  =======================================  ======================================
  loop_dc, typical                       0.0073 % FS, 1,167 s                     0.0194 % FS (mean 0.40019), 956 s
  detect, fast, RC 0.9                   225 cycles, inc_ratio 0.975569, 1,293 s  225 cycles, inc_ratio 0.97557, 1,488 s
  detect, fast, RC 0.9, first 40 cycles  208 s, 35,717 iterations                 196 s, 35,717 iterations
  =====================================  =======================================  ======================================

  The 40-cycle pair ran as two scratch copies at once. The detect run is device
  evaluation to 81 % with either solver (4.7 ms an iteration, 273 time points a
  cycle with the detector switching), so KLU saves only 6 % there, and the whole
  runs' seconds follow the machine's load more than the solver. The loop_dc
  means differ by 0.012 % FS, where the sinc2 mean of a second-order loop moves
  when rounding shifts one edge of the bitstream; the run with reltol, chgtol
  and the maximum step ten times tighter decides which figure is converged
  (section Whole-loop numerics).

Tuning logic
------------

* logic_tb reported an unknown output and two detector phases at once on every
  cycle after reset, while every output was 0 or 1. Icarus 13 returns wrong
  values for ``$countones`` and ``$isunknown`` of a concatenation
  (``$countones`` of three zero bits read 5 in one small test program and 1 in
  another). The bench now applies both checks to declared vectors, and
  logic_reset uses the reduction XOR.
* A run of the real-number model in logic_tb takes about 2 CPU-seconds (32
  integration steps a period, about 2,000 periods for eight measurements), so the
  first grid of 85 runs would have taken about 3 CPU-minutes against the bench's
  one minute. The grid is now five die spreads (0.80 to 1.20) with 3 sigma
  comparator offsets of each sign and two runs with the window crossed, 22 runs
  in about 37 CPU-seconds.

Model
-----

The real-number model and its benches are described in ``model/README.md``. The
entries below were met while building them (2026-12-21, ``signoff sim`` of the tune
and sndr benches and scratch runs of their decks, schematics).

* The averager share read 0.47 from the two equal averager capacitors alone, while
  detseq assumes about a fifth. The hold node also carries the dcomp input pair's
  gate and the open switches, 131 fF in all at typical, so the share is 0.24. The
  banks deck now measures the hold node with dcomp on it.
* The short form of det_ref did not settle. Started from zero with 12-cycle
  reference phases and 16 signal cycles, it read the signal 3.9 % of alpha low at
  typical. With the hold nodes started at 0.56 V it read -0.04 % with 16/16/24
  cycles and +0.89 % with 24/24/32, and the window rose from 4.6 to 5.4 mV. A share
  of 0.24 needs about 25 gated periods to settle to 0.1 %, and the reference holds
  drift once their phase ends (section Detector), so the figure follows the phase
  lengths. The benches use 24/24/32 (about 4 CPU-minutes), which is closest to the
  full det_ref (+0.91 %) of those tried. This is open, and it is why tune
  and sndr exceed their CPU budget of 5 minutes.
* The short det_ref with the hold nodes started at 0.56 V stopped with "timestep
  too small" at node clk, at the slow corner 19 ns into the supply ramp, and with a
  2 ns maximum step at typical 181 ns in. Started from zero with the default step
  (24/24/32 cycles) it ran at every corner and read +0.96, +0.32 and +1.06 % of
  alpha with windows of 4.40, 4.74 and 2.43 mV at typical, slow and fast, so the
  deck now starts from zero.
* tune at typical settles RC 1.2 to 2.1 % low from every start. The gated increment
  of int1 is 0.980 of vref·Ts/(R·C) of its banks at typical (int1 deck, codes 7
  and 7), and the search makes the increment, not R·C, equal alpha. At the fast
  corner the ratio is 0.971 and the detector's window (alpha_lo against alpha_hi
  after averaging) is 2.43 mV against 4.40 mV at typical, so the 3σ comparator
  offset (3 × 0.79 mV) is as large as the window, and tune reads 3.16 % against
  the 3 % row (start 1.10, offsets -3σ and +3σ). The cause of the ratio was
  found and alpha re-centred (section Gated increment, and the entry below). A
  larger averaged step at fast, which would widen the window, is still open.
* After refdiv was re-centred (section Gated increment), tune at the slow corner
  read 3.86 % with every search ending 1.7 to 3.9 % high (``signoff sim`` of tune
  at slow, 2026-12-21 from 03:12 UTC). The short det_ref still emulated x1 with
  increments of 0.25 V, 2.3 % above the new centre of the taps, so it reported
  a detector error of +2.9 % of alpha where the detector itself reads +0.5 %,
  and the model carried that into every search. model/detref.py now emulates
  0.2444 V, as det_ref does. In the same change the int1 deck takes OTA1's bias
  from the bias block in place of 5 uA mirrors, because the gated increment
  follows OTA1's current (int1_gain at slow 0.9761 against 0.9822 with the
  mirrors; the short int1 decks of section Gated increment read 0.9727 in the
  loop). tune then read 0.97 % at slow and 1.93 % at fast, every search within
  -0.7 to +1.9 % (runs of 03:17 UTC, 5.9 and 6.6 CPU-minutes). Typical was not
  rerun before the sign-off run.
* The sndr figure scatters by about ±1.5 dB with the number of model steps a
  period (78.9, 80.9, 81.4 and 78.5 dB at 16, 32, 64 and 128 steps, 0.75 FS,
  noise off, typical parameters), because the bit pattern changes. It is taken as
  the best of three amplitudes, and a change of 1.5 dB in it is not a finding.

Gated increment
---------------

In a gated period x1 moved 0.970 to 0.982 of vref Ts/(R C) of the replica banks
in the detect runs of the sign-off run (README, run D), so a search that
equalises that increment with alpha vref would settle RC 1.8 to 3.0 % low. We
reproduced the ratio on a short scratch deck, not committed, and took its parts
in and out one at a time. The deck holds int1 with the loads it has in the loop
(int2, the summer, the StrongARM with its clock buffer, and the detector's
sampling capacitors as in ota1_loop), the bias block and cmref. The DAC driver
is driven from a pattern source through a kit buffer 1 ns after each rising
clock edge (one high bit, then low, low, high, high repeated, 44 cycles), with
the input muted, the codes and the replica banks as in detect. A 0 V source in
series with each branch into vg1p and vg1n gives the charge of every branch over
the period. The options were trap, reltol 1e-4, chgtol 1e-15 and a 1 ns maximum
step. Each ratio is the mean over the 14 gated periods from cycle 14 on, which
lay within 0.1 % of it. The runs went through ``signoff sim`` on a scratch
configuration that includes signoff/mekrctune.toml (2026-12-21 from 01:45 UTC,
1 to 3 CPU-minutes each, on the schematics).

======================================  ======  =====  ======  ==========  ========
variant                                 corner  RC     ratio   vg1 (mV)    detect
======================================  ======  =====  ======  ==========  ========
as built                                typ     0.903  0.9795  6.25        0.979
as built                                slow    0.902  0.9698  8.66        0.970
as built                                fast    0.908  0.9763  4.95        0.976
as built                                typ     1.100  0.9824  5.12        0.982
OTA1 Miller capacitors at half area     typ     0.903  0.9869  3.53
DAC levels from ideal sources           typ     0.903  0.9804  6.25
int2, summer, comparator and            typ     0.903  0.9815  5.94
sampling capacitors removed
as built                                typ     1.002  0.9813  5.63
as built                                slow    1.000  0.9727  7.79
as built                                fast    1.013  0.9797  4.44
bias from the 5 uA bench mirrors of     slow    1.000  0.9800  5.49
ota1_loop in place of the bias block
as built, reltol 1e-5, chgtol 1e-16,    typ     0.903  0.9795  6.25
0.1 ns maximum step
======================================  ======  =====  ======  ==========  ========

Ratios are against the replica banks, as detect reads them. vg1 is the mean of
vg1p - vg1n over the gated period, against the direction in which x1 moves, and
detect is the ratio that run D printed at the same corner and RC. The short deck
repeats those within 0.001, so the loop's own switching plays no part in them.
The run with all three tolerances ten times tighter agrees with the base options
to five digits.

At typical and RC 0.903 the increment falls short of vref Ts/(R C) by 2.05 %,
made up of these parts:

* 1.72 % from the 6.25 mV at the virtual ground. Rdac carries 0.62 % less
  current, and Rin and Rvg draw 0.63 % and 0.47 % of it away from C1.
* 0.11 % from the virtual ground moving within the period.
* 0.09 % from the DAC driver, whose levels are 0.09 % short of vref.
* 0.06 % from Rdac, which carries 0.65 V and -0.35 V and reads that much above
  the replica at 0.15 V (0.25 % at slow).
* 0.05 % not assigned (wire capacitance and the OTA's gate current).

The charge of the real C1 bank over its voltage equals the replica's C within
0.002 % at typical and slow. The cause is OTA1's finite gain-bandwidth. While x1
ramps at vref/(R C), OTA1 needs a differential input of that slope over its
unity-gain frequency, and it holds for the whole gated period. The resistors at
the virtual ground (noise gain 2.86) take that voltage off the current into C1,
so the integrator acts as if C1 were C1 (1 + 2.86/(R C1 wu)). 6.25 mV at
1.66 V/us is wu = 2 pi 42 MHz. With the Miller capacitors at half area the
offset fell to 3.53 mV and the loss to 1.31 %. The loads on x1 add 0.2 % and
the driver 0.09 %.

The slow corner loses most because OTA1 runs from the bias block there, which
gives about 3.2 uA against 5.1 uA at typical (section Bias). With the 5 uA bench
mirrors of ota1_loop in its place the slow ratio at RC 1.000 rose from 0.9727 to
0.9800 and the offset fell from 7.79 to 5.49 mV. ota1_loop's GBW of 46 MHz at
slow is therefore not what the loop sees there, and a model that takes OTA1's
gain from a bench with those mirrors reads the slow increment about 0.7 % high.

The increment is right: the loop integrates with exactly this gain,
and the detector measures it. alpha assumed an ideal integrator. refdiv's trim
piece (RTRIM) is now 32.3 um long instead of 3.79 um, which moves alpha_hi and
alpha_lo from 0.25128 and 0.24878 to 0.24565 and 0.24320, a centre of
0.9776 x 0.25, at all three corners (refdiv's operating point in a scratch
deck). The search then settles RC at the ratio over 0.9776 of nominal. With RC
near nominal and C taken from the real bank's charge (see below), the ratio is
0.9813 at typical, 0.9727 at slow and 0.9825 at fast, so RC settles +0.38 %,
-0.50 % and +0.50 % from nominal. This adds 0.5 % to the RC budget of 2.0 %
against the 3 % row. det_ref and det_seq now emulate x1 with increments of
0.2444 V, the new centre; neither was rerun.

With the new refdiv and detect's leak-free replica (``signoff sim
signoff/mekrctune.toml detect --corner typ -j 1``, commit d78c26e, 2026-12-21
from 02:09 UTC, 49 CPU-minutes for both runs on a loaded machine), detect
flagged the right direction in 225 cycles at RC 0.903 and 1.100 and printed
inc_ratio 0.9795 and 0.9824, as before the change. The slow and fast corners
were not run with it, and this ratio has not been checked with tighter
tolerances in the whole loop (the short deck's has).

The same deck at rcode 6 and ccode 10 ran at the six crossed corners
(``signoff sim`` on a scratch configuration that includes
``benches/crossed.toml``, 2026-12-21 from 02:21 UTC, 102 to 122 CPU-seconds
each). Against the real bank's C the ratios lie within the span of the locked
corners, except tt_cold_high, which would settle RC +0.53 % from nominal:

================  =====  ======  ========
corner            RC     ratio   vg1 (mV)
================  =====  ======  ========
ss_cold_low_bcs   0.999  0.9811  5.45
ff_hot_low_bcs    1.015  0.9816  4.98
ff_hot_low_wcs    1.016  0.9764  7.09
ss_cold_high_wcs  0.994  0.9796  6.51
tt_hot_low        1.017  0.9794  6.10
tt_cold_high      0.994  0.9828  5.19
================  =====  ======  ========

The replica read C low at the fast corner, by 0.29 % at ccode 10 and 0.55 % at
ccode 0 against the real bank's charge over its voltage. Its current under the
ramp includes what the bank leaks at 100 C, and with the current before the
ramp subtracted the replica agreed with the real bank within 0.001 % in the
same run. detect now subtracts it, so at the fast corner it will print
inc_ratio 0.3 to 0.6 % above run D (0.9817 in place of 0.9763 at RC 0.908 in the
short deck). Against the real C the ratios of run D's conditions span 0.970
(slow) to 0.982 (typical and fast).

Against int1's own R and C
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ratio above was taken against the lone banks (the model's banks deck, the
replica of detect), and the tune row reported RC from the same banks. The drawn
int1 carries more than that. The model's int1_rc deck holds the extracted core
with vg1p, vg1n and the OTA gates held at 0.35 V and reads R from the DC current
into inp and inn and C from the current at fs/4 that x1 drives into vg1. At code
7 (``signoff sim ... tune`` on 585a253 with int1_rc added, 2026-12-22 from 19:30
UTC):

======  ===========================  ===============================  ==========
corner  R, core / banks (kOhm)       C1, core / banks (pF)            g on core
======  ===========================  ===============================  ==========
typ     204.93 / 204.36 (+0.28 %)    3.2782 / 3.2481 (+0.93 %)        0.9804
slow    224.16 / 223.60 (+0.25 %)    3.6013 / 3.5711 (+0.84 %)        0.9770
fast    187.11 / 186.41 (+0.37 %)    2.9554 / 2.9253 (+1.03 %)        0.9814
======  ===========================  ===============================  ==========

g is the gated increment of the int1 deck over vref Ts/(R C) with the core's own
R and C. The core's C holds the extracted capacitance between x1 and vg1 that
the lone bank lacks, and reads about 1 % above it. We did not split the core's
0.3 % of R further. With the
taps at 0.9776 x 0.25, tuning ended with the core's RC 1.3 % above what the tune
row reported, and at the fast corner the row read 2.82 % once it reported the
core (same run). The model now takes r1 and c1 at every code from int1_rc, so
the tune row reports int1's own RC. RTRIM is 30.2 um, which centres the taps on
0.9793 x 0.25 at every corner (0.97931, 0.97930 and 0.97925 at typical, slow
and fast, refdiv's operating point in a scratch deck), the middle of g. With
the short det_ref the tune row then read 1.97 % at fast (``signoff sim ... tune
--corner fast`` on faef59d).

Model agreement
~~~~~~~~~~~~~~~

agree runs the muted modulator on transistors for 128 cycles from the supply
ramp and records x1, x2 and bs at every falling edge. The model starts from the
state at the first falling edge after 16 settling cycles at which bs is low,
because the model starts with its DAC low, and both are compared over the next
96 cycles. The first run (``signoff sim signoff/mekrctune.toml agree --corner
typ``, 2026-12-21 from 02:35 UTC, with the model files of that time, 9.8
CPU-minutes) read a plain sigma of x1 of 0.1119 V on transistors and 0.1168 V in
the model, so sigma_error_pct was 4.34, and gated increments of 0.2445 V rms
and 0.2442 V rms. The transistor half with reltol 1e-4, chgtol 1e-15 and a
0.5 ns maximum step (20 CPU-minutes), with the model rerun from its own start
state, read 0.1095 V and 0.1139 V (4.03 %) and the same increments to four
digits. The plain sigma of the two transistor runs is 2.2 % apart, and in the
tighter run the two halves of the window differ by 4.5 % where the base run's
agree within 0.01 %, because the idle pattern mixes +-+- and ++-- stretches in a
proportion that moves with the options. The increment is converged; the plain
sigma is not, to better than about 2 %. The slow and fast corners were not run.

In the clean-clone run of 701fa08 (run E, 2026-12-21 from 03:31 UTC, 5 ns
maximum step) agree read 4.30 % at typical and 0.43 % at fast, but 41.4 % at
slow. There the model's plain sigma was 0.063 V against 0.108 V on transistors,
while the gated increments agreed within 0.2 % (0.2020 against 0.2024 V rms), and
the transistor sigma moved 11.9 % between the two halves of its window. The
model's muted loop settles in a tighter idle pattern than the transistors do at
that corner. The row is pending; the model's offsets and start state are the
first things to compare.

At slow the muted loop idles on the edge between two patterns, so its plain
sigma follows the loop delay closely. With the OTA1 lag of the loop (9.28 ns,
below) and the model otherwise held, a quant delay of 1.90 ns instead of
2.06 ns moved sigma_error_pct from 38 % to 1.6 %. We therefore compared the
loop's delays and offsets one at a time against the record of run F, with
model runs on its cycles.txt and agree.params.

* OTA1 lag. A scratch copy of the agree deck that saves the clock, the DAC, y
  and x1 (48 cycles, 2026-12-21 08:10 UTC, 2.7 CPU-minutes at slow and 2.5 at
  fast) read mostly 1.9 to 2.1 ns (1.6 to 2.6 ns over every edge) from the
  clkbuf input to the DAC crossing at slow, against the 2.43 ns of quant. The
  settled x1 ramp lagged the DAC crossing by 9.28 ns, where the model took
  7.15 ns at rcode 6, and at fast by 6.27 ns against 7.80 ns. A fit of run F's
  cycle records to the two bits around each increment gave the same total
  delay, 11.33 ns on transistors against 9.57 ns in the model at slow and 7.02
  against 8.62 ns at fast. The model took the lag from ota1_loop, which pulls an
  ideal 5 uA from OTA1, while the bias block gives 3.16 uA at slow and 7.30 uA
  at fast (operating point of the bias cell with its outputs at 0.53 V). The
  int1 deck, which is fed by the bias block, read 9.30 ns at slow and 6.26 ns
  at fast at rcode 6 and ccode 10, the lags of the loop. model/decks/int1.sp now
  measures the lag at rcode 0 with ccode 15 and at rcode 15 with ccode 0 over
  the full DAC swing, and the model takes it from there: 7.75 and 11.57 ns at
  slow (5.50 and 9.64 ns from ota1_loop), 5.73 and 9.46 ns at typical, 4.78 and
  8.19 ns at fast (6.46 and 9.82 ns). ``signoff sim signoff/mekrctune.toml
  agree --corner slow`` and ``--corner typ`` (commit dd9e77a, 2026-12-21 from
  08:28 UTC, 11.5 and 11.6 CPU-minutes) read 10.96 % at slow (0.0871 V in the
  model against 0.0978 V) and 3.47 % at typical. Both transistor records are
  identical to run F's. ``python3 -m model.sndr --params`` with the slow
  parameter file of that run read a peak SNDR of 78.40 dB, against 78.77 dB
  with run F's, from the same worst start (RC error 0.97 %).
* Start state. The model set each integrator's inner state equal to its
  output, as if its lag had just begun. In the loop the last DAC edge is about
  79 ns, eight lags, before the falling edge at which the state is read, so x1
  already trails the ideal integrator by its lag times its slope, 12 mV at
  slow. From that start the model's bits left the transistor's after 6 cycles.
  The model now takes ``+settled_start``, which sets the inner states ahead of
  the outputs by that amount, and measure.agree passes it. The same command at
  slow (commit ea8b45f, 08:42 UTC, 13.2 CPU-minutes) read 11.91 % (0.0861 V
  against 0.0978 V), at typical (08:56 UTC, 12.2 CPU-minutes) 0.19 % and at
  fast (09:10 UTC, 13.4 CPU-minutes) 0.15 %. At
  slow the bits now match the transistor's for the first 40 cycles, and quant
  delays from 1.9 to 2.6 ns move the figure only between 11.87 and 12.02 %.
* What remains at slow. The transistor window holds one 0001110 near cycle
  92, which the model never makes. Without cycles 92 to 97 the transistor
  sigma is 0.0903 V, 4.6 % from the model's, and the 31.7 % between the halves
  of the window comes mostly from it. Model runs with the changes above and
  one parameter moved left the bits and the 11.91 % unchanged for OTA2's GBW at
  15 MHz (19.6 MHz from ota2_loop, also at 5 uA), int2's gain 2 % low, the A0
  of either OTA at 50 dB and a comparator offset of +-1 mV (quant reads 0 mV).
  In the probe above both DAC states sit at +-0.99912 V with the same CM of
  0.49986 V, and the mean of vg1p - vg1n is -0.01 mV, so neither the driver's
  levels nor OTA1's offset shift the loop. The transistor DAC does carry a DC
  error: over cycles 17 to 53 the bits average to zero while dacp - dacn
  averages -0.84 mV, because the edges out of bs high mostly come from decisions
  with 1 to 8 mV at y and cross 0.2 to 0.7 ns later than the edges into it
  (22 to 27 mV). A scratch copy of quant with the overdrive stepped read 2.19
  and 2.30 ns at 0.5 mV, 2.14 and 2.24 ns at 1 mV, 2.01 and 2.10 ns at 5 mV
  and 1.70 and 1.80 ns at 50 mV (dacp rising and falling, slow), about 0.11 ns
  for each factor e of overdrive. The model holds the worst figure of quant at
  1 mV for every decision. A scratch model whose delay falls by 0.10 to
  0.15 ns for each factor e read 14.7 to 14.8 % at slow, so it was not taken.
  A DC input of +0.3 mV, which no block run supports, kept the bits equal up
  to the transistor's 0001110.

The transistor idle pattern at slow is not converged. A scratch copy of the
slow agree deck with reltol 1e-4, chgtol 1e-15 and a 0.2 ns maximum step
(128 cycles, 2026-12-21 09:25 UTC, 33.0 CPU-minutes) left the supply ramp in
another state (bits 000110 where the base run has 111001) and idled in plain
+-+- from cycle 17 on. Over the agree window its plain sigma of x1 is
0.0141 V, against 0.0978 V in the base run, and its halves agree within
0.24 %. The model with both changes, started from that run's state at cycle
17, gave the same bits and 0.0145 V (3.2 %). The model follows the transistor
loop from either start, but the slow figure rests on an idle pattern that the
options choose, so the row stays pending at slow until the transistor run
agrees with its tight copy. Note that measure.agree stops on a record like the
tight one, because plain +-+- has no gated period to take the increment from.

With the extracted compact int1 and the breakpoints across each decision
(section Whole-loop numerics), agree at slow read 4.05 % (model 0.0920 V
against 0.0959 V on transistors, gated increments 0.1998 and 0.1997 V rms,
halves of the transistor window 8.4 % apart; ``signoff sim
signoff/mekrctune.toml agree --corner slow`` on 05e6b91, 2026-12-21 from 10:17
UTC, 23.5 CPU-minutes). The 0001110 of the earlier record is gone, which fits
a wrong decision on a step that spanned the comparator's regeneration, the
mechanism the breakpoints remove. The row is no longer pending. The tight copy
of this deck was not run, so the figure is not shown converged
(whole_loop_convergence).

Sign-off run of 2026-12-21
--------------------------

The clean-clone ``.ci/run`` of 701fa08 (run E) took 58 minutes and ended in
SIGNOFF FAIL. Each failure, its cause and what was changed:

* Seven whole-loop runs stopped with "timestep too small": dc_mismatch slow
  samples 2 to 5 (nodes xclkdrv.net1, clk_in and xdut.ib2, 21 to 31 us in),
  detect at slow (RC 0.9 at 29.5 us, node inp, and RC 1.1 at 0.98 us) and power
  at typical (3.0 us, node inp). Fast sample 4, which stopped in every run
  before, finished. The only change to those netlists since run D was the
  longer trim piece of refdiv, which is off in conversion, so the stops move
  with any change to the netlist, as in the earlier entries of Whole-loop
  numerics. Every whole-loop deck (loop_dc, detect, startup, power, agree) now
  takes a 2 ns maximum step, the cure that let both earlier stopped runs finish
  and that read 0 FS within 0.012 % FS of the tight reference at 1.2 times the
  CPU time. It has not been checked against 0.2 ns.
* logic_flow failed in ``make test`` although it ran alone under ``signoff
  sim``. ``make test`` runs the two sign-offs with ``make -j2 -Oline``, whose
  MAKEFLAGS reached the stock flow's make through signoff and the script, and
  the flow's floorplan rules then raced ("No rule to make target
  2_1_floorplan.sdc"). flow/logic_flow.py now clears MAKEFLAGS, MFLAGS,
  MAKELEVEL and MAKEOVERRIDES before it calls the flow.
* The planted refdiv fault was not caught. With the fault, tune read 36.2 % at
  typical and 41.1 % at fast, but at slow its short det_ref stopped 21.9 ns into
  the run (node clk), so the tune item was an error at slow and no item went
  from pass to fail. On a copy of that deck a 200 ns supply ramp stopped at
  9.4 us, while a 2 ns maximum step and reltol 1e-4 both finished (-24.6 and
  -24.1 % of alpha, 179 and 220 s). model/detref.py now takes the 2 ns step.
* agree missed at slow (section Model agreement).

The clean-clone ``.ci/run`` of 383ede2 (run F, from 04:34 UTC, 53 minutes) took
those changes and ended in SIGNOFF FAIL:

* With the 2 ns step the fast stop and the power and startup runs finished, but
  slow samples 2, 3 and 5 of dc_mismatch stopped (28.6 us at node inp, 22.0 us at
  clk_in, 1.3 us at inp) and so did detect at fast and RC 0.9 (24.3 us, node
  xclkdrv.net1). Both rows are pending with these figures. dc_typ read 0.0315 %
  FS, as with 5 ns in run D.
* The short det_ref with the 2 ns step stopped at typical ("out of interval" on
  every measure after the stop) in tune, sndr and agree, so they gave no typical
  figure, and with tune failing without the fault the refdiv fault could catch
  nothing. Neither step gets the deck through every case: the default step stops
  at slow under the fault, the 2 ns step at typical without it. model/params.py
  now takes the default step, which ran at every corner in run E, and runs the
  deck once more with 2 ns only where it stops. On a scratch copy with the fault
  applied, tune at slow (``signoff sim``, 05:31 UTC, 6.2 CPU-minutes) stopped
  with the default step, ran again with 2 ns and read 38.1 %, so the fault is
  caught there.
* agree at slow read 22.0 % (0.0762 V in the model against 0.0978 V), with the
  transistor sigma 31.7 % apart between the two halves of its window, and 0.39 %
  at fast.


Sign-off run on the extracted core
----------------------------------

The clean-clone ``.ci/run`` of 05e6b91 (run H, 2026-12-21 from 10:20 UTC) was
the first with the compact int1 extracted in every bench that holds it and the
breakpoints across each decision in every whole-loop deck. The drawn cell's
sign-off ended in SIGNOFF PASS, and in the modulator's every row was met at
every corner: all sixteen loop_dc runs finished (0.007 to 0.201 % FS), detect
flagged in 225 cycles in all six runs, and agree read 6.89, 4.05 and 0.18 %.
Two failures of the run itself:

* signoff/pending still held the row for agree, which the slow figure had
  missed on the schematic. With nothing failing under it the row is stale,
  so the modulator's sign-off cannot end in SIGNOFF OPEN. Our own agree run
  at slow on the same files (from 10:17 UTC) read 4.05 % while run H was going,
  after the run had started. The row has been removed.
* The run was still checking its planted faults 102 minutes in. Every bench
  that holds the extracted int1 runs about half as long again as on the
  schematic, and ota1_loop, which the model's benches and two planted faults run
  too, spends about 8 CPU-minutes a run in AC sweeps on the extracted netlist,
  against 20 to 25 s on the schematic. The open levers are merged fingers and
  long resistors in one piece in the layout, and a shorter AC deck for the
  model's OTA1 figures (pending ci_time).

After run H the AC sweeps of ota1_loop were cut from 40 points a decade from
1 kHz to 20 points a decade from 100 kHz, because every loop crossing lies above
1 MHz. On the schematic at typical the phase margin read 72.556 degrees against
72.55 and the CM margin 64.348 against 64.36 (``signoff sim ... --schematic``,
2026-12-21 12:17 UTC). This change has not been through a clean-clone run.
