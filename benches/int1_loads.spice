.param rc=0 cc=15
.param vcm={vref*108.032/(88.340+108.032)}
.param vg2={vcm*1377.36/(1377.36+589.372+30.182*rc)}
.param lr2={(147.343+30.182*rc/4)*1u}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
XRCMT1 vref vcmo vss rppd w=0.5u l=88.340u m=1 b=0
XRCMB1 vcmo vss vss rppd w=0.5u l=108.032u m=1 b=0

* 5 uA bias currents pulled out of each OTA by long-channel NMOS mirrors
Iref1 vdd nref1 5u
XMR1 nref1 nref1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMB1 ib1 nref1 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1

* BANK CODES
Vr0 r0 0 {vdd*(floor(rc/1)-2*floor(rc/2))}
Vr1 r1 0 {vdd*(floor(rc/2)-2*floor(rc/4))}
Vr2 r2 0 {vdd*(floor(rc/4)-2*floor(rc/8))}
Vr3 r3 0 {vdd*(floor(rc/8)-2*floor(rc/16))}
Vc0 c0 0 {vdd*(floor(cc/1)-2*floor(cc/2))}
Vc1 c1 0 {vdd*(floor(cc/2)-2*floor(cc/4))}
Vc2 c2 0 {vdd*(floor(cc/4)-2*floor(cc/8))}
Vc3 c3 0 {vdd*(floor(cc/8)-2*floor(cc/16))}

* INPUT AND DAC at 0.5 V common mode, 2 kOhm source and 500 Ohm driver
Vin vin 0 0.5
XRSP1 vin inp vss rppd w=0.5u l=3.663u m=1 b=0
XRSN1 vin inn vss rppd w=0.5u l=3.663u m=1 b=0
Vdacp dacp0 0 dc 0.5 pwl(0 0.5 100n 0.5 100.5n {vref})
Vdacn dacn0 0 dc 0.5 pwl(0 0.5 100n 0.5 100.5n 0)
XRDP1 dacp0 dacp vss rppd w=0.5u l=0.709u m=1 b=0
XRDN1 dacn0 dacn vss rppd w=0.5u l=0.709u m=1 b=0

* LOADS ON X1
* int2's input strings: R2 at the code being run (four 147.343 um pieces and
* rc units of 30.182 um), spread over four pieces, into int2's virtual ground,
* which sits where int2's 1377 um bias string divides the CM of x1
XR2P1 x1p r2p1 vss rppd w=0.5u l={lr2} m=1 b=0
XR2P2 r2p1 r2p2 vss rppd w=0.5u l={lr2} m=1 b=0
XR2P3 r2p2 r2p3 vss rppd w=0.5u l={lr2} m=1 b=0
XR2P4 r2p3 vg2 vss rppd w=0.5u l={lr2} m=1 b=0
XR2N1 x1n r2n1 vss rppd w=0.5u l={lr2} m=1 b=0
XR2N2 r2n1 r2n2 vss rppd w=0.5u l={lr2} m=1 b=0
XR2N3 r2n2 r2n3 vss rppd w=0.5u l={lr2} m=1 b=0
XR2N4 r2n3 vg2 vss rppd w=0.5u l={lr2} m=1 b=0
Vvg2 vg2 0 {vg2}
* summer: four 97 um units from x1 and one from x2 into y, with x2 held at
* its CM, because int2 moves x2 by about 0.4 % of x1 at the 40 MHz crossover
XSUP1 x1p sp1 vss rppd w=0.5u l=97u m=1 b=0
XSUP2 sp1 sp2 vss rppd w=0.5u l=97u m=1 b=0
XSUP3 sp2 sp3 vss rppd w=0.5u l=97u m=1 b=0
XSUP4 sp3 yp vss rppd w=0.5u l=97u m=1 b=0
XSUP5 x2h yp vss rppd w=0.5u l=97u m=1 b=0
XSUN1 x1n sn1 vss rppd w=0.5u l=97u m=1 b=0
XSUN2 sn1 sn2 vss rppd w=0.5u l=97u m=1 b=0
XSUN3 sn2 sn3 vss rppd w=0.5u l=97u m=1 b=0
XSUN4 sn3 yn vss rppd w=0.5u l=97u m=1 b=0
XSUN5 x2h yn vss rppd w=0.5u l=97u m=1 b=0
Vx2h x2h 0 {vcm}
* y wire estimate, as in the summer's schematic
XWYP yp vss cparasitic C=5f
XWYN yn vss cparasitic C=5f
* comparator input pair (8 um by 0.25 um) as inverted MOS capacitors, 25 fF
* at 0.55 V, where the comparator in reset presents 10 fF
XCMPP vss yp vss vss sg13_lv_nmos w=8u l=0.25u ng=1 m=1
XCMPN vss yn vss vss sg13_lv_nmos w=8u l=0.25u ng=1 m=1
* detector sampling capacitors, as seen through its closed switches
XCsp x1p vss cap_cmim w=6.3u l=6.3u m=1
XCsn x1n vss cap_cmim w=6.3u l=6.3u m=1
