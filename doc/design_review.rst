LOISA design review
===================

One line per finding of the plan's reviews (F1 to F11, R1 to R3) and per repair from the
review of the first cut (1a to 1h). Severity: *high* breaks a locked row or the main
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
       30- and 100-minute aims. Open (``conv_timestep``, ``conv_speed`` in ``signoff/pending``)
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
