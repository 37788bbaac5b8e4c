#!/usr/bin/env python3
"""make linearity: the converter's static error across its range at transistor level, outside CI.

Run through `signoff sim benches/linearity.toml linearity --corner CORNER` (make linearity
CORNER=...). The trim and the model's parameters come from this corner's trim search and block
simulations, as in the model bench (benches/model_bench.py); then one conversion a DC input at
transistor level, side by side, at the corner's own supply and temperature, and the model on the
same inputs. Each conversion's loop count and SAR code are read from the logic, so its code is
also rebuilt at other gain words (the word enters only the reconstruction).
Prints, and writes as a Markdown table (linearity.md in the run's folder): each code, the ideal
code and the model's, both errors; for the transistors and for the model, the rms error after a
best-fit straight line (offset and gain taken out) and the worst error; and the SNDR at -4 dBFS
that this deterministic error and the budget's 27.7 uV of thermal noise would allow (a transient
holds the quantization already).
"""
import argparse
import datetime
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conv  # noqa: E402
import model_bench  # noqa: E402
from model_bench import model  # noqa: E402

LSB_UV = 0.6 / 8192 * 1e6          # 73.24 uV
THERMAL_UV = 27.7                  # the budget's thermal noise, input-referred (architecture, noise)
SIG_RMS_UV = 0.6 * 10 ** (-4 / 20) / math.sqrt(2) * 1e6   # -4 dBFS sine


def inputs(n, span=0.58):
    """n DC inputs across +-span (V), spread so that they fall at unrelated points of the residue's
    range: near equal steps, each moved by up to a third of a step to where the ideal loop
    (model/ctrl_ref.py) leaves a residue of -0.9 + 1.8 frac(0.35 + 0.618 k) level*T^2 (a golden-ratio
    sequence), so that the residue does not follow the input."""
    step = 2 * span / (n - 1)
    targets = [-0.9 + 1.8 * ((0.35 + 0.6180339887 * k) % 1.0) for k in range(n)]
    out = []
    for k in range(n):
        centre = -span + k * step
        lo = max(-span, centre - step / 3)
        hi = min(span, centre + step / 3)
        cands = np.linspace(lo, hi, 400)
        x2 = [conv.ctrl_ref.loop((2 / 3) * v / conv.VREF).x2_end for v in cands]
        best = int(np.argmin([abs(x - targets[k]) for x in x2]))
        out.append(round(float(cands[best]), 6))
    return out


def line_rms(ideal, code):
    """rms of code - ideal after a best-fit straight line (offset and gain taken out), and the residuals."""
    a = np.vstack([np.ones_like(ideal), ideal]).T
    coef, *_ = np.linalg.lstsq(a, code, rcond=None)
    res = code - a @ coef
    return float(np.sqrt(np.mean(res ** 2))), res


def sndr_allowed(rms_lsb, thermal_uv=THERMAL_UV):
    return 20 * math.log10(SIG_RMS_UV / math.hypot(rms_lsb * LSB_UV, thermal_uv))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-n", type=int, default=16, help="DC inputs (at least 16)")
    ap.add_argument("-j", type=int, default=int(os.environ.get("LOISA_JOBS", "6")), help="ngspice runs side by side")
    args = ap.parse_args()
    if args.n < 16:
        raise conv.BenchError("make linearity converts at least 16 DC inputs")
    work = Path(conv.env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    hdr, netlist, ctrim, gain, p, _ = model_bench.setup(work)
    vins = inputs(args.n)
    res = conv.run_conversions(hdr, netlist, work / "conv", ctrim, gain, vins, args.j)
    mcodes = model.convert_dc(p, vins, work / "model_dc")
    rows, stops = [], []
    for (vin, frames, cpu, err), mc in zip(res, mcodes):
        if not frames:
            stops.append((vin, err or "no finished frame"))
            continue
        f = dict(frames[0], vin=vin, ideal=conv.ideal_code(vin), model=int(mc), cpu_s=cpu)
        rows.append(f)
    bad = [f for f in rows if not f["readout_ok"]]
    lines = [f"| vin (V) | ideal | transistors | error | model | error | model - transistors | 2S | D | w2 at hold (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for f in rows:
        lines.append(f"| {f['vin']:+.6f} | {f['ideal']:+.2f} | {f['code']:+d} | {f['code'] - f['ideal']:+.2f} |"
                     f" {f['model']:+d} | {f['model'] - f['ideal']:+.2f} | {f['model'] - f['code']:+d} |"
                     f" {f['s2']:+d} | {f['d']} | {f['w2_hold_mv']:+.1f} |")
    for vin, err in stops:
        lines.append(f"| {vin:+.6f} | stopped: {err} | | | | | | | | |")
    summary = {}
    if rows:
        ideal = np.array([f["ideal"] for f in rows])
        for name, key in (("trans", "code"), ("model", "model")):
            code = np.array([f[key] for f in rows], float)
            rms, _ = line_rms(ideal, code)
            summary[f"{name}_rms_err_lsb"] = rms
            summary[f"{name}_max_err_lsb"] = float(np.max(np.abs(code - ideal)))
            summary[f"{name}_sndr_allowed_db"] = sndr_allowed(rms)
        summary["max_model_minus_trans_lsb"] = float(max(abs(f["model"] - f["code"]) for f in rows))
        # the same transients rebuilt at other gain words: where their rms is least
        best = None
        for g in range(int(gain * 0.8), int(gain * 1.2)):
            cg = np.array([conv.ctrl_ref.reconstruct(f["s2"], f["d"] - 32, g)[0] for f in rows], float)
            r, _ = line_rms(ideal, cg)
            if best is None or r < best[1]:
                best = (g, r)
        summary["best_gain"], summary["best_gain_rms_lsb"] = best
    summary["conversions_stopped"] = len(stops)
    summary["readout_mismatch"] = len(bad)
    for k, v in summary.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=conv.ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches", "layout", "model", "rtl"],
                           cwd=conv.ROOT, capture_output=True, text=True).stdout.strip()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = [f"## {corner}",
            "",
            f"Run of {when} on commit {rev}{' with uncommitted changes' if dirty else ''}: `make linearity CORNER={corner}` "
            f"(transistors: schematic blocks, int1 extracted; model: this corner's block simulations). "
            f"Trim: ctrim {ctrim}, gain {gain}. {len(rows)} conversions, {len(stops)} stopped.",
            "",
            "| figure | transistors | model |", "|---|---|---|"]
    if rows:
        for what, unit in (("rms_err_lsb", "rms error after a best-fit line (LSB)"), ("max_err_lsb", "worst error (LSB)"),
                           ("sndr_allowed_db", "SNDR at -4 dBFS this error and 27.7 uV of noise allow (dB)")):
            head.append(f"| {unit} | {summary['trans_' + what]:.3f} | {summary['model_' + what]:.3f} |")
        head.append(f"| worst model - transistors (LSB) | {summary['max_model_minus_trans_lsb']:.0f} | |")
        head.append(f"| gain word of least rms, transistors rebuilt (rms LSB) | {summary['best_gain']} ({summary['best_gain_rms_lsb']:.3f}) | |")
    (work / "linearity.md").write_text("\n".join(head + [""] + lines) + "\n")
    (work / "linearity.json").write_text(json.dumps({"ctrim": ctrim, "gain": gain, "params": p, "rows": rows,
                                                     "stops": stops, "summary": summary}, indent=1, default=str))
    print(f"# table: {work / 'linearity.md'}")
    return 1 if stops or bad or not rows else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (conv.BenchError, model.ModelError) as exc:
        conv.fail(str(exc), "linearity")
