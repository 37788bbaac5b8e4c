// LOISA model top: the analog loop's real-number model (loisa_analog, model/loisa_model.sv)
// around the real conversion logic (loisa_ctrl, rtl/loisa_ctrl.sv, unchanged), an 8 MHz
// clock, EN, START held high so that frames run back to back, and the input.
//
// Plusargs (model/model.py writes them all):
//   +out=FILE        record: one line a conversion "dout ovr w2_mv" (signed code, 0/1, the
//                    SAR's sampled w2 in mV), written at drdy; then "end N"
//   +n_conv=N        conversions to record
//   +gain=G          the 10-bit gain word
//   +offset_v=, +amp_v=, +freq_hz=, +phase_rad=, +slope_v_per_s=
//                    vin(t) = offset + amp sin(2 pi f (t - t0) + phase) + slope (t - t0)
//                    + dc[frame], t0 = the first frame's c0 edge
//   +dc_file=FILE    optional: one value (V) a line, added in frame k (from c0 1/2 on; the
//                    loop is in reset then); at least n_conv lines
//   and loisa_analog's parameters.
// The input is set 1 ps before each clock edge to its value at the edge, so the model reads
// the edge's value without a race.

`timescale 1ns/1ps

module loisa_model_tb;

  localparam real T_NS = 125.0;

  logic        clk = 1'b0;           // set before time 0: no edge at start
  logic        rst_n, en, start;
  logic        up, dn, sar_q;
  logic [9:0]  gain;
  logic [13:0] dout;
  logic        drdy, busy, ovr, wz, wr, r2r, smp;
  logic [5:0]  sb;
  real         vin, w2_held;

  loisa_ctrl u_ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .q_hi(up), .q_lo(dn), .sar_q(sar_q),
    .gain(gain), .dout(dout), .drdy(drdy), .busy(busy), .ovr(ovr), .wz(wz), .wr(wr),
    .r2r(r2r), .smp(smp), .sb(sb)
  );

  loisa_analog u_analog (
    .clk(clk), .en(en), .vin(vin), .wz(wz), .wr(wr), .r2r(r2r), .smp(smp), .sb(sb),
    .up(up), .dn(dn), .sar_q(sar_q), .w2_held(w2_held)
  );

  // ---------------------------------------------------------------- stimulus
  string  out_file, dc_file;
  integer n_conv, gain_word, fd_out, fd_dc, cnt, n_done;
  real    offset_v, amp_v, freq_hz, phase_rad, slope_v_per_s, t0_ns, dcv;
  real    dc [];
  integer frame;                         // index of the frame now running (-1 before the first)
  logic   t0_known;

  task automatic need_real(input string name, output real value);
    string fmt;
    fmt = {name, "=%f"};
    if (!$value$plusargs(fmt, value)) $fatal(1, "loisa_model_tb: missing plusarg +%s", name);
  endtask

  function automatic real vin_at(input real t_ns);
    real t, v;
    t = t_known_s(t_ns);
    v = offset_v + amp_v * $sin(2.0 * 3.14159265358979323846 * freq_hz * t + phase_rad)
        + slope_v_per_s * t;
    if (dc.size() > 0) v += dc[(frame < 0) ? 0 : ((frame >= dc.size()) ? dc.size() - 1 : frame)];
    return v;
  endfunction

  function automatic real t_known_s(input real t_ns);   // seconds since t0 (0 before it)
    return t0_known ? (t_ns - t0_ns) * 1e-9 : 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "loisa_model_tb: missing plusarg +out");
    if (!$value$plusargs("n_conv=%d", n_conv)) $fatal(1, "loisa_model_tb: missing plusarg +n_conv");
    if (!$value$plusargs("gain=%d", gain_word)) $fatal(1, "loisa_model_tb: missing plusarg +gain");
    if (gain_word < 0 || gain_word > 1023) $fatal(1, "loisa_model_tb: gain %0d outside 0..1023", gain_word);
    need_real("offset_v", offset_v);
    need_real("amp_v", amp_v);
    need_real("freq_hz", freq_hz);
    need_real("phase_rad", phase_rad);
    need_real("slope_v_per_s", slope_v_per_s);
    if ($value$plusargs("dc_file=%s", dc_file)) begin
      fd_dc = $fopen(dc_file, "r");
      if (fd_dc == 0) $fatal(1, "loisa_model_tb: cannot open %s", dc_file);
      dc = new[n_conv];
      for (int k = 0; k < n_conv; k++) begin
        cnt = $fscanf(fd_dc, "%f\n", dcv);
        if (cnt != 1) $fatal(1, "loisa_model_tb: %s line %0d: no value", dc_file, k + 1);
        dc[k] = dcv;
      end
      $fclose(fd_dc);
    end
    fd_out = $fopen(out_file, "w");
    if (fd_out == 0) $fatal(1, "loisa_model_tb: cannot open %s", out_file);
    gain     = gain_word[9:0];
    frame    = -1;
    t0_known = 1'b0;
    t0_ns    = 0.0;
    n_done   = 0;
    // EN and START high from the start; the logic's reset released before the first edge
    en    = 1'b1;
    start = 1'b1;
    rst_n = 1'b0;
    vin   = vin_at(0.0);
    #20 rst_n = 1'b1;
  end

  // ---------------------------------------------------------------- clock, 8 MHz
  // Rising edges at 62.5 + 125 n ns, falling edges at 125 n ns; the input is set 1 ps ahead.
  initial begin
    #62.499;
    forever begin
      vin = vin_at($realtime + 0.001);
      #0.001 clk = ~clk;
      #(T_NS / 2.0 - 0.001);
    end
  end

  // ---------------------------------------------------------------- frames and the record
  // c0 is the only cycle with wz = 1 and wr = 0: at its falling edge the next frame's input
  // applies (the first such edge also fixes t0, the time of that c0's rising edge).
  always @(negedge clk) begin
    if (wz && !wr) begin
      if (!t0_known) begin
        t0_ns    = $realtime - T_NS / 2.0;
        t0_known = 1'b1;
      end
      frame = frame + 1;
    end
    if (drdy) begin
      $fwrite(fd_out, "%0d %0d %.6f\n", $signed(dout), ovr, w2_held * 1e3);
      n_done = n_done + 1;
      if (n_done == n_conv) begin
        $fwrite(fd_out, "end %0d\n", n_done);
        $fclose(fd_out);
        $finish;
      end
    end
  end

  // watchdog: every frame must give a drdy
  initial begin
    #1;
    #((n_conv + 3) * 40 * T_NS + 1000.0);
    $fatal(1, "loisa_model_tb: %0d of %0d conversions by %0t", n_done, n_conv, $realtime);
  end

endmodule
