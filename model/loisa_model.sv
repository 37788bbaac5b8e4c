// LOISA analog loop as a real-number model: int1, int2, quant, dac, sar and clkbuf's window
// latches, in the normalised units of the interface page (LOISA block interfaces, sections
// "Normalised loop" and "Frame").
//
//   u  = vin / 0.9 V                       input in levels
//   x1 = integral of (u - v) dt / T        level*T,   w1 = 0.321 V * x1
//   x2 = integral of x1 dt / T             level*T^2, w2 = 0.375 V * x2
//   y  = u + 1.5 x1 + 0.75 x2 - 0.75 v     quantizer sum at each rising edge
//
// Time inside the model is in clock periods T = 125 ns; a half period is h = 1/2. Between
// two clock edges every switch is still, so each half period is integrated exactly by the
// state-transition map of the loop's linear system (computed once from the parameters), with
// the input taken as a first-order hold between the two edges. What is not linear (the DAC's
// transition charges, op-amp 2's gain at the residue's swing, the comparators) happens at the
// edges or as a small correction after each half period, as written beside it.
//
// Every parameter is a plusarg read at time 0 (model/model.py passes all of them; a missing
// one stops the run). Ideal values and units: model/params_ideal.json.

`timescale 1ns/1ps

module loisa_analog (
  input  logic       clk,
  input  logic       en,
  input  real        vin,        // differential input, V (driven 1 ps before each clock edge)
  input  logic       wz,         // logic: dac_zero and the falling-edge half of "window closed"
  input  logic       wr,         // logic: rising-edge half of "window closed"
  input  logic       r2r,        // logic: INT2 reset for c0
  input  logic       smp,        // logic: SAR samples w2
  input  logic [5:0] sb,         // logic: SAR trial code D
  output logic       up,         // DAC latch: v = +1 applied (to the logic's q_hi)
  output logic       dn,         // DAC latch: v = -1 applied (to the logic's q_lo)
  output logic       sar_q,      // SAR comparator: w2 above the trial threshold
  output real        w2_held     // the SAR's sampled w2, V (for the record only)
);

  // ---------------------------------------------------------------- design constants
  localparam real T_S     = 125e-9;        // clock period, s
  localparam real H       = 0.5;           // half period, T
  localparam real LEVEL_V = 0.9;           // one level at the input, V differential
  localparam real G1      = 0.9 / 2.8;     // V of w1 per level*T (R_in C1 = 2.8 T)
  localparam real G2      = 0.375;         // V of w2 per level*T^2
  localparam real A_1     = 1.5;           // quantizer weight of x1
  localparam real A_2     = 0.75;          // quantizer weight of x2
  localparam real D_DIR   = 0.75;          // direct DAC path at the quantizer (ELD)
  localparam real TAU1    = 2.8;           // R_in C1 / T
  localparam real NG1     = 2.5;           // 1 + R_in/R_dac: conductance at int1's virtual ground over 1/R_in
  localparam real TAU2    = G1 / G2 ;      // R2 C2 / T = 0.857
  localparam real NG2     = 1.0;           // only R2 at int2's virtual ground
  localparam real PI      = 3.14159265358979323846;

  // ---------------------------------------------------------------- parameters (plusargs)
  real k1, k2;                             // integrators' 1/RC over nominal, after trim
  real a1_db, gbw1_mhz, a2_db, gbw2_mhz;   // op-amps' DC gain (dB) and GBW (MHz), inf = ideal
  real a2_drop_db, w2max_v;                // op-amp 2: gain drop at |w2| = w2max (dB), w2max (V)
  real dac_vp, dac_vn, dac_v0;             // DAC levels of the +1, -1 and zero states, level
  real q_0p, q_0n, q_p0, q_n0, q_pn, q_np; // transition charge errors, level*T (signed as v)
  real th_hi, th_lo;                       // quantizer thresholds, level at y
  real quant_noise_mv;                     // quantizer noise, mV rms at the input (0.9 V a level of y)
  real sar_offset_mv, sar_noise_mv;        // SAR comparator offset and rms noise, mV of w2
  real sar_step_mv, sar_ksar;              // SAR step as read in a frame (mV of w2), sampled gain
  real noise_nv;                           // input-referred white noise, nV/sqrt(Hz), one-sided
  integer seed;

  task automatic need_real(input string name, output real value);
    string fmt;
    fmt = {name, "=%f"};
    if (!$value$plusargs(fmt, value)) $fatal(1, "loisa_analog: missing plusarg +%s", name);
  endtask

  // ---------------------------------------------------------------- random numbers
  // xorshift64* generators, one per noise source so that turning one source off leaves the
  // others' sequences unchanged; normal deviates by Box-Muller.
  localparam integer RNG_IN = 0, RNG_QUANT = 1, RNG_SAR = 2;
  logic [63:0] rng [0:2];

  task automatic uniform01(input integer stream, output real r01);   // in (0, 1]
    logic [63:0] s, r;
    s = rng[stream];
    s = s ^ (s >> 12);
    s = s ^ (s << 25);
    s = s ^ (s >> 27);
    rng[stream] = s;
    r = s * 64'h2545F4914F6CDD1D;
    r01 = (real'(r >> 11) + 1.0) * 1.1102230246251565e-16;          // 2^-53
  endtask

  task automatic gauss(input integer stream, output real g);
    real a, b;
    uniform01(stream, a);
    uniform01(stream, b);
    g = $sqrt(-2.0 * $ln(a)) * $cos(2.0 * PI * b);
  endtask

  function automatic logic [63:0] seed_of(input integer sd, input integer stream);
    logic [63:0] s;
    s = 64'h9E3779B97F4A7C15 * (64'(sd) + 64'd1) + 64'(stream) * 64'hBF58476D1CE4E5B9;
    return (s == 64'd0) ? 64'd1 : s;
  endfunction

  // ---------------------------------------------------------------- state
  // X[0] = x1, X[1] = z1, X[2] = x2, X[3] = z2. x is the integrator's output over its scale
  // (w1/G1, w2/G2); z is its virtual ground over the same scale (vg/G1, vg/G2), a state only
  // when the op-amp's GBW is finite.
  real X [0:3];
  real u_prev;                             // u at the previous edge
  integer v_state;                         // DAC latch's applied state -1, 0, +1
  logic qf_wz, qr_wr, qr_r2r;              // clkbuf's window latches
  logic rst1, hold2, rst2;                 // switch states for the coming half period
  logic q_hi, q_lo;                        // quantizer's latched decision
  real w2_sample;                          // SAR's held sample, V

  // Half-period maps: X(h) = PHI X(0) + GAM0 e(0) + GAM1 (e(h) - e(0)) in the window
  // (e = u - v_level linear between the edges), PHIH for int2 held (int1 in reset).
  real PHI [0:15], GAM0 [0:3], GAM1 [0:3], PHIH [0:15];

  // ---------------------------------------------------------------- op-amp integrator
  // One integrator with a single-pole op-amp (DC gain A0, unity-gain frequency wu = 2 pi GBW T
  // in rad/T, pole wp = wu/A0), input s through the signal resistor (time constant tau = RC/T
  // over k) and total conductance n/R at the virtual ground, normalised to its output scale:
  //     dx/dt = -wp x + wu z                          (op-amp: w' = wu vg - wp w)
  //     dz/dt =  wp x - (wu + b) z + k s,   b = k n / tau   (charge on C: C (vg + w)' = (a s - n vg)/R)
  // Its transfer x/s = k wu / (s^2 + (wp + wu + b) s + wp b): a leak at ~ b/A0 = 1/(A0 RC/n),
  // a lag of the input current at the closed loop's bandwidth ~ wu + b (beta = 1: the op-amp's
  // input capacitance is not modelled), and an integration rate k / (1 + 1/A0 + b/wu).
  // With GBW ideal (vg = w/A0 at once):  dx/dt = (k s - b x / A0) / (1 + 1/A0).
  real wu1, wp1, b1, wu2, wp2, b2, inv_a1, inv_a2;
  logic lag1, lag2;                        // the op-amp's GBW is finite: z is a state

  function automatic real rad_per_t(input real gbw_mhz);
    return 2.0 * PI * gbw_mhz * 1e6 * T_S;
  endfunction

  function automatic real inv_gain(input real a_db);     // 1/A0, 0 for an ideal op-amp
    return (a_db > 1e300) ? 0.0 : 1.0 / (10.0 ** (a_db / 20.0));
  endfunction

  // op-amp 2's DC gain at the residue's swing (T6): quadratic in w2 between A0 at w2 = 0 and
  // A0 - drop (dB) at |w2| = w2max, held above 1 V/V beyond.
  function automatic real inv_gain2_at(input real w2);
    real a0, aw, a;
    if (inv_a2 == 0.0) return 0.0;
    a0 = 1.0 / inv_a2;
    aw = a0 * 10.0 ** (-a2_drop_db / 20.0);
    a  = a0 + (aw - a0) * (w2 / w2max_v) ** 2;
    return 1.0 / ((a < 1.0) ? 1.0 : a);
  endfunction

  // ---------------------------------------------------------------- matrix exponential
  // E = exp(M) for the 6x6 augmented matrix [[A h, B h, 0], [0, 0, 1], [0, 0, 0]] of the
  // state, e and the input's step over the half period: scaling and squaring with a Taylor
  // series that runs until its terms no longer change the sum (machine precision).
  real MA [0:35], ME [0:35], MT [0:35], MP [0:35];

  task automatic mat_mul6(input integer which);    // which 0: ME = ME*ME, 1: MT = MT*MA
    real acc;
    for (int i = 0; i < 6; i++)
      for (int j = 0; j < 6; j++) begin
        acc = 0.0;
        for (int m = 0; m < 6; m++)
          acc += (which == 0) ? ME[6*i+m] * ME[6*m+j] : MT[6*i+m] * MA[6*m+j];
        MP[6*i+j] = acc;
      end
    for (int i = 0; i < 36; i++)
      if (which == 0) ME[i] = MP[i]; else MT[i] = MP[i];
  endtask

  task automatic expm6();
    real nrm, row, tmax;
    integer sq;
    nrm = 0.0;
    for (int i = 0; i < 6; i++) begin
      row = 0.0;
      for (int j = 0; j < 6; j++) row += (MA[6*i+j] < 0.0) ? -MA[6*i+j] : MA[6*i+j];
      if (row > nrm) nrm = row;
    end
    sq = 0;
    while (nrm > 0.5) begin nrm = nrm / 2.0; sq++; end
    for (int i = 0; i < 36; i++) MA[i] = MA[i] / (2.0 ** sq);
    for (int i = 0; i < 36; i++) begin ME[i] = (i % 7 == 0) ? 1.0 : 0.0; MT[i] = ME[i]; end
    for (int k = 1; k < 60; k++) begin              // term_k = term_(k-1) * MA / k
      mat_mul6(1);
      tmax = 0.0;
      for (int i = 0; i < 36; i++) begin
        MT[i] = MT[i] / k;
        ME[i] += MT[i];
        if ((MT[i] < 0.0 ? -MT[i] : MT[i]) > tmax) tmax = (MT[i] < 0.0 ? -MT[i] : MT[i]);
      end
      if (tmax == 0.0 || tmax < 1e-18) break;
    end
    repeat (sq) mat_mul6(0);
  endtask

  // A of one integrator into MA (rows/cols ix, iz; input column is), window or hold.
  task automatic integrator_rows(input integer ix, input integer iz, input integer is_col,
                                 input real k, input real b, input real wu, input real wp,
                                 input real inv_a, input logic lag, input logic held);
    real bb, kk;
    bb = held ? 0.0 : b;                           // hold opens the input: no current, no leak
    kk = held ? 0.0 : k;
    if (lag) begin
      MA[6*ix+ix] = -wp * H;          MA[6*ix+iz] =  wu * H;
      MA[6*iz+ix] =  wp * H;          MA[6*iz+iz] = -(wu + bb) * H;
      MA[6*iz+is_col] += kk * H;
    end else begin
      MA[6*ix+ix] = -bb * inv_a / (1.0 + inv_a) * H;
      MA[6*ix+is_col] += kk / (1.0 + inv_a) * H;
    end
  endtask

  task automatic build_maps();
    // window: both integrate; int1's input is e (column 4), int2's is x1 (column 0)
    for (int i = 0; i < 36; i++) MA[i] = 0.0;
    integrator_rows(0, 1, 4, k1, b1, wu1, wp1, inv_a1, lag1, 1'b0);
    integrator_rows(2, 3, 0, k2, b2, wu2, wp2, inv_a2, lag2, 1'b0);
    MA[6*4+5] = 1.0;                               // e(t) = e(0) + (e(h) - e(0)) t/h
    expm6();
    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) PHI[4*i+j] = ME[6*i+j];
      GAM0[i] = ME[6*i+4];
      GAM1[i] = ME[6*i+5];
    end
    // int2 held (int1 in reset): the op-amp settles its output onto the kept charge
    for (int i = 0; i < 36; i++) MA[i] = 0.0;
    integrator_rows(2, 3, 0, k2, b2, wu2, wp2, inv_a2, lag2, 1'b1);
    expm6();
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) PHIH[4*i+j] = ME[6*i+j];
  endtask

  // ---------------------------------------------------------------- mechanisms
  // DAC level of an applied state (levels): the +1, -1 and zero states' own levels.
  function automatic real dac_level(input integer v);
    return (v > 0) ? dac_vp : ((v < 0) ? dac_vn : dac_v0);
  endfunction

  // Charge error of the transition a -> b (level*T, signed as v: extra DAC charge).
  function automatic real transition_charge(input integer a, input integer b);
    if (a == b) return 0.0;
    case ({a[1:0], b[1:0]})
      4'b00_01: return q_0p;   //  0 -> +1
      4'b00_11: return q_0n;   //  0 -> -1
      4'b01_00: return q_p0;   // +1 ->  0
      4'b11_00: return q_n0;   // -1 ->  0
      4'b01_11: return q_pn;   // +1 -> -1
      4'b11_01: return q_np;   // -1 -> +1
      default:  return 0.0;
    endcase
  endfunction

  // A charge dq (in the integrator's output units) put on C: with a finite GBW it lands on the
  // virtual ground and the op-amp carries it to the output; with GBW ideal the output moves by
  // dq / (1 + 1/A0) at once.
  task automatic add_charge(input integer ix, input integer iz, input logic lag,
                            input real inv_a, input real dq);
    if (lag) X[iz] += dq;
    else     X[ix] += dq / (1.0 + inv_a);
  endtask

  // Input-referred white noise over one half period: for a one-sided density S (V^2/Hz) the
  // integral of n(t) over h T seconds has variance S h T / 2. In x1 (level*T, one level 0.9 V):
  //     var(dx1) = s2 h,  var(dx2) = s2 h^3 / 3,  cov = s2 h^2 / 2,   s2 = S / (2 * 0.81 * T)
  // (the exact double integral of white noise, drawn from two independent normals; the
  // integrators' leaks and lags are neglected for the noise, whose band is far beyond them).
  task automatic add_input_noise();
    real s2, n1, n2, d1, d2;
    if (noise_nv == 0.0) return;
    s2 = (noise_nv * 1e-9) ** 2 / (2.0 * LEVEL_V * LEVEL_V * T_S);
    gauss(RNG_IN, n1);
    gauss(RNG_IN, n2);
    d1 = $sqrt(s2 * H) * n1;
    d2 = $sqrt(s2 * H) * H * (n1 / 2.0 + n2 / (2.0 * $sqrt(3.0)));
    add_charge(0, 1, lag1, inv_a1, k1 * d1);
    add_charge(2, 3, lag2, inv_a2, k2 * k1 * d2);
  endtask

  // Op-amp 2's gain at the swing: the linear map leaks x2 at b2 / A0; the rest of the leak,
  // b2 x2 (1/A(w2) - 1/A0), is taken to first order over the half period at its end value.
  task automatic swing_leak();
    real w2;
    if (a2_drop_db == 0.0 || inv_a2 == 0.0) return;
    w2 = G2 * X[2];
    add_charge(2, 3, lag2, inv_a2, -H * b2 * X[2] * (inv_gain2_at(w2) - inv_a2));
  endtask

  // What the SAR sees of w2: the output over the charge scales as 1 / (1 + 1/A(w2)); the
  // linear map already holds 1 / (1 + 1/A0).
  function automatic real w2_read();
    real w2;
    w2 = G2 * X[2];
    return w2 * (1.0 + inv_a2) / (1.0 + inv_gain2_at(w2));
  endfunction

  // Quantizer: y = u + 1.5 x1 + 0.75 x2 - 0.75 v_applied (+ noise); q_hi = y > th_hi,
  // q_lo = y < th_lo.
  function automatic real quant_sum(input real u);
    return u + A_1 * X[0] + A_2 * X[2] - D_DIR * dac_level(v_state);
  endfunction

  // SAR trial: sar_q = (w2_sampled * ksar - (D - 32) * step - offset + noise > 0), in V.
  function automatic logic sar_decide(input real w2s, input integer d, input real noise_v);
    return (w2s * sar_ksar - (d - 32) * sar_step_mv * 1e-3 - sar_offset_mv * 1e-3 + noise_v > 0.0);
  endfunction

  // ---------------------------------------------------------------- one half period
  // e = u - v_level, linear from e0 to e1; then the swing's leak and the noise.
  task automatic integrate_half(input real u0, input real u1);
    real e0, e1, xn [0:3];
    if (rst1 && rst2) begin                        // c0: both in reset
      for (int i = 0; i < 4; i++) X[i] = 0.0;
    end else if (rst1 || hold2) begin              // c32 1/2 .. c0: int1 reset, int2 held
      for (int i = 0; i < 4; i++) begin
        xn[i] = 0.0;
        for (int j = 2; j < 4; j++) xn[i] += PHIH[4*i+j] * X[j];
      end
      X[0] = 0.0; X[1] = 0.0; X[2] = xn[2]; X[3] = xn[3];
    end else begin                                 // the window (and int2 reset alone)
      e0 = u0 - dac_level(v_state);
      e1 = u1 - dac_level(v_state);
      for (int i = 0; i < 4; i++) begin
        xn[i] = 0.0;
        for (int j = 0; j < 4; j++) xn[i] += PHI[4*i+j] * X[j];
        xn[i] += GAM0[i] * e0 + GAM1[i] * (e1 - e0);
      end
      for (int i = 0; i < 4; i++) X[i] = xn[i];
      swing_leak();
      add_input_noise();
      if (rst2) begin X[2] = 0.0; X[3] = 0.0; end
    end
  endtask

  // ---------------------------------------------------------------- start
  initial begin
    need_real("k1", k1);                 need_real("k2", k2);
    need_real("opamp1_a0_db", a1_db);    need_real("opamp1_gbw_mhz", gbw1_mhz);
    need_real("opamp2_a0_db", a2_db);    need_real("opamp2_gbw_mhz", gbw2_mhz);
    need_real("opamp2_swing_drop_db", a2_drop_db);
    need_real("opamp2_w2max_v", w2max_v);
    need_real("dac_vp", dac_vp);         need_real("dac_vn", dac_vn);
    need_real("dac_v0", dac_v0);
    need_real("dac_q_0p", q_0p);         need_real("dac_q_0n", q_0n);
    need_real("dac_q_p0", q_p0);         need_real("dac_q_n0", q_n0);
    need_real("dac_q_pn", q_pn);         need_real("dac_q_np", q_np);
    need_real("quant_th_hi", th_hi);     need_real("quant_th_lo", th_lo);
    need_real("quant_noise_mv", quant_noise_mv);
    need_real("sar_offset_mv", sar_offset_mv);
    need_real("sar_noise_mv", sar_noise_mv);
    need_real("sar_step_mv", sar_step_mv);
    need_real("sar_ksar", sar_ksar);
    need_real("noise_nv", noise_nv);
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "loisa_analog: missing plusarg +seed");
    if (!(k1 > 0.0 && k2 > 0.0 && gbw1_mhz > 0.0 && gbw2_mhz > 0.0 && w2max_v > 0.0))
      $fatal(1, "loisa_analog: k1, k2, the GBWs and opamp2_w2max_v must be positive");

    inv_a1 = inv_gain(a1_db);
    inv_a2 = inv_gain(a2_db);
    lag1   = (gbw1_mhz < 1e300);
    lag2   = (gbw2_mhz < 1e300);
    wu1    = lag1 ? rad_per_t(gbw1_mhz) : 0.0;
    wu2    = lag2 ? rad_per_t(gbw2_mhz) : 0.0;
    wp1    = wu1 * inv_a1;
    wp2    = wu2 * inv_a2;
    b1     = k1 * NG1 / TAU1;
    b2     = k2 * NG2 / TAU2;
    build_maps();
    if ($test$plusargs("dump_maps")) begin
      for (int i = 0; i < 4; i++) begin
        for (int j = 0; j < 4; j++) $display("phi %0d %0d = %.17g", i, j, PHI[4*i+j]);
        $display("gam0 %0d = %.17g", i, GAM0[i]);
        $display("gam1 %0d = %.17g", i, GAM1[i]);
        for (int j = 0; j < 4; j++) $display("phih %0d %0d = %.17g", i, j, PHIH[4*i+j]);
      end
    end

    for (int i = 0; i < 3; i++) rng[i] = seed_of(seed, i + 1);
    for (int i = 0; i < 4; i++) X[i] = 0.0;
    u_prev    = 0.0;
    v_state   = 0;
    qf_wz     = 1'b1; qr_wr = 1'b1; qr_r2r = 1'b1;
    rst1      = 1'b1; hold2 = 1'b1; rst2 = 1'b1;
    q_hi      = 1'b0; q_lo = 1'b0;
    up        = 1'b0; dn = 1'b0; sar_q = 1'b0;
    w2_sample = 0.0;  w2_held = 0.0;
  end

  // ---------------------------------------------------------------- clock edges
  // At each edge: integrate the half period that ends here (switches as they were), then the
  // edge's events, then the switches for the next half period. The logic's outputs seen here
  // at a rising edge are those before the edge (its flip-flops update after), as a rising-edge
  // latch samples them; at a falling edge they are the cycle's.
  always @(clk) begin : edge_events
    real u_now, y, nq, ns;
    integer v_new;
    // (^ of the controls is x if any is x or z; Icarus 13's $isunknown of a concatenation
    // reads 1 whatever its bits)
    if ((^{clk, en, wz, wr, r2r, smp, sb}) === 1'bx)
      $fatal(1, "loisa_analog: unknown control at the clock edge at %0t", $realtime);
    u_now = vin / LEVEL_V;
    integrate_half(u_prev, u_now);
    if (clk === 1'b1) begin
      // quantizer decides
      nq = 0.0;
      if (quant_noise_mv != 0.0) begin
        gauss(RNG_QUANT, nq);
        nq = quant_noise_mv * 1e-3 / LEVEL_V * nq;
      end
      y    = quant_sum(u_now) + nq;
      q_hi = (y > th_hi);
      q_lo = (y < th_lo);
      // clkbuf's rising-edge latches; the SAR tracks w2 while smp is high (held at smp's fall)
      qr_wr  = wr;
      qr_r2r = r2r;
      if (smp) w2_sample = w2_read();
    end else begin
      // DAC latch takes (q_hi, q_lo, dac_zero = wz); q_hi = q_lo = 1 counts as v = 0
      v_new = wz ? 0 : ((q_hi && !q_lo) ? 1 : ((q_lo && !q_hi) ? -1 : 0));
      add_charge(0, 1, lag1, inv_a1, -transition_charge(v_state, v_new));   // x1 integrates u - v
      v_state = v_new;
      up = (v_state > 0);
      dn = (v_state < 0);
      qf_wz = wz;
      // SAR decides the trial D = sb at this falling edge (c34..c39)
      if (sb != 6'd0) begin
        ns = 0.0;
        if (sar_noise_mv != 0.0) begin
          gauss(RNG_SAR, ns);
          ns = sar_noise_mv * 1e-3 * ns;
        end
        sar_q = sar_decide(w2_sample, sb, ns);
      end
      if (smp) w2_sample = w2_read();
    end
    w2_held = w2_sample;
    // clkbuf: wc = Qfall(wz) AND Qrise(wr); rst1 = hold2 = wc; rst2 = Qrise(r2r); all on while en = 0
    rst1  = (qf_wz && qr_wr) || !en;
    hold2 = rst1;
    rst2  = qr_r2r || !en;
    if (!en) v_state = 0;
    if (rst1) begin X[0] = 0.0; X[1] = 0.0; end
    if (rst2) begin X[2] = 0.0; X[3] = 0.0; end
    u_prev = u_now;
  end

endmodule
