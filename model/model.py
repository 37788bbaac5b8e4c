#!/usr/bin/env python3
"""LOISA model: runner of the real-number SystemVerilog model and its measurements.

The model (model/loisa_model_tb.sv around model/loisa_model.sv and the real logic
rtl/loisa_ctrl.sv) is compiled once by Icarus (iverilog -g2012) into build/model/, keyed by
the sources' content, and run by vvp with every parameter as a plusarg; it writes one line a
conversion, which is read back strictly (a missing, garbled or short record raises).

Measurements:
  sndr(codes, bin)      SNDR of a coherent record, no window: signal = the signal bin's power;
                        noise and distortion = every other bin 1..N/2 (DC excluded)
  sndr_tone(params)     the -4 dBFS coherent tone, 257 cycles in 1024 conversions (50.195 kHz
                        at 200 kS/s; design review F9)
  budget(params)        SNDR with every mechanism as given, then with each set ideal in turn
  convert_dc(params, v) one DC input a frame; the model keeps no state from frame to frame
                        (both integrators, their op-amps' states and the DAC are reset between
                        windows), so no frame is dropped
  long records (--long) INL and DNL over a slow ramp, SNDR against input level and against
                        the gain word's error

CLI: python3 model/model.py --params FILE [--out DIR] [--jobs N] [--long]
Prints `name = number` lines: sndr_db, param_NAME for every parameter used, and
sndr_off_NAME_db for each mechanism turned off; writes the spectrum (PNG and text) to --out.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "loisa_model_tb.sv", ROOT / "model" / "loisa_model.sv",
           ROOT / "rtl" / "loisa_ctrl.sv")
BUILD = ROOT / "build" / "model"
IDEAL_FILE = ROOT / "model" / "params_ideal.json"

T = 125e-9                      # clock period, s
FRAME = 40                      # cycles a conversion
FCONV = 1.0 / (FRAME * T)       # 200 kS/s
VREF = 0.6                      # full scale, V differential
CODE_FS = 8192                  # codes at +VREF
LSB_V = VREF / CODE_FS
TONE_N, TONE_CYCLES, TONE_DBFS = 1024, 257, -4.0
TONE_PHASE = 0.3                # rad at the first frame's c0; any value gives a coherent record

# Mechanisms of the error budget: each is turned ideal as a whole.
MECHANISMS: dict[str, tuple[str, ...]] = {
    "k1": ("k1",),
    "k2": ("k2",),
    "opamp1_a0": ("opamp1_a0_db",),
    "opamp1_gbw": ("opamp1_gbw_mhz",),
    "opamp2_a0": ("opamp2_a0_db",),
    "opamp2_gbw": ("opamp2_gbw_mhz",),
    "opamp2_swing": ("opamp2_swing_drop_db",),
    "dac_levels": ("dac_vp", "dac_vn"),
    "dac_zero": ("dac_v0",),
    "dac_transitions": ("dac_q_0p", "dac_q_0n", "dac_q_p0", "dac_q_n0", "dac_q_pn", "dac_q_np"),
    "quant_thresholds": ("quant_th_hi", "quant_th_lo"),
    "quant_noise": ("quant_noise_mv",),
    "sar_offset": ("sar_offset_mv",),
    "sar_noise": ("sar_noise_mv",),
    "sar_step": ("sar_step_mv",),
    "sar_ksar": ("sar_ksar",),
    "gain": ("gain",),
    "input_noise": ("noise_nv",),
}
INT_PARAMS = ("gain", "seed")
POSITIVE = ("k1", "k2", "opamp1_gbw_mhz", "opamp2_gbw_mhz", "opamp2_w2max_v", "sar_step_mv",
            "sar_ksar")
NON_NEGATIVE = ("opamp2_swing_drop_db", "quant_noise_mv", "sar_noise_mv", "noise_nv")
INF_OK = ("opamp1_a0_db", "opamp1_gbw_mhz", "opamp2_a0_db", "opamp2_gbw_mhz")
STIMULUS_KEYS = ("offset_v", "amp_v", "freq_hz", "phase_rad", "slope_v_per_s", "dc_v")


class ModelError(RuntimeError):
    """The model could not be built or run, or its record is missing or garbled."""


# ---------------------------------------------------------------- parameters
def _number(name: str, value) -> float:
    if isinstance(value, str) and value.strip().lower() in ("inf", "+inf", "infinity"):
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name}: {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or value == -math.inf:
        raise ModelError(f"parameter {name}: {value!r} is not allowed")
    return value


def _parse(params: dict, known: dict | None) -> dict:
    """Numbers of a parameter dict; names starting with _ are comments."""
    out = {}
    for name, value in params.items():
        if name.startswith("_"):
            continue
        if known is not None and name not in known:
            raise ModelError(f"unknown parameter {name!r}")
        v = _number(name, value)
        if name in INT_PARAMS:
            if math.isinf(v) or v != int(v):
                raise ModelError(f"parameter {name}: {value!r} is not an integer")
            v = int(v)
        elif v == math.inf and name not in INF_OK:
            raise ModelError(f"parameter {name}: inf is only for the op-amps' figures")
        out[name] = v
    return out


def ideal_params() -> dict:
    """Every parameter at its ideal value (model/params_ideal.json)."""
    return _parse(json.loads(IDEAL_FILE.read_text()), None)


def check_params(params: dict) -> dict:
    """The ideal parameters with `params` over them; unknown names and bad values raise."""
    out = ideal_params()
    out.update(_parse(params, out))
    if not 0 <= out["gain"] <= 1023:
        raise ModelError(f"parameter gain: {out['gain']} outside 0..1023")
    for name in POSITIVE:
        if not out[name] > 0:
            raise ModelError(f"parameter {name}: {out[name]!r} must be positive")
    for name in NON_NEGATIVE:
        if not out[name] >= 0:
            raise ModelError(f"parameter {name}: {out[name]!r} must not be negative")
    return out


def load_params(path: str | Path | None) -> dict:
    """A JSON file of parameters (any subset) over the ideal ones."""
    if path is None:
        return ideal_params()
    try:
        raw = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise ModelError(f"{path}: {exc}") from exc
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: not a JSON object")
    return check_params(raw)


def _fmt(v) -> str:
    if isinstance(v, int):
        return str(v)
    return "inf" if v == math.inf else repr(float(v))


# ---------------------------------------------------------------- building and running
def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"missing tool: {name}")
    return path


def compile_model() -> Path:
    """The compiled model, build/model/loisa_model_<hash of the sources>.vvp (built once)."""
    iverilog = _tool("iverilog")
    h = hashlib.sha256()
    for src in SOURCES:
        h.update(src.name.encode() + b"\0" + src.read_bytes() + b"\0")
    vvp = BUILD / f"loisa_model_{h.hexdigest()[:16]}.vvp"
    if vvp.exists():
        return vvp
    BUILD.mkdir(parents=True, exist_ok=True)
    tmp = vvp.with_suffix(f".tmp{os.getpid()}.{id(h)}")
    res = subprocess.run([iverilog, "-g2012", "-o", str(tmp), *map(str, SOURCES)],
                         capture_output=True, text=True)
    if res.returncode != 0 or not tmp.exists():
        raise ModelError(f"iverilog failed:\n{res.stdout}{res.stderr}")
    os.replace(tmp, vvp)              # atomic: two runs compiling at once both end well
    for old in BUILD.glob("loisa_model_*.vvp"):
        if old != vvp:                # a build of sources that no longer exist
            old.unlink(missing_ok=True)
    return vvp


def _stimulus(stim: dict) -> dict:
    bad = set(stim) - set(STIMULUS_KEYS)
    if bad:
        raise ModelError(f"unknown stimulus keys: {sorted(bad)}")
    out = {k: float(stim.get(k, 0.0)) for k in STIMULUS_KEYS if k != "dc_v"}
    if "dc_v" in stim:
        out["dc_v"] = np.asarray(stim["dc_v"], dtype=float).ravel()
    if not all(np.isfinite(v).all() for v in out.values()):
        raise ModelError(f"stimulus: a value is not finite: {stim}")
    return out


@dataclass
class Record:
    codes: np.ndarray        # dout, signed
    ovr: np.ndarray          # 0/1
    w2_mv: np.ndarray        # the SAR's sampled residue w2, mV
    log: str = ""            # what vvp printed


def read_record(path: Path, n_conv: int) -> Record:
    """Strict reader: n_conv lines `dout ovr w2_mv`, then `end n_conv`; anything else raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read the record: {exc}") from exc
    codes, ovr, w2 = [], [], []
    for i in range(n_conv):
        if i >= len(lines):
            raise ModelError(f"{path}:{i + 1}: missing line ({len(lines)} lines, "
                             f"{n_conv} conversions asked)")
        f = lines[i].split()
        try:
            if len(f) != 3:
                raise ValueError("three fields expected")
            c, o, w = int(f[0]), int(f[1]), float(f[2])
            if not -8192 <= c <= 8191 or o not in (0, 1) or not math.isfinite(w):
                raise ValueError("value out of range")
            if o == 1 and c not in (-8192, 8191):
                raise ValueError("ovr set on an unsaturated code")
        except ValueError as exc:
            raise ModelError(f"{path}:{i + 1}: garbled line {lines[i]!r} ({exc})") from exc
        codes.append(c)
        ovr.append(o)
        w2.append(w)
    if len(lines) != n_conv + 1 or lines[n_conv].split() != ["end", str(n_conv)]:
        tail = lines[n_conv] if len(lines) > n_conv else "<none>"
        raise ModelError(f"{path}:{n_conv + 1}: expected 'end {n_conv}' as the last line, "
                         f"found {tail!r} ({len(lines)} lines)")
    return Record(np.array(codes, dtype=np.int64), np.array(ovr, dtype=np.int64),
                  np.array(w2, dtype=float))


@dataclass
class Job:
    """One model run: parameters, stimulus, conversions and its folder (None: a temporary one)."""
    params: dict
    stimulus: dict
    n_conv: int
    workdir: str | Path | None = None
    extra: tuple[str, ...] = ()       # further plusargs, e.g. "+dump_maps"


def _start(job: Job, tmp_root: Path, index: int):
    if job.n_conv < 1:
        raise ModelError("n_conv must be at least 1")
    p = check_params(job.params)
    stim = _stimulus(job.stimulus)
    wd = (Path(job.workdir) if job.workdir is not None else tmp_root / f"run{index}").resolve()  # vvp runs in wd
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "codes.txt"
    if out.exists():
        out.unlink()
    args = [_tool("vvp"), "-n", str(compile_model()), f"+out={out}", f"+n_conv={job.n_conv}"]
    args += [f"+{k}={_fmt(v)}" for k, v in p.items()]
    args += [f"+{k}={_fmt(v)}" for k, v in stim.items() if k != "dc_v"]
    if "dc_v" in stim:
        if len(stim["dc_v"]) < job.n_conv:
            raise ModelError(f"dc_v holds {len(stim['dc_v'])} values, {job.n_conv} asked")
        dcf = wd / "vin_dc.txt"
        dcf.write_text("".join(f"{float(v)!r}\n" for v in stim["dc_v"][:job.n_conv]))
        args.append(f"+dc_file={dcf}")
    args += list(job.extra)
    log = open(wd / "vvp.log", "w")
    proc = subprocess.Popen(args, stdout=log, stderr=subprocess.STDOUT, cwd=wd)
    return proc, log, wd, out


def _finish(proc, log, wd: Path, out: Path, n_conv: int) -> Record:
    rc = proc.wait()
    log.close()
    text = (wd / "vvp.log").read_text()
    if rc != 0 or any(w in text for w in ("FATAL", "ERROR", "WARNING")):
        raise ModelError(f"vvp failed (exit {rc}) in {wd}:\n{text[-2000:]}")
    rec = read_record(out, n_conv)
    rec.log = text
    return rec


def run_many(jobs_list: list[Job], jobs: int = 1) -> list[Record]:
    """Run several model runs, at most `jobs` vvp processes at once; records in order."""
    jobs = max(1, jobs)
    records: list[Record | None] = [None] * len(jobs_list)
    with tempfile.TemporaryDirectory(prefix="loisa_model_") as tmpd:
        running: list = []
        pending = list(enumerate(jobs_list))
        try:
            while pending or running:
                while pending and len(running) < jobs:
                    i, job = pending.pop(0)
                    running.append((i, job.n_conv, *_start(job, Path(tmpd), i)))
                i, n, proc, log, wd, out = running.pop(0)
                records[i] = _finish(proc, log, wd, out, n)
        finally:
            for _, _, proc, log, _, _ in running:     # an error stops the others
                proc.kill()
                proc.wait()
                log.close()
    return records  # type: ignore[return-value]


def run_record(params: dict, stimulus: dict, n_conv: int, workdir: str | Path | None = None
               ) -> Record:
    """Run the model for n_conv conversions; returns the whole record."""
    return run_many([Job(params, stimulus, n_conv, workdir)])[0]


def run(params: dict, stimulus: dict, n_conv: int, workdir: str | Path | None = None
        ) -> np.ndarray:
    """Run the model; returns the n_conv codes (dout, signed)."""
    return run_record(params, stimulus, n_conv, workdir).codes


# ---------------------------------------------------------------- measurements
def power_spectrum(codes) -> np.ndarray:
    """One-sided power of each bin 0..N/2 of a record (no window), in code^2."""
    x = np.asarray(codes, dtype=float)
    n = len(x)
    if n < 4 or n % 2:
        raise ValueError("an even record of at least 4 samples is needed")
    p = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    p[1:n // 2] *= 2.0               # bins 1..N/2-1 stand for two; DC and N/2 for one
    return p


def sndr(codes, signal_bin: int) -> float:
    """SNDR in dB: the signal bin's power over the sum of bins 1..N/2 without it."""
    p = power_spectrum(codes)
    if not 1 <= signal_bin < len(p) - 1:
        raise ValueError(f"signal bin {signal_bin} outside 1..N/2-1")
    ps = p[signal_bin]
    pn = p[1:].sum() - ps
    if pn <= 0.0:
        return math.inf
    return 10.0 * math.log10(ps / pn)


def state_maps(params: dict) -> dict[str, np.ndarray]:
    """The model's half-period maps as it computed them: phi (4x4), gam0, gam1 (4) of the
    window, phih (4x4) of int2 held; state order x1, z1, x2, z2 (z: virtual ground)."""
    rec = run_many([Job(params, {}, 1, None, ("+dump_maps",))])[0]
    maps = {"phi": np.full((4, 4), np.nan), "phih": np.full((4, 4), np.nan),
            "gam0": np.full(4, np.nan), "gam1": np.full(4, np.nan)}
    for line in rec.log.splitlines():
        if "=" not in line:
            continue
        key, val = line.split("=")
        f = key.split()
        if f and f[0] in maps:
            maps[f[0]][tuple(int(i) for i in f[1:])] = float(val)
    if any(np.isnan(a).any() for a in maps.values()):
        raise ModelError("state maps: the model's dump is incomplete")
    return maps


def tone_stimulus(n: int = TONE_N, cycles: int = TONE_CYCLES, dbfs: float = TONE_DBFS) -> dict:
    """A coherent tone: `cycles` periods in `n` conversions, at dbfs of full scale."""
    return {"amp_v": VREF * 10.0 ** (dbfs / 20.0), "freq_hz": cycles * FCONV / n,
            "phase_rad": TONE_PHASE}


def tone_job(params: dict, workdir=None, n: int = TONE_N, cycles: int = TONE_CYCLES,
             dbfs: float = TONE_DBFS) -> Job:
    return Job(params, tone_stimulus(n, cycles, dbfs), n, workdir)


def tone_spectrum(codes):
    """(frequencies Hz, power dBFS per bin 0..N/2) of a record of conversions."""
    p = power_spectrum(codes)
    spec_db = 10.0 * np.log10(np.maximum(p, 1e-30) / (CODE_FS ** 2 / 2.0))
    return np.arange(len(p)) * FCONV / len(codes), spec_db


def sndr_tone(params: dict, workdir=None, n: int = TONE_N, cycles: int = TONE_CYCLES,
              dbfs: float = TONE_DBFS):
    """(SNDR dB, frequencies Hz, spectrum dBFS per bin, codes) of the coherent tone."""
    codes = run_many([tone_job(params, workdir, n, cycles, dbfs)])[0].codes
    freqs, spec_db = tone_spectrum(codes)
    return sndr(codes, cycles), freqs, spec_db, codes


def mechanism_off(params: dict, mech: str) -> dict:
    """`params` with one mechanism's parameters set to their ideal values."""
    ideal = ideal_params()
    q = check_params(params)
    for name in MECHANISMS[mech]:
        q[name] = ideal[name]
    return q


def budget(params: dict, jobs: int = 1, workdir=None, sndr_all: float | None = None
           ) -> list[tuple[str, float]]:
    """[("all", SNDR as given), (mechanism, SNDR with it ideal), ...] at the -4 dBFS tone.

    One run each; a mechanism already at its ideal value takes the first run's figure without
    a run (the model is deterministic: the same parameters give the same codes), and
    `sndr_all`, when given, is that first figure (a run the caller made)."""
    p = check_params(params)
    runs = [("all", p)] + [(m, mechanism_off(p, m)) for m in MECHANISMS]
    todo = [(name, q) for name, q in runs if (name == "all" and sndr_all is None)
            or (name != "all" and q != p)]
    wd = (lambda name: None) if workdir is None else (lambda name: Path(workdir) / name)
    recs = run_many([tone_job(q, wd(name)) for name, q in todo], jobs)
    got = {name: sndr(r.codes, TONE_CYCLES) for (name, _), r in zip(todo, recs)}
    if sndr_all is not None:
        got["all"] = sndr_all
    return [(name, got.get(name, got["all"])) for name, _ in runs]


def convert_dc(params: dict, vins, workdir=None) -> np.ndarray:
    """The code of each DC input (V differential), one input a frame, no frame dropped."""
    vins = np.asarray(vins, dtype=float)
    return run(params, {"dc_v": vins}, len(vins), workdir)


# ---------------------------------------------------------------- long records
def inl_dnl(params: dict, hits: int = 8, span: float = 0.98, jobs: int = 1, workdir=None):
    """INL and DNL (LSB) by the code density of a slow ramp over +-span of full scale.

    The ramp moves 1/hits LSB a conversion (split in `jobs` pieces run side by side); two
    codes at each end of the histogram are left out. Returns (codes, dnl, inl) with inl the
    running sum of dnl less its best-fit line. Codes of zero width read dnl = -1."""
    v0, v1 = -span * VREF, span * VREF
    parts = max(1, jobs)
    n_part = int(round((v1 - v0) / LSB_V * hits / parts))
    slope = (v1 - v0) / (parts * n_part / FCONV)           # V/s
    starts = v0 + (v1 - v0) * np.arange(parts) / parts
    wd = (lambda k: None) if workdir is None else (lambda k: Path(workdir) / f"ramp{k}")
    recs = run_many([Job(params, {"offset_v": starts[k], "slope_v_per_s": slope}, n_part, wd(k))
                     for k in range(parts)], parts)
    codes = np.concatenate([r.codes for r in recs])
    lo, hi = int(codes.min()) + 2, int(codes.max()) - 2
    sel = codes[(codes >= lo) & (codes <= hi)]
    hist = np.bincount(sel - lo, minlength=hi - lo + 1)
    dnl = hist / hist.mean() - 1.0
    inl = np.cumsum(dnl)
    x = np.arange(len(inl))
    inl = inl - np.polyval(np.polyfit(x, inl, 1), x)
    return np.arange(lo, hi + 1), dnl, inl


def sndr_vs_level(params: dict, levels=None, jobs: int = 1, workdir=None):
    """[(dBFS, SNDR dB)] of the coherent tone at each level."""
    levels = [float(x) for x in np.arange(-60.0, 0.1, 5.0)] if levels is None else list(levels)
    wd = (lambda d: None) if workdir is None else (lambda d: Path(workdir) / f"level{d:+.0f}")
    recs = run_many([tone_job(params, wd(d), dbfs=d) for d in levels], jobs)
    return [(d, sndr(r.codes, TONE_CYCLES)) for d, r in zip(levels, recs)]


def sndr_vs_gain_error(params: dict, errors_pct=None, jobs: int = 1, workdir=None):
    """[(error %, gain word, SNDR dB)] with the gain word off by each error."""
    errors_pct = ([float(x) for x in np.arange(-10.0, 10.1, 2.0)] if errors_pct is None
                  else list(errors_pct))
    p = check_params(params)
    gains = [int(round(p["gain"] * (1.0 + e / 100.0))) for e in errors_pct]
    wd = (lambda e: None) if workdir is None else (lambda e: Path(workdir) / f"gain{e:+.0f}")
    recs = run_many([tone_job(dict(p, gain=g), wd(e)) for e, g in zip(errors_pct, gains)], jobs)
    return [(e, g, sndr(r.codes, TONE_CYCLES)) for e, g, r in zip(errors_pct, gains, recs)]


# ---------------------------------------------------------------- CLI
def _line(name: str, value, exact: bool = False) -> str:
    """Print `name = number`: measured figures to 4 decimals, parameters exactly."""
    text = _fmt(value) if exact or isinstance(value, int) or math.isinf(value) else f"{value:.4f}"
    line = f"{name} = {text}"
    print(line, flush=True)
    return line


def _print_params(p: dict) -> None:
    for name, v in p.items():
        _line(f"param_{name}", v, exact=True)


def _plot_spectrum(path: Path, freqs, spec_db, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    ax.plot(freqs[1:] / 1e3, spec_db[1:], lw=0.7)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(title, fontsize=9)
    ax.set_ylim(-140, 5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _main_tone(p: dict, out: Path, jobs: int) -> int:
    s, freqs, spec_db, _ = sndr_tone(p, out / "run_tone")
    _line("sndr_db", s)
    _print_params(p)
    (out / "spectrum.txt").write_text(
        "# bin freq_hz power_dbfs (1024 conversions, -4 dBFS, 257 cycles, no window)\n"
        + "".join(f"{k} {f:.3f} {d:.3f}\n" for k, (f, d) in enumerate(zip(freqs, spec_db))))
    _plot_spectrum(out / "spectrum.png", freqs, spec_db, f"LOISA model, -4 dBFS tone: SNDR {s:.2f} dB")
    lines = []
    for name, val in budget(p, jobs=jobs, workdir=out / "budget", sndr_all=s)[1:]:
        lines.append(_line(f"sndr_off_{name}_db", val))
    (out / "budget.txt").write_text(f"sndr_db = {s:.4f}\n" + "\n".join(lines) + "\n")
    return 0


def _main_long(p: dict, out: Path, jobs: int) -> int:
    results, failed = [], 0
    _print_params(p)

    def record(line: str):
        results.append(line)
        (out / "long.txt").write_text("\n".join(results) + "\n")

    try:
        codes, dnl, inl = inl_dnl(p, jobs=jobs, workdir=out / "long_ramp")
        record(_line("long_dnl_max_lsb", float(np.max(np.abs(dnl)))))
        record(_line("long_inl_max_lsb", float(np.max(np.abs(inl)))))
        record(_line("long_inl_rms_lsb", float(np.sqrt(np.mean(inl ** 2)))))
        np.savetxt(out / "inl_dnl.txt", np.column_stack([codes, dnl, inl]),
                   fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb (slow ramp, code density)")
    except Exception as exc:            # noqa: BLE001 -- a failed record is printed and fails the run
        failed += 1
        record(_line("long_inl_failed", 1))
        record(f"# inl/dnl: {exc}")
    try:
        for db, s in sndr_vs_level(p, jobs=jobs, workdir=out / "long_level"):
            record(_line(f"long_sndr_at_{'m' if db < 0 else 'p'}{abs(db):.0f}dbfs_db", s))
    except Exception as exc:            # noqa: BLE001
        failed += 1
        record(_line("long_level_failed", 1))
        record(f"# sndr against level: {exc}")
    try:
        for err, g, s in sndr_vs_gain_error(p, jobs=jobs, workdir=out / "long_gain"):
            record(_line(f"long_sndr_gain_{'m' if err < 0 else 'p'}{abs(err):.0f}pct_db", s))
    except Exception as exc:            # noqa: BLE001
        failed += 1
        record(_line("long_gain_failed", 1))
        record(f"# sndr against gain error: {exc}")
    return 1 if failed else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LOISA model: -4 dBFS tone, SNDR and its budget")
    ap.add_argument("--params", required=True, help="JSON parameter file (any subset)")
    ap.add_argument("--out", default=str(BUILD / "out"), help="folder for spectrum and results")
    ap.add_argument("--jobs", type=int, default=1, help="model runs side by side (at most 2)")
    ap.add_argument("--long", action="store_true",
                    help="long records: INL/DNL over a slow ramp, SNDR against level and gain")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 2:
        ap.error("--jobs must be 1 or 2 (the machine's cores are shared)")
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        p = load_params(a.params)
        return _main_long(p, out, a.jobs) if a.long else _main_tone(p, out, a.jobs)
    except ModelError as exc:
        print(f"model_failed = 1\n# {exc}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
