from pathlib import Path

TS = 162.76e-9
HI = 24             # cycles of each reference phase
LO = 24
SIGNAL = 32         # cycles of emulated x1 before the comparators fire, even
HOLD = 16           # cycles of x1 held still, for the averaged step
INCREMENT = 0.2444  # V differential per period, the centre of the refdiv taps

ROOT = Path(__file__).resolve().parent.parent


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def edge(k):
    """Control edges, 2.5 ns after the falling clock edge of cycle k."""
    return 183.38e-9 + k * TS


def rise(k):
    return 99.5e-9 + k * TS


def pwl(points):
    text = " ".join(f"{ns(t)} {v}" for t, v in points)
    return f"pwl(0 0 {text})"


def pulse(on, off):
    return [(on, 0), (on + 0.5e-9, "{vdd}"), (off, "{vdd}"), (off + 0.5e-9, 0)]


def deck(max_step=None):
    k_sig = 4 + HI + LO
    k_cmp = k_sig + SIGNAL + 1
    x1_start = rise(k_sig + 1) + 3.5e-9
    x1_stop = rise(k_cmp) + 3.5e-9
    stop = x1_stop + HOLD * TS

    gate = pulse(edge(6), edge(4 + HI)) + pulse(edge(6 + HI), edge(k_sig))
    k = k_sig + 2
    while edge(k) + TS < stop:
        gate += pulse(edge(k), edge(k + 1))
        k += 2

    swing = [(x1_start, 0.5)]
    sign = -0.5
    while swing[-1][0] + 2 * TS <= x1_stop + 1e-12:
        swing.append((swing[-1][0] + 2 * TS, sign))
        sign = -sign
    xp = " ".join(f"{ns(t)} {{0.55+inc*{v}}}" for t, v in swing)
    xn = " ".join(f"{ns(t)} {{0.55-inc*{v}}}" for t, v in swing)

    read = rise(k_cmp + 2) - 4.5e-9
    decide = edge(k_cmp + 1) - 10e-9
    return f"""det_ref_short: detector sampling path against its own refdiv reference, short phases
.param ts={TS * 1e9:.2f}n inc={INCREMENT}
.options reltol=3e-4

* SUPPLIES, ramped, with the run started from zero
vdd vdd 0 pwl(0 0 50n {{vdd}})
vdb vddb 0 pwl(0 0 50n {{vdd}})
vss vss 0 0
vrf vref 0 pwl(0 0 50n {{vref}})
rh1 vddb half 1meg
rh2 half 0 1meg

* CLOCK AND CONTROLS, 2.5 ns after the falling clock edge
vck ckr 0 pulse(0 {{vdd}} 99.500n 1n 1n {{ts/2-1n}} {{ts}})
rck ckr clk 1k
ven enr 0 pwl(0 0 90n 0 90.5n {{vdd}})
ren enr det_en 1k
vhi hir 0 {pwl(pulse(edge(4), edge(4 + HI)))}
rhi hir ph_hi 1k
vlo lor 0 {pwl(pulse(edge(4 + HI), edge(k_sig)))}
rlo lor ph_lo 1k
vsg sgr 0 pwl(0 0 {ns(edge(k_sig))} 0 {ns(edge(k_sig) + 0.5e-9)} {{vdd}})
rsg sgr ph_sig 1k
vgt gtr 0 {pwl(gate)}
rgt gtr gate 1k
vcc ccr 0 {pwl(pulse(edge(k_cmp), edge(k_cmp + 1)))}
rcc ccr cmp_clk 1k

* EMULATED X1, idling in ++-- from the signal phase on, then still
vxp xpr 0 pwl(0 {{0.55+inc*0.5}} {xp})
vxn xnr 0 pwl(0 {{0.55-inc*0.5}} {xn})
rxp xpr x1p 1k
rxn xnr x1n 1k

* BIAS: a mirror pulls 5 uA out of ibias, as the bias block does
ibb vddb nb 5u
xmb1 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmb2 ibias nb vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

xdet x1p x1n vref clk det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ibias vdd vss detector
xlf fload fast vddb vss sg13g2_inv_1
xls sload slow vddb vss sg13g2_inv_1

.save v(half) v(xdet.hold_hi) v(xdet.hold_lo) v(xdet.hold_sf) v(xdet.hold_ss) v(fast) v(slow)

.control
set num_threads=1
tran 10n {ns(stop)}{f" 0 {ns(max_step)}" if max_step else ""} uic
meas tran vhi find v(xdet.hold_hi) at={ns(read)}
meas tran vlo find v(xdet.hold_lo) at={ns(read)}
meas tran vsf find v(xdet.hold_sf) at={ns(read)}
meas tran vss2 find v(xdet.hold_ss) at={ns(read)}
meas tran v0 find v(xdet.hold_sf) at={ns(stop - 5e-9)}
let mid = (vhi + vlo) / 2
let step_mv = (v0 - mid) * 1000
let window_mv = (vlo - vhi) * 1000
let avg_diff_pct = (mid - vsf) * 1000 / window_mv
echo "step_mv = $&step_mv"
echo "window_mv = $&window_mv"
echo "avg_diff_pct = $&avg_diff_pct"
.endc
.end
"""


def write(path, max_step=None):
    Path(path).write_text(deck(max_step))
