#!/usr/bin/env python3
"""LOISA loop design: the second-order continuous-time incremental loop, integrated exactly.

Normalised units (doc/interfaces.md): one level is 0.9 V differential at the input, time in
clock periods T. Between clock edges u and the applied DAC state v are constant, so each
half period is integrated in closed form:
    x1(t + h) = x1 + e h,            e = u - v_applied
    x2(t + h) = x2 + x1 h + e h^2/2
The quantizer decides at the rising edges t = i (i = 0..M-1):
    y = b u + a1 x1 + a2 x2 - d v_applied,  v = +1 if y > th, -1 if y < -th, else 0
and the DAC applies v[i] on [i + 1/2, i + 3/2) (excess loop delay T/2); v[M-1] is never
applied (dac_zero). The window ends at W = M - 1/2, where INT2 holds: the residue is x2(W).
Then x2(W) = u W^2/2 - sum (W - 1 - i) v[i], so u = (sum (30.5 - i) v[i] + x2(W)) / 496.125.

Run it to print the coefficients, the state ranges over +-FS and the circuit values.
"""
import argparse
import numpy as np

M = 32                      # loop cycles in a frame
W = M - 0.5                 # integration window in T: ends where the DAC goes to zero
G = W * W / 2               # 496.125: the input's double integral over the window
A1, A2, D, B, TH = 1.5, 0.75, 0.75, 1.0, 0.5   # loop coefficients chosen below
LEVEL_V = 0.9               # one level at the input, differential (1.5 x VREF of 0.6 V)
T_NS = 125.0                # bench clock period
SAR_SPAN = 1.6              # SAR span, +- level*T^2 (= +-0.6 V differential of w2)
SAR_BITS = 6


def convert(u, a1=A1, a2=A2, d=D, b=B, th=TH, k1=1.0, k2=1.0, m=M):
    """One conversion of a DC input u (levels). k1, k2 scale the integrators' 1/RC.
    Returns (residue x2(W), decisions v, peak |x1|, peak |x2|)."""
    x1 = x2 = 0.0
    v_app = 0
    vs, p1, p2 = [], 0.0, 0.0

    def half(x1, x2, e):
        h = 0.5
        # peaks of a linear x1 and a quadratic x2 over the half period
        ts = [0.0, h]
        if k1 * e != 0:
            tv = -x1 / (k1 * e)
            if 0 < tv < h:
                ts.append(tv)
        peak1 = max(abs(x1 + k1 * e * t) for t in ts)
        peak2 = max(abs(x2 + k2 * (x1 * t + k1 * e * t * t / 2)) for t in ts)
        return x1 + k1 * e * h, x2 + k2 * (x1 * h + k1 * e * h * h / 2), peak1, peak2

    for i in range(m):
        y = b * u + a1 * x1 + a2 * x2 - d * v_app
        q = 1 if y > th else (-1 if y < -th else 0)
        vs.append(q)
        x1, x2, q1, q2 = half(x1, x2, u - v_app)
        p1, p2 = max(p1, q1), max(p2, q2)
        if i == m - 1:
            break                       # window ends half a period after the last decision
        v_app = q
        x1, x2, q1, q2 = half(x1, x2, u - v_app)
        p1, p2 = max(p1, q1), max(p2, q2)
    return x2, vs, p1, p2


def estimate(vs, residue, m=M):
    """The reconstruction: u = (sum (W - 1 - i) v[i] + residue) / G, i = 0..m-2."""
    w = m - 0.5
    return (sum((w - 1 - i) * v for i, v in enumerate(vs[:m - 1])) + residue) / (w * w / 2)


def ranges(k=1.0, n=481, **kw):
    """Peak |x1|, |x2| and |residue| over DC inputs across +-FS (u = +-2/3 level)."""
    us = np.linspace(-2 / 3, 2 / 3, n)
    out = [convert(u, k1=k, k2=k, **kw) for u in us]
    return (max(o[2] for o in out), max(o[3] for o in out), max(abs(o[0]) for o in out))


def circuit():
    """Component values that realise the normalised loop."""
    rc1 = 2.8 * T_NS                       # R_in C1: w1 within +-0.36 V at full scale
    g1 = LEVEL_V * T_NS / rc1              # V of w1 per level*T
    g2 = 0.375                             # V of w2 per level*T^2: +-1.6 -> +-0.6 V at the SAR
    rc2 = g1 / g2 * T_NS                   # R2 C2
    # quantizer sum: conductances proportional to coefficient / (volts per unit)
    gsum = {"u": B / LEVEL_V, "w1": A1 / g1, "w2": A2 / g2, "dac": D / 0.6}
    step = 2 * SAR_SPAN / 2 ** SAR_BITS    # SAR step in level*T^2
    return {"R_in*C1 (ns)": rc1, "g1 (V per level*T)": g1, "R2*C2 (ns)": rc2,
            "g2 (V per level*T^2)": g2, "SAR step (level*T^2)": step,
            "SAR step (mV of w2)": step * g2 * 1e3,
            **{f"sum conductance ratio {k}": v for k, v in gsum.items()},
            "threshold at the sum (mV)": TH * LEVEL_V * (B / LEVEL_V) / sum(gsum.values()) * 1e3}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.parse_args()
    print(f"coefficients: a1 = {A1}, a2 = {A2}, direct DAC path = {D}, input feedforward = {B},"
          f" thresholds = +-{TH}; M = {M}, W = {W} T, G = {G}")
    for k in (1.0, 0.97, 1.03, 0.84, 1.22):
        p1, p2, r = ranges(k)
        print(f"1/RC x {k:4.2f}: peak |x1| = {p1:.3f} level*T, |x2| = {p2:.3f} level*T^2,"
              f" |residue| = {r:.3f} level*T^2 (SAR span +-{SAR_SPAN})")
    for name, value in circuit().items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
