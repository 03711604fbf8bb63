import re
import shutil
from pathlib import Path

from model import params

TS = 162.76e-9
START_EDGE = 2      # falling clock edge that samples start
MARGIN = 3          # cycles run past the expected done
MAX_STEP = 2e-9     # s, for a run again after "timestep too small"

ROOT = Path(__file__).resolve().parent.parent
DETSEQ = ROOT / "rtl" / "detseq.sv"
DETECTOR = ROOT / "spice" / "detector.spice"
SEQUENCER = ROOT / "build" / "rtl" / "detseq.vvp"


def ns(seconds):
    return f"{seconds * 1e9:.3f}n"


def falling(k):
    """Middle of the falling clock edge k of the pulse clock below."""
    return 99.5e-9 + 0.5e-9 + TS / 2 + k * TS


def phase_cycles(source=None):
    """Settle, reference and shortest signal phase of the sequencer, read from its RTL."""
    text = Path(source or DETSEQ).read_text()
    cycles = {}
    for name in ("WAIT_CYCLES", "REF_CYCLES", "SIG_CYCLES"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not found:
            raise params.BenchError(f"detseq: no {name}")
        cycles[name] = int(found.group(1))
    return cycles["WAIT_CYCLES"], cycles["REF_CYCLES"], cycles["SIG_CYCLES"]


def centre(alpha_hi, alpha_lo, vref):
    """Differential one-period increment at the middle of the refdiv taps, V."""
    return (alpha_hi + alpha_lo) / 2 * vref


def offset_copy(offset_fast, offset_slow, source=None):
    """detector.spice as detector_offset, with a DC source in series with inp of each dcomp."""
    lines = Path(source or DETECTOR).read_text().splitlines()
    out, seen = [], {"subckt": 0, "ends": 0, "xcf": 0, "xcs": 0}
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == "detector":
            words[1] = "detector_offset"
            seen["subckt"] += 1
        elif head == ".ends" and words[1:] in ([], ["detector"]):
            words = [".ends", "detector_offset"]
            seen["ends"] += 1
        elif head in ("xcf", "xcs") and len(words) == 8 and words[-1] == "dcomp":
            offset = offset_fast if head == "xcf" else offset_slow
            shifted = f"{words[1]}_os"
            out.append(f"v{head}_os {shifted} {words[1]} dc {offset:.6e}")
            words[1] = shifted
            seen[head] += 1
        else:
            out.append(line)
            continue
        out.append(" ".join(words))
    wrong = [key for key, count in seen.items() if count != 1]
    if wrong:
        raise params.BenchError(f"detector.spice: expected one each of {', '.join(wrong)}")
    return "\n".join(out) + "\n"


def deck(copy, increment, max_step=None, phases=None, sequencer="detseq.vvp"):
    settle, reference, signal = phases or phase_cycles()
    signal_start = falling(START_EDGE + settle + 2 * reference)
    done = START_EDGE + settle + 2 * reference + signal + 1
    stop = falling(done + MARGIN)
    step = f" 0 {ns(max_step)}" if max_step else ""
    return f"""det_window: detector with the bias block, cmref and clkbuf, sequenced by detseq, x1 idling in ++--
.include {copy}
.param ts={TS * 1e9:.2f}n inc={increment:.6f}
* xtrtol: d_cosim would otherwise cut trtol from 7 to 1, which made a run 1.4
* times as long and moved the window by 0.9 % and the error by 0.07 % of alpha.
.options reltol=3e-4 xtrtol=7
.csparam vddv={{vdd}}

* SUPPLIES
* The supplies ramp up and the run starts from zero (uic), because the
* operating point of the floating sampling and hold nodes fails at slow.
vdd vdd 0 pwl(0 0 50n {{vdd}})
vdb vddb 0 pwl(0 0 50n {{vdd}})
vss vss 0 0
vrf vref 0 pwl(0 0 50n {{vref}})

* CLOCK
vck ckr 0 pulse(0 {{vdd}} 99.500n 1n 1n {{ts/2-1n}} {{ts}})
rck ckr clk 1k

* BIAS AND REFERENCES, as in the top level
* ib1 and ib2 each sink into the diode-connected PMOS that takes them in
* OTA1 and OTA2, so the shared mirror sees its real drain voltages.
xbias ib1 ib2 ib3 vdd vss bias
xlb1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
xlb2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
xcmref vref vcmo vss cmref
xclk clk clkc vdd vss clkbuf

* EMULATED LOOP
* x1 ramps by inc differential in every period about the common mode that
* cmref sets, turning 3 ns after the rising edge as the DAC would.
ecm cm 0 vcmo 0 1
vxp xpr cm pulse({{inc/2}} {{-inc/2}} 103.000n {{2*ts}} {{2*ts}} 1p {{4*ts}})
vxn xnr cm pulse({{-inc/2}} {{inc/2}} 103.000n {{2*ts}} {{2*ts}} 1p {{4*ts}})
rxp xpr x1p 1k
rxn xnr x1n 1k
vbs bsr 0 pulse(0 {{vdd}} 103.000n 0.5n 0.5n {{2*ts-0.5n}} {{4*ts}})
rbs bsr bsin 1k
xbs bs bsin vddb vss sg13g2_buf_1

* START AND RESET
vst str 0 pwl(0 0 {ns(falling(START_EDGE) - 71.4e-9)} 0 {ns(falling(START_EDGE) - 70.9e-9)} {{vdd}} {ns(falling(START_EDGE) + 91.4e-9)} {{vdd}} {ns(falling(START_EDGE) + 91.9e-9)} 0)
rst str stin 1k
xst start stin vddb vss sg13g2_buf_1
vrs rsr 0 pwl(0 0 80n 0 80.5n {{vdd}})
rrs rsr rsin 1k
xrs rst_n rsin vddb vss sg13g2_buf_1

* LOGIC INPUT LOADS
xlbs bs_in bs vddb vss sg13g2_buf_1
xlfs fast_in fast vddb vss sg13g2_buf_1
xlsl slow_in slow vddb vss sg13g2_buf_1
cbs bs 0 10f
cfs fast 0 10f
csl slow 0 10f

* SEQUENCER
.model tobit adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}
.model toana dac_bridge out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n
.model seq d_cosim simulation="ivlng" sim_args=["./{sequencer}"]
aib [clk rst_n start bs_in fast_in slow_in] [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow] tobit
aseq [d_clk d_rst_n d_start d_bs d_cmp_fast d_cmp_slow]
+ [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow] seq
aob [d_det_en d_ph_hi d_ph_lo d_ph_sig d_gate d_cmp_clk d_dac_hold d_done d_fast d_slow]
+ [b_det_en b_ph_hi b_ph_lo b_ph_sig b_gate b_cmp_clk dac_hold done rfast rslow] toana

* KIT BUFFERS
xb1 det_en b_det_en vddb vss sg13g2_buf_2
xb2 ph_hi b_ph_hi vddb vss sg13g2_buf_2
xb3 ph_lo b_ph_lo vddb vss sg13g2_buf_2
xb4 ph_sig b_ph_sig vddb vss sg13g2_buf_2
xb5 gate b_gate vddb vss sg13g2_buf_2
xb6 cmp_clk b_cmp_clk vddb vss sg13g2_buf_2

xdet x1p x1n vref clkc det_en ph_hi ph_lo ph_sig gate cmp_clk fast slow ib3 vdd vss detector_offset

.save v(cmp_clk) v(done) v(rfast) v(rslow) v(xdet.hold_hi) v(xdet.hold_lo) v(xdet.hold_sf) v(xdet.hold_ss)

.control
set num_threads=1
tran 10n {ns(stop)}{step} uic

* HOLDS as cmp_clk starts to rise
* The search starts in the signal phase, because the kit buffer on cmp_clk
* follows its supply up during the ramp.
let level = 0.1 * vddv
meas tran tcmp when v(cmp_clk)=$&level rise=1 td={ns(signal_start)}
meas tran vhi find v(xdet.hold_hi) at=$&tcmp
meas tran vlo find v(xdet.hold_lo) at=$&tcmp
meas tran vsf find v(xdet.hold_sf) at=$&tcmp
meas tran vss2 find v(xdet.hold_ss) at=$&tcmp

* DECISIONS a quarter period after done
let half = 0.5 * vddv
meas tran tdone when v(done)=$&half rise=1
let tdecide = tdone + {ns(TS / 4)}
meas tran vfast find v(rfast) at=$&tdecide
meas tran vslow find v(rslow) at=$&tdecide

let fast = vfast gt half
let slow = vslow gt half
let window_mv = (vlo - vhi) * 1000
let avg_diff_pct = ((vhi + vlo) / 2 - vsf) * 1000 / window_mv
let cmp_cycle = (tcmp - {ns(falling(START_EDGE))}) / {TS:.5e}
echo "fast = $&fast"
echo "slow = $&slow"
echo "hold_hi = $&vhi"
echo "hold_lo = $&vlo"
echo "hold_sf = $&vsf"
echo "hold_ss = $&vss2"
echo "window_mv = $&window_mv"
echo "avg_diff_pct = $&avg_diff_pct"
echo "cmp_cycle = $&cmp_cycle"
.endc
.end
"""


FIGURES = ("fast", "slow", "hold_hi", "hold_lo", "hold_sf", "hold_ss", "window_mv", "avg_diff_pct")


def write(folder, name, increment, offset_fast=0.0, offset_slow=0.0, max_step=None):
    """The deck, its detector copy and its copy of the sequencer in folder; returns the deck's path.

    ngspice lowercases the netlist, sim_args too, so the sequencer is copied
    beside the deck under a lowercase name and given by that relative name.
    """
    folder = Path(folder)
    copy = folder / f"{name}_detector.spice"
    copy.write_text(offset_copy(offset_fast, offset_slow))
    sequencer = f"{name.lower()}_detseq.vvp"
    shutil.copyfile(SEQUENCER, folder / sequencer)
    path = folder / f"{name}.sp"
    path.write_text(deck(copy.resolve(), increment, max_step, sequencer=sequencer))
    return path


def run(folder, name, header, netlist, increment, offset_fast=0.0, offset_slow=0.0):
    """One run at increment (V) and offsets (V); returns its figures.

    The default step is taken first. Where it stops ("timestep too small"),
    which a 2 ns maximum step got through in every case tried while the 2 ns
    step alone stopped at typical, the run is made once more with it.
    """
    if not SEQUENCER.is_file():
        raise params.BenchError(f"no {SEQUENCER}: make rtl")
    folder = Path(folder)
    path = write(folder, name, increment, offset_fast, offset_slow)
    try:
        text = params.run_deck(name, path, folder, header, netlist)
    except params.BenchError:
        if "timestep too small" not in (folder / f"{name}.log").read_text().lower():
            raise
        print(f"{name} stopped, run again with a 2 ns maximum step")
        name = f"{name}_2ns"
        path = write(folder, name, increment, offset_fast, offset_slow, max_step=MAX_STEP)
        text = params.run_deck(name, path, folder, header, netlist)
    found = params.figures(text)
    return {key: params.need(found, key, name) for key in FIGURES}
