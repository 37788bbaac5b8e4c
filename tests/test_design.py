"""The loop design script: exact reconstruction and the residue inside the SAR's span."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402


@pytest.mark.parametrize("u", [-2 / 3, -0.4, -0.05, 0.0, 0.1234, 1 / 3, 0.6, 2 / 3])
def test_reconstruction_is_exact(u):
    """sum (30.5 - i) v[i] + x2(W) = u W^2/2: the window, the weights and G agree."""
    res, vs, _, _ = design.convert(u)
    assert len(vs) == design.M
    assert design.estimate(vs, res) == pytest.approx(u, abs=1e-12)


def test_residue_within_sar_span_over_full_scale():
    """With the window of 31.5 T the residue stays inside +-1.6 level*T^2 over +-FS, also with a 3 % RC error."""
    for k in (0.97, 1.0, 1.03):
        _, _, res = design.ranges(k, n=241)
        assert res < design.SAR_SPAN, (k, res)


def test_circuit_values():
    c = design.circuit()
    assert c["R_in*C1 (ns)"] == pytest.approx(350)
    assert c["R2*C2 (ns)"] == pytest.approx(107.14, rel=1e-3)
    assert c["SAR step (mV of w2)"] == pytest.approx(18.75)
