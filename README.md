# mekrctune

mekrctune is a second-order, single-bit, continuous-time delta-sigma modulator with
in-situ RC time-constant tuning, built at transistor level on IHP SG13G2 for an
always-on microphone channel. It samples at 6.144 MHz, converts a 24 kHz band
(OSR 128) and has a full scale of ±1.0 V differential, set by a 1.0 V reference
(`vref`) that drives its NRZ feedback DAC. It runs from 1.08 to 1.32 V between −20
and 100 °C.

The loop is its own tuning sensor. With the input muted, every clock period in which
the DAC level does not change moves the first integrator output x1 by exactly
vref·Ts/(R·C1). The detector samples x1 at falling clock edges, squares the
one-period difference of those periods, and compares it with the same squarer's
response to ±0.25·(1 ± 0.5 %)·vref through the same sampling path, so the squarer's
gain and law cancel. The R and C bank codes are then searched until the increment
is nominal. This follows the in-situ estimation of "A 0.5 V 90 dB SNDR 24 kHz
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
 detseq (SystemVerilog) ─► det_en, ph_hi, ph_lo, ph_sig, gate, cmp_clk, dac_hold
```

## Results

RESULTS_TABLE

## Use

Two commands set the project up and check it:

    make typ       # whole modulator on transistors at the typical corner
    make test      # netlists, RTL, the project's own tests and the sign-off run

The project needs these tools on the machine: ngspice 45 with the XSPICE code models
and Icarus's `ivlng` bridge, xschem, Icarus Verilog, Python 3 with pytest, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `make test` ends
with `signoff run signoff/mekrctune.toml`, whose last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which `make test` prints.

`make corners` runs the same sign-off. `make core`, `make tune` and `make datasheet`
are not built yet and say so.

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

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells (schematics, with the reasons for sizes beside the devices) |
| spice/ | int1, int2, detector and the top level `mekrctune`, hand-written SPICE |
| benches/ | ngspice decks, one per family of rows |
| rtl/ | detseq, the detector sequencer |
| measure/ | figure scripts for the benches (sinc² mean, start-up, detector flag) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the figure scripts, with their inputs in tests/cases |
| doc/ | design notes and the design review table |
