#!/usr/bin/env python3
"""LOISA agree bench (command bench `agree`, run through signoff at tt and slow): the model
against the transistors on the same DC inputs.

1. The trim and the model's parameters from this corner's block simulations (benches/model_bench.py's
   setup: the same trim search and block simulations as the `model` bench, run here again).
2. Six conversions at transistor level, one ngspice run per input side by side, each from EN
   with START 1 us later: five DC inputs across +-0.45 V that the bench chooses with the model at
   this corner (no round codes; the two outer ones at |V| >= 0.4 V where the residue is largest,
   the inner three at residues spread over the SAR's range) and one over-range input beyond +FS
   (F8), which must read 8191 with ovr.
3. The model on the same six inputs. Prints each code of both, the errors, and max_err_lsb, the
   worst |model - transistors| over the five in-range inputs (row model_agreement).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conv  # noqa: E402
import model_bench  # noqa: E402
from model_bench import model  # noqa: E402

OVER_V = 0.62                       # beyond +FS (0.6 V): saturates at 8191 with ovr
CENTRES = (-0.42, -0.2, 0.03, 0.22, 0.43)


def choose_inputs(p=None, work=None):
    """Five inputs near CENTRES (V), each among 41 candidates within +-10 mV (rounded to 10 uV and
    moved off a round code): the outer two (|V| >= 0.4 V) where the residue is largest, the inner
    three where it is near -0.6, +0.1 and +0.6 level*T^2. The residue is the model's with this
    corner's parameters `p` (its w2 read as the SAR samples it), or the ideal loop's without them."""
    targets = {1: -0.6 * 375, 2: 0.1 * 375, 3: 0.6 * 375}           # mV of w2
    out = []
    for k, c in enumerate(CENTRES):
        cands = np.round(np.linspace(c - 0.01, c + 0.01, 41), 5)
        cands = np.array([v + 0.00002 if abs(conv.ideal_code(v) - round(conv.ideal_code(v))) < 0.1 else v
                          for v in cands])                       # 0.27 LSB off a round code
        if p is None:
            w2 = 375 * np.array([conv.ctrl_ref.loop((2 / 3) * v / conv.VREF).x2_end for v in cands])
        else:
            w2 = model.run_record(p, {"dc_v": cands}, len(cands), work / f"choose{k}").w2_mv
        if k in targets:
            best = int(np.argmin(np.abs(w2 - targets[k])))
        else:
            best = int(np.argmax(np.where(np.abs(cands) >= 0.4, np.abs(w2), -1)))
        out.append(float(cands[best]))
    return out


def worst_error(trans_codes, model_codes, n_in_range=len(CENTRES)):
    """The worst |model - transistors| over the first n_in_range inputs (the over-range one is not
    counted): a missing code on either side raises."""
    if len(trans_codes) < n_in_range or len(model_codes) < n_in_range:
        raise conv.BenchError(f"{len(trans_codes)} transistor and {len(model_codes)} model codes for {n_in_range} inputs")
    return max(abs(int(m) - int(t)) for t, m in zip(trans_codes[:n_in_range], model_codes[:n_in_range]))


def main():
    work = Path(conv.env("SIGNOFF_DIR"))
    hdr, netlist, ctrim, gain, p, _ = model_bench.setup(work)
    vins = choose_inputs(p, work) + [OVER_V]
    res = conv.run_conversions(hdr, netlist, work / "conv", ctrim, gain, vins, jobs=len(vins))
    trans, stops = [], []
    for vin, frames, cpu, err in res:
        if not frames:
            stops.append(f"{vin:+.5f} V: {err or 'no finished frame'}")
            continue
        f = frames[0]
        if not f["readout_ok"]:
            raise conv.BenchError(f"{vin:+.5f} V: dout {f['dout']} differs from the code rebuilt from the logic's readout ({f['code']})")
        trans.append((vin, f, cpu))
    if stops:
        raise conv.BenchError("a conversion stopped: " + "; ".join(stops))
    mcodes = model.convert_dc(p, vins, work / "model_dc")
    for k, ((vin, f, cpu), mc) in enumerate(zip(trans, mcodes)):
        print(f"vin{k}_v = {vin:.6f}")
        print(f"ideal{k} = {conv.ideal_code(vin):.2f}")
        print(f"trans{k} = {f['code']}")
        print(f"model{k} = {int(mc)}")
        print(f"w2_hold{k}_mv = {f['w2_hold_mv']:.2f}")
        print(f"conv{k}_cpu_s = {cpu:.0f}")
    over_t, over_m = trans[-1][1], int(mcodes[-1])
    print(f"over_trans_ovr = {over_t['ovr']}")
    if not (over_t["code"] == 8191 and over_t["ovr"] == 1 and over_m == 8191):
        raise conv.BenchError(f"the over-range input {OVER_V} V read {over_t['code']} (ovr {over_t['ovr']}) on the "
                              f"transistors and {over_m} in the model, not 8191 with ovr")
    print(f"max_err_lsb = {worst_error([f['code'] for _, f, _ in trans], mcodes)}")


if __name__ == "__main__":
    try:
        main()
    except (conv.BenchError, model.ModelError) as exc:
        conv.fail(str(exc), "agree bench")
