// Vector bench for loisa_ctrl: reads one line of inputs per clock cycle, logs the outputs.
//
// +vec=FILE  lines of 8 decimal fields: rst_n en start q_hi q_lo sar_mode sar_val gain
//            sar_mode 0: sar_q = sar_val[0]
//            sar_mode 1: sar_q = (sb <= sar_val), the comparator of a residue whose final
//                        SAR code is sar_val (the trial code is sb itself during c34..c39)
// Clock: T = 125 ns. Line n is applied at t = 125 n (clk low, half a period before rising
// edge n at 125 n + 62.5), so the edge n samples line n.
// Log, one line each (fields in binary so that x and z show):
//   B n dout drdy busy ovr wz wr r2r smp sb   10 ns after line n is applied (async reset)
//   A n dout drdy busy ovr wz wr r2r smp sb   20 ns after rising edge n ("in" that cycle)
// The Python tests (tests/test_rtl.py) write the vectors and check the log.

`timescale 1ns/1ps

module tb_vectors;

  logic        clk, rst_n, en, start, q_hi, q_lo, sar_q;
  logic [9:0]  gain;
  logic [13:0] dout;
  logic        drdy, busy, ovr, wz, wr, r2r, smp;
  logic [5:0]  sb;

  loisa_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .q_hi(q_hi), .q_lo(q_lo),
    .sar_q(sar_q), .gain(gain), .dout(dout), .drdy(drdy), .busy(busy), .ovr(ovr),
    .wz(wz), .wr(wr), .r2r(r2r), .smp(smp), .sb(sb)
  );

  string  vec_file;
  integer fd, n, cnt;
  integer f_rst, f_en, f_start, f_hi, f_lo, f_mode, f_val, f_gain;

  task automatic log_line(input string tag, input integer k);
    $display("%s %0d %b %b %b %b %b %b %b %b %b", tag, k, dout, drdy, busy, ovr, wz, wr, r2r,
             smp, sb);
  endtask

  initial begin
    if (!$value$plusargs("vec=%s", vec_file)) begin
      $display("ERROR no +vec=FILE");
      $finish;
    end
    fd = $fopen(vec_file, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", vec_file);
      $finish;
    end
    clk = 1'b0;
    n = 0;
    forever begin
      cnt = $fscanf(fd, "%d %d %d %d %d %d %d %d\n", f_rst, f_en, f_start, f_hi, f_lo, f_mode,
                    f_val, f_gain);
      if (cnt != 8) break;
      rst_n = f_rst[0];
      en    = f_en[0];
      start = f_start[0];
      q_hi  = f_hi[0];
      q_lo  = f_lo[0];
      gain  = f_gain[9:0];
      if (f_mode == 1) sar_q = (sb <= f_val[5:0]);
      else             sar_q = f_val[0];
      #10   log_line("B", n);
      #52.5 clk = 1'b1;
      #20   log_line("A", n);
      #42.5 clk = 1'b0;
      n = n + 1;
    end
    $display("END %0d", n);
    $fclose(fd);
    $finish;
  end

endmodule
