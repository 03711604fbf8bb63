.subckt int2_core x1p x1n x2p x2n vcmo ibias r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg2p vg2n gatep gaten cmctl cmgate
* OTA AND CM LOOP
Xota gatep gaten x2p x2n cmgate nbias ibias vdd vss ota2
Xcmfb x2p x2n vcmo cmctl nbias vdd vss cmfb

* INPUT BANKS
Xdec r0 r1 r2 r3 s0 s1 t0 t1 t2 vdd vss rdec
XR2p x1p vg2p s0 s1 t0 t1 t2 vss rbank2
XR2n x1n vg2n s0 s1 t0 t1 t2 vss rbank2

* VIRTUAL-GROUND BIAS (1.75 x 400 kOhm)
XRVGP1 vg2p rvgp_1 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGP2 rvgp_1 rvgp_2 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGP3 rvgp_2 rvgp_3 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGP4 rvgp_3 vss vss rppd w=0.5u l=344.340u m=1 b=0
XRVGN1 vg2n rvgn_1 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGN2 rvgn_1 rvgn_2 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGN3 rvgn_2 rvgn_3 vss rppd w=0.5u l=344.340u m=1 b=0
XRVGN4 rvgn_3 vss vss rppd w=0.5u l=344.340u m=1 b=0

* INTEGRATING CAPACITORS
XC2p x2p vg2p c0 c1 c2 c3 vss vdd vss cbank2
XC2n x2n vg2n c0 c1 c2 c3 vss vdd vss cbank2

* WIRE LOADS
XWvgp vg2p vss cparasitic C=5f
XWvgn vg2n vss cparasitic C=5f
XWxp x2p vss cparasitic C=15f
XWxn x2n vss cparasitic C=15f
.ends int2_core

.subckt int2 x1p x1n x2p x2n vcmo ibias r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
Xcore x1p x1n x2p x2n vcmo ibias r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg2p vg2n vg2n vg2p cmctl cmctl int2_core
.ends int2
