Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and a second
reading added three cases (R1 to R3 below). Rows 10 to 16 come from three reviews
of the landed design, which were measured with ``signoff sim`` and ``make
core``. Each finding is listed with the case
that fails, its severity, the fix in the design and the run that covers it. Status
says whether that run exists and passes in the sign-off configuration today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the input muted the loop idles in patterns (++--, +-+-) set by its start
       state and by offsets near 0.1% FS. The plain rms of x1 over 96 cycles ranged
       from 0.72 to 1.05 of its ++-- value at nominal RC, so RC at 0.9 could read slow.
     - serious
     - The detector senses the one-period increment of x1, sampled at falling clock
       edges and passed to the averager only when the DAC level is the same on both
       sides of the period. It equals (1 +- u) vref Ts/(R C1) for every idle pattern.
     - detect row at every corner; det_seq bench; tests/test_model_start_states.py
       (the model with the plan's parameters, muted, from 20 start states at RC 0.9
       and 1.1 at the codes of the first measurement)
     - covered by detect at every corner: in the sign-off run of 2026-12-20 all six runs (RC 0.9 and 1.1 at typical, slow and fast) flagged the right direction in 225 cycles, with gated increments 0.970 to 0.982 of vref Ts/(R C), on the schematic and at whole-loop options that the convergence study rejects; the model test flags the right direction from all 20 start states at both RC values (pytest of 2026-12-21), on the plan's parameters, not on a corner's
   * - 2
     - A parallel binary rppd bank needs a 6.4 MOhm LSB branch whose distributed RC
       makes the bank non-monotonic at fs/4, and the kit lumps that capacitance at
       the ends, so no bench would show it.
     - serious
     - Series trim string at the virtual-ground end (1 and 2 unit binary segments,
       three 4-unit thermometer segments), no rppd piece over about 1000 squares,
       resistors over 500 squares drawn as four or more instances.
     - rbank_ac bench (admittance at fs/4 against DC at every rcode, monotonic R)
     - covered and met at all three corners (rbank_monotonic, rbank_admittance)
   * - 3
     - The banks could not reach RC of 0.9 at the slow corner or 1.1 at the fast corner.
     - serious
     - R from 0.75 to 1.33 of nominal and C from 0.945 to 1.055, RC from 0.71 to 1.40.
     - detect bench at three corners prints the codes it chose and the RC they give
     - covered; detect prints rcode, ccode and rc_set at each corner
   * - 4
     - x2 reached 1.0 V differential at a 0.7 FS sine, beyond OTA2's swing.
     - major
     - Ts/tau2 = 1/6 and x2 weighted four times x1 in the passive summer.
     - loop_dc prints the x1 and x2 peaks; the sndr row, whose model clips x2 at
       OTA2's measured range
     - covered; loop_dc prints the peaks and the sndr row runs at every corner
   * - 5
     - A reference chopped through tap resistance into the sampling capacitor loses
       part of its mean square at every edge, which x1 does not, so RC ends 1.2 to
       2.8% high.
     - major
     - The reference enters through the same sampling switches and capacitors as x1,
       toggled every cycle, and the averagers take the squarer output after it has
       settled in each period.
     - det_ref bench (reference square wave against an emulated x1 increment of
       equal amplitude)
     - run, not met: det_ref at typical reads the signal +0.91 % of alpha above the reference against a 0.3 % budget; open
   * - 6
     - OTA1's closed-loop lag was left out of the loop-delay budget.
     - major
     - Comparator, latch, driver and OTA1 lag budgeted together (10 ns typical, 16 ns
       slow), GBW of at least 30 MHz.
     - ota1_loop prints the lag, quant prints the back-end delay
     - covered; not met: OTA1 lag 9.4 ns at rcode 15 plus 1.4 ns back end and about 3 ns summer lag exceeds 10 ns at typical
   * - 7
     - The RC budget left out the squarer's law error and the coarse residual.
     - major
     - Both detector inputs are two-level, so the law cancels. The fine range covers
       the largest coarse step.
     - tune row
     - built; the tune row runs at every corner (README for its figures)
   * - 8
     - The DC error budget used a noise gain of 2 for OTA1's offset.
     - minor
     - Budget restated with the noise gain of 2.86 and 2 mV 3-sigma offset.
     - dc_mismatch row
     - covered and met: with breakpoints across each comparator decision all sixteen loop_dc runs of run H (README) finished, on the extracted int1, and read 0.007 to 0.201 % FS; the earlier stops are in the design notes (Whole-loop numerics)
   * - 9
     - A planted fault aimed at dc_mismatch would add 15 whole-loop runs to CI.
     - minor
     - Circuit faults aim at rows that need one short run.
     - CI run time in the README (no fault is planted yet)
     - covered; the one planted circuit fault aims at ota1_pm, a one-minute bench
   * - R1
     - A muted loop that idles in +-+- has no period with equal DAC levels, so the
       signal phase can end with no gated period, leave V(sig) at a stale value and
       fire the comparators anyway.
     - serious
     - In the signal phase the sequencer asserts dac_hold for one cycle after four
       alternating bits, so the latch repeats its bit, counts the gated periods and
       fires the signal comparison only after a stated minimum.
     - det_seq bench; detect row

       tests/test_detseq_idle.py (detseq RTL around a behavioural muted loop idling in +-+-)
     - fixed in detseq (dac_hold after four alternating bits, at least 16 gated periods, at most 32 extra cycles);
       covered at RTL by tests/test_detseq_idle.py::test_hold_breaks_alternating_idle, which passes: at zero input and at +0.05 % FS, with a loop that ignores dac_hold detseq gates 0 periods in 128 cycles, and with one that honours it 41 in 96 cycles (11 hold pulses); det_seq and detect on transistors still do not drive +-+-
   * - R2
     - Comparing the gated increment alone would pass a model whose idle pattern
       and loop dynamics are wrong, because both sides share R and C.
     - major
     - The agree row compares the plain sigma of x1 with both loops started from the
       same state and offset, and prints the gated increment beside it.
     - agree row
     - built; agree compares the plain sigma of x1 from the same start state and prints
       the gated increment of both beside it (README for its figures)
   * - R3
     - The direction of rcode was not stated, and a search that assumes R falls with
       the code ends at 0.75 R on a fast die.
     - major
     - rcode 0 gives 0.75 R and 15 gives 1.33 R, C rises with ccode, both stated in
       the bank schematics and the README. The detect bench reads R and C of the
       transistor banks at every code.
     - rbank_ac (monotonic rise with code); detect bench code table; tune row reads
       the banks at every code
     - fixed in the banks; covered by rbank_monotonic, cbank_monotonic and the detect code table; tune reads R and C of the transistor banks at every code at each corner
   * - 10
     - In a gated period x1 moves 0.970 to 0.982 of vref Ts/(R C) of the replica
       banks (detect, run D), so a search that makes the increment equal to alpha
       vref settles RC 1.8 to 3.0 % low, and the 3 % tune row fails at slow before
       offsets and code steps.
     - serious
     - The increment is right and alpha assumed an ideal integrator. OTA1's finite
       GBW holds vg1 4.4 to 8.7 mV off while x1 ramps, so the integrator acts as
       C1 (1 + 2.86/(R C1 wu)); at slow the bias block gives OTA1 less current than
       the benches' mirrors. refdiv's trim piece is now 30.2 um, which centres
       alpha on 0.9793 x 0.25, the middle of the corners' ratios against the drawn
       int1's own R and C (row 16). detect's replica
       C subtracts the bank's leakage, which read C low at the fast corner. The
       model's int1 deck runs OTA1 from the bias block and carries the measured
       ratio per corner.
     - design notes, Gated increment (short int1 decks with every branch into vg1
       measured, parts taken out one at a time); detect prints inc_ratio; tune row
       at every corner
     - fixed in refdiv; RC settles within 0.5 % of nominal from the ratio alone
       (short decks, schematic); tune figures in the README
   * - 11
     - The loop delay is over its budget: OTA1 lag 9.4 ns at rcode 15, 1.4 ns back
       end and about 3 ns summer lag at typical against 10 ns, and the first drawn
       int1 lagged 22 to 24 ns at rcode 15 (10.0 to 11.0 ns once redrawn, row 11b).
     - major
     - None in the circuit yet. The model takes OTA1's lag at rcode 0 and 15 from
       ota1_loop and the back-end delay from quant at each corner, so the sndr row
       carries its cost.
     - sndr row at every corner; loop_delay_budget in the pending list
     - open; the model now takes OTA1's lag from its int1 deck on the extracted
       core at each corner, so the sndr row carries the drawn cell's delay
       (README)
   * - 11b
     - The first drawn int1 ran every net out to its own track in routing
       channels. On its extracted netlist OTA1's phase margin read 55.7, 57.1 and
       50.2 degrees at typical, slow and fast, its CM margin 41.3, 46.6 and 36.6,
       and the lag at rcode 15 22.7 to 23.7 ns against 9.4 ns on the schematic,
       with 206 fF on x1p and 90 to 180 fF on each trim-switch node.
     - major
     - int1 redrawn compact by hand: OTA1 at the centre with its halves mirrored,
       the trim switches under the string nodes they short, the capacitor banks
       next to the outputs, and each net on a strap of its own written in the
       script (design notes, First integrator layout). int1_loop holds int1
       alone with kit-device loads, so the row is judged on the extracted cell.
     - int1 sign-off (ota1_pm, ota1_cm_pm and rbank_admittance on the extracted
       cell, drc, lvs, the planted missing-via fault); the modulator's
       configuration simulates the extracted int1 in every bench that holds it
     - met by the reading of that time: PM 67.3, 62.8 and 61.1 degrees, CM
       margin 58.8, 64.4 and 53.5, lag at rcode 15 10.0 to 11.0 ns and string
       admittance error 0.05 to 0.07 % (make core, 2026-12-21 from 10:00 UTC).
       Those margins came from a voltage injection alone, which row 13 shows to
       overstate them
   * - 12
     - CI took 103 minutes on a clean clone against a hard 120, before the model
       benches and the extracted core join it.
     - major
     - Each new bench was measured at one corner before it joined: tune 5.5 to 6.0
       and sndr 7.2 to 8.1 CPU-minutes a corner (against 5), agree 9.8 at typical
       (against 12), logic_tb 0.5, logic_reset 0.1 and logic_flow 2.7. detect
       stops one to two cycles after detseq has decided, which took a typical run
       from about 25 to 20 CPU-minutes.
     - the clean-clone CI time and the CPU-minutes of the sign-off run in the
       README
     - met for the clean clone: run I took 92 minutes (525 CPU-minutes in the
       modulator's sign-off) and run J 99 on a host about a fifth slower, after every deck that holds the extracted int1 took
       the KLU solver; run H, with Sparse, was still running after 120 minutes
       (design notes, Extracted core in the loop). Open: loop_dc, detect, tune
       and sndr stay over their CPU budgets (pending whole_loop_time and
       model_cpu)
   * - 13
     - The OTA stability rows were read by one voltage source in series with the
       OTA gates. At the 25 to 45 MHz crossover the impedance into OTA1's 64 um2
       pair (Cgd times the first stage's gain) is not far above the virtual
       ground's, so the reading depended on the break: 75.8 degrees at the gates
       and 150 at the OTA outputs for the same loop (schematic int1, typical,
       rcode 0), where double injection reads 46.37 at both. On the extracted
       int1 OTA1 read 38.4 to 46.2 degrees against 61 to 67 printed, and OTA2
       46.1 to 66.0, so ota1_pm and ota2_pm were not met.
     - serious
     - ota1_loop and ota2_loop read the return ratio by double injection at the
       same breaks, with a known-answer test of the method. OTA1: second stage
       26 uA, M5 at L = 1 um, four cascode fingers, RZ 8.7 kOhm, Miller
       capacitor 0.73 pF, int1 redrawn where they changed. OTA2: second stage 13
       uA, RZ 10.3 kOhm, Miller capacitor 0.6 pF. Power rose from 166 to about
       197 uW at typical (design notes, Loop stability by double injection).
     - ota1_pm, ota1_cm_pm, ota2_pm and ota2_cm_pm in the modulator's sign-off;
       ota1_pm and ota1_cm_pm on the extracted cell in int1's sign-off;
       tests/test_return_ratio.py; benches/ota1_break.sp (gates and outputs read
       the same margin to every printed digit)
     - met: run K (README) reads OTA1 70.5, 63.2 and 64.4 degrees and CM 55.0,
       59.8 and 48.7 on the extracted int1, OTA2 69.0, 75.7 and 60.8 and CM
       66.3, 69.3 and 62.7 at typical, slow and fast, the worse of both extreme
       codes, with OTA1's lag at rcode 15 9.8 to 10.3 ns (10.0 to 11.0 before).
       CM margin of OTA1 at fast is 48.7 against the 50 aimed for. The Miller
       fault still reads 17.6 to 22.9 degrees
   * - 14
     - The in-band input-referred noise of int1 with its loads is 43 uV rms at
       typical (20 Hz to 24 kHz, .noise), about 35 uV of it flicker, and it sets
       the 79 dB peak SNDR. Nothing in the datasheet or notes stated it.
     - minor
     - The model's int1_noise deck writes the density from 20 Hz to 1 MHz, and the
       datasheet plots it at each corner with its white floor, flicker part,
       flicker corner, in-band rms and the flicker share of it. The stretch row
       needs less flicker (input-pair area, or the noise gain of 2.86 that the
       virtual-ground bias resistors set), which is not done.
     - sndr and sndr_stretch rows; the datasheet's noise curve and table;
       tests/test_datasheet.py (known-answer records, a record without a floor
       above the band, a garbled record)
     - done in the datasheet of run K: 41.7, 39.2 and 45.4 uV rms in band at
       typical, slow and fast, 34.3, 31.8 and 37.9 uV of it flicker, white floor
       153, 148 and 162 nV/rtHz. The stretch row stays missed (78.0 to 78.8 dB)
   * - 15
     - The datasheet's Status column said "met on the schematic" for every
       transistor row, which is the sign-off's word for a configuration in which
       some block has no layout, while those runs simulate the extracted int1.
     - minor
     - The datasheet keeps the sign-off's status word, says what it means, and adds
       a Simulated column that names, for each row, what its bench simulated
       (int1 extracted, the other blocks from their schematics, or the model).
     - measure/datasheet.py and tests/test_datasheet.py (a row in no
       configuration fails; every bench of both configurations has a
       description)
     - done in the datasheet of run K
   * - 16
     - Fast corner, detseq's phases: reference holds drift, window off-centre;
       taps centred on the lone banks' RC.
     - serious
     - NMOS share switch, 10/6 um dcomp pair; taps on int1's own RC.
     - det_window rows; tune on int1's RC
     - met in design runs; sign-off run M unfinished

Detector control logic in detseq
--------------------------------

The change under review moves the detector's kit-cell logic into detseq. Today
spice/detector.spice holds 61 kit cell instances (274 MOS by the kit's netlist):
the det_en clock gate, the delayed clock and its OR and NAND phases, the parity
flops u and v, the reset, track and output controls of both sampling units, the
selector enables, the averager track and share enables and the input buffers.
After the change the detector keeps its tgate, cdsunit, squarer, averager, dcomp
and refdiv instances, and every switch control arrives from detseq through a kit
buffer as a pin of mekrctune.

This review was done by reading the specification, the plan, the earlier review,
the kit and tool notes, the design notes, the detector, top cell, detseq and the
detect, det_seq and det_ref decks, and the kit's standard-cell timing library.
Nothing was simulated. Library figures are from its typical corner (1.2 V, 25 C)
unless said. Ts is 162.76 ns, so an interval that is longer than Ts by 1 ps moves
the measured increment, and with it the tuned RC, by 6.1 ppm. The 0.3 % that the
RC error budget gives the sampling path and refdiv ratio together is 488 ps.

Every entry is open until the design answers it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 18 30 8

   * - #
     - Failing case
     - Severity
     - Rests on
     - Fix needed
     - Status
   * - L1
     - The switches that must never conduct together are kept apart by one delay
       cell. ckd is ck through sg13g2_dlygate4sd3_1, cko = ck OR ckd and sqr =
       ck AND ckd, so trk opens before out closes in each sampling unit, out opens
       before the squarer-input short sqr closes, and each averager's track (low
       half) and share (high half) never overlap. The gap is 0.35 to 0.47 ns (the
       delay cell at 1 to 39 fF). detseq runs on one 6.144 MHz clock, so it can
       place an edge only at a falling or rising edge, 81.38 ns apart. Lines that
       leave it on the same edge have no guaranteed order, and the kit's OpenROAD
       flow checks setup and hold slack, not a gap between two outputs.
     - blocker
     - spice/detector.spice (CLOCKS, UNIT A CONTROLS, AVERAGER ENABLES);
       xschem/averager.sch; rtl/detseq.sv; the kit's timing library
     - Draw the timing of every control line at both clock edges before the move.
       Either the detector keeps its phase generator (clock gate, delay cell, OR
       and NAND) and the last gate of each line that switches with ck, cko or sqr,
       or the detector's timing is replanned in half-period steps and reviewed.
     - open
   * - L2
     - An interval starts when rst opens and ends when trk opens. These are two
       switches on two nets, so from detseq they come from two flops with their
       own clock arrival, clock-to-output delay, load and buffer, not through one
       path. The difference adds to the interval one for one. dfrbp_1 clock to Q
       is 172 to 190 ps at 1 fF and grows by 2.3 to 2.6 ps per fF of load and
       0.49 ps per ps of clock slew, and sg13g2_buf_2 by 1.5 ps per fF. A 10 fF
       load difference at a flop gives 26 ps (0.016 % RC) and 50 fF of route
       difference behind a buf_2 gives 77 ps (0.047 % RC). These are small, but
       the budget term is already spent (det_ref reads the signal 0.91 % of alpha
       above the reference against 0.3 %), and no row or flow check would see them.
     - must fix with the change
     - mekrctune architecture (Tuning); spice/detector.spice (PERIOD PARITY);
       xschem/cdsunit.sch; signoff/pending (detector_accuracy); the kit's timing
       library
     - Launch rst and trk of both units from flops on one clock leaf with equal
       loads and no inserted buffers, report the spread of their arrivals from
       the flow at the slow and fast corners, and carry that term in the RC error
       budget.
     - open
   * - L3
     - Units A and B take turns. In the ++-- idle pattern only every other
       interval is gated, so every gated interval falls in one unit, and which one
       depends on the start state. The reference phases gate every period and use
       both units, and a settled reference step does not depend on the interval
       length. The tuned RC therefore moves by (dA - dB)/Ts with the start state,
       where dA and dB are the interval errors of the units. Finding 1 removed the
       start-state dependence, and this brings part of it back. Today the units
       differ by local gate mismatch in a simulated netlist, afterwards by
       placement and routing.
     - must fix with the change
     - Design review of the mekrctune plan (finding 1); rtl/detseq.sv (PERIOD
       GATING); spice/detector.spice (UNIT A and UNIT B CONTROLS)
     - Match the A and B lines as in L2 and state the residual difference. The
       model test over start states should carry an interval difference between
       the units.
     - open
   * - L4
     - Skew between clkc (the loop's clkbuf) and detseq's clock moves both samples
       alike, so the increment holds while both stay in the span of constant slope,
       which starts at the rising edge plus the back-end delay d. With OTA1's
       closed-loop lag tau taken as a single pole, the slope change left over at
       the first sample is about 2 (tau/Ts) exp(-(Ts/2 - d - s)/tau) for a clock
       that leads by s. With tau = 11.7 ns and d = 2.38 ns (hot, 1.08 V) this is
       0.017 % at s = 0, 0.040 % at 10 ns and 0.093 % at 20 ns, and with 9.4 ns
       and 1.4 ns (typical) 0.002 %, 0.007 % and 0.020 %. The term at s = 0 is
       there today too.
     - note
     - mekrctune architecture (Tuning); design notes (Crossed corners, OTA1 lag
       and quant.delay_ns); design review table above (6)
     - Give a limit on how far detseq's clock may lead clkc (10 ns keeps the term
       under 0.04 %) and check it in the flow report.
     - open
   * - L5
     - The specification has no pin list. It asks that the tuning search be
       SystemVerilog and that logic pass the kit's OpenROAD flow, so logic in
       detseq agrees with it. The plan's top-cell pin table, its detector ports
       (x1p x1n refs phases fast slow) and the README pin table carry six
       detector control lines. The switches need 43 control nets, or 22 if the
       detector makes the complements with inverters, so the top cell gains 16 to
       37 pins. dac_hold is already a pin of mekrctune and is missing from the
       plan's table.
     - must fix with the change
     - mekrctune specification (blocks behind make typ, CI); mekrctune
       architecture (Blocks); spice/mekrctune.spice; README.md (Pins)
     - Restate the plan's pin table, detector ports and tuning section, and put
       the change through the review that the specification asks of later work
       that changes the architecture.
     - open
   * - L6
     - Today det_en gates the detector's clock (xgck) and holds the parity flops
       in reset, so every control is still while the detector is off and every
       measurement starts from u = v = 0. After the move the gating must sit in
       detseq, whose clock runs in conversion. No transistor bench can check it,
       because d_cosim draws no supply current and the power row would not count
       detseq or its lines. The power itself is small (1.2 V squared times
       6.144 MHz is 8.8 nW per fF switched once a period), so the risk is the
       parked state: the x1 switch must be open and the sampling units and
       averagers defined whenever det_en is low.
     - must fix with the change
     - spice/detector.spice (CLOCKS, PERIOD PARITY); mekrctune specification
       (power row, reset test); benches/det_ref.sp (idd_off_ua)
     - Gate or hold the new control flops with det_en in detseq, reset the parity
       at each start, list the parked level of every line, and add an RTL check
       that every control output stays constant while det_en is low.
     - open
   * - L7
     - The detect row is defined on transistors. After the move its switches,
       capacitors, squarer, averagers and comparators stay transistors, but the
       sampling edges come from d_cosim through a dac_bridge with equal 0.5 ns
       edges and a kit buffer, so the interval is Ts by construction and the row
       no longer measures the sensor's timing error (L2, L3). det_ref drives its
       controls from PWL sources 2 ns after the falling edge and would need 22 to
       43 of them, each through a source impedance and a kit buffer, or detseq in
       d_cosim. Its figures (0.91 % of alpha, idd_off_ua) and det_seq's 225
       cycles were taken with the gate-made timing.
     - must fix with the change
     - mekrctune specification (rows, no ideal source or delay between analog
       blocks); mekrctune architecture (Verification); benches/detect.sp,
       benches/det_seq.sp, benches/det_ref.sp
     - State in the plan which edges may come from logic in d_cosim. Rewrite
       det_ref and det_seq for the new pins, rerun them, detect and
       tests/test_detseq_idle.py, and restate the coverage of findings 1 and 5
       and R1.
     - open
   * - L8
     - detseq changes its phases on the falling edge and relies on the detector
       sampling x1 on the same edge through faster paths, so only the two
       intervals around a phase change are lost. When trk, rst and the selectors
       all leave detseq on one edge, the order of trk opening and a selector
       switching is a race. Today u is clocked by ckb and v by ck, so each
       qualifier changes only while the clock level blocks it. From detseq that
       order rests on its clock arrival and clock-to-output delay against a local
       inverter.
     - must fix with the change
     - rtl/detseq.sv (PERIOD GATING and the note above the state register);
       spice/detector.spice (PERIOD PARITY, INPUT SELECTOR)
     - Switch the selectors on the rising edge, as hia to lob do today through v,
       or restate the gating rule. Show the qualifier order as a hold check in the
       flow.
     - open
   * - L9
     - The design notes put the detector's kit-cell logic at 89 of 317 CPU-seconds
       (28 %) of a 47-cycle loop_dc run and say that the cost follows the device
       count. 43 sg13g2_buf_2 (172 MOS) in place of 274 MOS save about 102 MOS,
       which is about 10 % of the run by that rule, and 22 buffers with 21
       inverters (130 MOS) save about 15 %, before the added bridges. The switching
       detector's extra time points in a detect run come from the switch edges,
       which stay.
     - note
     - design notes (Whole-loop numerics); signoff/pending (whole_loop_time,
       whole_loop_convergence); the kit's netlist
     - Recount the expected gain before the change is chosen for run time.
     - open

We did not make the change. L1 alone rules it out as proposed, because the
non-overlap of the sampling, squarer and averager switches rests on the
detector's delay cell and no edge from a 6.144 MHz sequencer can replace it.
With the phase generator kept in the detector, the gain shrinks to the parity,
selector and enable gates, which L9 puts at about 10 % of a loop_dc run before
bridges, against the measured 28 % for the whole of the logic. The detector
therefore keeps its logic, findings L1 to L9 stay open for any later attempt,
and the run-time rows stay in signoff/pending.
