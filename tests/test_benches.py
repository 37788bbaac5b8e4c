"""Tests of the benches' measurement code (benches/conv.py, benches/agree.py, benches/linearity.py):
the worst-case pick of the agreement, the readout of a conversion record, and the fits."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import agree  # noqa: E402
import conv  # noqa: E402
import linearity  # noqa: E402


@pytest.mark.parametrize("trans,model,want", [
    ([100, -50, 7, 3000, -8000, 8191], [103, -50, 7, 2999, -8000, 8191], 3),     # worst first
    ([100, -50, 7, 3000, -8000, 8191], [100, -50, 7, 2999, -8011, 8191], 11),    # worst last
    ([100, -50, 7, 3000, -8000, 8191], [100, -49, 7, 3000, -8000, 0], 1),        # over-range not counted
])
def test_worst_error_pick(trans, model, want):
    assert agree.worst_error(trans, model) == want
    assert agree.worst_error(model, trans) == want            # either order of the two sides


def test_worst_error_missing_code_fails():
    with pytest.raises(conv.BenchError):
        agree.worst_error([1, 2, 3], [1, 2, 3, 4, 5])


def test_inputs_are_in_range_and_not_round():
    vins = agree.choose_inputs()
    assert len(vins) == 5 and max(abs(v) for v in vins) <= 0.45
    assert sum(abs(v) >= 0.4 for v in vins) >= 2
    assert all(abs(conv.ideal_code(v) - round(conv.ideal_code(v))) > 0.05 for v in vins)
    lin = linearity.inputs(16)
    assert len(lin) == 16 and max(abs(v) for v in lin) <= 0.58 and min(lin) < -0.5 and max(lin) > 0.5


def _frame_file(path, rows):
    with open(path, "w") as f:
        for r in rows:
            f.write(" ".join(f"{x:.6e}" for x in r) + "\n")


def test_frame_record_missing_or_garbled_fails(tmp_path):
    good = [[1e-9 * k, 0.0] * len(conv.PROBES) for k in range(5)]
    _frame_file(tmp_path / "ok.txt", good)
    t, s = conv.load_frame(tmp_path / "ok.txt")
    assert len(t) == 5 and set(s) == set(conv.PROBES)
    _frame_file(tmp_path / "short.txt", [r[:-2] for r in good])          # a column missing
    with pytest.raises(conv.BenchError):
        conv.load_frame(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("0 1 x y\n")
    with pytest.raises(ValueError):
        conv.load_frame(tmp_path / "garbled.txt")
    with pytest.raises(OSError):
        conv.load_frame(tmp_path / "missing.txt")


def test_line_rms_and_sndr_allowed():
    ideal = np.linspace(-8000, 8000, 17)
    code = 3 + 1.001 * ideal + np.array([0.5, -0.5] * 8 + [0.5])     # offset and gain out: +-0.5 left
    rms, res = linearity.line_rms(ideal, code)
    assert rms == pytest.approx(0.5, rel=0.02)
    # 0.62 LSB rms and the budget's 27.7 uV allow about 74 dB (the review's figure)
    assert linearity.sndr_allowed(0.62) == pytest.approx(74.0, abs=0.1)
    assert linearity.sndr_allowed(0.0) > linearity.sndr_allowed(1.0)


def test_stop_pattern():
    assert conv.STOP.search("doAnalyses: TRAN:  Timestep too small; time = 3.94e-06")
    assert conv.STOP.search("Error: no such vector")
    assert not conv.STOP.search("Circuit: loisa dac_step: the dac's charge error at each kind")


def _synthetic_frames(n_frames, gap_cycles, t_end_cycles):
    """Clock, busy and drdy of frames of 40 cycles with `gap_cycles` idle cycles between them
    (0: START held, back to back with busy staying high); every other probe at 0 V."""
    T, dt = conv.T, 1e-9
    t = np.arange(0, t_end_cycles * T, dt)
    ph = (t / T) % 1.0
    s = {k: np.zeros_like(t) for k in conv.PROBES}
    s["v(xadc.clk)"] = np.where((ph >= 0.5), 1.2, 0.0)
    busy, drdy = np.zeros_like(t), np.zeros_like(t)
    e0 = 2.5 * T                                             # a clock edge
    for _ in range(n_frames):
        busy[(t > e0 + 2e-9) & (t < e0 + 40 * T + 2e-9)] = 1.2
        drdy[(t > e0 + 40 * T + 2e-9) & (t < e0 + 41 * T)] = 1.2
        e0 += (40 + gap_cycles) * T
    s["v(busy)"], s["v(drdy)"] = busy, drdy
    return t, s


@pytest.mark.parametrize("gap, t_end, want", [(0, 130, 3), (2, 140, 3), (0, 110, 2), (3, 60, 1)])
def test_frames_read_counts_back_to_back_frames(gap, t_end, want):
    t, s = _synthetic_frames(3, gap, t_end)
    frames = conv.frames_read(t, s, 1.2, 262)
    assert len(frames) == want
    e0 = [f["e0_us"] for f in frames]
    assert np.allclose(np.diff(e0), (40 + gap) * conv.T * 1e6, atol=2e-3)


def test_dac_step_deck_is_its_generators_output():
    import mk_dac_step
    assert (ROOT / "benches" / "dac_step.sp").read_text() == mk_dac_step.DECK
