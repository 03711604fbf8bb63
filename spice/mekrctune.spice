* mekrctune top level

.subckt mekrctune vdd vss vref inp inn clk bs r0 r1 r2 r3 c0 c1 c2 c3
+ det_en ph_hi ph_lo ph_sig gate cmp_clk dac_hold fast slow

* BIAS AND REFERENCES
xbias ib1 ib2 ib3 vdd vss bias
xcmref vref vcmo vss cmref

* LOOP FILTER
* int1 inverts, so int2 takes x1 crossed to integrate it with the same sign
xint1 inp inn dacp dacn x1p x1n vcmo ib1 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n vg1n vg1p cmctl1 cmctl1 int1
xint2 x1n x1p x2p x2n vcmo ib2 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss int2
xsum x1p x1n x2p x2n yp yn vss ffsum

* QUANTIZER AND DAC
* bs is high when y is negative, and a high bs pulls the DAC negative
xclk clk clkc vdd vss clkbuf
xcmp yn yp clkc cmpp cmpn vdd vss sacomp
xlatch cmpp cmpn dac_hold bs vdd vss srlatch
xdac bs dacn dacp vref vdd vss dacdrv

* TUNING SENSOR
xdet x1p x1n vref clkc det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ib3 vdd vss detector

.ends mekrctune
