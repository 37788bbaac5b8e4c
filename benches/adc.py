#!/usr/bin/env python3
"""LOISA adc bench (run through signoff): the trim search, then the whole converter from
all-zero: EN, START `--wake` us later, conversions of a DC input; prints the codes, the code and
wake-up errors, the supply current and the reset's clock edges. With --trans-code, a one-conversion
deck of that input runs beside the main deck (the same trim, conv.run_conversions in `trans`) and prints
trans_code and trans_err_lsb. The decks and the readout are benches/conv.py's."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conv  # noqa: E402
from conv import T, VREF  # noqa: E402

VIN = 0.3                    # differential test input (V)
IDEAL = round(8192 * VIN / VREF)


def reset_edges(t, s, vdd):
    """Clock edges between EN's rise and the release of the logic's reset (wake block)."""
    t_en = conv.rising(t, s["v(en)"], vdd / 2)
    t_rst = conv.rising(t, s["v(xadc.lrstn)"], vdd / 2)
    if len(t_en) == 0 or len(t_rst) == 0:
        raise conv.BenchError("EN or the logic's reset never rose")
    edges = conv.rising(t, s["v(xadc.clk)"], vdd / 2)
    return int(np.sum((edges > t_en[0]) & (edges < t_rst[0] + 1e-9)))


def vg_cm(t, s, vdd):
    """int1's virtual-ground CM where the DAC's zero level counts: c32 and the first half of c1."""
    cm = (s["v(xadc.vg1p)"] + s["v(xadc.vg1n)"]) / 2
    rst = s["v(xadc.rst1)"]
    ends = conv.rising(t, rst, vdd / 2)                   # c32 1/2: the window closes
    starts = conv.rising(t, -rst, -vdd / 2)               # c1: the window opens
    if len(starts) == 0:
        raise conv.BenchError("no integration window found")
    ends = [e for e in ends if e > starts[0]]             # the window's ends, not the power-up
    c32 = [cm[(t > e - T) & (t < e - 2e-9)] for e in ends]
    c1 = [cm[(t > b + 2e-9) & (t < b + T / 2)] for b in starts]
    c32 = np.concatenate(c32) if c32 else np.array([])
    c1 = np.concatenate(c1) if c1 else np.array([])
    if len(c32) == 0 or len(c1) == 0:
        raise conv.BenchError("no integration window found")
    return {"vgcm_c32_min_v": c32.min(), "vgcm_c32_max_v": c32.max(),
            "vgcm_c1_min_v": c1.min(), "vgcm_c1_max_v": c1.max()}


def main():
    ap = argparse.ArgumentParser(description="LOISA adc bench (run through signoff)")
    ap.add_argument("--wake", type=float, default=1.0, help="us from EN to START")
    ap.add_argument("--frames", type=int, default=3, choices=[1, 3],
                    help="conversions: 3 for the wake and code rows, 1 for a single code")
    ap.add_argument("--code", type=int, default=IDEAL,
                    help="the input as its ideal code (VREF/8192 a step); 683 (~0.05 V) is a loop pattern of 19 DAC transitions, 13 of them +1 <-> -1")
    ap.add_argument("--trans-code", type=int, default=None,
                    help="also one conversion of this input (as its ideal code) in a deck beside the main one, with the same trim: "
                         "683 (~0.05 V) for the row code_transitions")
    args = ap.parse_args()
    hdr = Path(conv.env("SIGNOFF_HEADER")).read_text()
    netlist = conv.env("SIGNOFF_NETLIST")
    work = Path(conv.env("SIGNOFF_DIR"))
    vdd = conv.corner_vdd(hdr)
    if not (conv.ROOT / "build" / "rtl" / "loisa_cosim.vvp").exists():
        raise conv.BenchError("build/rtl/loisa_cosim.vvp is missing: run `make rtl` first")

    ctrim, gain, tfig = conv.trim(conv.header_at(hdr, temp=27, vdd=1.2), netlist, work / "trim")
    print(f"ctrim = {ctrim}")
    print(f"gain = {gain}")
    for k, v in tfig.items():
        print(f"{k} = {v:.6g}")

    vin = args.code * VREF / 8192
    deck = work / "adc_run.sp"
    deck.write_text(conv.conv_deck(hdr, netlist, ctrim, gain, vin, wake=args.wake, frames=args.frames))
    trans = None
    with ThreadPoolExecutor(2) as ex:
        if args.trans_code is not None:
            trans = ex.submit(conv.run_conversions, hdr, netlist, work / "trans", ctrim, gain,
                              [args.trans_code * VREF / 8192], 1, wake=args.wake, frames=1)
        _, cpu = conv.ngspice(deck, work / "adc_run.log")
        t, s = conv.load_frame(work / "frame.txt")
        if trans is not None:
            ((_, tframes, tcpu, terr),) = trans.result()
    frames = conv.frames_read(t, s, vdd, gain)
    print(f"wake_reset_edges = {reset_edges(t, s, vdd)}")
    if len(frames) < args.frames:
        raise conv.BenchError(f"only {len(frames)} conversions finished by {t[-1] * 1e6:.2f} us")
    for f in frames:
        if not f["readout_ok"]:
            raise conv.BenchError(f"dout {f['dout']} differs from the code rebuilt from the loop's count and the SAR's bits ({f['code']})")
    codes = [f["code"] for f in frames]
    if args.frames == 1:
        print(f"code1 = {codes[0]}")
        print(f"code1_err_lsb = {abs(codes[0] - args.code)}")
    else:
        c1, _, c3 = codes[:3]
        for k, c in enumerate(codes[:3], 1):
            print(f"code{k} = {c}")
        print(f"code_err_lsb = {abs(c3 - args.code)}")
        print(f"wake_err_lsb = {abs(c1 - c3)}")
        t_start = conv.T_EN + args.wake * 1e-6
        t_third = frames[2]["e0_us"] * 1e-6 + 40 * T
        sel = (t >= t_start) & (t <= t_third)
        integ = getattr(np, "trapezoid", None) or np.trapz
        ivdd_a = -integ(s["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
        print(f"ivdd_ma = {ivdd_a * 1e3:.4f}")
    for k, f in enumerate(frames[:args.frames], 1):
        print(f"d{k} = {f['d']}")
        print(f"w2_hold{k}_mv = {f['w2_hold_mv']:.2f}")
    for k, v in vg_cm(t, s, vdd).items():
        print(f"{k} = {v:.4f}")
    print(f"sim_us_per_cpu_min = {t[-1] * 1e6 / (cpu / 60):.4g}")
    print(f"sim_cpu_s = {cpu:.1f}")
    if trans is not None:
        if not tframes:
            raise conv.BenchError(f"the conversion of code {args.trans_code} stopped: {terr or 'no finished frame'}")
        tframe = tframes[0]
        if not tframe["readout_ok"]:
            raise conv.BenchError(f"code {args.trans_code}: dout {tframe['dout']} differs from the code rebuilt from the loop's count and the SAR's bits ({tframe['code']})")
        print(f"trans_code = {tframe['code']}")
        print(f"trans_err_lsb = {abs(tframe['code'] - args.trans_code)}")
        print(f"trans_d = {tframe['d']}")
        print(f"trans_w2_hold_mv = {tframe['w2_hold_mv']:.2f}")
        print(f"trans_sim_cpu_s = {tcpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except conv.BenchError as exc:
        conv.fail(str(exc), "adc bench")
