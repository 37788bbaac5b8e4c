LOISA design review
===================

One line per finding of the plan's reviews (F1 to F11, R1 to R3), per repair from the
review of the first cut (1a to 1h), per finding of the review of the drawn core (T1 to T9) and per
finding of this project's own runs while repairing them (2a to 2e), of its documents (2f) and of a
latch-up check of the drawn int1 (2g). Severity: *high* breaks a locked row or the main
function, *medium* breaks a budget or hides a fault, *low* costs time or clarity. "Covered
by" names the test or run that shows the fix; the state of each row is the one of the last
sign-off run named in README.md. Figures are from the schematic unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - F1
     - window one period too long: residue 2.1 level·T² at full scale, the SAR clips
     - high
     - window W = 31.5 T, 31 pulses, weights 30.5 − i, G = 496.125
     - ``tests/test_design.py``; ``adc`` code rows; ``agree`` (not built)
   * - F2
     - R and C corners move the loop: int1 clips at fast, residue ×0.64 at slow
     - high
     - 3-bit ``ctrim`` on C1 and C2, 10-bit ``gain``; trim search in ``benches/adc.py``
     - ``adc`` at every corner (trim figures ``ctrim``, ``tau1_ns``); ``model`` (not built)
   * - F3
     - SAR quantization over budget; 80 dB stretch out of reach
     - medium
     - SAR span ±1.6 level·T², 6 bits, step 18.75 mV of w2
     - ``model`` SNDR with its noise terms (not built)
   * - F4
     - ``int1_stb`` DC gain and UGF ill-defined with C1 as the only feedback
     - high
     - ``a0_db`` open loop with an outside DC servo; UGF and PM at the upper crossing by Tian
       injection at the op-amp output / C1 plate break
     - ``int1_stb``, ``int2_stb``; planted fault ``compensation``
   * - F5
     - reset switch R_on gives a gain error 2 R_on C1 / W
     - high
     - 36u/0.13u NMOS reset switches at the virtual-ground level, R_on·C1 about 1 to 1.4 ns
     - ``code_typical``, ``code_corners``
   * - F6
     - reconstruction weighted D2 wrongly and scaled by 8192
     - high
     - dout = round(16 N / 6615), N = 5120 (2S) + (2 D2 + 1) gain
     - ``tests/test_rtl.py`` reconstruction test; ``adc`` code rows
   * - F7
     - the DAC showed the reset cycle's decision for half a period
     - high
     - ``dac_zero`` is a synchronous input of the falling-edge DAC latch
     - ``tests/test_rtl.py`` schedule test; ``agree`` at ±0.45 V (not built)
   * - F8
     - +0.6 V read as −8192
     - high
     - saturation to −8192…+8191 with ``ovr``
     - ``tests/test_rtl.py`` saturation test; a transistor point at +0.6 V (not built)
   * - F9
     - a 50 kHz tone at fs/4 hides clipping
     - medium
     - coherent tone, 257 cycles in 1024 conversions
     - ``model`` bench (not built)
   * - F10
     - logic leakage outside the power-down split
     - high
     - logic behind an EN footer; every block's digital inputs gated by en; the CLK pin's
       first gate takes en, so nothing toggles in power-down
     - ``pd`` at fast/105 C (``footer_ua`` printed); the synthesized logic (not built)
   * - F11
     - CI over its 30-minute aim
     - low
     - ``dac_lin`` short; ``agree`` one transient; faults on short benches; the converter
       transient 2x faster (1d)
     - CI's wall and CPU minutes, printed by ``.ci/run`` (README)
   * - R1
     - the logic's reset released as its supply returns: it wakes in a random state
     - high
     - reset made outside the footer (``spice/wake.sp``), released at the second full clock
       edge after EN; EN taken by the clock gate only while CLK is low
     - row ``wake_reset_edges`` (``adc`` at every corner); the gate-level wake-up (not built)
   * - R2
     - the gated logic's outputs float high in sleep: a false ``drdy``
     - high
     - always-on output clamps (``spice/oclamp.sp``) held low until the reset is over
     - row ``sleep_outputs_low`` (``sleep`` at every corner)
   * - R3
     - benches re-trimmed at each corner's temperature and supply
     - medium
     - trim searched at 27 C and 1.2 V on the corner's models, frozen, then the corner's
       supply and temperature
     - ``adc`` at slow and fast; ``model`` (not built)
   * - 1a
     - op-amp 1 DC gain 56 to 60 dB at 105 C; loop UGF 32.6 MHz at slow/105 C (2 % margin)
     - high
     - stage 1 folded: the PMOS pair into NMOS sinks with NMOS cascodes and cascoded PMOS loads, a
       PMOS second stage; the stage-1 outputs sit at 0.58 to 0.95 V; long sinks and a 4 x 30u pair
       (4 fingers of 7.5u each: a 30u finger's higher threshold cost the CM loop its margin at a
       crossing) for the offset (section 3). int1 drawn and extracted (int1_stb, scratch run of
       this issue): A0 71.7 to 84.0 dB, loop UGF 43.1 MHz at slow/105 C, PM 61.7 deg and CM PM
       53.3 deg at worst (fast/105 C)
     - rows ``opamp1_dc_gain``, ``opamp1_ugf``, ``opamp1_pm``, ``opamp1_cm_pm`` on int1 extracted;
       ``int1_loop_pm`` (``signoff/int1.toml``); swing-end A0 printed by ``int1_stb``
   * - 1b
     - ``dac_lin`` measured the zero level with int1 in reset (346 ppm 3σ), a state the
       converter never uses; its operating point came from ngspice's transient fallback
     - medium
     - V0 buffered from the unloaded divider; the bench starts from all-zero, holds int1
       integrating at the worst virtual-ground CM of the converter transients (0.394 V, fast) and
       checks the latch state; a V0 booster switch a side closes after each edge, and R_dac has 8
       units a side: -44.7 / +50.0 ppm 3σ (30 samples, tt, scratch run of this issue)
     - row ``dac_zero_mismatch`` (30 samples, tt); ``adc`` prints the virtual grounds' CM in c32
       and c1
   * - 1c
     - a bench stand-in (500 kΩ logic leakage) inside the product netlist
     - medium
     - ``spice/loisa.sp`` instantiates ``loisa_logic_cells``; the stand-in is
       ``benches/logic_standin.sp``, included by ``pd`` and ``adc`` only
     - ``pd``, ``adc``
   * - 1d
     - the converter transient at 0.56 to 0.59 µs a CPU-minute, too slow for CI
     - medium
     - 1e10 Ω from every node to ground (``rshunt``) ended the tt stops with int1 extracted; gear
       with trtol kept at 7 (``xtrtol``) runs 2.0x on the tt ``adc`` deck and 1.7x to 1.9x on
       ``adc_trans`` (CI of 4f6c50b), codes as before at tt and slow;
       reltol 2e-3 on top ran 2.77x but moved codes by up to 4 LSB at fast and was dropped;
       trapezoidal integration and KLU stopped. ``adc_wake05`` still stops at fast; CI over its
       30- and 100-minute aims. On a host 2.2x slower CI ran out of 120 minutes (98abdf1); with
       ``adc_trans``'s deck inside ``adc`` and the model's block decks beside its trim, 113.2
       minutes (CI run of 348ec13, figures unchanged), over the aim of 90.
       Open (``conv_speed`` in ``signoff/pending``); the stop is 2d, fixed
     - ``adc`` figures ``sim_us_per_cpu_min``, ``sim_cpu_s``; CI's minutes (README)
   * - 1e
     - ``int1_stb`` and ``int2_stb`` repeated an 80-line loop-gain block
     - low
     - ``benches/loopgain.inc``, included by both benches and by ``int1_alone``; the DAC-state
       check both stability benches make is ``benches/dac_v0.inc``; rerun at every corner
     - both benches at every corner
   * - 1f
     - sources read as notes: long headers, review codes in comments
     - low
     - one-line headers, ports in ``doc/interfaces.md``, reasons in place of review codes;
       ``doc/`` for the documents
     - reading
   * - 1g
     - the logic's tests skipped themselves without Icarus
     - medium
     - no skip: a missing tool fails every test with its name
     - ``make test``
   * - 1h
     - the DAC loses about 1.4e-3 level·T of charge a transition at slow (10 LSB)
     - high
     - one flip-flop a state, five driver chains with equal loads (dummy gate loads on vdd), final
       stages tuned at tt: 4.8e-5 level·T at tt, 7.9e-4 at slow, 2.6e-4 at fast against 1e-4 after
       four attempts; open (``signoff/pending``), cause in ``doc/failures.md``
     - DAC transition row; ``adc_trans`` (~0.05 V, 19 transitions) row ``code_transitions``
   * - T1
     - tt, DC inputs across ±0.58 V: 0.82 LSB rms after a best-fit line with the trim's gain 272
       (16 inputs, ``make linearity``'s first cut on the landed circuit, scratch run): the residue
       weighted about 14 % heavy
     - high
     - the trim reads the residue's weight as a frame does: the integrators' gain from a +u/−u
       pattern inside a window, read as the SAR samples it; the SAR's step from its own comparator's
       decisions at trial codes 11 and 53 (bisection of the last trial of a search path in the
       frame's timing); gain = 256 (step/g2)/0.05. On the landed SAR it sets 236 (read step 16.44 mV
       against 17.44 static). The SAR's comparator also rests in reset while sampling (2a), so at tt
       the read step is 18.23 mV and the gain 262; causes in ``doc/failures.md``
     - every converter bench prints ``gain``, ``residue_weight``, ``sar_step_read_mv`` and
       ``sar_step_static_mv`` at every corner; ``make linearity`` (``doc/linearity.md``); the model's
       budget (``sar_step``, ``gain``)
   * - T2
     - slow: the DAC's transition charge 7.9e-4 level·T against 1e-4
     - high
     - open. Five more recorded attempts (5 to 9, ``doc/failures.md``) found a second cause: the 480 µm
       VREFP switch's gate edge couples into the floating switch node during break-before-make, which
       cancels between transition types only at the tuned corner. A feedthrough-cancelling PMOS on each
       node with V0's gate load lightened gave the best worst corner (1.41e-4 / 3.91e-4 / 1.59e-4 at
       tt / slow / fast) but misses tt, which the landed DAC meets: not adopted. The DAC, its switching as landed, reads
       7.3e-5 / 8.0e-4 / 2.9e-4 with the bench of T8; the model's budget gives its cost (1.75 dB at slow)
     - ``dac_transition_error``; ``model`` (``sndr_off_dac_transitions_db``); ``signoff/pending``
   * - T3
     - power-down counted VDD alone; the inputs and VREFP draw through R_in, int1's reset switches
       and the quantizer's R_t
     - high
     - the row counts every pin (lock: ``pd.ipd_ua``). The paths are opened, not clamped: int1's reset
       switches open with EN low (two 36 µm in series a side, so their own leak is cut); the
       quantizer's sums open at every driving node (a transmission gate at each R_u and R_d, a PMOS on
       VREFP at each R_t); the V0 divider is cut at VREFP as well as at VREFN; a header on clkbuf's
       last pull-up. Still over 2 µA at fast/105 C after three recorded attempts: what is left is
       mostly the DAC's driver chains and gate-load dummies, whose sizes set T2's timing (open,
       ``signoff/pending``). Planted fault ``pd`` (one input switch left closed) must fail the row
     - ``pd`` at fast/105 C (figures in ``README.md``); ``[[fault]]`` ``pd`` (open until the row is met)
   * - T4
     - no row sees the static error where it peaks
     - medium
     - ``make linearity CORNER=tt|slow``: 16 DC inputs across ±0.58 V at unrelated points of the
       residue's range, transistors and the model side by side (outside CI)
     - ``doc/linearity.md``
   * - T5
     - int1's offset pairs drawn as mirror pairs, no dummies, C1 not interleaved
     - medium
     - XM8, XM3, XM7 and XM5 in interdigitated rows written as pattern strings, the A and B
       centroids of each pair on one point, dummies (every terminal on the rail) at the row ends; the
       input quad stays ABBA; C1 a common-centroid 2 × 4 array (P N N P / N P P N). The wiring of the
       interleaved rows costs 4.0 to 4.4 deg of op-amp 1's PM (worst 61.98 deg at fast/-40 C); the
       mismatch run has no gradient term, so it shows no change of the untrimmed offset
     - ``signoff/int1.toml`` (DRC, LVS, extraction, ``int1_loop_pm``); ``int1_stb`` at every corner;
       ``opamp_os``
   * - T6
     - op-amp 2's gain at the residue's swing had no figure
     - medium
     - ``int2_stb`` prints ``a0_swing_hi_db``/``a0_swing_lo_db`` at w2 = ±0.45 V (the design's largest
       residue); the model takes the drop as ``opamp2_swing_drop_db``; its cost in the budget is under
       0.06 dB at every corner (model runs of the DAC issue), so op-amp 2's output stage is not changed
     - ``int2_stb``; ``model`` (``sndr_off_opamp2_swing_db``)
   * - T7
     - ``int1_loop_pm`` biases op-amp 1 from an ideal source
     - medium
     - ``int1_alone`` takes op-amp 1's bias from the real bias cell (its schematic in the deck as a
       fixture part): 64.2 deg at worst (fast/-40 C), within 2.2 deg of ``int1_stb``
     - ``int1_loop_pm`` (``signoff/int1.toml``)
   * - T8
     - V0's kick is in no figure; ``quant_dec`` drives a stale copy of the V0 path
     - medium
     - ``dac_step`` holds every zero four periods and gives each transition all the charge up to the
       next one, V0's recovery included, against levels read at the ends of holds; it prints each
       type's error and ``v0_kick_mv``. ``quant_dec``'s fixture is the real DAC held at v = 0; its
       offset rows rose to 15-20 mV 3 sigma (cause not found); the StrongARM pair grew to 12u/0.5u:
       11.6 / 16.5 mV at tt
     - ``dac_step``; ``quant_dec``
   * - T9
     - the model's ideal check aimed at 80.2 dB, which no 14-bit word reaches
     - medium
     - the ideal check aims at 78.0 dB: √(ΔU² + LSB²)/√12 = 33.6 µV; the model with every mechanism
       ideal reads 77.63 dB, the 0.37 dB being the (W − t) weighting's attenuation of the 50.2 kHz
       tone (0.958); the 80 dB stretch stays printed as out of reach
     - ``tests/test_model.py`` (within 1 dB of 78.0); ``sndr_stretch``
   * - 2a
     - the SAR's comparator evaluated while sampling, and its reset edge at c34 raced the top
       plates' opening: the first trial saw 1.117 × w2, a weight that moves with the logic's and the
       clock's delays
     - high
     - the comparator rests in reset while ``smp`` is high (one gate in ``spice/sar.sp``); ``sar_cmp``
       samples for one cycle as the frame does
     - the trim's ``sar_step_read_mv``; ``make linearity``; ``sar_cmp``
   * - 2b
     - input-referred noise 114 nV/√Hz (46.9 µV rms) at tt against a 27.7 µV budget: op-amp 1's
       flicker noise, times the noise gain 2.5 of R_in ∥ R_dac; the model read 72.6 dB at tt
     - high
     - op-amp 1 redesigned for noise (loads 16u/4u units on their own diode, pair 4 × 121.5u/0.75u
       at 70 µA, Cc 2.2 pF, sinks and CMFB rescaled): 65.9 nV/√Hz at tt/27 C, 54 to 79 over the
       corners; the model takes the weighted ``.noise`` figure of ``int1_stb``
     - ``int1_stb`` (``noise_nv``, ``noise_uv``, ``rppd_noise_ratio``); ``model``; the int1 rows
   * - 2c
     - the DAC lagged its window by 1.1 ns (tt) to 2.2 ns (slow), which the model lacked: the model
       and the transistors 11 LSB apart at slow, an S-shaped error on the transistors
     - high
     - clkbuf delays the window's edges to meet the DAC's (0.32 / −0.10 / 0.29 ns left at tt / slow
       / fast); the model takes the lag that is left from a timing bench of int1, the DAC and clkbuf
     - ``model`` (``t_rel_ns``, ``t_dac_ns``, ``sndr_off_dac_delay_db``); ``agree``; ``make linearity``
   * - 2d
     - the conversion decks stopped on "timestep too small" on some inputs (review: 2 of 16 at tt, 4
       of 16 at slow; ``adc_wake05`` at fast in CI)
     - medium
     - the cause traced to the device: one Newton solve across a whole clock edge ran PSP103 to 1e5 V
       and NaN in the quantizer's q_lo latch, and ngspice retried from the NaN; the decks' clock and
       supply ramps now have a corner every 0.1 ns and 1 ns, the clock written out period by period
       (repeated with ``r=``, ngspice left some corners out) (``doc/failures.md``)
     - every conversion deck (``adc``, ``adc_wake05``, ``adc_trans``, ``agree``, ``make linearity``)
   * - 2e
     - ``int1_stb`` held int2 latched (w2 at 0.88-1.30 V, 9 µA of R2 into each of int1's outputs); its
       operating point at slow/105 C needed source stepping (the sign-off's 'transient fallback')
     - medium
     - a differential-only servo in place of two inductors that closed int2's common mode on itself;
       every corner converges by Newton or dynamic gmin; A0, UGF and PM moved by at most +0.54 dB,
       +1.4 MHz, +1.0 deg on the landed int1
     - ``int1_stb``
   * - 2f
     - the README showed power-down met (1.839 µA, VDD alone) and omitted the input's 25 kΩ and
       the trim codes' being per part
     - medium
     - the row takes every pin's 2.19 µA (CI run of b18e994), missed; both facts stated
     - README; ``doc/interfaces.md``
   * - 2g
     - LU.b, each part of N+ active within 20 µm of a substrate tie: the inner 5.8 µm of op-amp 1's
       XMC5/XMC6 lay up to 23.7 µm from one; the kit's deck, which the sign-off runs, passes a shape
       that meets a grown tap anywhere
     - medium
     - an NMOS whose active reaches more than 16 µm from its tap column gets a second column on its
       right (XMC5/XMC6, XM4): farthest N+ active 17.81 µm from a tap (layout)
     - ``signoff/int1.toml`` (DRC, LVS); the 17.81 µm is from a scratch KLayout script of this issue,
       not a gate
