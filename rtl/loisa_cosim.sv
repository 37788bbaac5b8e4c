// loisa_ctrl behind one input and one output vector, for ngspice's d_cosim running Icarus.

`timescale 1ns/1ps   // the ivlng shim steps Icarus in the module's time units

// Bit order: the ivlng shim maps a Verilog vector big-endian, so the first digital node
// of a bracket list is the vector's MSB: din[16] first and din[0] (clk) last; likewise
// dq[26] first and dq[0] last. d_cosim takes the ports in module order (din, then dq).
//
//   din[0] = clk      din[1] = rst_n   din[2] = en       din[3] = start
//   din[4] = q_hi     din[5] = q_lo    din[6] = sar_q    din[16:7] = gain[9:0]
//   dq[13:0] = dout   dq[14] = drdy    dq[15] = busy     dq[16] = ovr
//   dq[17] = wz       dq[18] = wr      dq[19] = r2r      dq[20] = smp   dq[26:21] = sb[5:0]
//

module loisa_cosim (
  input  logic [16:0] din,
  output logic [26:0] dq
);

  // Unknown inputs: an adc_bridge gives x (UNKNOWN) at any time point where its input lies
  // between in_low and in_high, and Icarus counts both 0 -> x and x -> 1 as rising edges, so
  // a clock that lands one time point inside the band clocks the logic twice (seen in the
  // smoke test, 4 extra edges in one frame), and a 1 -> x on rst_n runs the flip-flops'
  // clocked branch. The wrapper therefore reads every input bit as 1 only when it is 1
  // (x and z read as 0). Decks should still give the bridges one threshold (in_low = in_high).
  logic [16:0] di;               // din with x and z read as 0

  always_comb
    for (int k = 0; k < 17; k++) di[k] = (din[k] === 1'b1);

  loisa_ctrl u_ctrl (
    .clk   (di[0]),
    .rst_n (di[1]),
    .en    (di[2]),
    .start (di[3]),
    .q_hi  (di[4]),
    .q_lo  (di[5]),
    .sar_q (di[6]),
    .gain  (di[16:7]),
    .dout  (dq[13:0]),
    .drdy  (dq[14]),
    .busy  (dq[15]),
    .ovr   (dq[16]),
    .wz    (dq[17]),
    .wr    (dq[18]),
    .r2r   (dq[19]),
    .smp   (dq[20]),
    .sb    (dq[26:21])
  );

endmodule
