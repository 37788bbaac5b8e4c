#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
T = 125e-9                   # clock period
VIN = 0.3                    # differential test input (V)
VREF = 0.6
IDEAL = round(8192 * VIN / VREF)
RC1_NOM = 350e-9             # R_in*C1 at the nominal trim (doc/interfaces.md)
G2_NOM = 0.375               # V of w2 per level*T^2
LEVEL = 0.9                  # V differential per level at the input
TRIM_LAW = [0.8 + 0.065 * k for k in range(8)]   # C1/C1nom against ctrim


def fail(msg):
    print(f"adc bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/loisa.toml adc)")
    return value


def header_at(text, temp=None, vdd=None):
    """The corner's header, with its temperature and supply replaced where asked."""
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            fail("the header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if n != 1:
            fail("the header has no single .param vdd line")
    return text


def ngspice(deck: Path, log: Path):
    r0 = os.times()
    with open(log, "w") as out:            # written as it runs, so a long run can be watched
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    r1 = os.times()
    cpu = (r1.children_user - r0.children_user) + (r1.children_system - r0.children_system)
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|timestep too small|singular matrix|aborted).*$", text)
    if proc.returncode != 0 or bad:
        fail(f"ngspice failed on {deck.name} ({bad[0].strip() if bad else 'exit ' + str(proc.returncode)}); log {log}")
    return text, cpu


def values(text):
    out = {}
    for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        out[m[1]] = float(m[2])
    return out


def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def trim_deck(header, netlist, ctrim, vin):
    """INT1 + INT2 with bias and loads: reset, release, integrate +vin, hold; then the same with -vin."""
    c = bits(ctrim, 3)
    t_rel1, t_rel2 = 300e-9, 1.2e-6
    w = 4 * T                                    # integrate for 4 periods: x1 <= 0.6, x2 <= 1.2
    return f"""LOISA trim search: integrators' time constants and double-integration gain
{header}
.include {netlist}
.options method=gear reltol=1e-4
* powered up from all-zero (uic) with a 20 ns supply ramp: no operating point to search
Vdd vdd 0 pwl(0 0 20n {{vdd}})
Vrp vrpx 0 pwl(0 0 20n 0.6)
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 pwl(0 {0.3 + vin / 2} {t_rel2 - 300e-9} {0.3 + vin / 2} {t_rel2 - 300e-9 + 1e-9} {0.3 - vin / 2})
Vin vinx 0 pwl(0 {0.3 - vin / 2} {t_rel2 - 300e-9} {0.3 - vin / 2} {t_rel2 - 300e-9 + 1e-9} {0.3 + vin / 2})
Rip vipx vinp 10
Rin vinx vinn 10
Ven enx 0 pwl(0 0 20n {{vdd}})
Ren enx en 50
Vc2 c2x 0 {{{c[2]}*vdd}}
Vc1 c1x 0 {{{c[1]}*vdd}}
Vc0 c0x 0 {{{c[0]}*vdd}}
Rc2 c2x ct2 5k
Rc1 c1x ct1 5k
Rc0 c0x ct0 5k
* reset of INT1 and INT2 released together, INT2 held (and INT1 reset) w later, 0.5 ns edges through 5 kOhm
Vr rx 0 pwl(0 {{vdd}} {t_rel1} {{vdd}} {t_rel1 + 0.5e-9} 0 {t_rel1 + w} 0 {t_rel1 + w + 0.5e-9} {{vdd}}
+ {t_rel2} {{vdd}} {t_rel2 + 0.5e-9} 0 {t_rel2 + w} 0 {t_rel2 + w + 0.5e-9} {{vdd}})
Vr2 r2x 0 pwl(0 {{vdd}} {t_rel1} {{vdd}} {t_rel1 + 0.5e-9} 0 {t_rel1 + w + 200e-9} 0 {t_rel1 + w + 200e-9 + 0.5e-9} {{vdd}}
+ {t_rel2} {{vdd}} {t_rel2 + 0.5e-9} 0 {t_rel2 + w + 200e-9} 0 {t_rel2 + w + 200e-9 + 0.5e-9} {{vdd}})
Rr rx rst1 5k
Rh rx hold2 5k
Rr2 r2x rst2 5k
Xbias en ib1 ib2 vdd 0 bias
Xi1 vinp vinn vg1p vg1n w1p w1n w1p w1n rst1 ct2 ct1 ct0 en ib1 vdd 0 int1
Xi2 w1p w1n vg2p vg2n w2p w2n w2p w2n rst2 hold2 ct2 ct1 ct0 en ib2 vdd 0 int2
* loads: the DAC at zero (dac_zero high, taken by its latch on a running clock), the quantizer and
* the SAR idle
Vckd ckdx 0 pulse(0 {{vdd}} {T / 2} 0.5n 0.5n {T / 2 - 0.5e-9} {T})
Rckd ckdx ckd 50
Xq vinp vinn w1p w1n w2p w2n dsp dsn 0 qh ql en vrefp vrefn vdd 0 quant
Xd 0 0 vdd ckd vrefp vrefn vg1p vg1n dsp dsn up dn en vdd 0 dac
Xs w2p w2n 0 0 0 0 0 0 0 0 sarq vrefp vrefn en vdd 0 sar
.options reltol=1e-3
.tran 2n {t_rel2 + w + 250e-9} 0 2n uic
.control
run
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
meas tran w1a find w1 at={t_rel1 + 1 * T}
meas tran w1b find w1 at={t_rel1 + 3 * T}
meas tran w2p find w2 at={t_rel1 + w + 100e-9}
meas tran w2n find w2 at={t_rel2 + w + 100e-9}
let slope = (w1b - w1a) / {2 * T}
echo "slope = $&slope"
echo "w2pos = $&w2p"
echo "w2neg = $&w2n"
.endc
.end
"""


def trim(hdr, netlist, work):
    """ctrim from INT1's time constant at the nominal code, then gain from the double integral."""
    vin = 0.12                                  # u = 0.133 level: x1 <= 0.53, x2 <= 1.07 over 4 T
    found = {}
    for code in (3,):
        deck = work / f"trim_c{code}.sp"
        deck.write_text(trim_deck(hdr, netlist, code, vin))
        out, _ = ngspice(deck, work / f"trim_c{code}.log")
        v = values(out)
        for key in ("slope", "w2pos", "w2neg"):
            if key not in v:
                fail(f"trim deck printed no {key}")
        found[code] = v
    tau3 = vin / found[3]["slope"]              # R_in*C1 at code 3 (w1 = vin t / (R_in C1))
    # the code whose C1 brings R_in*C1 nearest its nominal
    ctrim = min(range(8), key=lambda k: abs(tau3 * TRIM_LAW[k] / TRIM_LAW[3] - RC1_NOM))
    v = found[3]
    if ctrim != 3:
        deck = work / "trim_final.sp"
        deck.write_text(trim_deck(hdr, netlist, ctrim, vin))
        out, _ = ngspice(deck, work / "trim_final.log")
        v = values(out)
        for key in ("slope", "w2pos", "w2neg"):
            if key not in v:
                fail(f"final trim deck printed no {key}")
    x2_true = (vin / LEVEL) * 4 ** 2 / 2         # level*T^2 after 4 T
    g2 = (v["w2pos"] - v["w2neg"]) / (2 * x2_true)
    gain = int(round(256 * G2_NOM / g2))
    if not 0 < gain < 1024:
        fail(f"gain word {gain} out of range (g2 = {g2})")
    return ctrim, gain, {"tau1_ns": vin / v["slope"] * 1e9, "tau1_code3_ns": tau3 * 1e9, "g2_v": g2}


def adc_deck(hdr, netlist, ctrim, gain, wake, t_end, method, xtrtol, frames, maxstep, cshunt, rshunt, reltol, vin):
    c = bits(ctrim, 3)
    g = bits(gain, 10)
    t_en = 100e-9
    t_start = t_en + wake * 1e-6
    t_stop = t_start + (frames - 0.5) * 40 * T  # START held high over the frames
    hi = "{vdd}"
    pins = " ".join(f"d{k}" for k in range(13, -1, -1))
    loisa = (ROOT / "spice" / "loisa.sp").read_text().replace("$ROOT", str(ROOT))
    loisa += (ROOT / "benches" / "logic_standin.sp").read_text()
    gsrc = "\n".join(f"Vg{k} g{k} 0 {{{g[k]}*vdd}}" for k in range(10))
    xset = f"set xtrtol={xtrtol}" if xtrtol else ""
    return f"""LOISA adc: EN, {wake} us, conversions of {vin:.6g} V differential
{hdr}
.include {netlist}
{loisa}
.options method=gear reltol=1e-4
* powered up from all-zero (uic) with a 20 ns supply ramp; EN rises at 100 ns
Vdd vdd 0 pwl(0 0 20n {hi})
Vrp vrpx 0 pwl(0 0 20n 0.6)
Rrp vrpx vrefp 10
Vrn vrnx 0 0
Rrn vrnx vrefn 10
Vip vipx 0 {0.3 + vin / 2}
Rip vipx vinp 10
Vin vinx 0 {0.3 - vin / 2}
Rin vinx vinn 10
Vck ckx 0 pulse(0 {hi} {T / 2} 0.5n 0.5n {T / 2 - 0.5e-9} {T})
Rck ckx clkin 50
Ven enx 0 pwl(0 0 {t_en} 0 {t_en + 0.5e-9} {hi})
Ren enx en 50
Vst stx 0 pwl(0 0 {t_start} 0 {t_start + 0.5e-9} {hi} {t_stop} {hi} {t_stop + 0.5e-9} 0)
Rst stx start 50
Vc2 ct2 0 {{{c[2]}*vdd}}
Vc1 ct1 0 {{{c[1]}*vdd}}
Vc0 ct0 0 {{{c[0]}*vdd}}
{gsrc}
Xadc vinp vinn vrefp vrefn clkin en start ct2 ct1 ct0 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0
+ {pins} drdy busy ovr vdd 0 loisa
.save v(drdy) v(ovr) {' '.join(f'v(d{k})' for k in range(14))} i(vdd) v(en) v(xadc.clk) v(xadc.lrstn)
.save v(xadc.vg1p) v(xadc.vg1n) v(xadc.rst1)
* {method} integration, trtol {xtrtol or 1} with the XSPICE devices (ngspice sets 1 unless xtrtol
* keeps it), reltol {reltol:g}, a 5 ns largest step: gear with trtol 7 ran 1.75x to 2x the speed of
* trtol 1 with the same codes (reltol 2e-3 on top ran 2.8x but moved codes by up to 4 LSB at fast;
* trapezoidal integration, and KLU, stopped on "timestep too small" at clock edges);
* cshunt: {cshunt * 1e15:g} fF from every node to ground, below any drawn node's wiring (without it a
* node with no capacitance of its own stopped the run); rshunt: {rshunt:g} ohm from every node to
* ground, so that no node floats at a NaN (a node left with no DC path stopped the run at tt with
* int1 extracted); doc/failures.md
.options reltol={reltol} method={method}{' xmu=0.4' if method == 'trap' else ''} cshunt={cshunt} rshunt={rshunt}
.tran {maxstep} {t_end} 0 {maxstep} uic
.control
{xset}
run
wrdata codes.txt v(drdy) v(ovr) {' '.join(f'v(d{k})' for k in range(14))} i(vdd) v(en) v(xadc.clk) v(xadc.lrstn)
wrdata vg.txt v(xadc.vg1p) v(xadc.vg1n) v(xadc.rst1)
echo "t_start = {t_start}"
.endc
.end
"""


def read_codes(path, vdd):
    data = np.loadtxt(path)
    t = data[:, 0]
    cols = data[:, 1::2]                        # wrdata writes time, value pairs
    drdy, ovr, dbits, ivdd = cols[:, 0], cols[:, 1], cols[:, 2:16], cols[:, 16]
    thr = vdd / 2
    rises = np.nonzero((drdy[1:] > thr) & (drdy[:-1] <= thr))[0] + 1
    codes, times = [], []
    for r in rises:
        k = min(r + int(np.searchsorted(t[r:], t[r] + 20e-9)), len(t) - 1)   # 20 ns after drdy rises
        word = sum(int(dbits[k, b] > thr) << b for b in range(14))
        codes.append(word - (1 << 14) if word >= 1 << 13 else word)
        times.append(t[r])
    return codes, times, t, ivdd, cols[:, 17:20]


def rising(t, v, thr):
    """Times at which v crosses thr upwards."""
    k = np.nonzero((v[1:] > thr) & (v[:-1] <= thr))[0]
    return t[k + 1]


def reset_edges(t, wake, vdd):
    """Clock edges between EN's rise and the release of the logic's reset (wake block)."""
    en, clk, rstn = wake[:, 0], wake[:, 1], wake[:, 2]
    t_en, t_rst = rising(t, en, vdd / 2), rising(t, rstn, vdd / 2)
    if len(t_en) == 0 or len(t_rst) == 0:
        fail("EN or the logic's reset never rose")
    edges = rising(t, clk, vdd / 2)
    return int(np.sum((edges > t_en[0]) & (edges < t_rst[0] + 1e-9)))


def vg_cm(path, vdd):
    """int1's virtual-ground CM where the DAC's zero level counts: c32 and the first half of c1."""
    data = np.loadtxt(path)
    t, vgp, vgn, rst = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    cm = (vgp + vgn) / 2
    ends = rising(t, rst, vdd / 2)                       # c32 1/2: the window closes
    starts = rising(t, -rst, -vdd / 2)                   # c1: the window opens
    if len(starts) == 0:
        fail("no integration window found in vg.txt")
    ends = [e for e in ends if e > starts[0]]            # the window's ends, not the power-up
    c32 = [cm[(t > e - T) & (t < e - 2e-9)] for e in ends]
    c1 = [cm[(t > b + 2e-9) & (t < b + T / 2)] for b in starts]
    c32 = np.concatenate(c32) if c32 else np.array([])
    c1 = np.concatenate(c1) if c1 else np.array([])
    if len(c32) == 0 or len(c1) == 0:
        fail("no integration window found in vg.txt")
    return {"vgcm_c32_min_v": c32.min(), "vgcm_c32_max_v": c32.max(),
            "vgcm_c1_min_v": c1.min(), "vgcm_c1_max_v": c1.max()}


def main():
    ap = argparse.ArgumentParser(description="LOISA adc bench (run through signoff)")
    ap.add_argument("--wake", type=float, default=1.0, help="us from EN to START")
    ap.add_argument("--method", default="gear", choices=["trap", "gear"], help="integration method of the conversion run")
    ap.add_argument("--xtrtol", type=int, default=7, help="trtol kept with XSPICE devices (0: ngspice's own, 1)")
    ap.add_argument("--reltol", type=float, default=1e-3, help="reltol of the conversion run")
    ap.add_argument("--cshunt", type=float, default=1e-15, help="capacitance from every node to ground in the conversion run (F)")
    ap.add_argument("--rshunt", type=float, default=1e10, help="resistance from every node to ground in the conversion run (ohm)")
    ap.add_argument("--maxstep", type=float, default=5e-9, help="largest time step of the conversion run (s)")
    ap.add_argument("--frames", type=int, default=3, choices=[1, 3],
                    help="conversions: 3 for the wake and code rows, 1 for a single code")
    ap.add_argument("--code", type=int, default=IDEAL,
                    help="the input as its ideal code (VREF/8192 a step); 683 (~0.05 V) is a loop pattern of 19 DAC transitions, 13 of them +1 <-> -1")
    args = ap.parse_args()
    hdr = Path(env("SIGNOFF_HEADER")).read_text()
    netlist = env("SIGNOFF_NETLIST")
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vvp = ROOT / "build" / "rtl" / "loisa_cosim.vvp"
    if not vvp.exists():
        fail(f"{vvp} is missing: run `make rtl` first")

    ctrim, gain, tfig = trim(header_at(hdr, temp=27, vdd=1.2), netlist, work)
    print(f"ctrim = {ctrim}")
    print(f"gain = {gain}")
    for k, v in tfig.items():
        print(f"{k} = {v:.6g}")

    t_end = 100e-9 + args.wake * 1e-6 + args.frames * 40 * T + 3 * T + 150e-9
    deck = work / "adc_run.sp"
    deck.write_text(adc_deck(hdr, netlist, ctrim, gain, args.wake, t_end, args.method, args.xtrtol, args.frames,
                             args.maxstep, args.cshunt, args.rshunt, args.reltol, args.code * VREF / 8192))
    out, cpu = ngspice(deck, work / "adc_run.log")
    codes, times, t, ivdd, wake = read_codes(work / "codes.txt", vdd)
    print(f"wake_reset_edges = {reset_edges(t, wake, vdd)}")
    if len(codes) < args.frames:
        fail(f"only {len(codes)} conversions finished (drdy pulses) by {t_end * 1e6:.2f} us")
    if args.frames == 1:
        print(f"code1 = {codes[0]}")
        print(f"code1_err_lsb = {abs(codes[0] - args.code)}")
    else:
        c1, c2, c3 = codes[:3]
        for k, c in enumerate(codes[:3], 1):
            print(f"code{k} = {c}")
        print(f"code_err_lsb = {abs(c3 - args.code)}")
        print(f"wake_err_lsb = {abs(c1 - c3)}")
        t_start = 100e-9 + args.wake * 1e-6
        sel = (t >= t_start) & (t <= times[2])
        integ = getattr(np, "trapezoid", None) or np.trapz
        ivdd_a = -integ(ivdd[sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print(f"ivdd_ma = {ivdd_a * 1e3:.4f}")
    for k, v in vg_cm(work / "vg.txt", vdd).items():
        print(f"{k} = {v:.4f}")
    print(f"sim_us_per_cpu_min = {t_end * 1e6 / (cpu / 60):.4g}")
    print(f"sim_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
