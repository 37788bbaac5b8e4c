"""LOISA converter decks at transistor level, shared by the command benches (adc, agree) and by
make linearity: the corner's header, one ngspice run per deck, the conversion deck of the whole
converter, and what each conversion's logic read.

A conversion's code is rebuilt from what the logic read: the loop's count 2S (the DAC latch's
applied states at the rising edges c2..c32) and the SAR's code D (the trial bits of c39 and
sar_q after c39's decision). Those are analog decisions, independent of the gain word, which
enters only the reconstruction; so one transient gives the code for any gain word, and the
readout is checked against the code that the logic put on dout.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ctrl_ref  # noqa: E402

T = 125e-9                   # clock period
VREF = 0.6
T_EN = 100e-9                # EN rises here in every converter deck


class BenchError(Exception):
    pass


def fail(msg, bench="bench"):
    print(f"{bench}: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


def header_at(text, temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where asked."""
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise BenchError("the header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise BenchError("the header has no single .param vdd line")
    return text


def corner_vdd(text):
    m = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not m:
        raise BenchError("the header has no .param vdd line")
    return float(m[1])


# an ngspice error, stop or abort anywhere in a log (but not in the deck's echoed title line)
STOP = re.compile(r"(?im)^(?!\s*circuit:).*(\berror\b|timestep too small|singular matrix|aborted).*$")


def ngspice(deck: Path, log: Path):
    """Run one deck in its own folder; any error, stop or non-zero exit raises. Returns (log, CPU s)."""
    with open(log, "w") as out:            # written as it runs, so a long run can be watched
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)      # this run's own CPU time, whatever runs beside it
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    bad = STOP.search(text)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} ({bad[0].strip() if bad else 'exit ' + str(rc)}); log {log}")
    return text, cpu


def values(text):
    out = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        out[m[1]] = float(m[2])
    return out


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


# ------------------------------------------------------------------ the conversion deck
# Nodes that the frame readout needs, in this order after the time column.
PROBES = (["v(xadc.clk)", "v(busy)", "v(drdy)", "v(ovr)"] + [f"v(d{k})" for k in range(14)]
          + ["v(xadc.up)", "v(xadc.dn)", "v(xadc.sarq)"] + [f"v(xadc.sb{k}r)" for k in range(6)]
          + ["v(xadc.w2p)", "v(xadc.w2n)", "v(xadc.xs.tp)", "v(xadc.xs.tn)", "v(xadc.w1p)", "v(xadc.w1n)",
             "v(xadc.vg1p)", "v(xadc.vg1n)", "v(xadc.rst1)", "v(en)", "v(xadc.lrstn)", "i(vdd)"])


def ramp(level, t_ramp=20e-9, n=20):
    """A supply's power-up from 0 to level (times {vdd} when level is 1.0) with a corner every t_ramp/n."""
    fmt = (lambda x: f"{{{x:.4g}*vdd}}") if level == 1.0 else (lambda x: f"{x * level:.6g}")
    return " ".join(f"{t_ramp * k / n:.6g} {fmt(k / n)}" for k in range(n + 1))


def clock_pwl(t_end, edge=0.5e-9, n=5):
    """The 8 MHz clock (rising at T/2 + k T), 0.5 ns edges, as a PWL with a corner every edge/n,
    written out period by period up to t_end. Not repeated with r=: ngspice then did not always
    step onto the first corner after a period's start, and three decks stopped at such starts
    (doc/failures.md)."""
    fmt = lambda pts: " ".join(f"{t:.9g} {{{v:.4g}*vdd}}" for t, v in pts)   # noqa: E731
    lines = [fmt([(0, 0.0)])]
    k = 0
    while T / 2 + k * T < t_end:                 # a continuation line a period
        t0 = T / 2 + k * T
        pts = [(t0, 0.0)] + [(t0 + edge * j / n, j / n) for j in range(1, n + 1)]
        pts += [(t0 + T / 2, 1.0)] + [(t0 + T / 2 + edge * j / n, 1 - j / n) for j in range(1, n + 1)]
        lines.append(fmt(pts))
        k += 1
    return "\n+ ".join(lines)


def conv_deck(hdr, netlist, ctrim, gain, vin, wake=1.0, frames=1, method="gear", xtrtol=7, maxstep=5e-9,
              cshunt=1e-15, rshunt=1e10, reltol=1e-3, vcm=0.3):
    """The whole converter from all-zero: EN at 100 ns, START `wake` us later and held over `frames`
    conversions of a DC input `vin` (V differential about `vcm`). Writes frame.txt (PROBES)."""
    c = bits(ctrim, 3)
    g = bits(gain, 10)
    t_start = T_EN + wake * 1e-6
    t_stop = t_start + (frames - 0.5) * 40 * T  # START held high over the frames
    t_end = t_start + frames * 40 * T + 3 * T + 150e-9
    hi = "{vdd}"
    pins = " ".join(f"d{k}" for k in range(13, -1, -1))
    loisa = (ROOT / "spice" / "loisa.sp").read_text().replace("$ROOT", str(ROOT))
    loisa += (ROOT / "benches" / "logic_standin.sp").read_text()
    gsrc = "\n".join(f"Vg{k} g{k} 0 {{{g[k]}*vdd}}" for k in range(10))
    xset = f"set xtrtol={xtrtol}" if xtrtol else ""
    probes = " ".join(PROBES)
    return f"""LOISA conversion: EN, {wake} us, {frames} conversion(s) of {vin:.6g} V differential
{hdr}
.include {netlist}
{loisa}
.options method=gear reltol=1e-4
* powered up from all-zero (uic) with a 20 ns supply ramp; EN rises at 100 ns. The ramps and the
* clock's edges have a corner (a breakpoint) every 1 ns and 0.1 ns: no time step may span a whole edge,
* across which the latches switch in one Newton solve (doc/failures.md: such a solve ran PSP103 to
* 1e5 V and NaN, and every smaller retry started from the NaN)
Vdd vdd 0 pwl({ramp(1.0)})
Vrp vrpx 0 pwl({ramp(0.6)})
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 {vcm + vin / 2}
Rip vipx vinp 10
Vin vinx 0 {vcm - vin / 2}
Rin vinx vinn 10
Vck ckx 0 pwl({clock_pwl(t_end)})
Rck ckx clkin 50
Ven enx 0 pwl(0 0 {T_EN} 0 {T_EN + 0.5e-9} {hi})
Ren enx en 50
Vst stx 0 pwl(0 0 {t_start} 0 {t_start + 0.5e-9} {hi} {t_stop} {hi} {t_stop + 0.5e-9} 0)
Rst stx start 50
Vc2 ct2 0 {{{c[2]}*vdd}}
Vc1 ct1 0 {{{c[1]}*vdd}}
Vc0 ct0 0 {{{c[0]}*vdd}}
{gsrc}
Xadc vinp vinn vrefp vrefn clkin en start ct2 ct1 ct0 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ {pins} drdy busy ovr vdd 0 loisa
.save {probes}
* {method} integration, trtol {xtrtol or 1} with the XSPICE devices (ngspice sets 1 unless xtrtol
* keeps it), reltol {reltol:g}, a {maxstep * 1e9:g} ns largest step; cshunt {cshunt * 1e15:g} fF and
* rshunt {rshunt:g} ohm from every node to ground (doc/failures.md, whole-converter benches)
.options reltol={reltol} method={method}{' xmu=0.4' if method == 'trap' else ''} cshunt={cshunt} rshunt={rshunt}
.tran {maxstep} {t_end} 0 {maxstep} uic
.control
* one thread a run (ngspice's OpenMP default is 2): the same output, and no second thread to
* schedule beside the other runs of the sign-off
set num_threads=1
{xset}
run
wrdata frame.txt {probes}
echo "t_start = {t_start}"
.endc
.end
"""


def rising(t, v, thr):
    """Times at which v crosses thr upwards (linear interpolation)."""
    k = np.nonzero((v[1:] > thr) & (v[:-1] <= thr))[0]
    return t[k] + (thr - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def load_frame(path):
    data = np.loadtxt(path)
    t = data[:, 0]
    cols = data[:, 1::2]                        # wrdata writes time, value pairs
    if cols.shape[1] != len(PROBES):
        raise BenchError(f"{path}: {cols.shape[1]} columns, expected {len(PROBES)}")
    return t, {name: cols[:, k] for k, name in enumerate(PROBES)}


def at(t, v, when):
    return float(np.interp(when, t, v))


def frames_read(t, s, vdd, gain):
    """Every completed frame: the logic's readout and the analog states around the SAR.

    Frame start e0: the rising clock edge just before busy rises; while START is held, the next
    frame follows at once (busy stays high, drdy pulses), its e0 being the clock edge at e0 + 40 T.
    e_k = e0 + k T (the clock's period is exact; the gated clock's delay is taken from the edge found).
    v[i] = the DAC latch's applied state at e_(i+2), i = 0..30 (what the logic reads);
    D = the trial bits in c39 with b0 = sar_q at the end of c39; 2S and D rebuild the code,
    which must equal the code that the logic put on dout at drdy."""
    thr = vdd / 2
    clk_up = rising(t, s["v(xadc.clk)"], thr)
    busy_up = rising(t, s["v(busy)"], thr)
    drdy_up = rising(t, s["v(drdy)"], thr)
    busy_dn = rising(t, -s["v(busy)"], -thr)
    starts = []
    for b in busy_up:
        e0c = clk_up[clk_up < b]
        if len(e0c) == 0:
            continue
        e0 = e0c[-1]
        while e0 < t[-1]:
            starts.append(e0)
            nxt = e0 + 40 * T
            if np.any((busy_dn > e0) & (busy_dn < nxt + T / 2)) or nxt + T / 2 > t[-1]:
                break                                       # busy fell: no frame follows at once
            e0 = clk_up[np.argmin(np.abs(clk_up - nxt))]
    out = []
    for e0 in starts:
        if e0 + 40 * T + 20e-9 > t[-1]:
            break                                           # frame not finished
        e = lambda k: e0 + k * T                            # noqa: E731
        v = []
        for i in range(31):
            up = at(t, s["v(xadc.up)"], e(i + 2) - 2e-9) > thr
            dn = at(t, s["v(xadc.dn)"], e(i + 2) - 2e-9) > thr
            v.append(1 if up and not dn else (-1 if dn and not up else 0))
        sb = [at(t, s[f"v(xadc.sb{k}r)"], e(39) + T / 2 - 5e-9) > thr for k in range(6)]
        b0 = at(t, s["v(xadc.sarq)"], e(40) - 2e-9) > thr
        d = sum(int(x) << k for k, x in enumerate(sb[1:], 1)) + int(b0)
        s2 = ctrl_ref.two_s(v)
        code, ovr, raw = ctrl_ref.reconstruct(s2, d - 32, gain)
        # the code on dout: 20 ns after drdy rises at the end of this frame
        dr = drdy_up[(drdy_up > e(39)) & (drdy_up < e(41))]
        if len(dr) == 0:
            raise BenchError(f"no drdy at the end of the frame from {e0 * 1e6:.3f} us")
        word = sum(int(at(t, s[f"v(d{k})"], dr[0] + 20e-9) > thr) << k for k in range(14))
        dout = word - (1 << 14) if word >= 1 << 13 else word
        ovr_pin = int(at(t, s["v(ovr)"], dr[0] + 20e-9) > thr)
        w2 = s["v(xadc.w2p)"] - s["v(xadc.w2n)"]
        tpn = s["v(xadc.xs.tp)"] - s["v(xadc.xs.tn)"]
        trials, tp_at = [], []
        for k in range(34, 40):                             # trial of bit 39 - k, decided at c(k)'s fall
            bit = 39 - k
            tr = sum(int(sb[j]) << j for j in range(bit + 1, 6)) + (1 << bit)
            trials.append(tr)
            tp_at.append(at(t, tpn, e(k) + T / 2 - 1e-9))
        out.append({
            "e0_us": e0 * 1e6, "v": v, "s2": s2, "d": d, "code": code, "ovr": ovr, "raw": raw,
            "dout": dout, "ovr_pin": ovr_pin, "readout_ok": dout == code and ovr_pin == ovr,
            "w2_hold_mv": 1e3 * at(t, w2, e(32) + T / 2 + 30e-9),        # 30 ns after the hold
            "w2_pre_hold_mv": 1e3 * at(t, w2, e(32) + T / 2 - 2e-9),
            "w2_smp_mv": 1e3 * at(t, w2, e(34) - 2e-9),                  # as sampling ends
            "tpn_smp_mv": 1e3 * at(t, tpn, e(34) - 2e-9),
            "trials": trials, "tpn_dec_mv": [1e3 * x for x in tp_at],
        })
    return out


def ideal_code(vin):
    return 8192 * vin / VREF


def run_conversions(hdr, netlist, work: Path, ctrim, gain, vins, jobs, **deck_kw):
    """One conversion deck per input, `jobs` ngspice runs side by side, each in its own folder.
    Returns a list of (vin, frames, cpu_s); a run that stops raises BenchError."""
    vdd = corner_vdd(hdr)

    def one(k_vin):
        k, vin = k_vin
        d = work / f"in{k:02d}"
        d.mkdir(parents=True, exist_ok=True)
        deck = d / "conv.sp"
        deck.write_text(conv_deck(hdr, netlist, ctrim, gain, vin, **deck_kw))
        try:
            _, cpu = ngspice(deck, d / "conv.log")
        except BenchError as exc:
            return vin, None, 0.0, str(exc)
        t, s = load_frame(d / "frame.txt")
        return vin, frames_read(t, s, vdd, gain), cpu, ""

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, enumerate(vins)))


# ------------------------------------------------------------------ the trim search
# ctrim from int1's time constant; the residue's weight from what the SAR reads in a frame.
# The weight (level*T^2 of the loop's double integral per SAR code step) is the product of two
# block measurements in the frame's timing (doc/failures.md, "The residue's weight"):
#   g2        w2 per level*T^2 of the double integral of the input, int1 and int2 released at a
#             window's start, fed a pattern +u, -u (2 T each) inside the window, held half a period
#             later as at c32 1/2, and read as the SAR samples it (the hold step included);
#   step      the SAR's code step in volts of w2 as its own comparator decides in a frame: the w2
#             thresholds of two trial codes near the ends of its range, each found by bisection on
#             the last trial of a search path that sampling and the real timing lead to.
# gain = 256 * (step / g2) / 0.05, the word that makes D2's weight in the reconstruction the one
# that the SAR reads.
RC1_NOM = 350e-9             # R_in*C1 at the nominal trim (doc/interfaces.md)
G2_NOM = 0.375               # V of w2 per level*T^2
LEVEL = 0.9                  # V differential per level at the input
TRIM_LAW = [0.8 + 0.065 * k for k in range(8)]   # C1/C1nom against ctrim
STEP_NOM = 0.01875           # V of w2 per SAR code step, as drawn
TRIM_U = 0.25                # levels: the pattern's amplitude (x2 = 4u = 1.0 level*T^2, w2 ~0.375 V)
TRIM_CODES = (11, 53)        # trial codes whose thresholds set the step: w2 near -0.39 and +0.39 V
TRIM_E0 = 375e-9             # the trim deck's first rising edge (c0); EN at 20 ns


# the trim decks' supplies: from all-zero (uic), a 20 ns ramp of the supply and the reference, EN
# with it; the references through 10 ohm as the converter's bench gives them
POWER_UP = """.options method=gear reltol=1e-4
* powered up from all-zero (uic) with a 20 ns supply ramp; EN at 20 ns
Vdd vdd 0 pwl(0 0 20n {vdd})
Vrp vrpx 0 pwl(0 0 20n 0.6)
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Ven enx 0 pwl(0 0 20n {vdd})
Ren enx en 50"""


def pattern_pwl(t1, u):
    """The differential input pattern in volts: 0, +u for 2 T from t1, -u for 2 T, 0; edges of 1 ns
    centred on their nominal instants, so the double integral is 4 u (level*T^2) exactly."""
    v = LEVEL * u
    e = 0.5e-9
    pts = [(0, 0), (t1 - e, 0), (t1 + e, v), (t1 + 2 * T - e, v), (t1 + 2 * T + e, -v),
           (t1 + 4 * T - e, -v), (t1 + 4 * T + e, 0)]
    return pts


def integ_deck(header, netlist, ctrim, u=TRIM_U):
    """INT1 + INT2 with bias and their loads (quantizer and SAR idle, DAC at zero) in two windows:
    reset, release at a rising edge, the input pattern +u/-u inside the window, hold at the falling
    edge 5.5 T after the release (as at c32 1/2); the second window with the pattern negated.
    Prints slope (w1's slope over the +u phase, V/s), w2a and w2b (w2 as the SAR samples it, 1.5 T
    after the hold), and the input CM pattern's double integral in level*T^2 (x2_in)."""
    c = bits(ctrim, 3)
    e = lambda k: TRIM_E0 + k * T                   # noqa: E731  rising edges
    w1, w2 = 1, 12                                  # the two windows start at e(1) and e(12)
    def win_pts(k0, sgn):
        return [(t, sgn * vv) for t, vv in pattern_pwl(e(k0) + T / 2, u)][1:]
    pts = [(0, 0)] + win_pts(w1, 1) + win_pts(w2, -1)
    pw = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    # reset (int1, int2) and hold (int2) through 5 kOhm with 0.5 ns edges, at the edges the frame uses
    def rst_pts():
        out = [(0, 1)]
        for k0 in (w1, w2):
            out += [(e(k0), 1), (e(k0) + 0.5e-9, 0), (e(k0 + 5) + T / 2, 0), (e(k0 + 5) + T / 2 + 0.5e-9, 1)]
        return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in out)
    def rst2_pts():
        out = [(0, 1)]
        for k0 in (w1, w2):
            out += [(e(k0), 1), (e(k0) + 0.5e-9, 0), (e(k0 + 9), 0), (e(k0 + 9) + 0.5e-9, 1)]
        return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in out)
    t_a, t_b = e(w1 + 7) - 2e-9, e(w2 + 7) - 2e-9        # as sampling ends, 1.5 T after the hold
    t_end = e(w2 + 8)
    return f"""LOISA trim: integrators' time constant and the double integral's gain, in the frame's timing
{header}
.include {netlist}
{POWER_UP}
Vpat pat 0 pwl({pw})
Bip vipx 0 v = 0.3 + v(pat) / 2
Bin vinx 0 v = 0.3 - v(pat) / 2
Rip vipx vinp 10
Rin vinx vinn 10
Vc2 c2x 0 {{{c[2]}*vdd}}
Vc1 c1x 0 {{{c[1]}*vdd}}
Vc0 c0x 0 {{{c[0]}*vdd}}
Rc2 c2x ct2 5k
Rc1 c1x ct1 5k
Rc0 c0x ct0 5k
Vr rx 0 pwl({rst_pts()})
Vr2 r2x 0 pwl({rst2_pts()})
Rr rx rst1 5k
Rh rx hold2 5k
Rr2 r2x rst2 5k
Xbias en ib1 ib2 vdd 0 bias
Xi1 vinp vinn vg1p vg1n w1p w1n w1p w1n rst1 ct2 ct1 ct0 en ib1 vdd 0 int1
Xi2 w1p w1n vg2p vg2n w2p w2n w2p w2n rst2 hold2 ct2 ct1 ct0 en ib2 vdd 0 int2
* loads: the DAC at zero (dac_zero high, taken by its latch on a running clock), the quantizer idle,
* the SAR sampling (smp high: its array on w2, as while w2 is read)
Vckd ckdx 0 pulse(0 {{vdd}} {TRIM_E0 - T} 0.5n 0.5n {T / 2 - 0.5e-9} {T})
Rckd ckdx ckd 50
Xq vinp vinn w1p w1n w2p w2n dsp dsn 0 qh ql en vrefp vrefn vdd 0 quant
Xd 0 0 vdd ckd vrefp vrefn vg1p vg1n dsp dsn up dn en vdd 0 dac
Vsm smx 0 {{vdd}}
Rsm smx smp 5k
Xs w2p w2n smp 0 0 0 0 0 0 vdd sarq vrefp vrefn en vdd 0 sar
XCW1 w1p 0 cparasitic c=30f
XCW2 w1n 0 cparasitic c=30f
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
.options reltol=1e-3
.tran 1n {t_end} 0 1n uic
.control
set num_threads=1
run
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
meas tran w1a find w1 at={e(w1) + T}
meas tran w1b find w1 at={e(w1) + 2 * T}
meas tran w2a find w2 at={t_a}
meas tran w2b find w2 at={t_b}
meas tran w1end find w1 at={e(w1 + 5) + T / 2 - 2e-9}
let slope = (w1b - w1a) / {T}
echo "slope = $&slope"
echo "w2a = $&w2a"
echo "w2b = $&w2b"
echo "w1end = $&w1end"
.endc
.end
"""


def sar_path(dt):
    """Trial codes of a search whose last trial is dt (odd), and the decisions before it."""
    trials, decs, dd = [], [], 0
    for bit in range(5, -1, -1):
        trial = dd | (1 << bit)
        trials.append(trial)
        if bit > 0:
            keep = (dt >> bit) & 1
            decs.append(keep)
            dd = trial if keep else dd
    assert trials[-1] == dt
    return trials, decs


def sar_trim_deck(header, netlist, dt, lo, hi, steps):
    """The SAR in a frame's timing, w2 from a source with op-amp 2's held output impedance (1 kOhm)
    and the top level's 40 fF of wire a side, references through 10 ohm (the DAC and the quantizer
    on them as in the converter moved the thresholds by 0.07 %, tt, and cost 3x the time): smp for one cycle (the comparator resting in reset), then the six
    trials of the search path that ends on trial code dt, the bits from the logic through 5 kOhm
    with 0.2 ns edges 0.4 ns after each rising clock edge. A bisection on w2 finds the threshold of
    the last trial. Prints thr_mv (w2 at the SAR's pins where the last decision flips) and, from a
    last run at the threshold, the top plates' difference before each trial (tpn1..tpn6) and the
    decisions before the last (q0..q4), which must follow the path."""
    trials, decs = sar_path(dt)
    e = lambda k: 150e-9 + k * T                    # noqa: E731  c0 (sampling) starts at e(0)
    def bit_pwl(b):
        lv = [0] + [(tr >> b) & 1 for tr in trials]     # cycle c0 (sampling: sb = 0), c1..c6 the trials
        pts = [(0, lv[0])]
        for k in range(1, 7):
            t0 = e(k) + 0.4e-9
            pts += [(t0, lv[k - 1]), (t0 + 0.2e-9, lv[k])]
        return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in pts)
    decs_meas = "\n".join(f"meas tran q{k} find v(sar_q) at={e(k + 2) - 2e-9}\necho \"q{k} = $&q{k}\""
                          for k in range(len(decs)))
    tpn_meas = "let tpd = v(xs.tp) - v(xs.tn)\n" + "\n".join(
        f"meas tran tpn{k} find tpd at={e(k) + T / 2 - 1e-9}\necho \"tpn{k} = $&tpn{k}\"" for k in range(1, 7))
    return f"""LOISA trim: the SAR's threshold at trial code {dt} in a frame's timing
{header}
.include {netlist}
{POWER_UP}
Vck ck0 0 pulse(0 {{vdd}} {e(0) - T} 0.5n 0.5n {T / 2 - 0.5e-9} {T})
Rck ck0 clk 50
* smp high until c1 (from t = 0, so the top plates follow w2 through the power-up), the bits as the
* search path sets them at c1 .. c6
Vsm smp0 0 pwl(0 {{vdd}} {e(1) + 0.4e-9} {{vdd}} {e(1) + 0.6e-9} 0)
Rsm smp0 smp 5k
{chr(10).join(f"Vb{b} b{b}x 0 pwl({bit_pwl(b)})" + chr(10) + f"Rb{b} b{b}x b{b} 5k" for b in range(6))}
Vcm cm 0 0.45
Vw2 wd 0 dc 0
Ep w2px cm wd 0 0.5
En w2nx cm wd 0 -0.5
Rwp w2px w2p 1k
Rwn w2nx w2n 1k
XCW3 w2p 0 cparasitic c=40f
XCW4 w2n 0 cparasitic c=40f
Cq sar_q 0 5f
Xs w2p w2n smp b5 b4 b3 b2 b1 b0 clk sar_q vrefp vrefn en vdd 0 sar
.control
set num_threads=1
save v(sar_q) v(w2p) v(w2n) v(xs.tp) v(xs.tn)
setplot const
let vh = 0.6
let bad = 0
let wlo = {lo}
let whi = {hi}
let it = 0
let wm = 0
let wpin = 0
while it lt {steps}
  let const.wm = (wlo + whi) / 2
  alter vw2 dc = const.wm
  tran 0.5n {e(7)} 0 2n uic
  meas tran qf find v(sar_q) at={e(7) - 2e-9}
  let wdif = v(w2p) - v(w2n)
  meas tran wp find wdif at={e(1) - 2e-9}
  let const.wpin = wp
  let qb = qf gt vh
  if qb
    let const.whi = wm
  else
    let const.wlo = wm
  end
  destroy all
  let const.it = it + 1
end
let thr = 1000 * (wlo + whi) / 2
* the w2 at the pins differs from the source's by the loads' divider: scale by the last run's ratio
let scl = wpin / wm
let thrp = thr * scl
let inside = (wlo gt {lo + 1e-6}) & (whi lt {hi - 1e-6})
if inside
  echo "thr_mv = $&thrp"
else
  echo "threshold outside the bracket"
end
* the top plates' difference before each trial's decision, at the threshold (the static step)
alter vw2 dc = const.wm
tran 0.5n {e(7)} 0 2n uic
{tpn_meas}
{decs_meas}
.endc
.end
"""


def _need(v, keys, what):
    for k in keys:
        if k not in v:
            raise BenchError(f"{what} printed no {k}")


def _integ(header, netlist, work, code):
    deck = work / f"trim_integ_c{code}.sp"
    deck.write_text(integ_deck(header, netlist, code))
    out, cpu = ngspice(deck, work / f"trim_integ_c{code}.log")
    v = values(out)
    _need(v, ("slope", "w2a", "w2b", "w1end"), deck.name)
    return v, cpu


def _sar(header, netlist, work, dt):
    # bracket: the code step between 15 and 20.5 mV of w2 (drawn 18.75), an offset of +-10 mV
    n = dt - 32
    lo, hi = sorted((n * 0.015, n * 0.0205))
    deck = work / f"trim_sar_{dt}.sp"
    deck.write_text(sar_trim_deck(header, netlist, dt, lo - 0.01, hi + 0.01, 7))
    out, cpu = ngspice(deck, work / f"trim_sar_{dt}.log")
    v = values(out)
    trials, decs = sar_path(dt)
    _need(v, ["thr_mv"] + [f"tpn{k}" for k in range(1, 7)] + [f"q{k}" for k in range(len(decs))], deck.name)
    if [int(v[f"q{k}"] > 0.6) for k in range(len(decs))] != decs:
        raise BenchError(f"{deck.name}: the SAR left the search path before its last trial")
    tpn = np.array([v[f"tpn{k}"] for k in range(1, 7)])
    static = -np.polyfit(np.array(trials, float), tpn, 1)[0]       # V of tp - tn per code
    return v["thr_mv"] * 1e-3, static, cpu


def _read_figs(vi, sars):
    """The trim's figures from the integrators' run and the SAR's two thresholds."""
    g2 = (vi["w2a"] - vi["w2b"]) / (2 * 4 * TRIM_U)     # V of w2 per level*T^2 of the loop's integral
    (t_lo, st_lo, _), (t_hi, st_hi, _) = sars
    step = (t_hi - t_lo) / (TRIM_CODES[1] - TRIM_CODES[0])   # V of w2 per code step, as decided
    return {"tau1_ns": LEVEL * TRIM_U / vi["slope"] * 1e9, "g2_v": g2,
            "sar_step_read_mv": step * 1e3, "sar_step_static_mv": (st_lo + st_hi) / 2 * 1e3,
            "sar_thr_lo_mv": t_lo * 1e3, "sar_thr_hi_mv": t_hi * 1e3,
            "residue_weight": step / g2, "w1_end_mv": vi["w1end"] * 1e3}


def trim_read(header, netlist, work: Path, ctrim):
    """The trim's two measurements at the conditions `header` describes, with ctrim given (the
    model reads the residue's weight at the corner's own supply and temperature)."""
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as ex:
        fi = ex.submit(_integ, header, netlist, work, ctrim)
        fs = [ex.submit(_sar, header, netlist, work, dt) for dt in TRIM_CODES]
        vi, ci = fi.result()
        sars = [f.result() for f in fs]
    return _read_figs(vi, sars), ci + sum(c for _, _, c in sars)


def trim(hdr27, netlist, work: Path):
    """The trim search at 27 C and 1.2 V on the corner's models (R3): ctrim from int1's time constant,
    then gain from the residue's weight as the SAR reads it in a frame. Returns (ctrim, gain, figures)."""
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as ex:
        f3 = ex.submit(_integ, hdr27, netlist, work, 3)
        fs = [ex.submit(_sar, hdr27, netlist, work, dt) for dt in TRIM_CODES]
        v3, cpu = f3.result()
        sars = [f.result() for f in fs]
    cpu += sum(c for _, _, c in sars)
    tau3 = LEVEL * TRIM_U / v3["slope"]           # R_in*C1 at code 3: w1 = 0.9 V u t / (R_in C1)
    ctrim = min(range(8), key=lambda k: abs(tau3 * TRIM_LAW[k] / TRIM_LAW[3] - RC1_NOM))
    if ctrim == 3:
        v = v3
    else:
        v, c = _integ(hdr27, netlist, work, ctrim)
        cpu += c
    figs = _read_figs(v, sars)
    gain = int(round(256 * figs["residue_weight"] / 0.05))
    if not 0 < gain < 1024:
        raise BenchError(f"gain word {gain} out of range (g2 = {figs['g2_v']}, step = {figs['sar_step_read_mv']} mV)")
    figs.update(tau1_code3_ns=tau3 * 1e9, trim_cpu_s=cpu)
    return ctrim, gain, figs


def timing_deck(header, netlist, ctrim):
    """The DAC's timing against the window's, as the converter clocks them: int1 with its bias and
    the DAC, both clocked by the real clkbuf from the clock pin (8 MHz through 50 ohm); clkbuf's window
    requests (wz, wr) and the DAC's inputs (q_hi, dac_zero) from the logic's side through 5 kOhm, in
    the cycle before the edge that takes them. A DC input of 0.25 level; the window opens at the rising edge e5 and the
    DAC applies +1 from the next falling edge. w1's ramp before the DAC acts, extrapolated to zero, gives
    the effective release; the intersection of the ramps before and after gives the effective DAC
    edge. Prints t_rel_ns (release after e5) and t_dac_ns (DAC edge after the falling edge)."""
    c = bits(ctrim, 3)
    e = lambda k: 62.5e-9 + k * T                 # noqa: E731  the clock pin's rising edges
    u = 0.25
    def pw(points):
        return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points)
    def step_at(k, a, b):
        # mid-cycle: captured by the next edge of its latch, as the logic's change after clk's edge is
        return [(0, a), (e(k) + 30e-9, a), (e(k) + 30.2e-9, b)]
    return f"""LOISA model timing: the DAC's edge against the window's opening
{header}
.include {netlist}
{POWER_UP}
Vip vipx 0 {0.3 + LEVEL * u / 2}
Vin vinx 0 {0.3 - LEVEL * u / 2}
Rip vipx vinp 10
Rin vinx vinn 10
Vck ckx 0 pulse(0 {{vdd}} {e(0)} 0.5n 0.5n {T / 2 - 0.5e-9} {T})
Rck ckx clkin 50
Vc2 ct2 0 {{{c[2]}*vdd}}
Vc1 ct1 0 {{{c[1]}*vdd}}
Vc0 ct0 0 {{{c[0]}*vdd}}
* the logic's side, as in a frame from c0 = c4: wr low from c4 (the window opens at e5, c1's edge), wz
* low from c5; dac_zero low from c4, q_hi high from c5 (the DAC applies +1 from c5 1/2)
Vwz wzx 0 pwl({pw(step_at(5, 1, 0))})
Vwr wrx 0 pwl({pw(step_at(4, 1, 0))})
Vr2 r2x 0 pwl({pw(step_at(4, 1, 0))})
Vdz dzx 0 pwl({pw(step_at(4, 1, 0))})
Vqh qhx 0 pwl({pw(step_at(5, 0, 1))})
Rwz wzx wz 5k
Rwr wrx wr 5k
Rr2 r2x r2r 5k
Rdz dzx dz 5k
Rqh qhx qh 5k
Xbias en ib1 ib2 vdd 0 bias
Rib2 ib2 0 20k
Xck clkin en wz wr r2r clk rst1 hold2 rst2 vdd 0 clkbuf
Xi1 vinp vinn vg1p vg1n w1p w1n w1p w1n rst1 ct2 ct1 ct0 en ib1 vdd 0 int1
Xd qh 0 dz clk vrefp vrefn vg1p vg1n dsp dsn up dn en vdd 0 dac
XCW1 w1p 0 cparasitic c=30f
XCW2 w1n 0 cparasitic c=30f
XCW5 dsp 0 cparasitic c=20f
XCW6 dsn 0 cparasitic c=20f
.options reltol=1e-4
.tran 0.1n {e(7)} 0 0.5n uic
.control
set num_threads=1
run
let w1 = v(w1p) - v(w1n)
* the ramp before the DAC acts: 10 .. 50 ns after e5; after it: 10 .. 55 ns after the falling edge
meas tran a1 find w1 at={e(5) + 10e-9}
meas tran a2 find w1 at={e(5) + 50e-9}
meas tran b1 find w1 at={e(5) + T / 2 + 15e-9}
meas tran b2 find w1 at={e(5) + T / 2 + 55e-9}
let s1 = (a2 - a1) / 40e-9
let s2 = (b2 - b1) / 40e-9
let t0 = {e(5) + 10e-9} - a1 / s1
let tx = ({e(5) + T / 2 + 15e-9} * s2 - {e(5) + 10e-9} * s1 - b1 + a1) / (s2 - s1)
let t_rel_ns = (t0 - {e(5)}) * 1e9
let t_dac_ns = (tx - {e(5) + T / 2}) * 1e9
echo "t_rel_ns = $&t_rel_ns"
echo "t_dac_ns = $&t_dac_ns"
.endc
.end
"""


def dac_timing(header, netlist, work: Path, ctrim):
    """(t_rel_ns, t_dac_ns, CPU s) of timing_deck at the conditions `header` describes."""
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "timing.sp"
    deck.write_text(timing_deck(header, netlist, ctrim))
    out, cpu = ngspice(deck, work / "timing.log")
    v = values(out)
    _need(v, ("t_rel_ns", "t_dac_ns"), deck.name)
    return v["t_rel_ns"], v["t_dac_ns"], cpu
