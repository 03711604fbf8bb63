.subckt int1 inp inn dacp dacn x1p x1n vcmo ibias r0 r1 r2 r3 c0 c1 c2 c3 vdd vss
+ vg1p vg1n gatep gaten cmctl cmgate
* OTA AND CM LOOP
* The OTA gates and its CM control gate are ports, so that a loop bench can
* open either loop at a gate. The level above ties them back (gatep to vg1n,
* gaten to vg1p, cmgate to cmctl).
Xota gatep gaten x1p x1n cmgate nbias ibias vdd vss ota1
Xcmfb x1p x1n vcmo cmctl nbias vdd vss cmfb

* INPUT AND DAC BANKS
Xdec r0 r1 r2 r3 s0 s1 t0 t1 t2 vdd vss rdec
XRinp inp vg1p s0 s1 t0 t1 t2 vss rbank1
XRinn inn vg1n s0 s1 t0 t1 t2 vss rbank1
XRdacp dacp vg1p s0 s1 t0 t1 t2 vss rbank1
XRdacn dacn vg1n s0 s1 t0 t1 t2 vss rbank1

* VIRTUAL-GROUND BIAS (7/6 x 200 kOhm)
XRVGP1 vg1p rvgp_1 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP2 rvgp_1 rvgp_2 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP3 rvgp_2 rvgp_3 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP4 rvgp_3 vss vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN1 vg1n rvgn_1 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN2 rvgn_1 rvgn_2 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN3 rvgn_2 rvgn_3 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN4 rvgn_3 vss vss rppd w=0.5u l=114.596u m=1 b=0

* INTEGRATING CAPACITORS
* Open branches park on vss.
XC1p x1p vg1p c0 c1 c2 c3 vss vdd vss cbank1
XC1n x1n vg1n c0 c1 c2 c3 vss vdd vss cbank1
.ends int1
