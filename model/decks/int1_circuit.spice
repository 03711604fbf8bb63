* int1 with its loads as in the loop, for the model's int1 decks (int1.sp and
* int1_noise.sp include it)
.param rc=7 cc=7 ts=162.76n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
XRCMT1 vref vcmo vss rppd w=0.5u l=88.340u m=1 b=0
XRCMB1 vcmo vss vss rppd w=0.5u l=108.032u m=1 b=0

* BIAS from the modulator's own reference. OTA1's GBW, and with it the gated
* increment and the lag, follows the bias current, which is about 3.2 uA at the
* slow corner and 7.3 uA at the fast corner against the 5 uA of the OTA
* benches' mirrors.
Xbias ib1 ib2 ib3 vdd vss bias

* BANK CODES
Vr0 r0 0 {vdd*(floor(rc/1)-2*floor(rc/2))}
Vr1 r1 0 {vdd*(floor(rc/2)-2*floor(rc/4))}
Vr2 r2 0 {vdd*(floor(rc/4)-2*floor(rc/8))}
Vr3 r3 0 {vdd*(floor(rc/8)-2*floor(rc/16))}
Vc0 c0 0 {vdd*(floor(cc/1)-2*floor(cc/2))}
Vc1 c1 0 {vdd*(floor(cc/2)-2*floor(cc/4))}
Vc2 c2 0 {vdd*(floor(cc/4)-2*floor(cc/8))}
Vc3 c3 0 {vdd*(floor(cc/8)-2*floor(cc/16))}

* INPUT muted at 0.5 V, 2 kOhm source per side
Vinp vinp 0 dc 0.5 ac 1
Vinn vinn 0 dc 0.5
XRSP1 vinp inp vss rppd w=0.5u l=3.663u m=1 b=0
XRSN1 vinn inn vss rppd w=0.5u l=3.663u m=1 b=0

* DAC held low for one period, then high for three, 500 Ohm driver
Vdacp dacp0 0 dc 0.5 pwl(0 0.5 20n 0.5 20.5n 0 {20n+ts} 0 {20.5n+ts} {vref})
Vdacn dacn0 0 dc 0.5 pwl(0 0.5 20n 0.5 20.5n {vref} {20n+ts} {vref} {20.5n+ts} 0)
XRDP1 dacp0 dacp vss rppd w=0.5u l=0.709u m=1 b=0
XRDN1 dacn0 dacn vss rppd w=0.5u l=0.709u m=1 b=0

* FIRST INTEGRATOR with its loads, as in the loop
Xint1 inp inn dacp dacn x1p x1n vcmo ib1 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n vg1n vg1p cmctl cmctl int1
Xint2 x1p x1n x2p x2n vcmo ib2 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss int2
Xsum x1p x1n x2p x2n yp yn vss ffsum
Xcmp yp yn vss cmpp cmpn vdd vss sacomp
XCsp x1p vss cap_cmim w=6.3u l=6.3u m=1
XCsn x1n vss cap_cmim w=6.3u l=6.3u m=1

* SECOND INTEGRATOR DRIVEN HARD, for the range of x2
Vxh x1h 0 0.8
Vxl x1l 0 0.3
Xint2r x1h x1l x2hp x2hn vcmo ib3 r0 r1 r2 r3 c0 c1 c2 c3 vdd vss int2

.csparam tsv = {ts}
