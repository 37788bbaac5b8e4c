"""Tests of the conversion logic rtl/loisa_ctrl.sv against model/ctrl_ref.py.

Each test writes per-cycle input vectors, compiles tests/rtl/tb_vectors.sv with the design
in Icarus (iverilog -g2012) into its own tmp dir, runs vvp and checks the logged outputs.
Vector row n is applied half a period before rising edge n; the log line "A n" holds the
outputs right after edge n and "B n" the outputs 10 ns after row n is applied.
"""

from __future__ import annotations

import os
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ctrl_ref as ref  # noqa: E402

# LOISA_CTRL_SV points the tests at another copy of the design (used to check that the
# tests catch injected faults); the default is the project's.
RTL = Path(os.environ.get("LOISA_CTRL_SV", ROOT / "rtl" / "loisa_ctrl.sv"))
TB = ROOT / "tests" / "rtl" / "tb_vectors.sv"
FIELDS = ("rst_n", "en", "start", "q_hi", "q_lo", "sar_mode", "sar_val", "gain")
OUTS = ("dout", "drdy", "busy", "ovr", "wz", "wr", "r2r", "smp", "sb")


@pytest.fixture(autouse=True)
def _tools():
    """A missing tool fails the test with its name; nothing here is skipped."""
    missing = [t for t in ("iverilog", "vvp", "yosys", "ngspice") if shutil.which(t) is None]
    assert not missing, f"missing tool(s) on PATH: {', '.join(missing)}"


# ---------------------------------------------------------------- vectors and running
def _row(**kw) -> dict:
    r = dict(rst_n=1, en=1, start=0, q_hi=0, q_lo=0, sar_mode=0, sar_val=0, gain=256)
    r.update(kw)
    return r


def _v_to_q(v: int) -> tuple[int, int]:
    return {1: (1, 0), -1: (0, 1), 0: (0, 0), 2: (1, 1)}[v]


@dataclass
class Conv:
    """A conversion placed in the vectors: its start row, decisions, SAR code and gain."""
    at: int
    v: list[int]
    d: int
    gain: int

    @property
    def expect(self) -> tuple[int, int]:
        s2 = ref.two_s([0 if x == 2 else x for x in self.v])
        dout, ovr, _ = ref.reconstruct(s2, self.d - 32, self.gain)
        return dout, ovr

    @property
    def end(self) -> int:            # row (edge) index of the end edge
        return self.at + ref.FRAME


@dataclass
class Stim:
    rows: list[dict] = field(default_factory=list)
    convs: list[Conv] = field(default_factory=list)
    rng: random.Random = field(default_factory=lambda: random.Random(1))

    def idle(self, n: int = 1, **kw) -> None:
        for _ in range(n):
            self.rows.append(_row(**kw))

    def _at(self, k: int) -> dict:
        while len(self.rows) <= k:
            self.rows.append(_row())
        return self.rows[k]

    def conversion(self, v: list[int], d: int, gain: int = 256, at: int | None = None,
                   junk: bool = True) -> Conv:
        """Place a conversion whose c0 begins at edge `at` (default: the next row).

        v[i] is driven on row at+i+2 (read by the edge that begins c(i+2)); rows at+0, at+1
        and at+33..at+40 carry random decisions (junk the logic must ignore) when junk is set.
        sar_q answers the trial code sb on rows at+1..at+40 (the logic takes it at the edges
        at+35..at+40; sb = 0 elsewhere makes sar_q = 1 there, also ignored).
        """
        assert len(v) == ref.N_V and 0 <= d <= 63
        if at is None:
            at = len(self.rows)
        self._at(at)["start"] = 1
        # row `at` may be the end edge of the previous conversion (back-to-back): its sar_q
        # and gain belong to that one, so this conversion sets them from row at+1 on
        for k in range(at + 1, at + ref.FRAME + 1):
            r = self._at(k)
            r["gain"] = gain
            r["sar_mode"], r["sar_val"] = 1, d
        for i, x in enumerate(v):
            r = self._at(at + i + 2)
            r["q_hi"], r["q_lo"] = _v_to_q(x)
        if junk:
            for k in [at, at + 1] + list(range(at + 33, at + ref.FRAME + 1)):
                r = self._at(k)
                r["q_hi"], r["q_lo"] = _v_to_q(self.rng.choice((-1, 0, 1, 2)))
        c = Conv(at=at, v=list(v), d=d, gain=gain)
        self.convs.append(c)
        return c

    def text(self) -> str:
        return "".join(" ".join(str(r[f]) for f in FIELDS) + "\n" for r in self.rows)


def compile_tb(tmp: Path) -> Path:
    vvp = tmp / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(TB), str(RTL)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"iverilog failed:\n{p.stdout}\n{p.stderr}"
    bad = [ln for ln in p.stderr.splitlines() if "error" in ln.lower() or "sorry" in ln.lower()]
    assert not bad, "iverilog reported:\n" + "\n".join(bad)
    return vvp


def run(tmp: Path, stim: Stim, vvp: Path | None = None) -> dict[str, list[dict]]:
    """Run the vectors; return {'A': [...], 'B': [...]}, one dict of outputs per row."""
    vvp = vvp or compile_tb(tmp)
    vec = tmp / "vectors.txt"
    vec.write_text(stim.text())
    p = subprocess.run(["vvp", "-n", str(vvp), f"+vec={vec}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    logs: dict[str, list[dict]] = {"A": [], "B": []}
    ended = False
    for ln in p.stdout.splitlines():
        parts = ln.split()
        if not parts:
            continue
        if parts[0] == "ERROR":
            pytest.fail(ln)
        if parts[0] == "END":
            ended = int(parts[1]) == len(stim.rows)
        if parts[0] in logs:
            tag, k, bits = parts[0], int(parts[1]), parts[2:]
            assert k == len(logs[tag])
            logs[tag].append(dict(zip(OUTS, bits)))
    assert ended, "bench did not read all vectors:\n" + p.stdout[-2000:]
    return logs


def known(o: dict) -> bool:
    return not any(c in "xXzZ" for b in o.values() for c in b)


def val(o: dict, name: str, signed: bool = False) -> int:
    b = o[name]
    assert not any(c in "xXzZ" for c in b), f"{name} = {b}"
    x = int(b, 2)
    if signed and b[0] == "1":
        x -= 1 << len(b)
    return x


def dout_of(o: dict) -> int:
    return val(o, "dout", signed=True)


def outs_at(o: dict) -> dict:
    return {k: val(o, k) for k in ("busy", "wz", "wr", "r2r", "smp", "sb", "drdy")}


def idle_expect(drdy: int = 0) -> dict:
    return dict(ref.IDLE, sb=0, drdy=drdy)


def frame_expect(k: int, d: int) -> dict:
    return dict(ref.schedule(k), sb=ref.sb_in_cycle(k, d), drdy=0)


def reset_rows(stim: Stim, n: int = 3) -> None:
    stim.idle(n, rst_n=0, en=0)
    stim.idle(2)


# ---------------------------------------------------------------- reconstruction
def random_v(rng: random.Random, bias: float) -> list[int]:
    """31 decisions with a tendency: bias in -1..1 sets the chance of +1 against -1."""
    out = []
    for _ in range(ref.N_V):
        r = rng.random()
        p0 = rng.random() * 0.6
        out.append(0 if r < p0 else (1 if rng.random() < (1 + bias) / 2 else -1))
    return out


def near_half_cases() -> list[tuple[int, int, int]]:
    """(2S, D, gain) where 16 N / 6615 lies within 0.01 of k + 1/2, for both signs."""
    cases = []
    rng = random.Random(7)
    while len(cases) < 40:
        s2 = rng.randrange(-961, 962, 2) + rng.choice((0, 1))
        s2 = max(-961, min(961, s2))
        d = rng.randrange(64)
        g = rng.randrange(1024)
        n = 5120 * s2 + (2 * (d - 32) + 1) * g
        frac = (16 * n / 6615) % 1.0
        if abs(frac - 0.5) < 0.01:
            cases.append((s2, d, g))
    return cases


def v_for_s2(target: int) -> list[int] | None:
    """Decisions v[0..30] with 2S = target, by a greedy choice over the odd weights."""
    rem = target
    v = []
    for w in ref.weights2():
        if rem >= w:
            v.append(1)
            rem -= w
        elif rem <= -w:
            v.append(-1)
            rem += w
        else:
            v.append(0)
    if rem == 0:
        return v
    # fix a leftover of +-1 or +-2 with the weight 1 (last) and 3 (second to last)
    for a in (-1, 0, 1):
        for b in (-1, 0, 1):
            vv = v[:-2] + [a, b]
            if ref.two_s(vv) == target:
                return vv
    return None


def reconstruction_stim(n_random: int = 300) -> Stim:
    """Edge cases, rounding cases and n_random random (2S, D, gain), back-to-back and apart."""
    rng = random.Random(2024)
    stim = Stim(rng=random.Random(5))
    reset_rows(stim)
    cases: list[tuple[list[int], int, int]] = []
    # edge cases: extreme 2S, D and gain
    for v in ([1] * 31, [-1] * 31, [0] * 31, [1, -1] * 15 + [1], [-1, 1] * 15 + [-1]):
        for d in (0, 31, 32, 63):
            for g in (0, 1, 255, 256, 257, 1023):
                cases.append((v, d, g))
    # the error state q_hi = q_lo = 1 counts as 0
    cases.append(([2] * 31, 40, 256))
    cases.append(([1, 2] * 15 + [2], 20, 300))
    # rounding near k + 1/2, both signs
    for s2, d, g in near_half_cases():
        v = v_for_s2(s2)
        if v is not None:
            cases.append((v, d, g))
    # random
    for _ in range(n_random):
        cases.append((random_v(rng, rng.uniform(-1, 1)), rng.randrange(64), rng.randrange(1024)))
    prev = None
    for j, (v, d, g) in enumerate(cases):
        if prev is not None and j % 3 != 0:
            prev = stim.conversion(v, d, g, at=prev.end)     # back-to-back
        else:
            stim.idle(rng.randrange(0, 3))                    # after 1..3 idle rows
            prev = stim.conversion(v, d, g)
    stim.idle(3)
    return stim


def test_reconstruction(tmp_path):
    """Random and edge-case (2S, D2, gain) against ref.reconstruct, back-to-back and apart."""
    stim = reconstruction_stim()
    a = run(tmp_path, stim)["A"]
    # drdy exactly at the end edges, nowhere else
    ends = {c.end for c in stim.convs}
    drdy_rows = {k for k, o in enumerate(a) if val(o, "drdy")}
    assert drdy_rows == ends
    errors = []
    s2_seen = set()
    for c in stim.convs:
        o = a[c.end]
        got = (dout_of(o), val(o, "ovr"))
        if got != c.expect:
            errors.append((c.v, c.d, c.gain, got, c.expect))
        s2_seen.add(ref.two_s([0 if x == 2 else x for x in c.v]))
        # dout/ovr hold until the next end edge
        for k in range(c.end, min(c.end + ref.FRAME, len(a))):
            if k in ends and k != c.end:
                break
            assert (dout_of(a[k]), val(a[k], "ovr")) == got
    assert not errors, f"{len(errors)} wrong of {len(stim.convs)}; first: {errors[:3]}"
    assert {961, -961, 0} <= s2_seen
    # both rounding signs and both saturations were exercised
    exp = [c.expect for c in stim.convs]
    assert any(o == 1 and dv > 0 for dv, o in exp) and any(o == 1 and dv < 0 for dv, o in exp)
    assert sum(1 for dv, o in exp if dv < 0 and o == 0) > 50


def test_reconstruction_formula():
    """The reference's integer form equals the plan's U/VREF form (exact in fractions)."""
    from fractions import Fraction as F
    rng = random.Random(3)
    for _ in range(2000):
        s2, d2, g = rng.randrange(-961, 962), rng.randrange(-32, 32), rng.randrange(1024)
        r = (F(d2) + F(1, 2)) * F(5, 100) * g / 256
        u = F(3, 2) * (F(s2, 2) + r) / F(496125, 1000)
        x = 8192 * u
        code = (x + F(1, 2)).__floor__()
        assert ref.reconstruct(s2, d2, g)[2] == code


# ---------------------------------------------------------------- frame schedule
def test_schedule(tmp_path):
    """wz/wr/r2r/smp/sb/busy/drdy cycle by cycle, single frames and back-to-back."""
    rng = random.Random(11)
    stim = Stim(rng=random.Random(12))
    reset_rows(stim)
    stim.idle(2)
    c1 = stim.conversion(random_v(rng, 0.3), 45)          # alone
    stim.idle(4)
    c2 = stim.conversion(random_v(rng, -0.3), 17)         # then two back-to-back
    c3 = stim.conversion(random_v(rng, 0.0), 63, at=c2.end)
    c4 = stim.conversion(random_v(rng, 0.1), 0, at=c3.end)
    stim.idle(5)
    a = run(tmp_path, stim)["A"]
    busy_rows = set()
    for c in (c1, c2, c3, c4):
        for k in range(ref.FRAME):
            busy_rows.add(c.at + k)
            exp = frame_expect(k, c.d)
            if k == 0 and c.at in {x.end for x in (c1, c2, c3, c4)}:
                exp["drdy"] = 1                            # back-to-back: drdy with c0
            got = outs_at(a[c.at + k])
            assert got == exp, f"conversion at {c.at}, c{k}: {got} != {exp}"
    for k, o in enumerate(a):
        if k in busy_rows or k < 3:
            continue
        exp = idle_expect(drdy=int(k in (c1.end, c4.end)))
        assert outs_at(o) == exp, f"row {k}: {outs_at(o)} != {exp}"
    # the flagged edges of the frame, written out as the interface page lists them
    f = [outs_at(a[c1.at + k]) for k in range(ref.FRAME)] + [outs_at(a[c1.end])]
    assert [k for k in range(41) if f[k]["wz"]] == [0] + list(range(32, 41))
    assert [k for k in range(41) if f[k]["wr"]] == list(range(31, 41))
    assert [k for k in range(41) if f[k]["r2r"]] == [39, 40]
    assert [k for k in range(41) if f[k]["smp"]] == [33]


# ---------------------------------------------------------------- saturation, loop-driven
@pytest.mark.parametrize("gain", [256])
def test_saturation(tmp_path, gain):
    """Whole conversions driven by the loop reference at +-0.5, +-1, +-1.001, +-1.2 FS."""
    points = (0.5, -0.5, 1.0, -1.0, 1.001, -1.001, 1.2, -1.2, 0.999, -0.999, 0.0)
    stim = Stim(rng=random.Random(21))
    reset_rows(stim)
    refs = {}
    for x in points:
        cv = ref.convert(x, gain)
        refs[x] = cv
        stim.conversion(cv.v, cv.d, gain, junk=False)
        stim.idle(2)
    a = run(tmp_path, stim)["A"]
    got = {}
    for x, c in zip(points, stim.convs):
        got[x] = (dout_of(a[c.end]), val(a[c.end], "ovr"))
        assert got[x] == (refs[x].dout, refs[x].ovr), f"{x:+} FS: {got[x]} vs model"
    # saturated, the right way round (+FS must never read negative)
    assert got[1.2] == (8191, 1) and got[-1.2] == (-8192, 1)
    assert got[1.001] == (8191, 1) and got[-1.001] == (-8192, 1)
    # at exactly +-FS the loop's code is +-8191 before saturation (the residue's quantisation
    # leaves it 0.8 LSB short of +-8192), so these read 8191 / -8191 without ovr
    assert got[1.0][0] == 8191 and 8190 <= -got[-1.0][0] <= 8192
    # in range: within 2 LSB of ideal, no ovr
    for x in (0.5, -0.5, 0.999, -0.999, 0.0):
        assert got[x][1] == 0 and abs(got[x][0] - ref.ideal_code(x)) <= 2, (x, got[x])


# ---------------------------------------------------------------- abort, start while busy
def test_abort_on_en_low(tmp_path):
    """en = 0 in any cycle ends the frame: no drdy, busy low, idle outputs, dout kept."""
    rng = random.Random(31)
    stim = Stim(rng=random.Random(32))
    reset_rows(stim)
    first = stim.conversion(random_v(rng, 0.5), 50, 300)
    stim.idle(2)
    aborts = []
    for k_off in (1, 2, 5, 20, 31, 32, 33, 34, 37, 39, 40):
        c = stim.conversion(random_v(rng, -0.5), 10, 700)
        stim.convs.pop()
        stim._at(c.at + k_off)["en"] = 0            # edge at+k_off sees en = 0
        aborts.append((c.at, k_off))
        stim.idle(2, en=0)
        stim.idle(1)
    # a start with en = 0 begins nothing
    stim.idle(1, en=0, start=1)
    stim.idle(2, en=0)
    # and a good conversion afterwards starts clean
    last = stim.conversion(random_v(rng, -0.2), 33, 256)
    stim.idle(3)
    a = run(tmp_path, stim)["A"]
    kept = first.expect
    assert (dout_of(a[first.end]), val(a[first.end], "ovr")) == kept
    assert kept[0] != 0
    drdy_rows = [k for k, o in enumerate(a) if val(o, "drdy")]
    assert drdy_rows == [first.end, last.end]
    for at, k_off in aborts:
        for k in range(at + k_off, at + k_off + 3):
            o = a[k]
            assert outs_at(o) == idle_expect(), f"abort at c{k_off}: row {k} {outs_at(o)}"
            assert (dout_of(o), val(o, "ovr")) == kept
    # nothing started between the aborts and the last conversion
    for k in range(aborts[-1][0] + aborts[-1][1], last.at):
        assert val(a[k], "busy") == 0
    assert (dout_of(a[last.end]), val(a[last.end], "ovr")) == last.expect


def test_start_while_busy_ignored(tmp_path):
    """START high during c1..c39 (some edges, then all of them) changes nothing."""
    rng = random.Random(41)
    stim = Stim(rng=random.Random(42))
    reset_rows(stim)
    v1, v2 = random_v(rng, 0.4), random_v(rng, -0.6)
    ref_stim = Stim(rng=random.Random(42))
    reset_rows(ref_stim)
    for s in (stim, ref_stim):
        s.conversion(v1, 41, 512)
        s.idle(3)
        s.conversion(v2, 22, 100)
        s.idle(3)
    c1, c2 = stim.convs
    for k in (1, 2, 3, 17, 31, 33, 34, 38, 39):
        stim._at(c1.at + k)["start"] = 1
    for k in range(1, ref.FRAME):
        stim._at(c2.at + k)["start"] = 1
    vvp = compile_tb(tmp_path)
    a = run(tmp_path, stim, vvp)["A"]
    (tmp_path / "r").mkdir()
    a_ref = run(tmp_path / "r", ref_stim, vvp)["A"]
    assert a == a_ref
    for c in (c1, c2):
        for k in range(ref.FRAME):
            assert outs_at(a[c.at + k]) == frame_expect(k, c.d)
        assert (dout_of(a[c.end]), val(a[c.end], "ovr")) == c.expect
        assert val(a[c.end], "drdy") == 1 and val(a[c.end], "busy") == 0


# ---------------------------------------------------------------- reset
def test_reset_no_unknown_outputs(tmp_path):
    """After rst_n low no output is x or z; a reset mid-frame clears at once (asynchronously)."""
    rng = random.Random(51)
    stim = Stim(rng=random.Random(52))
    stim.idle(2, rst_n=0, en=0, start=0)   # reset from time 0, before any clock edge
    stim.idle(2)
    c = stim.conversion(random_v(rng, 0.7), 55, 256)
    stim.idle(2)
    c2 = stim.conversion(random_v(rng, 0.7), 55, 256)
    stim.convs.pop()
    mid = c2.at + 20
    stim._at(mid)["rst_n"] = 0             # asserted between edges, mid-frame
    stim._at(mid + 1)["rst_n"] = 0
    stim.idle(3)
    logs = run(tmp_path, stim)
    unknown = [(t, k) for t in "AB" for k, o in enumerate(logs[t]) if not known(o)]
    assert unknown == [], f"unknown outputs at {unknown[:5]}"
    b, a = logs["B"], logs["A"]
    # reset state, right after rst_n falls at time 0
    assert outs_at(b[0]) == idle_expect() and dout_of(b[0]) == 0 and val(b[0], "ovr") == 0
    assert dout_of(a[c.end]) == c.expect[0] != 0
    # the mid-frame reset acts before the next clock edge
    assert val(a[mid - 1], "busy") == 1
    for o in (b[mid], a[mid], b[mid + 1], a[mid + 1], a[mid + 2]):
        assert outs_at(o) == idle_expect() and dout_of(o) == 0 and val(o, "ovr") == 0
    assert not any(val(o, "drdy") for o in a[mid:])


# ---------------------------------------------------------------- synthesised netlist
@pytest.mark.parametrize("frontend", ["read_slang", "read_verilog -sv"])
def test_netlist_matches(tmp_path, frontend):
    """Yosys's generic netlist logs the same as the source (reconstruction edge cases + 40 random)."""
    net = tmp_path / "net.v"
    p = subprocess.run(["yosys", "-q", "-p",
                        f"{frontend} {RTL}; synth -top loisa_ctrl; write_verilog -noattr {net}"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    stim = reconstruction_stim(n_random=40)     # gate-level runs are slow: fewer random ones
    a_src = run(tmp_path, stim)["A"]
    vvp = tmp_path / "net.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(TB), str(net)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    (tmp_path / "n").mkdir()
    a_net = run(tmp_path / "n", stim, vvp)["A"]
    assert a_src == a_net


# ---------------------------------------------------------------- ngspice d_cosim smoke
def test_cosim_smoke(tmp_path):
    """tests/cases/cosim_smoke.sp runs the wrapper in d_cosim: drdy after 40 cycles, code 39."""
    vvp = tmp_path / "loisa_cosim.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp),
                        str(ROOT / "rtl" / "loisa_cosim.sv"), str(RTL)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "sorry" not in p.stderr.lower(), p.stderr
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    assert 'sim_args=["build/rtl/loisa_cosim.vvp"]' in deck
    deck = deck.replace("build/rtl/loisa_cosim.vvp", str(vvp))
    (tmp_path / "smoke.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    figs = {}
    for ln in p.stdout.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("cosim_"):
            figs[parts[0].strip()] = float(parts[1])
    assert "cosim_drdy_ns" in figs, p.stdout[-3000:] + p.stderr[-3000:]
    # c0 begins at the edge at 187.5 ns, the end edge is 40 edges later; bridge, d_cosim
    # and rise delays add 0.45 ns, the time step a little more
    assert 5187.5 < figs["cosim_drdy_ns"] < 5189.5
    assert 187.5 < figs["cosim_busy_ns"] < 189.5
    assert 4312.5 < figs["cosim_smp_ns"] < 4314.5
    assert figs["cosim_dout"] == ref.reconstruct(0, 31, 256)[0] == 39
    assert figs["cosim_ovr"] == 0 and figs["cosim_busy_after"] == 0
