// LOISA conversion logic: frame, SAR search, double accumulation and reconstruction.

`timescale 1ns/1ps

module loisa_ctrl (
  input  logic        clk,
  input  logic        rst_n,      // asynchronous, active low
  input  logic        en,
  input  logic        start,
  input  logic        q_hi,       // applied DAC state: v = +1
  input  logic        q_lo,       // applied DAC state: v = -1
  input  logic        sar_q,      // SAR comparator: residue above the trial threshold
  input  logic [9:0]  gain,       // residue weight, 256 = nominal
  output logic [13:0] dout,       // signed two's complement
  output logic        drdy,
  output logic        busy,
  output logic        ovr,
  output logic        wz,
  output logic        wr,
  output logic        r2r,
  output logic        smp,
  output logic [5:0]  sb
);

  localparam logic [5:0]  LAST    = 6'd39;
  localparam logic [27:0] X_OFF   = 28'd108383467;   // 16384 * 6615 + 3307
  localparam logic [27:0] DIVISOR = 28'd6615;
  localparam logic [14:0] Q_MAX   = 15'd24575;       // 16384 + 8191
  localparam logic [14:0] Q_MIN   = 15'd8192;        // 16384 - 8192

  logic [5:0]         cyc;        // current cycle k while busy
  logic signed [10:0] s2;         // 2S accumulator

  // ---------------------------------------------------------------- next state
  logic       go;                 // this edge begins c0
  logic       fin;                // this edge is the end edge of a frame
  logic       busy_n;
  logic [5:0] cyc_n;

  always_comb begin
    fin    = en && busy && (cyc == LAST);
    go     = en && start && (!busy || fin);
    busy_n = en && (go || (busy && !fin));
    if (go)          cyc_n = 6'd0;
    else if (busy_n) cyc_n = cyc + 6'd1;
    else             cyc_n = 6'd0;
  end

  // ---------------------------------------------------------------- accumulation
  // The edge that begins c(i+2), i = 0..30, leaves cyc = i + 1 behind: weight 63 - 2*cyc.
  logic              acc_edge;
  logic signed [7:0] w;
  logic signed [7:0] dv;

  always_comb begin
    acc_edge = busy && (cyc >= 6'd1) && (cyc <= 6'd31);
    w        = 8'sd63 - $signed({1'b0, cyc, 1'b0});
    if (q_hi && !q_lo)      dv = w;
    else if (q_lo && !q_hi) dv = -w;
    else                    dv = 8'sd0;
  end

  // ---------------------------------------------------------------- SAR register
  // In ck (k = 34..39) the trial bit is 39 - k; the edge that ends ck takes sar_q for it
  // and sets the next trial bit.
  logic [5:0] trial;              // one-hot trial bit of the current cycle (0 outside c34..c39)
  logic [5:0] sb_take;            // sb with the current trial bit replaced by sar_q
  logic [5:0] sb_n;

  assign sb_take = (sb & ~trial) | (sar_q ? trial : 6'b000000);

  always_comb begin
    case (cyc)
      6'd34:   trial = 6'b100000;
      6'd35:   trial = 6'b010000;
      6'd36:   trial = 6'b001000;
      6'd37:   trial = 6'b000100;
      6'd38:   trial = 6'b000010;
      6'd39:   trial = 6'b000001;
      default: trial = 6'b000000;
    endcase
    if (!busy_n || go)              sb_n = 6'b000000;
    else if (cyc_n == 6'd34)        sb_n = 6'b100000;
    else if (cyc_n >= 6'd35)        sb_n = sb_take | (trial >> 1);
    else                            sb_n = 6'b000000;
  end

  // ---------------------------------------------------------------- reconstruction
  // N = 5120 * (2S) + (2*D2 + 1) * gain; dout = round(16 N / 6615), saturated, with ovr.
  // 2S is in -961..961 (sum of the odd weights 1..61). The dividend
  //     x = 16 N + 3307 + 16384 * 6615
  // is positive (28.6e6 .. 188.2e6 < 2^28) and floor(x / 6615) - 16384 = floor((16 N + 3307) / 6615)
  // = floor(16 N / 6615 + 1/2) for every sign (3307.5 and 3307 round alike since 16 N is an
  // integer), so the division is unsigned and the rounding needs no sign case. It is done for
  // b0 = 0 and b0 = 1 from registers, and sar_q only selects.
  // D = {sb[5:1], b0}, b0 = sar_q at the end edge. Both candidates, b0 = 0 and b0 = 1, come
  // from registers (a full period from the edge that begins c39); sar_q, which the SAR
  // latches after c39's falling edge, only selects between them.
  logic signed [7:0]  dd0;        // 2*D2 + 1 = 2D - 63 with b0 = 0: -63..61
  logic signed [18:0] gterm0;     // (2*D2 + 1) * gain with b0 = 0, |.| <= 64449
  logic [27:0]        x0, x1;     // the dividends for b0 = 0 and 1, 28.6e6 .. 188.2e6
  logic [14:0]        q0, q1;     // floor(x / 6615), 4327 .. 28441
  logic [14:0]        res0, res1; // {ovr, dout} for b0 = 0 and 1
  logic [13:0]        dout_n;
  logic               ovr_n;

  // {ovr, dout} from q = floor(x / 6615): dout = q - 16384, saturated to -8192..8191.
  // q - 16384 in 14-bit two's complement is q[13:0].
  function automatic logic [14:0] saturate(input logic [14:0] qq);
    if (qq > Q_MAX)      saturate = {1'b1, 14'h1fff};
    else if (qq < Q_MIN) saturate = {1'b1, 14'h2000};
    else                 saturate = {1'b0, qq[13:0]};
  endfunction

  assign dd0    = $signed({1'b0, sb[5:1], 2'b00}) - 8'sd63;
  assign gterm0 = 19'(dd0) * $signed({9'd0, gain});
  // 16 N = 81920 * 2S + 16 * gterm = 2S * 2^16 + 2S * 2^14 + gterm * 2^4. The terms are
  // sign-extended to 28 bits and added modulo 2^28: the true sum lies in 0 .. 2^28 - 1.
  // b0 = 1 adds 2 * gain to gterm, 32 * gain to x.
  assign x0     = (28'(s2) << 16) + (28'(s2) << 14) + (28'(gterm0) << 4) + X_OFF;
  assign x1     = x0 + {13'd0, gain, 5'd0};
  assign q0     = 15'(x0 / DIVISOR);
  assign q1     = 15'(x1 / DIVISOR);
  assign res0   = saturate(q0);
  assign res1   = saturate(q1);
  assign {ovr_n, dout_n} = sar_q ? res1 : res0;

  // ---------------------------------------------------------------- registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cyc  <= 6'd0;
      busy <= 1'b0;
      s2   <= 11'sd0;
      sb   <= 6'd0;
      dout <= 14'd0;
      ovr  <= 1'b0;
      drdy <= 1'b0;
      wz   <= 1'b1;
      wr   <= 1'b1;
      r2r  <= 1'b1;
      smp  <= 1'b0;
    end else begin
      cyc  <= cyc_n;
      busy <= busy_n;
      sb   <= sb_n;
      drdy <= fin;
      if (fin) begin
        dout <= dout_n;
        ovr  <= ovr_n;
      end
      if (go)
        s2 <= 11'sd0;
      else if (en && acc_edge)
        s2 <= s2 + 11'(dv);
      wz  <= !busy_n || (cyc_n >= 6'd32) || (cyc_n == 6'd0);
      wr  <= !busy_n || (cyc_n >= 6'd31);
      r2r <= !busy_n || (cyc_n == LAST);
      smp <= busy_n && (cyc_n == 6'd33);
    end
  end

endmodule
