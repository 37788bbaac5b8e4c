# LOISA block interfaces

The contract between the blocks of `spice/`, the logic in `rtl/` and the benches. Numbers
come from `model/design.py` (the loop's design script) and the plan; a block may change
its inside freely but not what is written here without changing this page.

## Supplies, references, clock

| net | value | notes |
|---|---|---|
| vdd / vss | 1.2 V (1.08 to 1.32 V) / 0 | `{vdd}` in decks |
| vrefp / vrefn | 0.6 V / 0 V, each from the bench through 10 ohm | vrefn is the reference's own return |
| input | vinp, vinn, CM 0.3 V, +-0.6 V differential full scale | from the bench through 10 ohm. The input is resistive, R_in = 25 kOhm a side (tt, 27 C) to a 0.3 V virtual ground. A source resistance Rs adds a gain error of about -Rs/R_in, and the figures are for a 10 ohm source |
| CLK | 8 MHz, T = 125 ns, 50 % duty, 0.5 ns edges | from the bench through 50 ohm |
| en | 1 = on | every block cuts its bias paths and forces safe states when en = 0 |

## Normalised loop (one level = 0.9 V differential at the input)

- u = (vinp - vinn) / 0.9 V; full scale is u = +-2/3.
- x1 = integral of (u - v) dt / T, in level*T. w1 = int1.outp - int1.outn = g1*x1 with
  g1 = 0.9 V * T / (R_in*C1) = 0.321 V (R_in*C1 = 2.8 T = 350 ns).
- x2 = integral of x1 dt / T, in level*T^2. w2 = int2.outp - int2.outn = g2*x2 with
  g2 = 0.375 V (R2*C2 = (g1/g2) T = 0.857 T = 107.1 ns).
- v in {-1, 0, +1}, the DAC state applied at the time. DAC switch nodes dsp/dsn:
  v = +1: dsp = vrefn, dsn = vrefp; v = 0: both at V0 = (vrefp + vrefn)/2;
  v = -1: dsp = vrefp, dsn = vrefn. R_dac runs from dsp to int1.vgp and dsn to int1.vgn;
  R_in / R_dac = 1.5 exactly (R_in = 3 unit resistors in series, R_dac = two parallel strings
  of 4 units, i.e. 2 units in series, with the switch's on-resistance taken off its nominal
  value).
- Quantizer: y = u + 1.5*x1 + 0.75*x2 - 0.75*v (v as applied at the decision instant, the
  direct DAC path that compensates the half-period excess loop delay);
  q_hi = (y > +1/2), q_lo = (y < -1/2).
- These coefficients (a1 = 1.5, a2 = 0.75, direct path 0.75) keep the residue x2(W) within
  +-1.21 level*T^2 over +-FS (+-1.29 with a 3 % time-constant error), inside the SAR span.

## Frame (cycles c0..c39; "in ck" = after the rising edge that starts ck)

| signal (logic output) | high in cycles | retimed by | meaning |
|---|---|---|---|
| `wz` | c32..c39, c0 (and while idle) | falling-edge latches (DAC latch, clkbuf) | dac_zero, and the falling-edge half of "window closed" |
| `wr` | c31..c39 (and while idle) | rising-edge latch in clkbuf | rising-edge half of "window closed" |
| `r2r` | c39 (and while idle) | rising-edge latch in clkbuf | INT2 reset for c0 |
| `smp` | c33 | none (w2 is held) | SAR samples w2 |
| `sb[5:0]` | c34..c39 | none | SAR trial and decided bits |

clkbuf makes: wc = Qfall(wz) AND Qrise(wr), high from c32 1/2 to the rising edge of c1;
rst1 = wc, hold2 = wc, rst2 = Qrise(r2r), high from c0 to c1; each also high while en = 0.
So the window is W = 31.5 T, from the rising edge of c1 to the falling edge of c32.

The quantizer decides v[i] at the rising edge of c(i+1), i = 0..31; the DAC latch applies it
from the next falling edge for one period (dac_zero sampled with it); v[31] is never applied.
The logic reads the applied state (the DAC latch's `up`/`dn`, on the wires named q_hi/q_lo
at the logic) at the rising edges of c2..c32, which gives v[0..30].

SAR: `smp` in c33; trial of bit k set in its cycle (b5 in c34 ... b0 in c39); the SAR's
comparator decides at that cycle's falling edge; the logic takes `sar_q` at the next rising
edge. D = {b5..b0}, D2 = D - 32 (-32..31); the trial threshold is (D - 32) * 18.75 mV of w2,
so w2 = (D2 + 1/2) * 18.75 mV, i.e. D2 step Delta = 0.05 level*T^2.

Logic's frame rules: a rising edge that sees start = 1, en = 1 and busy = 0 begins c0; the edge
that ends c39 takes sar_q as b0, loads dout and ovr, pulses drdy for one cycle and returns to
idle, or begins the next c0 if start = 1. Idle (reset, between frames, en = 0): wz = wr = r2r = 1,
smp = 0, sb = 0, busy = 0. en = 0 at any edge aborts a frame without drdy; dout and ovr keep
the last result. q_hi = q_lo = 1 (never made by the DAC latch) counts as v = 0. gain is read
at the end edge only (a static trim word). Every logic output is a flip-flop.

Reconstruction (logic): S = sum over i = 0..30 of (30.5 - i) v[i];
r = (D2 + 1/2) * 0.05 * gain / 256; U/VREF = 1.5 (S + r) / 496.125;
dout = round(8192 U/VREF) saturated to -8192..8191 with `ovr`.

## Subcircuits (one file each in spice/, port order fixed)

    .subckt int1 vinp vinn vgp vgn outp outn fbp fbn rst ctrim2 ctrim1 ctrim0 en ibias vdd vss
    .subckt int2 vinp vinn vgp vgn outp outn fbp fbn rst hold ctrim2 ctrim1 ctrim0 en ibias vdd vss
    .subckt quant vinp vinn w1p w1n w2p w2n dsp dsn clk q_hi q_lo en vrefp vrefn vdd vss
    .subckt dac q_hi q_lo dac_zero clk vrefp vrefn vgp vgn dsp dsn up dn en vdd vss
    .subckt sar w2p w2n smp b5 b4 b3 b2 b1 b0 clk sar_q vrefp vrefn en vdd vss
    .subckt bias en ib1 ib2 vdd vss
    .subckt clkbuf clkin en wz wr r2r clk rst1 hold2 rst2 vdd vss

- int1: C1 from vgp to fbn and from vgn to fbp (fbp/fbn joined to outp/outn at the top);
  the op-amp gives outp - outn = +A (vgp - vgn). Reset switches across C1. C1 = C1nom *
  (0.8 + 0.065 * ctrim), ctrim nominal 3 (and the gain word's nominal 256, above). ctrim and gain
  are set for each part. The figures here hold with the codes that the trim search found for the
  corner; that search reads internal nodes, and no procedure that finds a part's codes from its
  pins is given yet. Output CM 0.35 V. `ibias` takes 10 uA sourced
  by `bias` into an NMOS diode.
- int2: same polarity, R2 and C2 with the same trim law; `hold` opens R2's path; `rst`
  shorts C2. Input CM 0.35 V (int1's output CM), output CM 0.45 V.
- quant: both StrongARMs evaluate while clk is high; SR latches hold q_hi, q_lo until the next
  decision (<= 10 ns after the rising edge at slow).
- dac: latch on clk's falling edge takes (q_hi, q_lo, dac_zero); outputs `up` (v = +1) and
  `dn` (v = -1) to the logic, drives dsp/dsn, and R_dac into vgp/vgn. V0 from a matched rppd
  divider between vrefp and vrefn through a unity-gain buffer, cut when en = 0. In v = 0 a
  10 um switch a side makes the transition and a 26 um booster joins it ~0.8 ns later, so the
  settled zero state sees ~34 ohm at tt, about the +-1 paths' mean (switch plus a 10 ohm
  reference source, as in the benches).
- sar: samples w2p/w2n while smp = 1; its StrongARM evaluates while clk is low; an SR latch
  holds sar_q through the reset phase.
- bias: constant-gm (beta-multiplier) core on rppd, so the op-amps' GBW tracks the
  integrators' 1/(RC); sources 10 uA into ib1 and ib2 (each op-amp's NMOS diode). en = 0 cuts
  every branch by a header, clamps the gates and holds the start-up off.
- clkbuf: clk = clkin AND en (en taken by a latch while CLK is low: no runt pulse); window
  latches wc = Qfall(wz) AND Qrise(wr); rst1 = hold2 = wc OR NOT en; rst2 = Qrise(r2r) OR NOT en.
- wake (always-on): two set-type flip-flops on the gated clock hold the logic's reset while
  en = 0 and release it after the second rising clock edge after en; rdy = en AND released.
- oclamp (always-on): holds every logic output pin low until rdy, so the pins read low in
  sleep while the gated logic's outputs float up with its virtual ground; dout must be read
  before EN falls.
- loisa (top level): the logic's cells sit between vdd and vssl behind a minimum-length
  footer opened by en (instance `loisa_logic_cells`, which the flow's netlist will define;
  benches give a leakage stand-in, `benches/logic_standin.sp`, until then).
- Logic outputs reach blocks through 5 kOhm each into the block's own input gate; every
  digital input of a block passes an input gate that forces the safe state while en = 0.
