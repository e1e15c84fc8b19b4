// d_cosim wrapper for the benches: one input vector and one output vector.
// The RTL has no delays, so its time grid only orders events. The shim reports time running
// backwards when ngspice rejects a step that reaches more than one tick behind the RTL. The
// benches put a breakpoint 16 ns before every clock edge, so a rejected step after an edge stays
// within one 10 ns tick.
`timescale 10ns / 10ns
`default_nettype none

module peahold_seq_cosim (
    input  wire [5:0]  din,
    output wire [12:0] dout
);

  peahold_seq seq (
      .clk        (din[5]),
      .en         (din[4]),
      .refresh_req(din[3]),
      .por_n      (din[2]),
      .period     (din[1:0]),
      .core_on    (dout[12]),
      .core_onb   (dout[11]),
      .samp       (dout[10]),
      .sampb      (dout[9]),
      .gopen      (dout[8]),
      .gopenb     (dout[7]),
      .boost      (dout[6]),
      .boostb     (dout[5]),
      .bypass     (dout[4]),
      .bypassb    (dout[3]),
      .bufen      (dout[2]),
      .bufenb     (dout[1]),
      .ready      (dout[0])
  );

endmodule

`default_nettype wire
