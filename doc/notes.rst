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
