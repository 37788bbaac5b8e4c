"""Tests of the LOISA real-number model (model/loisa_model.sv, model/model.py).

The SNDR measure against a synthetic record of known SNDR; the strict record reader; the
ideal model against the logic's reference (model/ctrl_ref.py) and the review's ideal figure
(design review T9); the exact half-period maps against scipy; the loop's events against an
independent statement of the interface page; each mechanism's direction. Model runs go two at
a time (model.run_many).
"""

from __future__ import annotations

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ctrl_ref as ref  # noqa: E402
import model as m  # noqa: E402

JOBS = 2


@pytest.fixture(autouse=True)
def _tools():
    """A missing tool fails the test with its name; nothing here is skipped."""
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    assert not missing, f"missing tool(s) on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def ideal_tone():
    """(SNDR, record) of the ideal model's -4 dBFS coherent tone."""
    rec = m.run_many([m.tone_job(m.ideal_params())])[0]
    return m.sndr(rec.codes, m.TONE_CYCLES), rec


# ---------------------------------------------------------------- the SNDR measure
def _synthetic(n=8192, k=1031, amp=1000.0, sigma=3.0, h3=3.0 * math.sqrt(2.0), seed=1234):
    t = np.arange(n)
    rng = np.random.default_rng(seed)
    x = (amp * np.sin(2 * np.pi * k * t / n + 0.7) + h3 * np.sin(2 * np.pi * 3 * k * t / n + 0.2)
         + rng.normal(0.0, sigma, n) + 17.0)           # a DC offset, which must not count
    return x, k, 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 + h3 ** 2 / 2))


def test_sndr_of_a_known_record():
    x, k, analytic = _synthetic()
    got = m.sndr(x, k)
    assert abs(got - analytic) < 0.2, (got, analytic)
    # what the 0.2 dB must catch: a lost harmonic (+3 dB here), a factor 2 in noise power
    # (-1.8 dB), a window (the signal leaks out of its bin)
    _, _, no_h = _synthetic(h3=0.0)
    assert abs(no_h - analytic) > 1.0
    x2, _, _ = _synthetic(sigma=3.0 * math.sqrt(2.0))
    assert abs(m.sndr(x2, k) - analytic) > 1.0
    w = np.hanning(len(x))
    assert abs(m.sndr(x * w, k) - analytic) > 1.0


def test_sndr_exact_without_noise():
    n, k = 1024, 257
    t = np.arange(n)
    x = 5000 * np.cos(2 * np.pi * k * t / n) + 5 * np.cos(2 * np.pi * 2 * k * t / n)
    assert m.sndr(x, k) == pytest.approx(60.0, abs=1e-9)        # 20 log10(5000/5)
    # the N/2 bin counts once: a tone there has power amp^2, not amp^2/2
    y = 5000 * np.cos(2 * np.pi * k * t / n) + 5 * np.cos(np.pi * t)
    assert m.sndr(y, k) == pytest.approx(10 * math.log10(5000 ** 2 / 2 / 25), abs=1e-9)


# ---------------------------------------------------------------- records that must fail
def _write(tmp_path, text):
    p = tmp_path / "codes.txt"
    p.write_text(text)
    return p


def test_record_reader_accepts_a_good_record(tmp_path):
    rec = m.read_record(_write(tmp_path, "12 0 1.5\n-8192 1 -600.0\nend 2\n"), 2)
    assert list(rec.codes) == [12, -8192] and list(rec.ovr) == [0, 1]


@pytest.mark.parametrize("text, n, where", [
    ("12 0 1.5\n", 2, ":2:"),                         # truncated: a line missing
    ("12 0 1.5\n13 0 1.0\n", 2, ":3:"),               # no end line: the run stopped
    ("12 0 1.5\nabc 0 1.0\nend 2\n", 2, ":2:"),       # non-numeric
    ("12 0 1.5\n13 0\nend 2\n", 2, ":2:"),            # a field missing
    ("12 0 1.5\n9000 0 1.0\nend 2\n", 2, ":2:"),      # outside the 14-bit range
    ("12 1 1.5\n13 0 1.0\nend 2\n", 2, ":1:"),        # ovr on an unsaturated code
    ("12 0 nan\n13 0 1.0\nend 2\n", 2, ":1:"),        # not a number
    ("12 0 1.5\n13 0 1.0\nend 3\n", 2, ":3:"),        # wrong count
    ("12 0 1.5\n13 0 1.0\nend 2\n14 0 1.0\n", 2, ":3:"),   # more than asked
    ("", 1, ":1:"),                                   # empty
])
def test_record_reader_rejects(tmp_path, text, n, where):
    p = _write(tmp_path, text)
    with pytest.raises(m.ModelError) as exc:
        m.read_record(p, n)
    assert str(p) + where in str(exc.value)


def test_missing_record_file_raises(tmp_path):
    with pytest.raises(m.ModelError):
        m.read_record(tmp_path / "none.txt", 3)


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(m.ModelError, match="dc_v holds"):
        m.run(m.ideal_params(), {"dc_v": [0.1, 0.2]}, 3, tmp_path)
    with pytest.raises(m.ModelError, match="unknown parameter"):
        m.run({"k_1": 1.0}, {}, 1, tmp_path)


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(m.ModelError, match="missing tool: iverilog"):
        m._tool("iverilog")


# ---------------------------------------------------------------- the ideal model
def test_ideal_sqnr_near_review_figure(ideal_tone):
    """T9: one SAR step 90.7 uV and one LSB 73.2 uV give 33.6 uV rms, 78.0 dB at -4 dBFS."""
    s, rec = ideal_tone
    assert abs(s - 78.0) < 1.0, s
    assert not rec.ovr.any()


def _dc_inputs():
    xs = list(np.linspace(-1.2, 1.2, 49)) + [-1.0, 1.0, 0.0, 0.123457, -0.777, 0.999]
    return np.array(xs)


def test_dc_codes_equal_ctrl_ref():
    xs = _dc_inputs()
    rec = m.run_record(m.ideal_params(), {"dc_v": m.VREF * xs}, len(xs))
    want = [ref.convert(float(x)) for x in xs]
    assert list(rec.codes) == [c.dout for c in want]
    assert list(rec.ovr) == [c.ovr for c in want]
    # the residue the SAR holds is the reference's x2(W) (and within the SAR's span, F1)
    w2_ref = np.array([375.0 * c.x2_end for c in want])
    assert np.max(np.abs(rec.w2_mv - w2_ref)) < 1e-4
    inside = np.abs(xs) <= 1.0
    assert np.max(np.abs(rec.w2_mv[inside])) <= 375.0 * 1.25


def test_dc_codes_with_default_helpers():
    xs = np.array([-0.5, 0.25, 0.6])
    assert list(m.convert_dc(m.ideal_params(), m.VREF * xs)) == [ref.convert(x).dout for x in xs]


# ---------------------------------------------------------------- the exact half periods
def _a_matrix(p):
    """The loop's linear system (window) written from the interface page and the op-amp law."""
    h, t = 0.5, m.T

    def integ(k, n, tau, a_db, gbw):
        wu = 2 * np.pi * gbw * 1e6 * t
        wp = wu / 10 ** (a_db / 20)
        b = k * n / tau
        return np.array([[-wp, wu], [wp, -(wu + b)]]), np.array([0.0, k])

    a = np.zeros((4, 4))
    b = np.zeros(4)
    a[:2, :2], b[:2] = integ(p["k1"], 2.5, 2.8, p["opamp1_a0_db"], p["opamp1_gbw_mhz"])
    a[2:, 2:], col = integ(p["k2"], 1.0, 0.9 / 2.8 / 0.375, p["opamp2_a0_db"], p["opamp2_gbw_mhz"])
    a[2:, 0] = col
    mm = np.zeros((6, 6))
    mm[:4, :4], mm[:4, 4], mm[4, 5] = a * h, b * h, 1.0
    return scipy.linalg.expm(mm)


def test_state_maps_equal_matrix_exponential():
    p = m.check_params({"k1": 1.03, "k2": 0.97, "opamp1_a0_db": 60, "opamp1_gbw_mhz": 45,
                        "opamp2_a0_db": 55, "opamp2_gbw_mhz": 30})
    maps = m.state_maps(p)
    e = _a_matrix(p)
    assert np.max(np.abs(maps["phi"] - e[:4, :4])) < 1e-12
    assert np.max(np.abs(maps["gam0"] - e[:4, 4])) < 1e-12
    assert np.max(np.abs(maps["gam1"] - e[:4, 5])) < 1e-12
    # held int2: its charge x2 + z2 is kept, and the output settles onto it * A0/(1+A0)
    x = np.array([0.0, 0.0, 0.7, 0.02])
    for _ in range(14):
        x = maps["phih"] @ x
    a0 = 10 ** (55 / 20)
    assert x[2] == pytest.approx(0.72 * a0 / (1 + a0), rel=1e-9)


def test_ideal_maps_are_the_exact_polynomials():
    maps = m.state_maps(m.ideal_params())
    # x1 += e h, x2 += x1 h + e h^2/2 with h = 1/2, exactly (binary fractions)
    assert maps["phi"][2, 0] == 0.5 and maps["gam0"][0] == 0.5 and maps["gam0"][2] == 0.125
    assert maps["gam1"][0] == 0.25 and maps["gam1"][2] == pytest.approx(0.125 / 3, rel=1e-15)


# ---------------------------------------------------------------- events against a twin
def _twin_code(j, stim, p):
    """The interface page's loop, DAC latch, SAR and logic for one conversion of a tone, with
    ideal op-amps: an independent statement of what the model's edges do."""
    h, tw = 0.5, j * 40 * m.T + m.T
    amp, f, ph, off = stim["amp_v"], stim["freq_hz"], stim["phase_rad"], stim["offset_v"]

    def u(t):
        return (off + amp * math.sin(2 * math.pi * f * (tw + t * m.T) + ph)) / 0.9

    lev = {1: p["dac_vp"], -1: p["dac_vn"], 0: p["dac_v0"]}
    q = {(0, 1): p["dac_q_0p"], (0, -1): p["dac_q_0n"], (1, 0): p["dac_q_p0"],
         (-1, 0): p["dac_q_n0"], (1, -1): p["dac_q_pn"], (-1, 1): p["dac_q_np"]}
    k1, k2 = p["k1"], p["k2"]
    x1 = x2 = 0.0
    va, v = 0, []
    for n in range(63):
        t = n * h
        if n % 2 == 0:
            y = u(t) + 1.5 * x1 + 0.75 * x2 - 0.75 * lev[va]
            hi, lo = y > p["quant_th_hi"], y < p["quant_th_lo"]
            v.append(1 if hi and not lo else (-1 if lo and not hi else 0))
        else:
            i = (n - 1) // 2
            new = v[i] if i <= 30 else 0
            if new != va:
                x1 -= q[(va, new)]
            va = new
        e0 = u(t) - lev[va]
        d = u(t + h) - lev[va] - e0
        x2 += k2 * (x1 * h + k1 * (e0 * h * h / 2 + d * h * h / 6))
        x1 += k1 * (e0 * h + d * h / 2)
    w2 = 0.375 * x2 * p["sar_ksar"]
    dd = 0
    for b in range(5, -1, -1):
        trial = dd | (1 << b)
        if w2 - (trial - 32) * p["sar_step_mv"] * 1e-3 - p["sar_offset_mv"] * 1e-3 > 0:
            dd = trial
    return ref.reconstruct(ref.two_s(v[:31]), dd - 32, p["gain"])[0]


def test_events_equal_an_independent_twin():
    p = m.check_params({"k1": 1.02, "k2": 0.97, "dac_vp": 1.003, "dac_vn": -0.996,
                        "dac_v0": 0.004, "dac_q_0p": 2e-3, "dac_q_0n": -1e-3, "dac_q_p0": 5e-4,
                        "dac_q_n0": 3e-3, "dac_q_pn": -2e-3, "dac_q_np": 1.5e-3,
                        "quant_th_hi": 0.45, "quant_th_lo": -0.55, "sar_offset_mv": 3.0,
                        "sar_step_mv": 17.4, "sar_ksar": 1.05, "gain": 240})
    n = 256
    stim = dict(m.tone_stimulus(n, 67), offset_v=0.01)
    codes = m.run(p, stim, n)
    twin = [_twin_code(j, stim, p) for j in range(n)]
    assert list(codes) == twin


# ---------------------------------------------------------------- noise and mechanisms
def test_input_noise_has_its_density():
    """1 uV/sqrt(Hz) through the window's weighting (W - t): noise bandwidth (2/3)/(W T)."""
    codes = m.convert_dc({"noise_nv": 1000.0}, np.full(1024, 0.1234))
    want = 1e-6 * math.sqrt((2.0 / 3.0) / (31.5 * m.T)) / m.LSB_V          # 5.62 LSB
    assert codes.std() == pytest.approx(want, rel=0.08)


# far from ideal: each must cost at least 1 dB at the -4 dBFS tone
FAR = {
    "k1": {"k1": 1.05},
    "k2": {"k2": 0.95},
    "opamp1_a0": {"opamp1_a0_db": 40.0},
    "opamp1_gbw": {"opamp1_gbw_mhz": 20.0},
    "opamp2_a0": {"opamp2_a0_db": 40.0},
    "opamp2_gbw": {"opamp2_gbw_mhz": 20.0},
    "dac_levels": {"dac_vp": 1.002, "dac_vn": -0.999},
    "dac_zero": {"dac_v0": 0.002},
    "dac_transitions": {"dac_q_0p": 1e-3},
    "quant_thresholds": {"quant_th_hi": 1.5, "quant_th_lo": -1.5},   # the residue leaves the SAR span
    "quant_noise": {"quant_noise_mv": 450.0},                        # likewise
    "sar_noise": {"sar_noise_mv": 10.0},
    "sar_step": {"sar_step_mv": 17.0},
    "sar_ksar": {"sar_ksar": 1.1},
    "gain": {"gain": 230},
    "input_noise": {"noise_nv": 200.0},
}
# measured against another set: op-amp 2's gain at the swing on top of a finite A0
SWING_BASE = {"opamp2_a0_db": 40.0}
SWING = {"opamp2_a0_db": 40.0, "opamp2_swing_drop_db": 30.0, "opamp2_w2max_v": 0.4}


def test_every_mechanism_is_tested():
    covered = set(FAR) | {"opamp2_swing", "sar_offset"}
    assert covered == set(m.MECHANISMS)


def test_each_mechanism_costs_snr(ideal_tone):
    s0, _ = ideal_tone
    names = list(FAR) + ["swing_base", "swing"]
    params = list(FAR.values()) + [SWING_BASE, SWING]
    recs = m.run_many([m.tone_job(p) for p in params], JOBS)
    got = {n: m.sndr(r.codes, m.TONE_CYCLES) for n, r in zip(names, recs)}
    worse = {n: round(s0 - got[n], 2) for n in FAR}
    assert all(d >= 1.0 for d in worse.values()), worse
    assert got["swing_base"] - got["swing"] >= 1.0, got


def test_sar_offset_shifts_the_codes_down():
    """An offset of two SAR steps reads the residue 0.1 level*T^2 low: -2.48 LSB at any input."""
    xs = np.linspace(-0.9, 0.9, 40)
    base, off = m.run_many([m.Job({}, {"dc_v": m.VREF * xs}, len(xs)),
                            m.Job({"sar_offset_mv": 37.5}, {"dc_v": m.VREF * xs}, len(xs))], JOBS)
    shift = float(np.mean(off.codes - base.codes))
    assert shift == pytest.approx(-2 * 0.05 * 8192 * 1.5 / 496.125, abs=0.4)


def test_budget_of_the_ideal_model_is_one_run(ideal_tone):
    b = m.budget(m.ideal_params(), jobs=JOBS, sndr_all=ideal_tone[0])
    assert [n for n, _ in b] == ["all"] + list(m.MECHANISMS)
    assert all(v == ideal_tone[0] for _, v in b)


def test_cli_prints_names_and_numbers(tmp_path, capsys):
    pf = tmp_path / "p.json"
    pf.write_text('{"gain": 250, "_note": "a comment"}')
    assert m.main(["--params", str(pf), "--out", str(tmp_path / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    pairs = dict(line.split(" = ") for line in lines)
    assert all(math.isfinite(float(v)) or v == "inf" for v in pairs.values())
    assert float(pairs["sndr_db"]) > 60 and pairs["param_gain"] == "250"
    assert {f"sndr_off_{n}_db" for n in m.MECHANISMS} <= set(pairs)
    assert (tmp_path / "out" / "spectrum.png").stat().st_size > 1000
    assert len((tmp_path / "out" / "spectrum.txt").read_text().splitlines()) == 1 + 513


def test_cli_fails_on_a_bad_parameter(tmp_path, capsys):
    pf = tmp_path / "p.json"
    pf.write_text('{"k1": "fast"}')
    assert m.main(["--params", str(pf), "--out", str(tmp_path / "out")]) == 1
    assert "model_failed = 1" in capsys.readouterr().out


def test_relative_workdir_runs(tmp_path, monkeypatch):
    """A run folder given relative to the caller (make model-long's --out) still gets its record:
    vvp runs inside the folder, so the path it writes to must not be relative."""
    monkeypatch.chdir(tmp_path)
    rec = m.run_record(m.ideal_params(), {"dc_v": [0.1, -0.2]}, 2, workdir="rel/run")
    assert len(rec.codes) == 2 and (tmp_path / "rel" / "run" / "codes.txt").exists()
