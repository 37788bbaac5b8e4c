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
