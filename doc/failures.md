# LOISA design failures

Each failure met while designing, with its cause and fix. Runs are schematic simulations
(ngspice 45, IHP SG13G2 models) unless said otherwise.

## Logic and its co-simulation

- **d_cosim clocked the logic twice on some edges** (smoke deck: drdy at 4688 ns instead of
  5188 ns, 4 extra edges in one frame). Cause: the adc_bridge had a band (in_low 0.4 V,
  in_high 0.8 V); a time point inside it gives x, and Icarus counts both 0 -> x and x -> 1 as
  rising edges (a 1 -> x on rst_n would run the clocked branch). Fix: `rtl/loisa_cosim.sv`
  reads an input bit as 1 only when it is 1, and the decks give the bridges one threshold
  (in_low = in_high = 0.6 V).
- **`>` inside a `.control` `let` is an output redirect** in ngspice: `let c = (v(x) > 0.6)`
  failed and left empty files named `0.6` in the working folder. Fix: use `gt`.
- **Icarus "sorry: constant selects in always_* processes"** on part-selects inside
  `always_comb`. Fix: those expressions became continuous assignments.
- **The first bracket node of a d_cosim vector is its MSB.** The first top level listed
  clk first, which ngspice maps to din[16]. Fix: the lists in `spice/loisa.sp` run from the
  MSB down, as the wrapper's header says.

## Clock and wake-up

- **The logic's reset was released after one clock edge, not two.** Cause: the clock gate
  (NAND of CLK and EN) opened in the middle of CLK's high phase when EN rose there, which
  made a runt rising edge that the wake flip-flops counted. Fix: EN passes a latch that is
  transparent only while CLK is low (`ldlatl` in `spice/clkbuf.sp`); the release now comes at
  the second full edge (313 ns after EN at 100 ns, tt scratch run).

- **Power-down 1.88 uA at fast/105 C against 2 uA, thought to be the logic's footer.** A
  split of the pd bench by block supply (scratch run, fast) showed the footer's path at only
  0.08 uA; the largest shares were the DAC (0.48 uA) and clkbuf (0.43 uA). clkbuf's share was
  mostly switching: CLK keeps running at the pin in power-down and toggled the input inverters
  and the clock-gating latch (~30 fF at 8 MHz). Fix: the pin's first gate is a NOR with enb, so
  nothing toggles while EN is low, and the clock-gating latch is cleared while EN is low (else it
  could hold a stale 1 and make a runt edge when EN rises in CLK's high phase): pd 1.71 uA at
  fast; the wake-up still counts two full edges with EN rising in the high phase (sleep deck
  with EN at 1.08 us, slow and fast, scratch; `adc` has EN in the high phase at every corner).

## Integrators (int1, int2)

- **Mirror ratios off by 10x with wide devices.** A 56u/1u PMOS "14 x" a 4u/1u diode gave
  1.6 x its current: Vth depends on width in sg13_lv (narrow-width effect). Fix: every
  mirror is built of identical unit devices with m= (NMOS 2u/1u, PMOS 4u/1u).
- **A0 48 dB instead of 66 dB.** sg13_lv NMOS have an intrinsic gain gm/gds of only ~17-30 at
  Vds 0.2-0.3 V, nearly independent of L; the stage-1 NMOS loads and the stage-2 NMOS set it.
  Fix (partial): cascoded stage-1 NMOS loads, input pair L 1u, stage-2 NMOS L 0.5u, CMFB sense
  resistors of 400 kOhm rhigh, R2 100 kOhm: 62 dB at tt/27 C; still 49 dB at fast/105 C (then open; mended by the fold below).
- **Op-amp latched with its outputs at vdd in a unity-feedback (reset-like) DC point.** A
  high output CM starved the PMOS pair's tail and nothing lifted the stage-1 nodes. Fix: a
  ~1-2 uA PMOS trickle into each stage-1 node.
- **Operating point did not converge** (NaN, singular matrix at rppd internal nodes). Fix in
  the stability benches: `.option rshunt=1e12` and `.nodeset` on the op-amps' main nodes.
- **CM loop PM 33 deg at tt** after the stage-1 cascode. Fix: smaller CMFB error pair
  (2u/1u) and 1u load units: 68 deg at tt; still 5 deg at slow/-40 C (then open; mended by the sense
  bypass and, later, the folded op-amp below).
- **Power-down 4.1 uA per op-amp at fast/105 C** (limit 0.35). The PMOS bias clamp pulled a
  gate to vdd while the header had taken the PMOS wells down: a drain junction was forward
  biased. Fix: clamp to the switched supply. Now 0.12 uA (int1) and 0.05 uA (int2), scratch
  transient at fast, en = 0.
- **Stability benches' DC point was a latched state at slow/-40 C** (int1 output CM 0.59 V,
  input pair off). Cause: the inductor servo across each C1/C2 tied the virtual ground's CM to
  the output CM, a positive-feedback DC point. Fix: a differential-only servo (the output
  difference, low-passed at 1.6e-10 Hz, injected as current into vgp/vgn); the virtual grounds'
  CM is set by the real DC paths (0.30 V through R_in/R_dac) as in operation. The reset-like
  case with the virtual ground at the output CM is no longer what the benches measure.
- **DAC latch came up at up = dn = 1 in the stability benches' operating point**, although a
  .nodeset asked for 0 (gmin stepping drops nodesets); and a check written `if v(up) > 0.3`
  never fired, because `>` is not a comparison in a `.control` block. Fix: 10 kOhm fixtures
  that hold the latch's inner nodes in the v = 0 state (no current in that state), and every
  comparison in the control blocks written with gt/lt/ge/le.
- **Both op-amps' tails in triode at slow/-40 C** (int1 tail Vsd 45 mV). Cause: a 23 mV header
  drop and PMOS mirror units at 10 uA under a pair whose source sits at vg + 0.62 V. Fix: PMOS
  units at 2.5 uA, header 1.5x wider: tail Vsd ~0.1 V at slow/-40 C.
- **Op-amp 2's CM loop open at slow/-40 C** (output CM 0.53 V): its error pair's gates at the
  0.45 V output CM left the CMFB tail no headroom. Fix: a sense divider puts the error pair's
  gates at 2/3 of the output CM, reference 0.25 vdd: CM PM 57 deg there.
- **Op-amp 1 A0 49 dB at fast/105 C.** The pair's own ro set stage 1's output resistance, and
  the stage-1 NMOS cascode was in triode hot (its bias diode tracked the cascodes badly). An
  I*R gate bias for new PMOS cascodes rose 0.1 V hot and put the pair in triode (dropped). Fix:
  PMOS cascodes with gates at vss, cascode units 2u/0.5u x 20 from one 2u/0.5u diode: 56 dB at
  fast/105 C; still under 60 (mended by the fold below).
- **Op-amp 1 CM PM 42 deg at slow/105 C.** Fix: CMFB sense bypass caps 56 -> 150 fF: 53 deg.
- **Op-amp 2 CM PM 27 deg at slow/105 C** with R2's side at a fixed 0.35 V: the pair's tail near
  triode gives it CM gain, fed back through C2 against the CMFB. With the bench's stand-in at
  int1's real output CM law (0.29 vdd) it is 58 deg (13 deg over the row at slow/105 C).

- **Op-amp 1 A0 56-60 dB at 105 C** (CI of aff6949: 57.3 tt, 59.7 slow, 56.1 fast). Cause: the
  stage-1 NMOS load and its cascode had only stage 2's NMOS Vgs of headroom (xp 0.307 V, x3p
  0.144 V at fast/105 C: 0.16 V across the cascode), and sg13_lv NMOS need about 4 Ut each with an
  Early voltage of only 1-2 V. Fix: the PMOS pair folds into NMOS sinks with NMOS cascodes and
  cascoded PMOS loads, and stage 2 is a PMOS common source: the stage-1 outputs sit at 0.58-0.95 V
  and A0 is 70-81 dB at every corner and temperature (int1_stb, schematic).
- **A single wide device misled the sizing.** One 256u/0.5u PMOS instance showed Vsg 0.74-0.83 V
  at 140 uA in a characterisation deck; 16 fingers of 16u gave 0.44-0.48 V in the circuit. Fix:
  size from fingered devices, checked in the circuit.
- **Op-amp 1 CM PM 47 deg at fast/105 C** with all 16 fold sinks on the CMFB's gate: their gate
  load put a pole near the CM crossing. Fix: half the sinks fixed (from a diode cascoded like the
  CMFB's, so they sit at the sinks' Vds), CMFB error pair 8u/1u: 54.7 deg.
- **Op-amp 1 output CM 30 mV low**: the fixed sinks first ran from the bias diode (at Vds = Vgs),
  10-20 % low, and the 2u/1u error pair left its tail 0.13 V at slow. Fix: the cascoded diode
  above, the 8u/1u pair, and the reference at 0.286 vdda.
- **Swing-end A0 operating points did not converge** away from w1 = 0 (1 mS servo: no solution;
  10 uS: two solutions; 0.1 mS: a hung transient operating point at slow/-40 C). Fix: DC sweeps
  of the servo target from 0, A0 as dw1/d(vg difference) at +-0.36 V; at w1 = 0 it agrees with
  the AC figure within 0.01 dB.
- **A vector made after `op` is gone once `ac` starts a new plot** (ngspice control language).
  Fix: carry values across plots in `set` variables.

- **Converter offset 3 sigma 318 LSB against +-164** (opamp_os, tt, 30 samples; op-amp 1 2.7 mV
  sigma). Cause: the fold's NMOS sinks (2u/1u units) held 93 % of op-amp 1's offset variance
  (sigma(Vth) times gm_sink / gm_pair). Fix: long sinks (fixed 10u/5u x 6, CMFB-driven 6u/3u
  mirrored 1:1, CMFB tail 25 uA) and a pair of 4 x 30u/1u: op-amp 1 0.88 mV sigma, converter 3 sigma
  -104 LSB (sigma 32 LSB; scratch run of this issue, schematic). The wider pair and sinks loaded
  the folding nodes (PM 58 deg at fast with a 40u pair); a 30u pair, a 17.5 uA cascode branch and
  Cc 0.92 pF gave 63.9 deg. With the smaller CMFB share the output CM drifted 16 mV over
  temperature until the fixed sinks' bias source was cascoded as the loads are and the unit
  counts balanced (reference 0.2935 vdda). The sinks' ~4 pF of gate slowed op-amp 1's wake-up
  (current within 1 % 113 -> 224 ns at tt); their diode is fed 10 uA instead of 5.

- **Op-amp 1's CM loop PM 38.3 deg at ss MOS, bcs R and C, 1.08 V, 105 C** (58.7 before the
  offset resize; `make crossings` on 1496a6d). Cause: the pair's single 30 um fingers have a model
  |Vth| 0.46 V against 0.36 V for fingers of 16 um or less (ss, 105 C); the tail rose from 0.82 to
  0.87 V and left the tail source 0.17 V (gds 71 uS, near triode). Above the input corner the
  virtual grounds follow the output CM through C1, so the pair fed 34 uA/V a side into the fold
  against the CMFB sinks' 67 uA/V, the mechanism met in op-amp 2. Larger sense bypass caps, longer
  sense resistors, Rz, Cc and the error pair's size gave at most 47.7 deg. Fix: each pair device
  as 2 fingers of 15 um (same W, L and area): CM PM 54.6 deg there, 55.7 deg or more at tt, slow
  and fast, differential PM 63.2 deg or more; op-amp 1 offset sigma 0.84 mV (int1_stb at every
  corner and crossing, opamp_os at tt with 30 samples; schematic, scratch runs of this issue).

- **Op-amp 2's CM loop PM 23 deg at ss MOS, bcs R and C, 1.08 V, 105 C** (43 deg with typical R
  and C; `make crossings`). Cause: the input pair, one 32 um finger, had a Vth 0.12 V above the 4 um
  units (the kit's width binning); with int1's output CM near 0.315 V its tail had 0.12 V and sat in
  triode, so the pair had CM gain, fed back through C2 against the CMFB; the CMFB's tail was in
  triode too. Fix: the pair as 8 fingers of 4 um; CMFB error pair 4u/1u sensing half the output CM
  (reference 0.1875 vdda, Cb = 2 Cs): CM PM 69.7 deg there, 71.6 deg or more at tt, slow and fast
  at -40 and 105 C (int2_stb, schematic, scratch runs of this issue; doc/crossings.md).

## DAC (dac)

- **Break-before-make:** the V0 switches closed while the vrefp PMOS was still on, shorting
  vrefp to V0 and V0 to vrefn at each transition to v = 0; V0 jumped 40 mV (slow). Cause: the
  zero decode came from up/dn directly, ahead of the slower PMOS-gate stage. Fix: V0 switches
  enabled only when both reference pairs' last gates are off, and the reference pairs only
  when V0's are off.
- **vrefp switch:** a PMOS passing 0.6 V has only ~0.13 V of overdrive at slow (3.5 kOhm for
  20 um). Fix: n-well tied to vrefp (no body effect), 480 um wide; the parallel NMOS was
  dropped (near threshold, corner- and mismatch-sensitive).
- **P/N skew ~200 ps at tt:** NMOS gates were driven at stage 2 and PMOS gates at stage 3.
  Fix (partial): the NMOS gates follow the PMOS gate through one inverter: 70-90 ps at tt,
  still above the 20 ps budget. The DAC transition bench now judges the charge a transition
  moves, which is what the loop sees: with symmetric sides, P/N skew is a common-mode pulse.
- **dac_lin with int1 in reset: zero error 346 ppm 3 sigma against 100** (CI of aff6949, 30
  samples, tt). Cause: in reset int1's virtual grounds sit at its output CM (0.35 V); in the
  v = 0 state both R_dac then draw CM current from V0's 8.3 kOhm divider, V0 settles near
  0.325 V, and (V0 - reference midpoint) times R_dac's P/N mismatch is the error. The bench also
  measured a state the converter never uses, and its operating point came from ngspice's
  transient fallback. Fix: a unity-gain buffer drives V0 from the unloaded divider; the bench
  starts from all-zero with a supply ramp, holds int1 integrating at the worst virtual-ground CM
  of a converter transient (0.371 V, fast, first half of c1) with an outside differential servo,
  and checks the latch state in every window: -91 ppm 3 sigma (30 samples, tt, scratch run of
  this issue on the drivers before their last tuning), but 3 sigma 124 ppm (sigma 40 ppm) in the
  clean-clone CI of 25b44a2, after the driver footer and a 2 ns largest step in the bench; and
  that run shows the virtual-ground CM in c1 reaching 0.394 V at fast (the bench holds 0.371 V).
- **dac_lin at that worst CM (0.394 V): -138 / +135 ppm 3 sigma** (30 samples, tt, schematic,
  scratch run of this issue). Two causes, found by fitting each sample's error to the bench's
  measured quantities: int1's offset drove a different differential current through the
  121 ohm V0 switch than through the ~35 ohm +-1 paths, with that switch's large R_on mismatch;
  and V0's 0.1 V kick, still 10 mV high 110 ns later, times R_dac's P/N mismatch. Fix: a 26 um V0
  booster a side that closes ~0.8 ns after the edge (34 ohm settled, 8x less R_on mismatch, the
  10 um switch still makes the edge) and R_dac of 8 units a side (two strings of 4): -44.7 / +50.0
  ppm at 0.394 V, -46.5 / +46.5 ppm at 0.371 V. Rejected: a zero state that draws no CM current
  (ends joined, or V0 following the CM): the +-1 midpoint itself carries (0.3 V - vg)/R_dac a side,
  so it would be ~540 ppm sigma off. V0's spread (0.284-0.322 V across samples) is most of what
  is left. Power-down at fast 1.79 -> 1.84 uA; V0's kick 103 -> 122 mV.
- **Transition charge error 2.8e-3 level T at tt, 5.0e-3 at slow** (budget 1e-4; the cause of a
  DC input 10 LSB off at slow). The transitions through the zero decode and the break-before-make
  gates had delays 100-400 ps unlike the direct +-1 transitions. Three attempts (dac_step,
  schematic): (1) one flip-flop a state, no decode after the latch: 3.5e-4 at tt; (2) NMOS gates
  following their PMOS gate through an inverter, the zero chain with a dummy load: 6.6e-4, and the
  overlaps with V0 on pulled V0 by 90 mV; (3) equal 480 um PMOS-gate loads on all five chains and
  the final stages' P/N ratios fitted at tt: 6.4e-5 at tt but 1.1e-3 at slow and 2.6e-4 at fast
  (wider V0 switches flipped the sign). Not met at slow and fast: each switch kind (NMOS at 0 V,
  NMOS at 0.3 V, PMOS at 0.6 V with 0.05-0.13 V of overdrive) turns on at its own point of its gate
  edge, and these move apart across corners; a structure in which every level uses the same kind
  of switch at equal overdrive is the likely fix (open, on signoff/pending).
  With the V0 boosters the V0 chain's pull-down was retuned (14 um): 8.5e-5 at tt (met), 9.1e-4
  at slow and 2.9e-4 at fast (dac_step, schematic, scratch runs of this issue).
- **dac_step counted each transition only within +-T/2 of its edge, against levels read 42.5 ns after
  it (T8).** V0's kick (121 mV at tt) recovers over about 250-500 ns, outside that window, and the zero
  level was read mid-recovery. Fix: every zero is held four periods, each transition owns all the
  charge up to the next one, the steady levels are read at the ends of holds (one a level), and the
  error of each transition type and V0's kick are printed. On the landed DAC: 6.8e-5 / 8.1e-4 / 2.9e-4
  level*T at tt / slow / fast (the old windows gave 4.9e-5 / 7.9e-4 / 2.6e-4; scratch runs of the DAC
  issue).
- **quant_dec drove a stale copy of an older V0 path (T8)** (4 um cut, 1 pF, no buffer, boosters or
  R_dac). Fix: the real DAC held at v = 0 through dac_zero. The offset rows' 3 sigma rose from about
  6 to about 15 mV (within 20; cause not found: V0's spread moving the sums' common mode, or the real
  switches' mismatch, are guesses).
- **The DAC's transition charge at slow and fast (T2), attempts 5 to 9** (the DAC issue; scratch decks of
  the DAC alone with ideal virtual grounds, which reproduce dac_step within 2 %). The runs found a second
  cause besides the switches' thresholds: while a switch node floats (break before make), the 480 um
  VREFP PMOS's gate edge couples through its overlap into it (the node at 0 V kicked to -0.37 V, the
  node at 0.6 V to +0.77 V, ~1.3e-3 level*T an event); these cancel between transition types only
  where the drivers were tuned. (5) 60 um V0 switches, no boosters: +-1 -> 0 came 150-250 ps early, the
  V0 switch closing while the VREFP PMOS still conducted: 1.2e-3 / 1.7e-3 at tt / slow. (6) V0's closing
  retimed by the sizes of weak driver devices: 3 um gave +100 ps, 5 um -95 ps, no usable knob. (7) V0's
  closing delayed by a gate delay: +-1 -> 0 tracked the corners within 30 ps but 0 -> +-1 moved 70 ps
  early at slow: 3.2e-4 / 4.7e-4 / 3.6e-4. (8) 0.15 pF from each node to its PMOS driver's input: the
  kicks halved, 5.5e-4 at slow, 1.05e-4 at tt. (9) a PMOS of the switch's kind with source and drain on
  the node, well on VREFP, gated by the other side's VREFN gate (the opposite edge from the same
  flip-flop), which returns the overlap charge: with 240 um it took +-1 <-> -+1 at slow from 8.1e-4 to
  4e-6, but 0 -> +-1 then arrived early and +-1 -> 0 late; with 180 um dummies, V0's opening pull-down
  7 um and the g_z dummy load 120 um (a steeper g_z: +-1 -> 0 within 10-20 ps of the reference switches
  at every corner): 1.41e-4 / 3.91e-4 / 1.59e-4 at tt / slow / fast (dac_step, scratch runs). Not
  adopted: it halves the worst corner but misses tt, which the landed DAC meets, and the zero level
  was not re-verified with the new devices on the switch nodes. What is left is 0 -> +-1 against
  +-1 <-> -+1: ~50 ps at slow, 15-25 ps at tt and fast, not traced (a guess: the VREFP PMOS's
  swing-dependent on-resistance at slow). Open (signoff/pending): the next step is steeper closing
  edges of the reference switches, then V0's opening retimed by a gate delay.
- **The new DAC's drivers raised power-down to 2.02 uA at fast** (limit 2): 72 um of off NMOS
  leaked into a 480 um driver footer that stayed near 0 V. Fix: a 96 um footer, so the leakage
  lifts its drain and the stack cuts it: 1.80 uA (the transition error at tt rose from 6.4e-5 to
  1.1e-4; slow and fast were missed already).
- **The stability benches' DAC fixtures pointed at nodes that no longer exist** after the DAC got a
  third flip-flop (ngspice makes a new, unconnected node for a resistor on a missing hierarchical
  name, with no error). The zero flip-flop came up low and the V0 switches were open. Fix:
  fixtures on the three flip-flops' nodes, and the check also requires dsp = dsn = V0.

## Quantizer (quant) and SAR (sar)

- **SR latch hysteresis in the quantizer:** a NOR latch driven directly by the StrongARM
  outputs biased each decision toward the held state by ~3 mV at the sum, because the latch
  gates' input capacitance depends on the held state. Fix: an inverter on each StrongARM
  output, NAND latch behind them: threshold within 0.02 mV (tt, slow).
- **quant_offset_lo read 20.2 mV 3 sigma against 20** (quant_dec at tt, 30 samples, with the real DAC
  as its fixture (T8) and the power-down switches of T3; scratch run of the DAC issue). The stale
  fixture had given about 6 mV, the real DAC 15.5 before the switches were added: the rise came with
  the fixture, not traced. Fix: the StrongARM pair from 8u/0.35u to 12u/0.5u (2.1x the area): 11.6 /
  16.5 mV at tt (scratch run; 10.1 / 11.5 mV in the CI run of b18e994), kickback 9 -> 25.7 uV (38.3
  at slow, limit 100), decision 0.87 ns (1.62 at slow).
- **The SAR's comparator decided the wrong way at -9 mV** (tt, no mismatch). Same cause: its
  two outputs drove a NOR2 and a NOR3 of the SR latch, unequal loads. Fix: equal inverters
  on both outputs, NAND latch behind them; +-9 mV now decide right (tt scratch run).

- **SAR comparator offset 12.3 mV 3 sigma** (30 samples, tt): latch devices of 0.065 and 0.13
  um^2 (sigma Vth 15 and 6 mV) behind a 1.4 um^2 pair. A resize (pair 20u/0.5u, latch 4u/0.26u,
  tail 6u) gave 5.96 mV 3 sigma (decision 0.81 -> 1.20 ns at tt), but was first put back while
  the converter's timestep stops (below) were suspected of it. Fix, kept: pair 20u/0.5u (10 um^2),
  PMOS cross pair 4u/0.26u, NMOS cross pair 2u/0.26u, tail 6u: 3 sigma -7.3 / +6.9 mV (sigma 2.36
  mV, 30 samples, tt, `signoff sim ... sar_cmp --samples 30`, schematic), decision 1.15 ns at tt.
- **The op-amp offset bench's operating point failed in some samples**, and the transient
  fallback then ran for minutes: the SAR's and the bias cell's latches and start-up, the
  quantizer's latches, nodesets on op-amp nodes, a 1 mS servo. Fix: the DAC's v = 0 path and the
  quantizer's sums as replicas, an ideal 10 uA bias, no nodesets, a 10 uS servo.
- **The SAR bench's operating point failed with smp low** (floating top plates). Fix: smp high from 0.
- **The comparator benches ran all their mismatch samples under `signoff sim`** by default (30
  samples at each crossing). Fix: `--samples 0` for nominal runs; 7 bisection steps (0.55 and
  0.63 mV) instead of 10 for rows of 20 and 9.4 mV.

## Power-down (review of the drawn core, T3)

- **31.8 uA in power-down at fast/105 C once the row counted every pin** (pd, scratch run of the
  DAC issue on 6878ae9, inputs at +full scale; limit 2 uA): VINP 27.2 uA, VREFP 2.1, VDD 1.85,
  VREFN 0.34, VINN 0.38. Read by block with a 0 V source in each block's supply and reference
  pins (a scratch copy of the pd deck): 24.6 uA went from VINP through R_in, the virtual ground and
  int1's reset switches, forced on with EN low, into op-amp 1's outputs, pulled to vss; 2.6 uA from
  VINP through the quantizer's R_u and 2.0 uA from VREFP through its R_t, both into the sums' R_w1
  and w1 at vss. Fix: the paths are opened, not clamped: int1's reset switches open with EN low
  (C1 keeps what the input leaves on it; the reset from EN's rise clears it), and the quantizer's
  sums open at every node that can drive them: a transmission gate at the driving end of each R_u
  and R_d (the DAC nodes reach the input through R_dac and R_in once int1's reset is open: with only
  the inputs and VREFP opened, 49 nA still flowed to VREFN that way) and a PMOS on VREFP at each
  R_t. Scratch run with both (int1's reset switches' gates tied off in the extracted netlist):
  2.47 uA, VINP 0.27, VREFP 0.14, VREFN 0.20, VDD 1.80 uA, the DAC 0.74 uA of VDD.
- **int1's reset switches leaked in power-down once opened** (rstg = rst AND en): one 36 um switch
  still leaked 0.26 uA from VINP at fast/105 C (7.2 nA/um at 0.6 V across it, where an estimate from a
  10 um device had given 4.3), so int1's share was 0.42 uA against the plan's 0.35. Two 72 um
  switches in series a side reached only 0.38 uA: the middle node rose just 42 mV. Fix: two 36 um
  switches in series a side, 0.25 uA (schematic) and 0.19 uA (extracted), scratch runs of int1 alone;
  the pair is 93 ohm at slow, so R_on*C1 <= 1.7 ns at the largest trim (budget 2 ns).
- **clkbuf leaked 0.25 uA in power-down** (plan: 0.2 a block): 68 nA of it in the clock driver's
  last PMOS, 1.32 V across it with clk resting low. Fix: a one-finger 32.4 um header on that PMOS,
  off with EN low: 0.18 uA (scratch op at fast/105 C); clk rises 0.11 ns later at slow/-40 C. With
  the header in three fingers it was 0.22 uA: narrow fingers leak more per um, as int1's header
  showed.

- **Power-down still over 2 uA at fast/105 C after the paths were opened** (pd, scratch run of the DAC
  issue, int1 extracted; limit 2 uA): VDD 1.76 uA, VINP 0.19, VREFN 0.12, VINN 0.06, VREFP 0.06: 2.19 uA. Two
  more rounds: (a) clkbuf's header (above), the V0 divider cut at VREFP by a 240 um PMOS as well as at
  VREFN (85 nA had leaked through the off XMV0 into both references): 2.35 -> 2.19 uA. Two more took
  60 nA off but were put back: the StrongARM tails of the quantizer and the SAR as two devices in
  series (38 nA), and a 2 um footer under the V0 buffer's long output sink (22 nA; it leaked from V0,
  fed from the input through R_dac and the V0 switches): with both the `adc` deck at tt stopped on
  "timestep too small" at 14.1875 us, with the footer alone at 12.9375 us, both rising clock edges
  where the quantizer evaluates (scratch runs; the same deck had run through before these two
  changes). Not traced further; without them the three `adc` decks ran through, but in the
  clean-clone CI run of b18e994 `adc_wake05` stopped the same way at tt (15.5625 us). The deck that
  had stopped at 12.94 us ran through with a 2 ns largest step in place of 5 ns (and with trtol 1 it
  passed the stop point); neither is in the decks: these stops were the repeated clock's lost
  corners ("The repeated clock PWL lost corners", below);
  (b) a footer under the DAC's clock inverters, decode, flip-flops and the boosters' delay chain: the
  DAC's VDD rose from 0.777 to 0.785 uA (DAC alone, scratch deck), since their floating outputs raised
  the leak of the NAND and NOR gates they drive; not kept. What is left is mostly the DAC's 0.74 uA of
  VDD: 0.12 uA of gate leakage in the three 360 um dummy gate loads (on vdd, gates low in power-down;
  0.65 uA without them), ~0.45 uA in the switch-driver chains (their footer XFT alone 79 nA) and ~0.16
  in its logic. Those sizes set the transition timing of T2, so the remedy goes with the DAC rebuild
  (open, signoff/pending). Not tried: int1's trim switches off with EN low (0.05 uA less when their
  gates are tied off in the extracted netlist; a change of int1's drawn gate rows).

- **The README showed the power-down row as met** (1.839 uA at fast, "met", in the results table
  and under it) after the row had come to count every pin: that figure was VDD's alone, on the
  design before the input and reference paths were opened. Fix: the row gives the every-pin figure
  of the clean-clone CI run of b18e994 (2.19 uA at fast/105 C, missed, `signoff/pending`), and the
  sentence under the table calls 1.839 uA VDD's figure. In the same change the README's "Using it"
  paragraph and `doc/interfaces.md` now say that the input is resistive (R_in 25 kOhm a side, a
  gain error of about -Rs/R_in from a source resistance Rs) and that ctrim and gain are set for each
  part, with no procedure yet that finds them from the pins.

## Layout (int1)

- **LVS lacked 3 NMOS and 3 PMOS:** a NOR's second column and the next inverter got the same
  generator instance name (`xgt2` + `b` against `xgt2b`), and Magic kept one of the two. Fix:
  unique instance names.
- **KLayout EXTB.c at every rppd of int1 but not of int1_part:** the session's second `gds write`
  lost the pSD over the rppd bodies. Fix: one GDS write a session; sub-cells cut out with KLayout.
- **C1 as one 86.36 um square breaks the kit's MIM area limit** (5625 um^2, not checked by the
  KLayout deck). Drawn as 4 parallel 43.18 um units a side; the schematic now holds the same 4
  units, and its wire-load estimates on the virtual grounds are gone (the extraction replaces them).
- **Extracted, C1's bottom plates put 113 fF on each op-amp output** (140 fF with dummies tied to
  them; the dummies went to vss), costing about 1 deg of phase margin at fast/105 C in scratch
  runs around the schematic op-amp. With op-amp 1 drawn, int1 extracted gives fbp/fbn 196/193 fF,
  outp/outn 83/80 fF, vgp/vgn 130/126 fF and xp/xn 60/59 fF; int1_stb on it: PM 61.7 deg at worst
  (fast/105 C), 1.5 deg under the schematic's (scratch run of this issue).
- **LVS of the whole int1: vss joined only through the substrate.** With one vss label in the top
  cell, int1_part's three vss pieces met only through the substrate, which LVS refuses. Fix: a
  Metal5 line with via stacks on each piece.
- **The kit's MOS generator with `guard 1` fails the deck at every device** (pSD.i, pSD.j), and
  `conn_gates 1` with gate vias leaves a Metal2 gate bar 0.15 um from the strips (M2.b). Fix:
  `guard 0`, `conn_gates 1 viagate 0`, and a tap column of the script's own beside each device.
- **rhigh read back as rppd in LVS** ("rhigh: 0 in the layout, 4 in the schematic"): Magic writes
  rhigh without nSD. Fix: layout/fix_gds.py adds nSD and EXTBlock over rhigh too.
- **Twins 4 to 6 fF apart** with the N devices drawn unmirrored. Fix: the N half as the mirror
  image of the P half, wires included.

- **Power-down 2.728 uA at fast/105 C with int1 extracted** (limit 2; 1.979 uA on the schematic;
  clean-clone CI run of d8e00ea). Cause, found with a 0 V source on each block's and each int1
  device's vdd terminal in the pd deck at fast (scratch runs of this issue): int1 drew 0.880 uA, of
  which 0.763 uA went through the header XMH, drawn as 24 fingers of 5 um where the schematic had
  one 120 um finger. The kit's sg13_lv_pmos leaks far more per um in narrow fingers: off at fast/105 C
  and 1.32 V, 6.65 nA/um at 5 um, 4.99 at 16 um, 2.08 at 20 um, 0.43 at 30 um and 0.09 at 120 um
  (L = 0.13 um; DC scan of this issue). Fix: XMH as 4 fingers of 30 um (row 1 of the op-amp grew by
  14 um, area 91384 -> 95196 um^2), the schematic as drawn (ng=4); its drop at slow/-40 C is lower
  than the single finger's (36 against 68 ohm at 10 mV). int1 then drew 0.162 uA. The same scan found
  the bias cell's clamp XMCP holding nx at vdd, which fed the off XM2 (8u/2u, a long NMOS that leaks
  more) through Rs: 0.194 uA. Fix: XMCP clamps nx to vdb, the mirrors' own source, as int1 and int2
  do (bias 0.029 uA). pd at fast: 1.839 uA (int1 extracted, scratch run). Per block: DAC 0.744 uA and
  clkbuf 0.248 uA are over the plan's 0.2 uA each, spread over many small gates (narrower NMOS
  footer fingers gained only 70 nA in the DAC and were not taken).

- **The redraw for matching (T5) cost 4 deg of op-amp 1's phase margin**: each interleaved unit of
  XM8, XM3, XM7 and XM5 has its own tap column and the tracks span the row, so the fold nodes x3p/x3n
  went from 82 to 156/142 fF, xp/xn from 73 to 110/97 fF and yp from 42 to 72 fF (extracted);
  int1_stb's PM fell 4.0-4.4 deg and its UGF 0.8-2.8 MHz at every corner, A0 unchanged. Kept: the
  worst PM is 61.98 deg (fast/-40 C; int1_stb, scratch run and the CI run of b18e994) against 55. P and N are no longer equal within 5 fF (vgp 215
  against vgn 194 fF). Not fixed in this issue.

- **LU.b: the inner ends of XMC5/XMC6 up to 23.7 um from a substrate tap** (rule: each part of N+
  active within 20 um). Cause: an 18-finger NMOS with its one tap column on its outer end; the
  kit's deck, run by the sign-off, passes an active shape that meets a grown tap anywhere, so
  int1 passed DRC. Fix: an NMOS whose active reaches more than 16 um from its tap column gets a
  second column on its right (XMC5/XMC6 and XM4); farthest N+ active now 17.81 um from a tap
  (scratch KLayout script of this issue); `signoff run signoff/int1.toml` passes.

## The residue's weight (review of the drawn core, T1)

- **The trim weighted the residue about 14 % heavy** (tt, 16 DC inputs across +-0.58 V, one
  conversion each, `make linearity`'s first cut on the landed circuit: 0.818 LSB rms after a best-fit
  line, -4.4 ... +4.3 LSB, with the trim's gain word 272; rebuilt from the same transients, gain words
  209 to 236 gave 0.43 to 0.48 LSB rms). Decomposed from the same transients (the top plates'
  difference before each trial, the held w2, the loop's count): three causes, none in the loop.
  (1) *The sampling race*: the SAR's comparator evaluated in the sampling cycle c33 too, and its reset
  edge at c34 came with smp's fall, so the top plates opened while its 20u/0.5u input pair was turning
  off; the pair's signal-dependent gate charge stayed on them and the first trial saw 1.117 x w2
  (1.106 to 1.117 over the inputs). (2) *The top plates' parasitics*: the array's code step on
  tp - tn is 17.24 mV in a frame (17.43 mV with the SAR alone), not the drawn 18.75. (3) *Kickback
  through unequal bottom plates*: at each decision the comparator kicks both top plates; the
  bottom-plate switches at vrefp (0.6 V, a transmission gate with 0.1 V of overdrive) are far weaker
  than at vrefn, and a trial code D leaves D units at vrefn on one side and at vrefp on the other, so
  the kick's common mode turns differential in proportion to D - 32: the threshold of trial D moves
  by about 0.85 mV a code (17 mV at D = 11 and 53), linear in D, so a step change. Together the SAR
  read 16.2 mV of w2 a code. Besides, the trim measured the integrators' gain over a 4 T window with
  the input stepping at the release and the hold at its end, whose edges cost 1 % of w2 (0.3533 V per
  level*T^2 against 0.3568 with the pattern inside the window). The hold step (-7 mV at +320 mV) is
  in both and is not the cause. Fix: (a) the trim (benches/conv.py) reads the weight as a frame does:
  the integrators' gain from a +u/-u pattern inside a window, read as the SAR samples it; the SAR's
  step from its own comparator's decisions at trial codes 11 and 53, each a bisection of the last
  trial of a search path in the frame's timing; gain = 256 (step/g2)/0.05. On the landed SAR it reads
  16.44 mV a code (static 17.44) and sets gain 236 (scratch run, tt). (b) The SAR's comparator rests
  in reset while smp is high (spice/sar.sp, one gate): the race is gone, the first trial sees w2
  (1.001 x), the read step is 18.23 mV (static 17.43 plus the kick's 0.8 mV a code), and the trim
  sets 262 at tt; `make linearity`'s first cut on it (tt, scratch run): 0.556 LSB rms, -2.2 ... +1.8 LSB, the least rms
  at 260 when rebuilt (doc/linearity.md). The SAR's static bench (sar_cmp) now samples for one cycle
  as the frame does, with its pre-set decision in the cycle before.
- **The SAR's trim deck was 3x slower with the DAC and the quantizer on its references**, which moved
  its thresholds by 0.07 % (tt): they are left out; a 2 ns largest step in place of 0.2 ns gave the
  same thresholds in a third of the time.

## Noise and timing (the model's budget)

- **Input-referred noise 114 nV/sqrt(Hz), 46.9 uV rms, at tt/27 C** (int1_stb's new `.noise` figure,
  weighted by the conversion's own (W - t) transfer from 195 Hz; model bench at tt: SNDR 72.6 dB, 76.9
  with the noise off), against a budget of 27.7 uV. Cause: op-amp 1's flicker noise, referred to the
  input with the noise gain 1 + R_in/R_dac = 2.5: 426 nV/sqrt(Hz) at 1 kHz, 67 at 100 kHz (tt/-40 C);
  by `.noise` contributions the input pair (4 x 30u/1u) and the PMOS loads' 4u/1u units gave about
  70 % of the noise power, the NMOS sinks most of the rest. The resistors make their thermal noise (a
  lone rppd unit reads 1.000 of 4kTR). Fix, in two rounds (scratch runs of this issue, int1 extracted):
  (1) the loads as 16u/4u units on their own cascoded diode, a wider pair, fold cascodes 2u/0.5u: 85.3
  nV at tt/27 C; a pair with still more gate area alone lost the loop at fast (PM 15 deg at tt/105 C
  with 4 x 120u/2u: transcapacitance lag and fold-node capacitance, Cc kept). (2) The pair's current
  raised (tail 70 uA) so that the sinks' and loads' noise divides by a larger gm, the pair 4 x
  121.5u/0.75u, Cc 2.2 pF and Rz 1.07 kOhm for the same UGF, fixed sinks 30 uA, CMFB 45 uA: 65.9 nV at
  tt/27 C, 54 to 79 over the corners, PM >= 65.4 deg, UGF >= 39.6 MHz, op-amp 1 at 499 uA (tt/27 C;
  R_in and R_dac are now 47 % of the noise power). The first round's op-amp latched with its outputs
  near vdd during reset at slow/-40 C (dac_step's int1 at 1.05 V in reset, the DAC's V0 at -0.15 V
  after release; dac_step then read 2.1e-3 level*T): its loads' diode, fed 5 uA, charged ~9 pF of
  gate; the second round's op-amp sits at 0.42 V in reset and settles by 0.8 us (dac_step at slow
  back to 7.8e-4).
- **The DAC lagged its window by 1.1 ns at tt and 2.2 ns at slow** (a bench of int1, the DAC and the
  real clkbuf: the window's switches move 3.3 ns after the clock pin's rising edge, the DAC's 4.4 ns
  after its falling edge). The loop's count weighs the pulses from the window's own edges, so the
  lag is a transition charge (a - b) d at each transition: with it the model met the transistors at
  slow within 5 LSB (11 LSB without) and its rms after a line came to 1.26 LSB against the
  transistors' 1.32 (it had read 0.99: the model lacked the mechanism). Fix: two unit inverters, each
  into a 40 fF cmim, delay the window's edges in clkbuf (the hold's delay cancels to first order):
  the lag is now 0.32 / -0.10 / 0.29 ns at tt / slow / fast; `make linearity` at slow went from 1.32
  to 0.78 LSB rms on the transistors. The model keeps the lag that is left (`dac_delay`).
## Whole-converter and block benches

- **The converter's decks found no operating point** (singular matrix at int2's resistor
  nodes, then "timestep too small" at the transient's start). Cause: a DC solution of every
  block at once, with latches and comparators undecided. Fix: the trim and conversion decks
  of `benches/adc.py` power up from all-zero (`uic`) with a 20 ns supply ramp; EN then rises
  at 100 ns as on a chip.
- **The first whole-converter run at reltol 1e-4 and a 1 ns largest step timed out** after
  the bench's 40 minutes (about 0.3 us of simulated time a CPU-minute). Fix: reltol 1e-3 and
  a 5 ns largest step in the conversion deck (0.56-0.59 us a CPU-minute); a tt run by hand at
  the old settings gave the same codes (README). Not met: the plan's 2 us a CPU-minute.
- **"Timestep too small" mid-conversion** (4.31 us and 5.69 us in two runs, timestep
  6e-21 s, "cause unrecorded"). The d_cosim instance had no delay of its own, so it took
  XSPICE's default. Fix: `delay=100p` on d_cosim and an explicit input load on the output
  bridges (`spice/loisa.sp`); every run since has finished. The cause was not isolated
  further.
- **The second-review cases as [[goal]]s measured nothing:** a goal sees only the rows'
  figures, not a bench's other printed values. Fix: they are the project's own [[spec]]
  rows (`wake_reset_edges`, `sleep_outputs_low`).
- **`if tset > 0` in the start-up bench's control block** was an output redirect, not a
  comparison (the same trap as above). Fix: `gt`. The figure was unaffected: a failed
  measure leaves `tset` undefined, which voids the run either way.
- **The converter transient ran at 0.56-0.59 us of simulated time a CPU-minute** (CI of
  aff6949, gear, reltol 1e-3, 5 ns largest step), because ngspice cuts trtol from 7 to 1 for
  the whole circuit when XSPICE devices (bridges, d_cosim) are present. Fix: `set xtrtol=7`
  and `method=trap` in the conversion deck. Same deck and circuits, one run a corner (schematic,
  scratch runs of this issue, three conversions of 0.3 V): codes 4094 / 4092 / 4096 at tt /
  slow / fast against 4094 / 4091 / 4096 before; conversion transient 774 / 843 / 995 CPU-s
  against 1656-1783 CPU-s before (1.3 / 1.2 / 1.0 us a CPU-minute). A 10 ns largest step on
  top stopped with "timestep too small" at 7.69 us (tt): kept at 5 ns.
- **Undamped trapezoidal integration stopped the four-conversion deck at slow** ("timestep too
  small" at 20.94 us, 1.5 ns after a rising clock edge in the fourth frame's SAR search; the
  three-conversion decks had finished at every corner). Fix: `xmu=0.4` (a little damping):
  the same slow deck finished, codes 4092, 4092, 4092 and 678 (ideal 682.7) in 17.2 CPU-minutes
  for 21.6 us (1.25 us a CPU-minute, scratch run). With the redesigned op-amp 1 and DAC the tt
  deck stopped again ("timestep too small" at 19.69 us, 1 ns after a rising clock edge in the
  fourth frame's loop phase). The same slow deck with gear and xtrtol = 7 had finished with the
  same codes (4092 x 3, 678) in 22.3 CPU-minutes (0.97 us a CPU-minute, 1.65x).
- **With op-amp 1, the DAC and the SAR comparator of this issue, every setting tried stopped
  the tt conversion deck** ("timestep too small", timestep 6.25e-21 s, "cause unrecorded"),
  each at its own clock edge and always at the same one for the same deck: trap xmu 0.4 at
  19.69 us, trap xmu 0.25 at 6.56 us, gear xtrtol 7 at 21.31 us, gear with ngspice's trtol (the
  landed setting) at 1.94 us. itl4 = 100 and minbreak = 1 ps moved none of them (so it is no
  convergence failure); three of the stops are exactly on a corner of the clock source. With any
  one of the three blocks put back to its last landed version, the tt deck with trap and xmu 0.4
  ran through (codes 4095-4098 and 684-685, scratch runs); with the d_cosim delay at 137 ps the
  landed setting ran past 1.94 us but stopped at 6.56 us. The SAR comparator, the cheapest of the
  three, is back at its landed sizes. Cause not isolated: an XSPICE
  event of the logic's bridges meeting a breakpoint was suspected, but a clock with no corners
  (a tanh of a sine) stopped too. Stop-gap: the bench makes a stopped deck again with the next of
  five settings and prints `conv_attempt`; a cure at the root is open (signoff/pending). In the
  clean-clone CI of 25b44a2 trap (first or second settings) ended adc at tt and slow and
  adc_wake05 at slow and fast, while gear with xtrtol 7 stopped again, as gear had in six of
  six scratch runs on these circuits: the retries now vary trap's damping (xmu 0.3) and
  largest step (4 and 3 ns) before a last gear run.
- **The retries of stopped conversion decks could never count:** the sign-off voids a run whose
  command prints an ngspice error, and the bench printed each stop before the next attempt, so a
  run that ended on a later attempt still gave no value (CI of 5e0bfb0: adc at fast, and
  adc_wake05 at every corner, whose stretch row shows it). A retry also hides nothing that
  matters: the deck must run through. Fix: one attempt, no retry list.
- **What stops the conversion deck, found in part.** With the logic's bridges and d_cosim
  replaced by fixed sources, the stop became a Newton failure with a named node (vrefp, at
  188 ns at fast), which 0.1 fF or 1 fF from every node to ground (`cshunt`) cured and 1 pF on
  vrefp or a larger gmin did not: a node with no capacitance of its own. With cshunt the
  trapezoidal settings still stopped ("cause unrecorded", 9.31 us and 11.13 us at fast, at a
  clock edge where only the clock input was moving); KLU stopped at the same instant, so the
  matrix ordering is not the cause, and rshunt, looser abstol/vntol, a 1 ns d_cosim delay or
  1 ns bridge edges each passed that instant, but rshunt with looser tolerances stopped at
  5.94 us, and with a 1 ns d_cosim delay at 14.19 us. Gear with 1 fF per node ran the whole fast
  deck through, with ngspice's trtol for XSPICE devices (codes 4097 x 3 and 684, 43 CPU-minutes,
  0.5 us a CPU-minute) and with trtol kept at 7 (4097, 4097, 4098, 684, in half the time points);
  gear with ngspice's trtol also ran adc_wake05 at slow with this issue's op-amp 1 (4097 x 3, 38
  CPU-minutes). Scratch runs of this issue, schematic, on the circuits of 5e0bfb0 unless said.
  Gear with trtol kept at 7 then stopped adc_wake05 at fast in a clean-clone CI run of de68ca7
  (4.3125 us, on the first step after a clock edge's breakpoint, "cause unrecorded"). Fix: gear
  with ngspice's trtol and `cshunt=1e-15` in the conversion deck, one attempt. That setting
  still stopped adc (four conversions) at tt (17.81 us) and fast (9.56 us) in a clean-clone CI run
  of 1496a6d, both on the first step after a rising clock edge's breakpoint, while adc_wake05 ran
  through at tt, slow and fast (open). With `set ngdebug` ngspice names the cause that the log
  calls "unrecorded": "non-convergence, node vrefp is nan" at every attempt down to the smallest
  step, so a device evaluation returns NaN (it spreads through the solve; vrefp is only the first
  node checked that it reached). The devices on vrefp that this issue added are the DAC's three
  480 um dummy PMOS loads, with drain, source and bulk all on vrefp (Vds and Vsb exactly 0); a
  lone such device driven by the same edges gave no NaN (scratch deck, fast, 105 C), and the fast
  trapezoidal deck with the dummies' drains split from vrefp by 1 mOhm still stopped on a NaN
  (13.56 us), so an exact zero Vds is not the cause; but the same deck with the three dummies
  taken out ran the whole 21.6 us through (4097 x 3, 684), where the trapezoidal deck had stopped
  in six runs of six with them (scratch runs of this issue, circuits of 5e0bfb0). The dummies are
  the lead. With the same three dummies tied to vdd instead of vrefp (source, drain and bulk) the
  deck also ran through (4097 x 3, 684), but the transition error at tt rose from 8.7e-5 to
  1.8e-4 (dac_step, scratch run): the edges need retuning for that load. The dummies stay on vrefp
  until then, since without them the NMOS-gate edges run ahead (6.6e-4 at tt before them). Open.

- **The conversion deck's NaN stops: the DAC's dummy gate loads moved to vdd.** Fix: the three
  dummies' drain, source and body on vdd; their gate C(V) there is not the vrefp switch's, so they
  were cut to 360 um and the NMOS-gate final stages retuned (XPU3/XPD3 68/76 um, XPZ3 11/186 um):
  dac_step worst 4.8e-5 / 7.9e-4 / 2.6e-4 level*T at tt / slow / fast (was 8.7e-5 / 9.1e-4 /
  2.9e-4); dac_lin 3 sigma -58.4 / +53.2 ppm (30 samples, tt); schematic, scratch runs of this
  issue. With the 480 um dummies on vdd and the old drivers the four-conversion deck ran the whole
  21.6 us through at tt (4098 x 3, 685) and fast (4098 x 3, 686) with gear and ngspice's trtol
  (scratch runs of this issue, schematic, 2895 and 2801 CPU-s), where the same deck had stopped
  at both corners in CI of 1496a6d. Cost: the dummies' gate leakage with en low (their gates low,
  well at vdd) raised power-down at fast from 1.854 to 1.979 uA (limit 2; 2.015 with 480 um). In
  the clean-clone CI run of 833681c, with these dummies and int1 extracted, the three-conversion
  decks still stopped at tt (adc at 6.31 us, adc_wake05 at 9.56 us, "cause unrecorded", both on
  the first step after a rising clock edge) and ran through at slow and fast: the dummies were not
  the cause, or not the only one. Open (conv_timestep). The same tt deck of that CI run with 1e10
  ohm from every node to ground added (`rshunt`, which cured int1_stb's operating points, below)
  ran the whole 16.6 us through: codes 4098 x 3, reset after 2 edges (scratch run of this issue,
  int1 extracted, about 47 CPU-minutes); one run at one corner, so it is the next setting to try
  in the conversion decks, not yet a fix.
- **The conversion decks' stop at tt with int1 extracted, and their speed (review item 1d).**
  1e10 ohm from every node to ground (`rshunt`) is now in the conversion deck. With it, the
  three-conversion `adc` deck at tt (int1 extracted, the header as 24 fingers of 5 um) ran through
  with every setting but two (scratch runs of this issue, one run each; CPU-seconds of the
  conversion transient; gear with ngspice's trtol of 1 and reltol 1e-3 is the landed setting):

  | setting | tt | slow | fast |
  |---|---|---|---|
  | gear, trtol 1, reltol 1e-3 (landed) | 4098 x 3, 2893 s | 4099 x 3 (CI of d8e00ea) | 4098 x 3 (CI of d8e00ea) |
  | gear, trtol 7, reltol 1e-3 | 4098 x 3, 1649 s (1.75x) | 4099 x 3, 1390 s | 4098 x 3, 1503 s |
  | trap (xmu 0.4), trtol 7, reltol 1e-3 | 4097 x 3, 1271 s (2.28x) | stopped at 14.19 us | 4098, 4098, 4100, 1344 s |
  | gear, trtol 7, reltol 1e-3, KLU | stopped at 14.69 us | | |
  | gear, trtol 7, reltol 2e-3 | 4098, 4099, 4098, 1164 s (2.48x) | | |

  Trapezoidal integration stops again at slow and moves a code by 2 LSB at fast; KLU stops. Taken
  first: gear, trtol 7, reltol 2e-3. Its clean-clone CI run (06c5121, the header in wide fingers)
  ran eight of the nine conversion decks through, 2.77x on the tt `adc` deck (1046 CPU-s), but
  `adc` read 4098, 4100, 4100 at fast (4098 x 3 before), `adc_trans` 682 at fast (686 before) and
  687 at slow (686), and `adc_wake05` stopped at fast (5.69 us, a rising clock edge): looser
  reltol costs the bench up to 4 LSB. Fix: reltol back to 1e-3, trtol kept at 7 (`adc_trans` at fast
  686 in 571 CPU-s, 2x; scratch run on the CI's deck). On the same CI deck `adc_wake05` at fast
  still stopped, at 1.81 us, again 0.3 ns into a rising clock edge; during that step every rppd
  resistor of the circuit reported voltages beyond its model's vmax (the NaN spreading through the
  solve), while every saved node of int2 was in range at the accepted points up to it (scratch
  runs; the same stop at the same instant in the clean-clone CI run of 4f6c50b). The same deck
  with ngspice's trtol of 1 (the landed setting, with rshunt) ran through: 4098 x 3, reset after 2
  edges, 2394 CPU-s (scratch run). The clean-clone CI run of 4f6c50b (gear, trtol 7, reltol 1e-3):
  `adc` 4098 x 3 / 4099 x 3 / 4098, 4100, 4098 at tt / slow / fast in 1439 / 1461 / 1654 CPU-s,
  `adc_wake05` 4098 x 3 / 4099 x 3 and stopped at fast, `adc_trans` 685 / 686 / 686 in 594 to
  654 CPU-s; CI 55.5 minutes of wall time, 346.1 CPU-minutes on 8 cores. Open (`conv_timestep`): the deck
  feeds only the stretch row `wake_fast_stretch`. `adc_trans` at tt with trap and trtol 7: 686,
  473 s.

- **What stops the conversion deck, found** (`adc_wake05` at fast, 1.81 us; the review's stops at
  3.94 us at tt and at 10 ns at slow; in this issue's `make linearity` at slow, two of 16 inputs at
  3.9375 us, a rising clock edge, and at 8.07 ns, on the supply ramp). One Newton solve spanned a whole
  edge: at fast 185 ps up to the clock source's corner, across which the clock tree, the quantizer's
  q_lo latch and the DAC's input gates all switch. PSP103 limits no voltages, so the iterates reached
  1e5 V in `xq.xll.xn1.xmna` (an NMOS of the q_lo SR latch; a gate current of 4e100 A), then NaN in
  every model; ngspice retries from that failed iterate, so every smaller step also started from NaN:
  "timestep too small, cause unrecorded" ("node vrefp is nan" only names the first node not pinned by
  a source; "every rppd beyond vmax" is the same NaN). Found with copies of the kit's psp103 and r3_cmc
  Verilog-A compiled with prints of their biases (scratch runs of this issue, on the landed circuits).
  It explains why the stops moved with the DAC's dummies, rshunt and trtol. Fix, in the deck: the
  clock is a PWL of the same trapezoid with a corner every 0.1 ns on each edge, and the supply and
  reference ramps a corner every 1 ns (benches/conv.py), so no step spans an edge. On the landed
  circuits at fast: `adc_wake05` ran through (4098 x 3, 841 CPU-s against a stop), `adc` read 4098 x 3
  (4098, 4100, 4098 before; ngspice's trtol of 1 gives 4098 x 3) in 762 CPU-s against 899.

- **The repeated clock PWL lost corners** (clean-clone CI run of bec0d38, int1 with the LU.b taps:
  `adc` stopped at tt at 8.4375 us, `adc_wake05` at tt at 14.6875 us, `agree` at slow on one input
  at 0.1875 us, each at the start of a rising clock edge, "cause unrecorded"). Cause, as far as
  found: the clock was one period of PWL repeated with `r=`, and ngspice did not always step onto
  the corner 0.1 ns after a period's start: with a 2 ns largest step 3 of 685 such corners went
  unvisited, and after the first period's start it took a 62.5 ps first step where the written-out
  clock takes 10 ps (scratch runs of this issue). That the stopping steps themselves spanned a
  corner was not shown (the 5 ns `adc` deck had visited every corner up to its stop).
  Fix: the clock written out period by period over the whole run (`conv.clock_pwl`). The same
  three decks, cut short after their stop times, then ran through, every corner visited (scratch
  runs of this issue: `adc` tt to 8.6 us, `adc_wake05` tt to 14.8 us, `agree` slow in01 to 6.6 us);
  the unchanged `adc` deck stopped again at 8.4375 us. In the clean-clone CI run of fe14109 every
  conversion deck ran through, `adc_wake05` at tt too (4096 x 3, wake error 0), with every code as
  in the run of 348ec13.

- **CI read one conversion where there were three** (clean-clone CI run of 0bb7d65: `adc` and
  `adc_wake05` failed at every corner with "only 1 conversions finished by 16.62 us"). The shared
  readout written for `agree` and `make linearity` (one frame a deck) found frames by busy's rising
  edges; `adc` holds START over three frames, which the logic runs back to back with busy high
  throughout, so only the first was read. The deck itself had run through (tt: 4095 x 3, dout equal
  to the rebuilt code in each frame). Fix: the readout follows a frame that starts at once at the
  clock edge 40 T on while busy stays high (benches/conv.py); `tests/test_benches.py` reads
  synthetic records of frames back to back, with gaps and cut short. The refactor had been checked
  on single-frame decks only.

- **`make model-long` wrote no record** (all three long records failed: "cannot open
  build/model_long_tt/long_ramp/ramp0/codes.txt"). The Makefile passes a relative `--out`, and
  vvp runs inside each run folder, so the record's path, relative to the caller, pointed nowhere.
  The model bench had never met it: signoff hands it absolute folders. Fix: the model resolves each
  run folder before it starts vvp (model/model.py); `tests/test_model.py` runs the model in a
  relative folder.

- **int1_stb's operating point failed at tt/-40 C with int1 extracted** ("Transient op failed",
  then "trouble with node vrefp" in every analysis, a NaN from the first Newton iteration with
  ngdebug; the same bench's DC sweep had failed there on the schematic once C1 was split and the
  wire loads dropped). Without the nodesets the AC analyses passed there but the swing sweep's
  operating point failed; with up to 1000 Newton iterations before gmin stepping (`itl1=1000`)
  scratch runs passed, but the clean-clone CI run of 833681c still lost the first swing sweep's
  operating point there, so the run gave no figures. Fix: 1e10 ohm from every node to ground
  (`rshunt`, 10 pA/V) with `itl1=1000`: every operating point of the bench at tt, slow and fast
  converged by gmin stepping, with no transient fallback, and A0 and PM moved by under 0.03 dB and
  0.01 deg against 1e12 ohm at tt/-40 C (scratch runs of this issue). The NaN itself was not
  traced to a device: it appears with the DAC, the quantizer or the SAR alone beside the bias
  cell, and not with the bias cell alone.

- **int1_stb held int2 latched** (found by reading the operating point of the DAC issue's redraw
  runs): the bench's two 1 H inductors from w2 to vg2 closed int2's common mode on itself and their
  offset sources' sign put vg2 above w2, so at every corner w2 sat at 0.88-1.30 V and int2's R2 fed
  about 9 uA into each of int1's outputs; at slow/105 C the operating point needed source stepping
  (the 'transient fallback' that the sign-off noted). Fix: a differential-only 1 H servo, vg2's
  common mode set by R2 from w1 and int2's CMFB: every corner converges by Newton or dynamic gmin,
  w2 at 0.38-0.49 V; on the landed int1, A0 moved by at most +0.54 dB, UGF +1.4 MHz, PM +1.0 deg
  (scratch runs, int1 extracted).
- **int1_loop_pm with the bias cell as a schematic [[cell]] beside the drawn int1** was judged 'met on
  the schematic', which a kind-analog configuration does not accept. Fix: int1_alone includes the
  bias cell's schematic as a fixture part (the real cell in the deck, T7).

- **The logic's leakage stand-in was part of the IP's netlist** (a 500 kOhm rppd in
  `spice/loisa.sp`). Fix: the top level instantiates `loisa_logic_cells` between vdd and the
  footer's drain; `benches/logic_standin.sp` defines it for `pd` and `adc` until the flow's
  netlist does.

- **CI ran out of its 120 minutes** (the submission of 98abdf1; a clean-clone `.ci/run` here took
  130.4 minutes, where the same benches on b18e994 had taken 60.8: every bench's CPU time grew
  about 2.2x, and so did `make test`, 80 -> 181 s, on an otherwise idle host). Cause: the host's
  speed, with every bench run as before. Fix, with every figure of the spec check unchanged (the
  clean-clone CI run of 348ec13 against that of 98abdf1, row by row): the ~0.05 V conversion of
  `code_transitions` runs inside `adc`, beside its three-conversion deck and with its trim codes,
  so its own trim search is gone (adc and adc_trans 151 -> 127 CPU-minutes); the model bench starts
  its block decks, which need no trim code, beside the trim search (model at tt alone: 9.1 minutes);
  `dac_step`'s row stands before the project's other rows, so its bench no longer starts last. The
  run took 113.2 minutes and 820.0 CPU-minutes: under 120, not under the aim of 90 (`conv_speed`).
  One ngspice thread a conversion deck (`set num_threads=1`, the project's rule, which the
  conversion, `pd`, `sleep` and `startup` decks had missed) gave the same output bit for bit and
  cut 25 % of CPU in a scratch run on an idle machine (1.6 us of agree's tt deck: 153.6 against
  203.6 CPU-s), but nothing measurable under the sign-off's full load (`adc` at tt: 1541 CPU-s
  against 1550).
