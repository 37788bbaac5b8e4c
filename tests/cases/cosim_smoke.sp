LOISA logic co-simulation smoke test: loisa_cosim in d_cosim (Icarus), one conversion
* Proves that ngspice's d_cosim runs the compiled wrapper rtl/loisa_cosim.sv: a reset, one
* START, then drdy must rise after the 40-cycle frame with the code the logic computes.
* No kit models: ideal sources and XSPICE bridges only (this is a test fixture of the logic,
* not a bench of the converter).
*
* Prepare (from the project root):
*   mkdir -p build/rtl
*   iverilog -g2012 -o build/rtl/loisa_cosim.vvp rtl/loisa_cosim.sv rtl/loisa_ctrl.sv
* Run (from the project root):  ngspice -b tests/cases/cosim_smoke.sp
* The compiled file's path in sim_args below (COSIM_VVP) is taken from ngspice's working
* directory; a bench that runs elsewhere substitutes an absolute path there.
*
* Stimulus: T = 125 ns clock (rising edges at 62.5 ns + k*125 ns), rst_n released at 100 ns,
* START high 150..300 ns, so the edge at 187.5 ns begins c0 and the end edge is 40 edges
* later at 5187.5 ns. q_hi = q_lo = 0 (2S = 0), sar_q = 1 (D = 63, D2 = 31), gain = 256:
* N = 63 * 256 = 16128, dout = round(16 N / 6615) = round(39.01) = 39, ovr = 0.
* Expected: cosim_drdy_ns = 5187.5 + 0.1 + 0.1 (bridge, d_cosim delays) + 0.25 (half the rise),
* cosim_dout = 39, cosim_ovr = 0, cosim_busy_ns = 188.0, cosim_smp_ns = 4313 (c33),
* cosim_busy_after = 0. Run with ngspice 45 here: drdy 5188.05 ns, smp 4313.0 ns, busy 188.05 ns,
* dout 39, ovr 0, busy after 0. tests/test_rtl.py runs this deck on its own build of the wrapper.

.param vhi=1.2

* ---- inputs: ideal sources (fixture), 0.5 ns edges
vclk   clk   0 pulse(0 {vhi} 62.25n 0.5n 0.5n 62n 125n)
vrst   rstn  0 pwl(0 0 99.75n 0 100.25n {vhi})
ven    en    0 dc {vhi}
vstart start 0 pwl(0 0 149.75n 0 150.25n {vhi} 299.75n {vhi} 300.25n 0)
vqhi   qhi   0 dc 0
vqlo   qlo   0 dc 0
vsarq  sarq  0 dc {vhi}
* gain = 256: bit 8 high
vg1    ghi   0 dc {vhi}
vg0    glo   0 dc 0

* ---- analog to digital: one threshold at 0.6 V (no band that would read as x), 100 ps delays
.model a2d adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
aa2d [clk rstn en start qhi qlo sarq glo ghi glo glo glo glo glo glo glo glo]
+    [dclk drstn den dstart dqhi dqlo dsarq dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0] a2d

* ---- the logic: din[16:0] and dq[26:0], MSB first (the ivlng shim is big-endian)
* din = {gain[9:0], sar_q, q_lo, q_hi, start, en, rst_n, clk}
* dq  = {sb[5:0], smp, r2r, wr, wz, ovr, busy, drdy, dout[13:0]}
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/loisa_cosim.vvp"] delay=100p
alogic [dg9 dg8 dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 dsarq dqlo dqhi dstart den drstn dclk]
+      [dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 dsmp dr2r dwr dwz dovr dbusy ddrdy
+       dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] logic

* ---- digital to analog: 0.5 ns edges
.model d2a dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=0.5n t_fall=0.5n
ad2a [ddrdy dbusy dovr dwz dsmp dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+    [drdy busy ovr wz smp d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] d2a

.control
set num_threads=1
save clk drdy busy ovr wz smp d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 1n 5.6u
* a failed meas keeps an old value: start from a sentinel and check it was replaced
let t_drdy = -1
meas tran t_drdy when v(drdy)=0.6 rise=1
let t_smp = -1
meas tran t_smp when v(smp)=0.6 rise=1
let t_busy = -1
meas tran t_busy when v(busy)=0.6 rise=1
if t_drdy > 0
  let code = (v(d0) gt 0.6) + 2*(v(d1) gt 0.6) + 4*(v(d2) gt 0.6) + 8*(v(d3) gt 0.6)
  let code = code + 16*(v(d4) gt 0.6) + 32*(v(d5) gt 0.6) + 64*(v(d6) gt 0.6) + 128*(v(d7) gt 0.6)
  let code = code + 256*(v(d8) gt 0.6) + 512*(v(d9) gt 0.6) + 1024*(v(d10) gt 0.6)
  let code = code + 2048*(v(d11) gt 0.6) + 4096*(v(d12) gt 0.6) - 8192*(v(d13) gt 0.6)
  let nlast = length(code) - 1
  let cosim_drdy_ns = t_drdy * 1e9
  let cosim_busy_ns = t_busy * 1e9
  let cosim_smp_ns = t_smp * 1e9
  let cosim_dout = code[nlast]
  let cosim_ovr = v(ovr)[nlast] gt 0.6
  let cosim_busy_after = v(busy)[nlast] gt 0.6
  print cosim_drdy_ns cosim_busy_ns cosim_smp_ns cosim_dout cosim_ovr cosim_busy_after
else
  echo "cosim_smoke: drdy never rose (no figure printed)"
end
.endc

.end
