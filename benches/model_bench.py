#!/usr/bin/env python3
"""LOISA model bench (command bench `model`, run through signoff at one corner).

1. The trim search at 27 C and 1.2 V on the corner's models (benches/conv.py): ctrim and the gain
   word from the residue's weight as the SAR reads it, frozen (R3).
2. The block simulations that set the real-number model's parameters (their decks started beside the
   trim search, which they don't depend on), at the corner's own supply
   and temperature (benches/blocks.py); the parameter file is written into the run's folder.
3. The model (model/loisa_model.sv around the real rtl/loisa_ctrl.sv, in Icarus) on the -4 dBFS
   coherent tone, 257 cycles in 1024 conversions (50.2 kHz): prints sndr_db with every parameter
   it used, then the SNDR with each mechanism turned off in turn, the budget in measured form.

A mechanism that the gain word takes up (the integrators' rates, the op-amps' gain and bandwidth,
the SAR's step and sampled gain) is turned off with the gain word scaled as a trim would scale it
(by the ratio of the words that match the residue's weight without and with the mechanism), so the
temperature drift stays in; `gain` off is the word matched at the corner's own temperature instead
of frozen at 27 C, i.e. the residue weight's drift with temperature.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import conv  # noqa: E402

sys.path.insert(0, str(conv.ROOT / "model"))
import model  # noqa: E402

GAIN_TRACKED = ("k1", "k2", "opamp1_a0", "opamp1_gbw", "opamp2_a0", "opamp2_gbw", "opamp2_swing",
                "sar_step", "sar_ksar")


def budget(p, raw, s_all, work: Path, jobs=2):
    """[(mechanism, SNDR with it off)], one model run each, side by side. The DAC's transitions and
    its delay against the window are two mechanisms, though the model holds both in its dac_q_*."""
    e = {k: raw[f"dac_e_{m}"] for k, m in (("0p", "0p"), ("0n", "0m"), ("p0", "p0"), ("n0", "m0"), ("pn", "pm"), ("np", "mp"))}
    runs = []
    for mech in list(model.MECHANISMS) + ["dac_delay"]:
        if mech == "gain":
            q = dict(p, gain=blocks.matched_gain(p))
        elif mech == "dac_transitions":
            q = dict(p, **blocks.with_delay({k: 0.0 for k in e}, raw["dac_delay_t"]))
        elif mech == "dac_delay":
            q = dict(p, **blocks.with_delay(e, 0.0))
        else:
            q = model.mechanism_off(p, mech)
            if q != p and mech in GAIN_TRACKED:        # the trim follows the change; the drift stays
                q["gain"] = int(round(p["gain"] * blocks.matched_gain(q) / blocks.matched_gain(p)))
        if q != p:                                       # a mechanism already ideal costs nothing
            runs.append((mech, q))
    recs = model.run_many([model.tone_job(q, work / f"off_{m}") for m, q in runs], jobs)
    got = {m: model.sndr(r.codes, model.TONE_CYCLES) for (m, _), r in zip(runs, recs)}
    return [(m, got.get(m, s_all)) for m in list(model.MECHANISMS) + ["dac_delay"]]


def setup(work: Path):
    """The corner's header, the cells, the trim and the model's parameters (shared with agree)."""
    hdr = Path(conv.env("SIGNOFF_HEADER")).read_text()
    netlist = conv.env("SIGNOFF_NETLIST")
    # the block decks need no trim code: they run beside the trim search (the same runs, started
    # earlier; dac_step is the longest of them)
    with ThreadPoolExecutor(len(blocks.DECKS)) as ex:
        decks = blocks.start_decks(ex, hdr, netlist, work / "blocks")
        ctrim, gain, tfig = conv.trim(conv.header_at(hdr, temp=27, vdd=1.2), netlist, work / "trim")
        print(f"ctrim = {ctrim}")
        print(f"gain = {gain}")
        for k, v in tfig.items():
            print(f"trim_{k} = {v:.6g}")
        p, raw = blocks.params(hdr, netlist, work / "blocks", ctrim, gain, trim27=tfig, decks=decks)
    for k, v in raw.items():
        print(f"{k} = {v:.6g}")
    model.BUILD = work / "model_build"          # the model compiled into this run's own folder
    return hdr, netlist, ctrim, gain, model.check_params(p), raw


def main():
    work = Path(conv.env("SIGNOFF_DIR"))
    _, _, _, _, p, raw = setup(work)
    (work / "model_params.json").write_text(json.dumps(p, indent=1))
    s, freqs, spec_db, _ = model.sndr_tone(p, work / "tone")
    print(f"sndr_db = {s:.3f}")
    for k, v in p.items():
        print(f"param_{k} = {v}")
    print(f"matched_gain = {blocks.matched_gain(p)}")
    lines = []
    for mech, val in budget(p, raw, s, work / "budget"):
        print(f"sndr_off_{mech}_db = {val:.3f}")
        lines.append(f"{mech} {val:.3f} {val - s:+.3f}")
    (work / "budget.txt").write_text(f"# mechanism, SNDR with it off (dB), its cost\nall {s:.3f}\n" + "\n".join(lines) + "\n")
    model._plot_spectrum(work / "spectrum.png", freqs, spec_db, f"LOISA model, -4 dBFS tone: SNDR {s:.2f} dB")
    print(f"# spectrum: {work / 'spectrum.png'}; budget: {work / 'budget.txt'}")


if __name__ == "__main__":
    try:
        main()
    except (conv.BenchError, model.ModelError) as exc:
        conv.fail(str(exc), "model bench")
