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

RESULTS_TABLE

## Set-up

    make tt      # the main job: trim search, EN, 1 us, three conversions of 0.3 V at typical; prints the codes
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
| `docs/` | `interfaces.md` (block contract), `review.md` (review table), `failures.md` |

## Changes from the published design

- A three-level NRZ resistor DAC in place of the 4-bit DRZ DAC with data-weighted averaging:
  three levels need no element matching beyond one P/N pair and one zero level.
- No assist gm block: op-amp 1's output stage is sized for the step after reset.
- An 8 MHz clock (5 us a conversion) instead of the published rate: telemetry needs few
  samples, and the slower clock leaves the op-amps' bandwidth within a 1.2 V budget.
- 1.2 V supply in IHP SG13G2 instead of 1.8 V in 180 nm; PMOS-input op-amps and comparators
  for the 0.3-0.45 V common modes.

Offset is reported untrimmed. Noise figures, when given, are estimates from `.noise`
(ngspice has no periodic noise analysis and its devices are silent in transient).
