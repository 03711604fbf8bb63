ota1_break: OTA1's loop opened at the OTA gates and at the OTA outputs in one circuit
.include benches/int1_loads.spice

* FIRST INTEGRATOR, laid out as in spice/int1.spice but with OTA1's outputs on
* their own nets (o1p, o1n), so that the loop can also be opened between the OTA
* and everything it drives. Every break source is 0 V with no AC drive unless
* its run drives it, so the loop is closed at the other break.
Xota gatep gaten o1p o1n cmctl nbias ib1 vdd vss ota1
Xcmfb x1p x1n vcmo cmctl nbias vdd vss cmfb
Xdec r0 r1 r2 r3 s0 s1 t0 t1 t2 vdd vss rdec
XRinp inp vg1p s0 s1 t0 t1 t2 vss rbank1
XRinn inn vg1n s0 s1 t0 t1 t2 vss rbank1
XRdacp dacp vg1p s0 s1 t0 t1 t2 vss rbank1
XRdacn dacn vg1n s0 s1 t0 t1 t2 vss rbank1
XRVGP1 vg1p rvgp_1 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP2 rvgp_1 rvgp_2 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP3 rvgp_2 rvgp_3 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGP4 rvgp_3 vss vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN1 vg1n rvgn_1 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN2 rvgn_1 rvgn_2 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN3 rvgn_2 rvgn_3 vss rppd w=0.5u l=114.596u m=1 b=0
XRVGN4 rvgn_3 vss vss rppd w=0.5u l=114.596u m=1 b=0
XC1p x1p vg1p c0 c1 c2 c3 vss vdd vss cbank1
XC1n x1n vg1n c0 c1 c2 c3 vss vdd vss cbank1

* BREAK AT THE GATES, as in ota1_loop
Vgp gatep vg1n dc 0 ac 0
Vgn gaten vg1p dc 0 ac 0 180
Igp 0 gatep dc 0 ac 0
Ign 0 gaten dc 0 ac 0 180

* BREAK AT THE OUTPUTS: forward side x1 (banks, CMFB sense and the bench's
* loads), return side the OTA's output stage with its Miller network
Vop x1p o1p dc 0 ac 0
Von x1n o1n dc 0 ac 0 180
Iop 0 x1p dc 0 ac 0
Ion 0 x1n dc 0 ac 0 180

.options klu
.nodeset v(x1p)=0.555 v(x1n)=0.555 v(vg1p)=0.35 v(vg1n)=0.35
.nodeset v(ib1)={vdd-0.5} v(nref1)=0.47

.control
set num_threads=1
save gatep gaten vg1p vg1n x1p x1n o1p o1n
save vgp#branch vgn#branch vop#branch von#branch

let run = 0
while run < 2
  if run = 1
    alterparam rc=15
    alterparam cc=0
    reset
  end

  * GATES: T = (Tv Ti - 1)/(Tv + Ti + 2)
  alter vgp acmag = 0.5
  alter vgn acmag = 0.5
  ac dec 20 100k 1g
  let tv = -(v(vg1n) - v(vg1p)) / (v(gatep) - v(gaten))
  set vplot = $curplot
  alter vgp acmag = 0
  alter vgn acmag = 0
  alter igp acmag = 0.5
  alter ign acmag = 0.5
  ac dec 20 100k 1g
  let iy = vgp#branch - vgn#branch
  let ti = iy / (1 - iy)
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fg when tdb=0 fall=1
  meas ac phg find tph when tdb=0 fall=1
  let pmg = 180 + phg
  let fgm = fg / 1e6
  echo "run $&run: gates pm $&pmg deg at $&fgm MHz"
  alter igp acmag = 0
  alter ign acmag = 0

  * OUTPUTS
  alter vop acmag = 0.5
  alter von acmag = 0.5
  ac dec 20 100k 1g
  let tv = -(v(o1p) - v(o1n)) / (v(x1p) - v(x1n))
  set vplot = $curplot
  alter vop acmag = 0
  alter von acmag = 0
  alter iop acmag = 0.5
  alter ion acmag = 0.5
  ac dec 20 100k 1g
  let iy = vop#branch - von#branch
  let ti = iy / (1 - iy)
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fo when tdb=0 fall=1
  meas ac pho find tph when tdb=0 fall=1
  let pmo = 180 + pho
  let fom = fo / 1e6
  echo "run $&run: outputs pm $&pmo deg at $&fom MHz"
  alter iop acmag = 0
  alter ion acmag = 0

  * VOLTAGE INJECTION ALONE at the outputs, for comparison
  let tvdb = db(tv)
  let tvph = 180 / pi * cph(tv)
  meas ac fv when tvdb=0 fall=1
  meas ac phv find tvph when tvdb=0 fall=1
  let pmv = 180 + phv
  echo "run $&run: outputs pm by voltage injection alone $&pmv deg"
  let run = run + 1
end
.endc
.end
