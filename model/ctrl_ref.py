"""Reference of LOISA's conversion logic (rtl/loisa_ctrl.sv), used by tests/test_rtl.py.

Three parts, each written as the interface page states it (LOISA block interfaces,
sections "Normalised loop" and "Frame"):

* reconstruct(): the integer reconstruction the logic does at the end edge,
      N    = 5120 * (2S) + (2*D2 + 1) * gain
      dout = round(16 N / 6615)   (round = floor(x + 1/2), also for x < 0)
  which is r = (D2 + 1/2) * 0.05 * gain / 256 and U/VREF = 1.5 (S + r) / 496.125,
  dout = round(8192 U/VREF) written over the common denominator 10240:
  S + r = N / 10240 and 8192 * 1.5 / (496.125 * 10240) = 16 / 6615.
* loop(): the normalised second-order loop, integrated exactly over half periods.
* sar_code(): the 6-bit search on the residue w2 = 0.375 V * x2.

and schedule(), the frame's output values cycle by cycle.
"""

from __future__ import annotations

from dataclasses import dataclass

M = 32                 # loop cycles c1..c32
N_V = 31               # applied and counted decisions v[0..30]
G_W = 496.125          # double integral of u over the window W = 31.5 T: 31.5^2 / 2
DMAX, DMIN = 8191, -8192
G2 = 0.375             # V per level*T^2 at int2's output
SAR_STEP = 0.01875     # V, one SAR step of w2 (= 0.05 level*T^2 at gain 256)
FRAME = 40             # cycles c0..c39


# ---------------------------------------------------------------- reconstruction
def weights2() -> list[int]:
    """2 * (30.5 - i) for i = 0..30: the doubled weights of the counted decisions."""
    return [61 - 2 * i for i in range(N_V)]


def two_s(v: list[int]) -> int:
    """2S = sum (61 - 2i) v[i] over the 31 counted decisions (v[i] in -1, 0, +1)."""
    assert len(v) == N_V
    return sum(w * x for w, x in zip(weights2(), v))


def reconstruct(s2: int, d2: int, gain: int) -> tuple[int, int, int]:
    """(dout, ovr, unsaturated code) from 2S, D2 = D - 32 and the 10-bit gain word.

    round(16 N / 6615) = floor((32 N + 6615) / 13230); Python's // floors, exact for any sign.
    """
    assert -32 <= d2 <= 31 and 0 <= gain <= 1023
    n = 5120 * s2 + (2 * d2 + 1) * gain
    code = (32 * n + 6615) // 13230
    if code > DMAX:
        return DMAX, 1, code
    if code < DMIN:
        return DMIN, 1, code
    return code, 0, code


def ideal_code(u_over_vref: float) -> float:
    """8192 * U/VREF, unrounded and unsaturated."""
    return 8192.0 * u_over_vref


# ---------------------------------------------------------------- the loop
@dataclass
class LoopResult:
    v: list[int]          # v[0..31], v[31] decided but never applied
    x2_end: float         # residue x2 at the window end t = 31.5 (level*T^2)
    x1_end: float


def _quantize(y: float) -> int:
    if y > 0.5:
        return 1
    if y < -0.5:
        return -1
    return 0


def loop(u: float, a1: float = 1.5, a2: float = 0.75, d: float = 0.75) -> LoopResult:
    """Normalised loop of the interface page, time in T, window from t = 0 to 31.5.

    v[i] is decided at t = i from y = u + a1 x1 + a2 x2 - d v_applied(t), applied on
    [i + 1/2, i + 3/2) for i <= 30; v[31] is never applied. Both integrators start at 0.
    Over each half period with e = u - v_applied constant:
        x2 += x1 h + e h^2 / 2,  x1 += e h   (h = 1/2)
    """
    h = 0.5
    x1 = x2 = 0.0
    va = 0                              # DAC state applied now (zero in c0/c1 until c1 1/2)
    v: list[int] = []
    for n in range(2 * M - 1):          # 63 half periods: t = 0 .. 31.5
        t2 = n                          # twice the time
        if t2 % 2 == 0:                 # integer t = i: quantizer decides v[i]
            v.append(_quantize(u + a1 * x1 + a2 * x2 - d * va))
        else:                           # t = i + 1/2: the DAC latch applies v[i] (not v[31])
            i = (t2 - 1) // 2
            va = v[i] if i <= N_V - 1 else 0
        e = u - va
        x2 += x1 * h + e * h * h / 2
        x1 += e * h
    assert len(v) == M
    return LoopResult(v=v, x2_end=x2, x1_end=x1)


def sar_code(w2: float) -> int:
    """Final code D (0..63) of the 6-bit search: trial D answers sar_q = (w2 > (D-32) * 18.75 mV).

    The search keeps the trial bit when sar_q = 1, so D ends as the count of thresholds
    (D-32)*18.75 mV, D = 1..63, that w2 lies above.
    """
    dd = 0
    for k in range(5, -1, -1):
        trial = dd | (1 << k)
        if sar_q(w2, trial):
            dd = trial
    return dd


def sar_q(w2: float, trial: int) -> int:
    return int(w2 > (trial - 32) * SAR_STEP)


@dataclass
class Conversion:
    u: float
    v: list[int]          # the 31 counted decisions
    s2: int
    d: int                # SAR code 0..63
    dout: int
    ovr: int
    code: int             # unsaturated
    x2_end: float


def convert(vin_over_vref: float, gain: int = 256) -> Conversion:
    """One whole conversion of a DC input Vin/VREF (full scale +-1)."""
    u = (2.0 / 3.0) * vin_over_vref
    lr = loop(u)
    vv = lr.v[:N_V]
    s2 = two_s(vv)
    d = sar_code(G2 * lr.x2_end)
    dout, ovr, code = reconstruct(s2, d - 32, gain)
    return Conversion(u=u, v=vv, s2=s2, d=d, dout=dout, ovr=ovr, code=code, x2_end=lr.x2_end)


# ---------------------------------------------------------------- frame schedule
IDLE = dict(busy=0, wz=1, wr=1, r2r=1, smp=0)


def schedule(k: int) -> dict[str, int]:
    """Logic outputs in cycle ck (right after the edge that begins ck), sb left out."""
    assert 0 <= k < FRAME
    return dict(busy=1,
                wz=int(k >= 32 or k == 0),
                wr=int(k >= 31),
                r2r=int(k == 39),
                smp=int(k == 33))


def sb_in_cycle(k: int, d_final: int) -> int:
    """sb in cycle ck for a search that ends in d_final: bits decided so far plus the trial bit."""
    if not 34 <= k <= 39:
        return 0
    bit = 39 - k                                  # trial bit: b5 in c34 ... b0 in c39
    decided = d_final & ~((1 << (bit + 1)) - 1)   # bits above the trial
    return decided | (1 << bit)


if __name__ == "__main__":
    for x in (-1.2, -1.0, -0.5, 0.0, 0.5, 1.0, 1.2):
        c = convert(x)
        print(f"Vin/VREF {x:+.2f}: 2S {c.s2:+5d} x2 {c.x2_end:+.4f} D {c.d:2d} "
              f"code {c.code:+6d} dout {c.dout:+6d} ovr {c.ovr} ideal {ideal_code(x):+9.2f}")
