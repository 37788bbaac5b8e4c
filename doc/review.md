# LOISA review table

One line per finding of the plan's review (F1-F11) and per case of the second review (R1-R3),
with the test or run that shows its fix and its state. "Shown" means the named test or run
passes on the current sources; "built" means the fix is in the design but its showing run is
not built yet (it stands in `signoff/pending`).

| id | finding, in short | fix in the design | shown by | state |
|---|---|---|---|---|
| F1 | window one period too long: residue 2.1 level*T^2 at FS, SAR clips | window W = 31.5 T, 31 pulses, weights 30.5 - i, G = 496.125 (`doc/interfaces.md`, `rtl/loisa_ctrl.sv`, clkbuf's window latches) | `tests/test_design.py` (reconstruction exact; residue within +-1.6 over +-FS, also with +-3 % RC); `adc` code rows; `agree` not built | shown (model, adc); agree pending |
| F2 | RC corners move the loop: INT1 clips at fast, residue x0.64 at slow | 3-bit `ctrim` on C1 and C2 (C = C_nom (0.8 + 0.065 code)), 10-bit `gain`; trim search in `benches/adc.py` | `adc` at every corner (trim searched at 27 C, 1.2 V on the corner's models, then frozen): ctrim 3, 0, 6 and codes within 2, 5, 0 LSB at tt, slow, fast; `model` and an INT1-swing bench not built | shown (schematic, adc); model pending |
| F3 | SAR quantization over budget; 80 dB stretch out of reach | SAR span +-1.6 level*T^2 (+-0.6 V of w2), 6 bits, step 18.75 mV | `model` SNDR with its noise terms: not built | pending |
| F4 | `int1_stb` DC gain and UGF ill-defined with C1 as the only feedback | `a0_db` = \|v(out)/v(vg)\| open loop with a DC servo outside the IP; UGF and PM at the upper crossing by Tian injection at the op-amp output / C1 plate break (pins outp/fbp) | `benches/int1_stb.sp`, `benches/int2_stb.sp`; the planted compensation fault not built | shown; fault pending |
| F5 | reset switch R_on gives a gain error 2 R_on C1 / W | reset switches 36u/0.13u NMOS at the virtual-ground level, R_on*C1 ~1-1.4 ns | `spice/int1.sp` sizing; `code_typical`, `code_corners`: 2, 5, 0 LSB at tt, slow, fast (CI run of 4793e16) | shown (schematic) |
| F6 | reconstruction weighted D2 wrongly and scaled by 8192 | dout = round(16 N / 6615), N = 5120 (2S) + (2 D2 + 1) gain: the plan's formula written out in integers | `tests/test_rtl.py` reconstruction test (exact against `model/ctrl_ref.py`); `adc` code rows | shown |
| F7 | DAC showed the reset-cycle decision for half a period | `dac_zero` is a synchronous input of the falling-edge DAC latch (`spice/dac.sp`); logic schedule wz = 1 in c32..c0 | `tests/test_rtl.py` schedule test (wz/wr/r2r/smp edges); `agree` at +-0.45 V not built | shown (logic); agree pending |
| F8 | +0.6 V read as -8192 | saturation to -8192..+8191 with `ovr` | `tests/test_rtl.py` saturation test at +-FS and +-1.2 FS; an adc-type point at +0.6 V not built | shown (logic); transistor point pending |
| F9 | a 50 kHz tone at fs/4 hides clipping | coherent 257 cycles in 1024 conversions | `model` bench: not built | pending |
| F10 | logic leakage outside the power-down split | logic behind an EN footer (`spice/loisa.sp`); every block's digital inputs gated by en | `pd` at fast/105 C with the footer; the synthesized logic on the kit's cells not built | shown for the analog blocks and footer; logic netlist pending |
| F11 | CI time | `dac_lin` as operating points; `agree` as one transient; faults on short benches | `.ci/run` on a clean clone of 4793e16: 37 minutes on 8 cores, the six converter transients (~29 CPU-minutes each) in parallel | over the 30-minute aim; the transient's speed is in README |
| R1 | the logic's reset is released as its supply returns, so it wakes in a random state | reset made outside the footer: `spice/wake.sp`, two always-on flip-flops set while EN is low, released at the second full clock edge after EN; the clock gate takes EN only while CLK is low (no runt edge) | row `wake_reset_edges` (figure `adc.wake_reset_edges`, the converter bench at every corner): 2 edges; a wake-up run of the synthesized logic with its footer not built | shown (schematic); the gate-level run pending |
| R2 | the gated logic's outputs float high in sleep: false drdy | `spice/oclamp.sp`: every output through an always-on gate held low until EN is high and the logic's reset is over; dout must be read before EN falls | row `sleep_outputs_low` (`benches/sleep.sp`: every gated logic output forced high, EN low then rising): pins at most 0.35 mV until the reset is over, at every corner | shown (schematic) |
| R3 | benches re-trim at each corner's temperature and supply | `benches/adc.py` searches ctrim and gain at 27 C and 1.2 V with the corner's process, resistor and capacitor models, freezes them, then converts at the corner's supply and temperature | `adc` at slow (-40 C, 1.08 V) and fast (105 C, 1.32 V) with the frozen words: 5 and 0 LSB; the model at both temperature ends not built | shown (schematic, adc); model pending |
