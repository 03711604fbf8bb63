return_ratio: double injection on a loop whose return ratio is known in closed form
* An inverting VCVS of gain a0 with one pole at fp drives the forward node f
* through a series source resistance rs, and f carries a capacitive load cl
* with a resistor rl to ground. With the loop opened at f the return ratio is
* T = a0/(1 + j f/fp) * zl/(rs + zl), zl = rl || 1/(j w cl). A voltage
* injection alone reads a0/(1 + j f/fp) + rs/zl instead.
.param a0=1000 fp=100k rs=5k cl=1p rl=100k

E1 a 0 f 0 {-a0}
R1 a b 1k
C1 b 0 {1/(6.283185307179586*fp*1k)}
E2 c 0 b 0 1
Rs c r {rs}

* BREAK: series voltage source from r to f, current injected into f
Vinj f r dc 0 ac 0
Iinj 0 f dc 0 ac 0
Cl f 0 {cl}
Rl f 0 {rl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save f r vinj#branch

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 5 10k 1g
let tv = -v(r) / v(f)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 5 10k 1g
let iy = ac2.vinj#branch
let ix = 1 - iy
let ti = iy / ix

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
wrdata return_ratio.txt t_re t_im tv_re tv_im
.endc
.end
