Design review
=============

The plan was reviewed by reading, before any circuit was drawn, and a second
reading added three cases (R1 to R3 below). Each finding is listed with the case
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
     - detect row at every corner; det_seq bench; model test over start states
       (model not built yet)
     - covered by detect at every corner: in the sign-off run of 2026-12-20 all six runs (RC 0.9 and 1.1 at typical, slow and fast) flagged the right direction in 225 cycles, with gated increments 0.970 to 0.982 of vref Ts/(R C), on the schematic and at whole-loop options that the convergence study rejects; the model test is not built yet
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
     - loop_dc prints the x1 and x2 peaks; the sndr row (model not built yet)
     - partly covered; loop_dc prints the peaks, the sndr row waits for the model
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
     - tune row (model not built yet)
     - not built yet (pending: tune)
   * - 8
     - The DC error budget used a noise gain of 2 for OTA1's offset.
     - minor
     - Budget restated with the noise gain of 2.86 and 2 mV 3-sigma offset.
     - dc_mismatch row
     - covered by dc_mismatch; not shown (pending): 9 of 15 sample runs stopped in the sign-off run of 2026-12-20, and the six that finished read 0.03 to 1.38 % FS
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
     - agree row (model not built yet; the rule is in the pending list)
     - not built yet; the rule stands in the pending row of agree
   * - R3
     - The direction of rcode was not stated, and a search that assumes R falls with
       the code ends at 0.75 R on a fast die.
     - major
     - rcode 0 gives 0.75 R and 15 gives 1.33 R, C rises with ccode, both stated in
       the bank schematics and the README. The detect bench reads R and C of the
       transistor banks at every code.
     - rbank_ac (monotonic rise with code); detect bench code table; tune row reads
       the banks (not built yet)
     - fixed in the banks; covered by rbank_monotonic, cbank_monotonic and the detect code table; tune not built yet
