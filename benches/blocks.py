"""LOISA block simulations that set the real-number model's parameters at one corner, shared by
the command benches `model` and `agree` (each runs them itself: benches share no results).

Each block bench deck of benches/ runs here as the sign-off runs it: the corner's header, the
cells' netlist, the deck's body. The trim's two measurements (conv.py) run at the corner's own
supply and temperature too, with the ctrim frozen at 27 C. From their figures:

  k1, k2        each integrator's 1/RC over nominal, the op-amp's own share taken out: the
                measured rate is k / (1 + 1/A0 + b/wu) (model/loisa_model.sv), b = k n / tau
  opamp*        DC gain and the loop's unity-gain frequency (int1_stb, int2_stb); op-amp 2's
                gain drop at the residue's largest swing (T6)
  dac_q_*       the charge error of each transition type (dac_step), and the DAC's delay against
                the window's opening (conv.timing_deck, both clocked through the real clkbuf): a
                transition from a to b that lands d late moves (a - b) d of charge, so the model's
                transitions carry dac_q + (a - b) d; dac_v0 the zero level against the +-1 midpoint
                (dac_lin)
  quant_th_*    the thresholds with the quantizer's offsets (quant_dec)
  sar_*         the SAR's step and offset as its comparator decides in a frame (conv.sar_trim_deck)
  noise_nv      the input-referred noise from .noise (int1_stb), the white density with the same
                rms through the conversion's own weighting
"""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import conv
from conv import ROOT, T, BenchError

DECKS = ("int1_stb", "int2_stb", "dac_step", "dac_lin", "quant_dec")
NEED = {"int1_stb": ("a0_db", "ugf_mhz", "noise_nv", "noise_uv", "rppd_noise_ratio"),
        "int2_stb": ("a0_db", "ugf_mhz", "a0_swing_hi_db", "a0_swing_lo_db"),
        "dac_step": ("e_0p", "e_0m", "e_p0", "e_m0", "e_pm", "e_mp"),
        "dac_lin": ("zero_err_ppm",),
        "quant_dec": ("k_sum_mv_per_level", "quant_offset_hi_mv", "quant_offset_lo_mv")}
W2_SWING = 0.45              # V: the residue's largest swing that int2_stb's a0_swing reads
TAU = {1: 2.8, 2: 0.857}     # nominal R*C over T: int1, int2 (doc/interfaces.md)
NG = {1: 2.5, 2: 1.0}        # conductance at the virtual ground over the signal resistor's


BLOCKS = ("int1", "int2", "quant", "dac", "sar", "bias", "clkbuf", "wake", "oclamp")


def flat_cells(netlist):
    """The converter's blocks whose netlist is flat (extracted from a layout): their inner nets are
    named a_b, not a.b."""
    flat, cell, hier = set(), None, False
    for line in Path(netlist).read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cell, hier = low.split()[1], False
        elif low.startswith(".ends") and cell:
            if not hier and cell in BLOCKS:
                flat.add(cell)
            cell = None
        elif cell and low.startswith("x"):
            model_name = low.split()[-1] if "=" not in low.split()[-1] else next(
                w for w in reversed(low.split()) if "=" not in w)
            hier |= not model_name.startswith("sg13") and model_name not in ("cap_cmim", "rppd", "rhigh")
    return flat


def bench_deck(name, header, netlist):
    """A block bench's deck as the sign-off assembles it: title, header, cells, the deck's body; a
    probe into an instance of a cell that is simulated extracted (flat) takes that cell's flat net
    name, as the sign-off's own deck does (x1.xoa.xp becomes x1.xoa_xp)."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    flat = flat_cells(netlist)
    insts = [ln.split()[0] for ln in body.splitlines()
             if ln[:1].lower() == "x" and ln.split()[-1].lower() in flat]
    for inst in insts:
        body = re.sub(rf"(?i)\b({re.escape(inst)})\.([\w.]+)", lambda m: m[1] + "." + m[2].replace(".", "_"), body)
    return f"{title}\n{header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def run_deck(name, header, netlist, work: Path):
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(bench_deck(name, header, netlist))
    out, cpu = conv.ngspice(deck, work / f"{name}.log")
    v = conv.values(out)
    missing = [k for k in NEED[name] if k not in v]
    if missing:
        raise BenchError(f"{name} printed no {', '.join(missing)}; log {work / (name + '.log')}")
    return v, cpu


def rate(a0_db, gbw_mhz, k, i):
    """The model's integration rate of integrator i: 1 / (1 + 1/A0 + b/wu), b = k n / tau."""
    wu = 2 * math.pi * gbw_mhz * 1e6 * T
    return 1.0 / (1.0 + 10 ** (-a0_db / 20) + k * NG[i] / TAU[i] / wu)


def k_rc(k_eff, a0_db, gbw_mhz, i):
    """k whose rate in the model gives the measured k_eff: k_eff = k / (1 + 1/A0 + k n/(tau wu))."""
    wu = 2 * math.pi * gbw_mhz * 1e6 * T
    return k_eff * (1 + 10 ** (-a0_db / 20)) / (1 - k_eff * NG[i] / (TAU[i] * wu))


def matched_gain(p):
    """The gain word that weights D2 as the model's SAR reads the residue: 256 (step/g2)/0.05, with
    g2 = 0.375 V k1 k2 times each integrator's rate (ideal op-amps: rate 1)."""
    def r(i):
        a0, gbw = p[f"opamp{i}_a0_db"], p[f"opamp{i}_gbw_mhz"]
        a0 = math.inf if a0 == "inf" else float(a0)
        gbw = math.inf if gbw == "inf" else float(gbw)
        wu = 2 * math.pi * gbw * 1e6 * T
        return 1.0 / (1.0 + (0 if math.isinf(a0) else 10 ** (-a0 / 20)) + p[f"k{i}"] * NG[i] / TAU[i] / wu)
    g2 = conv.G2_NOM * p["k1"] * r(1) * p["k2"] * r(2)
    return int(round(256 * (p["sar_step_mv"] * 1e-3 / p["sar_ksar"]) / g2 / 0.05))


LEVELS = {"0": 0, "p": 1, "n": -1}


def with_delay(e, d):
    """The model's transition charges: each type's own error e[ab] (level*T) and the charge (a - b) d
    that a common delay d (in T) of the DAC's edges against the window moves."""
    return {f"dac_q_{k}": e[k] + (LEVELS[k[0]] - LEVELS[k[1]]) * d for k in ("0p", "0n", "p0", "n0", "pn", "np")}


def start_decks(ex, header, netlist, work: Path):
    """Submit the block bench decks to the executor `ex`: they don't depend on the trim's codes, so
    a bench may start them before its trim search and hand them to params()."""
    return {name: ex.submit(run_deck, name, header, netlist, work / name) for name in DECKS}


def params(header, netlist, work: Path, ctrim, gain, trim27=None, jobs=6, decks=None):
    """Run the block simulations at the corner `header` describes; returns (model parameters,
    figures). `trim27` is the trim's own figures at 27 C and 1.2 V, reused where the corner is
    those conditions (tt); elsewhere the trim's measurements run again at the corner. `decks` are
    the block decks already started by start_decks() with the same header, netlist and folder."""
    work.mkdir(parents=True, exist_ok=True)
    same = conv.corner_vdd(header) == 1.2 and "\n.temp 27\n" in f"\n{header}\n"
    with ThreadPoolExecutor(jobs) as ex:
        futs = decks if decks is not None else start_decks(ex, header, netlist, work)
        read = None if (same and trim27) else ex.submit(conv.trim_read, header, netlist, work / "read", ctrim)
        tim = ex.submit(conv.dac_timing, header, netlist, work / "timing", ctrim)
        figs = {name: f.result()[0] for name, f in futs.items()}
        t_rel, t_dac, c_tim = tim.result()
        cpu = sum(f.result()[1] for f in futs.values()) + c_tim
        if read is None:
            rd = dict(trim27)
        else:
            rd, c = read.result()
            cpu += c
    i1, i2, ds, dl, qd = (figs[n] for n in DECKS)
    k1_eff = conv.RC1_NOM / (rd["tau1_ns"] * 1e-9)
    k2_eff = rd["g2_v"] / (conv.G2_NOM * k1_eff)
    a2_swing = (i2["a0_swing_hi_db"] + i2["a0_swing_lo_db"]) / 2
    p = {
        "k1": k_rc(k1_eff, i1["a0_db"], i1["ugf_mhz"], 1),
        "k2": k_rc(k2_eff, i2["a0_db"], i2["ugf_mhz"], 2),
        "opamp1_a0_db": i1["a0_db"], "opamp1_gbw_mhz": i1["ugf_mhz"],
        "opamp2_a0_db": i2["a0_db"], "opamp2_gbw_mhz": i2["ugf_mhz"],
        "opamp2_swing_drop_db": max(0.0, i2["a0_db"] - a2_swing), "opamp2_w2max_v": W2_SWING,
        "dac_v0": dl["zero_err_ppm"] * 1e-6,
        **with_delay({"0p": ds["e_0p"], "0n": ds["e_0m"], "p0": ds["e_p0"],
                      "n0": ds["e_m0"], "pn": ds["e_pm"], "np": ds["e_mp"]}, (t_dac - t_rel) * 1e-9 / T),
        "quant_th_hi": 0.5 + qd["quant_offset_hi_mv"] / qd["k_sum_mv_per_level"],
        "quant_th_lo": -0.5 + qd["quant_offset_lo_mv"] / qd["k_sum_mv_per_level"],
        "sar_offset_mv": (rd["sar_thr_lo_mv"] + rd["sar_thr_hi_mv"]) / 2,
        "sar_step_mv": rd["sar_step_read_mv"], "sar_ksar": 1.0,
        "gain": gain, "noise_nv": i1["noise_nv"], "seed": 1,
    }
    raw = {"k1_eff": k1_eff, "k2_eff": k2_eff, "g2_v": rd["g2_v"], "tau1_ns": rd["tau1_ns"],
           "sar_step_static_mv": rd["sar_step_static_mv"], "noise_uv": i1["noise_uv"],
           "noise_1k_nv": i1.get("noise_1k_nv", float("nan")), "rppd_noise_ratio": i1["rppd_noise_ratio"],
           "opamp2_a0_swing_db": a2_swing, "t_rel_ns": t_rel, "t_dac_ns": t_dac,
           "dac_delay_t": (t_dac - t_rel) * 1e-9 / T, "blocks_cpu_s": cpu,
           **{f"dac_e_{k}": ds[f"e_{k}"] for k in ("0p", "0m", "p0", "m0", "pm", "mp")}}
    (work / "params.json").write_text(json.dumps(p, indent=1))
    return p, raw
