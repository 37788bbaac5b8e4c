# LOISA: a 14-bit incremental ADC for a telemetry channel, IHP SG13G2, 1.2 V

LOISA converts one multiplexed rail, battery or current-sense voltage of a power-management
chip, which wakes it from power-down, takes a code and puts it back to sleep. Its main figure
is a valid first code right after enable. It is a hybrid extended-counting converter: a
second-order continuous-time incremental loop (three-level quantizer, resistor DAC with
half-period excess loop delay, forced to zero on the last cycle) whose second integrator's
residue a 6-bit SAR converts. One conversion is one reset cycle, 32 loop cycles and seven SAR
cycles of an 8 MHz clock (5 us); full scale is +-0.6 V differential, one LSB 73 uV.

```
VINP/VINN ──R_in──►(INT1)──w1──R2──►(INT2)──w2──┬──► SAR (6 b, C-DAC, StrongARM) ──► D2
   │                  ▲                  │       │
   │              DAC (3-level NRZ,      │       │   feedforward resistor sum
   └──R_u────────► R_dac, T/2 delay) ◄─┐ └───────┴──► Σ ──► QUANT (2 StrongARM, ±½) ──► q_hi, q_lo
                          ▲            │               ▲
                          └─ latch on CLK fall ◄───────┴── direct DAC path (ELD)
LOGIC (SystemVerilog, behind an EN footer): frame, dac_zero, SAR search, double accumulation,
reconstruction, saturation ──► dout[13:0], drdy, busy, ovr (through always-on output clamps)
clkbuf: CLK gated by EN, window latches;  wake: the logic's reset, two CLK edges after EN
bias: constant-gm, start-up;  static pins: ctrim[2:0] (C1, C2), gain[9:0] (residue weight)
```

## Results

All figures are from the schematic (no layout is drawn yet), simulated in ngspice 45 on the
kit's models by `signoff run signoff/loisa.toml`: a clean clone of commit 4793e16 run by `.ci/run` on 2026-12-20 (SIGNOFF OPEN; 37 minutes on 8 cores). Corners: tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C, resistors and capacitors wcs), fast (ff, 1.32 V, 105 C, bcs). The
converter bench (`adc`) searches `ctrim` and `gain` once at 27 C and 1.2 V on the corner's
models, freezes them, then converts at the corner's own supply and temperature.

| figure (bench) | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| first, second, third code of 0.3 V, ideal 4096 (`adc`) | | 4094, 4094, 4094 | 4091, 4091, 4091 | 4096, 4096, 4096 | |
| \|third code - 4096\| (`adc`) | <= 16 at tt, <= 32 | 2 | 5 | 0 | met |
| \|first - third code\|, start 1 us after EN (`adc`) | <= 4 | 0 | 0 | 0 | met |
| the same, start 0.5 us after EN (`adc_wake05`, stretch) | <= 4 | 0 | 0 | 0 | met |
| mean VDD current over three conversions, mA (`adc`) | <= 1.6 at tt | 0.775 | 0.502 | 1.177 | met |
| trim found: ctrim, gain (`adc`) | | 3, 273 | 0, 263 | 6, 255 | |
| op-amp 1 A0 with loads, dB, at -40 / 105 C (`int1_stb`) | >= 60 | 63.6 / 57.3 | 65.4 / 59.7 | 63.1 / 56.1 | missed at 105 C (pending) |
| op-amp 1 loop UGF, MHz, -40 / 105 C (`int1_stb`) | >= 32 | 48.7 / 45.0 | 36.1 / 32.6 | 62.4 / 57.5 | met |
| op-amp 1 loop PM, deg, -40 / 105 C (`int1_stb`) | >= 55 | 79.0 / 77.6 | 80.7 / 79.7 | 76.7 / 75.1 | met |
| op-amp 1 CM loop PM, deg, -40 / 105 C (`int1_stb`) | >= 45 | 69.4 / 65.2 | 69.7 / 53.0 | 66.9 / 62.9 | met |
| op-amp 2 loop PM, deg, -40 / 105 C (`int2_stb`) | >= 50 | 83.4 / 81.3 | 85.5 / 82.6 | 82.5 / 80.5 | met |
| op-amp 2 CM loop PM, deg, -40 / 105 C (`int2_stb`) | >= 45 | 75.6 / 73.1 | 74.7 / 58.2 | 74.3 / 72.4 | met |
| bias start-up to 1 %, ns (`startup`) | <= 500 | 110 | 124 | 106 | met |
| VDD current with EN low, uA (`pd`) | <= 2 at fast | | | 1.88 | met |
| DAC zero level, ppm of a level, 3 sigma of 30 samples (`dac_lin`) | +-100 at tt | 346 | | | missed (pending) |
| clock edges from EN to the logic's reset release (`adc`, second review R1) | >= 2 | 2 | 2 | 2 | met |
| highest output pin with the gated logic off, V (`sleep`, second review R2) | +-0.1 | 0.0003 | 0.0002 | 0.0003 | met |
| SNDR at -4 dBFS, 50 kHz (model) | >= 74 (80 stretch) | | | | model not built (pending) |
| model against transistors, LSB (`agree`) | <= 12 | | | | not built (pending) |

Op-amp quiescent currents at tt, 27 C (scratch operating points of the integrator
designers, not a sign-off figure): op-amp 1 about 440 uA, op-amp 2 about 293 uA.

Transient speed of the whole converter (`adc`, EN + 1 us + three conversions = 16.6 us of
simulated time, every block as transistors and the logic in d_cosim): 0.56 to 0.59 us of simulated time a CPU-minute (1656 to 1783 CPU-seconds for the conversion transient of each adc and adc_wake05 run of that CI run, 16.1 to 16.6 us of simulated time; the trim search adds about two minutes). The plan's target
of 2 us of simulated time a CPU-minute is not met. The bench runs with reltol = 1e-3 and a
5 ns largest step; the same tt deck run once by hand with reltol = 1e-4 and a 1 ns largest
step (the kit-note settings) gave the same three codes, 4094, 4094, 4094, in between 48 and
60 CPU-minutes (about 0.3 us a CPU-minute; the process's CPU time was read while it ran
beside the CI run, not at its end).

## Set-up

    make tt      # the main job: trim search, EN, 1 us, three conversions of 0.3 V at typical; prints the codes (~30 min)
    make test    # the tests (pytest: the loop design script, the logic in Icarus)

Each installs the Python packages it needs (numpy, scipy, pytest, matplotlib) on a fresh
machine. Both need the EDA tools of this machine kind (ngspice 45 with OSDI and d_cosim,
Icarus Verilog 13) and the sign-off command `signoff`, a tool the project needs: `make tt` runs
the adc bench through `signoff sim`, and CI runs `signoff run signoff/loisa.toml`. Only a run
whose last line is SIGNOFF PASS is signed off; today's verdict is SIGNOFF OPEN, with every open
item in `signoff/pending`.

Other targets: `make corners` (the converter, stability, start-up and DAC benches at every
corner), `make signoff`, `make rtl`. `make model`, `make core` and `make datasheet` are not
built yet (see `signoff/pending`).

## Layout of the project

| folder | what |
|---|---|
| `spice/` | one hand-written subcircuit a block: int1, int2, quant, dac, sar, bias, clkbuf, wake, oclamp; `digital.sp` (shared gates); `loisa.sp` (top level, the logic in d_cosim, the footer) |
| `rtl/` | `loisa_ctrl.sv` (control logic), `loisa_cosim.sv` (d_cosim wrapper) |
| `benches/` | ngspice decks and the adc command bench (`adc.py`) |
| `model/` | `design.py` (the loop's design script: exact CT integration, coefficients, residue range), `ctrl_ref.py` (reference of the logic) |
| `signoff/` | `loisa.limits.toml` (copy of the lock), `loisa.toml`, `pending` |
| `tests/` | pytest tests, Icarus benches, cases |
| `doc/` | `interfaces.md` (block contract), `review.md` (review table), `failures.md` |

## Changes from the published design

- A three-level NRZ resistor DAC in place of the 4-bit DRZ DAC with data-weighted averaging:
  three levels need no element matching beyond one P/N pair and one zero level.
- No assist gm block: op-amp 1's output stage is sized for the step after reset.
- An 8 MHz clock (5 us a conversion) instead of the published rate: telemetry needs few
  samples, and the slower clock leaves the op-amps' bandwidth within a 1.2 V budget.
- 1.2 V supply in IHP SG13G2 instead of 1.8 V in 180 nm; PMOS-input op-amps and comparators
  for the 0.3-0.45 V common modes.

Using it: read `dout` when `drdy` rises and before EN falls; while EN is low, and for two CLK
edges after it rises, every output pin is held low by the always-on output clamps.

Offset is reported untrimmed. Noise figures, when given, are estimates from `.noise`
(ngspice has no periodic noise analysis and its devices are silent in transient).
