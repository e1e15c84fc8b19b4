// Sequencer's output edges in ns, for the replay test
// Rising clock edges fall on multiples of 500 ns, as in the benches.
`timescale 1ns / 1ns
`default_nettype none

module peahold_seq_trace;

  logic clk = 1'b1;
  logic en, por_n;
  logic refresh_req = 1'b0;
  wire core_on, core_onb, samp, sampb, gopen, gopenb, boost, boostb, bypass, bypassb, bufen, bufenb;
  wire ready;

  peahold_seq dut (
      .clk, .en, .refresh_req, .por_n, .period(2'b00),
      .core_on, .core_onb, .samp, .sampb, .gopen, .gopenb,
      .boost, .boostb, .bypass, .bypassb, .bufen, .bufenb, .ready
  );

  always #250 clk = ~clk;

  always @(core_on) $display("%0d core_on %b", $time, core_on);
  always @(samp) $display("%0d samp %b", $time, samp);
  always @(gopen) $display("%0d gopen %b", $time, gopen);
  always @(boost) $display("%0d boost %b", $time, boost);
  always @(bypass) $display("%0d bypass %b", $time, bypass);
  always @(bufen) $display("%0d bufen %b", $time, bufen);
  always @(ready) $display("%0d ready %b", $time, ready);

  int en_ns, request_ns, stop_ns;

  initial begin
    if (!$value$plusargs("en_ns=%d", en_ns) || !$value$plusargs("stop_ns=%d", stop_ns)) begin
      $display("error: give +en_ns and +stop_ns");
      $finish;
    end
    if (!$value$plusargs("request_ns=%d", request_ns)) request_ns = stop_ns;

    fork
      begin
        #(stop_ns);
        $display("end");
        $finish;
      end
    join_none

    // en and por_n start unknown, so that the reset is an edge
    #1;
    en = 1'b0;
    por_n = 1'b1;
    #(en_ns - 1) en = 1'b1;
    if (request_ns < stop_ns) begin
      #(request_ns - en_ns) refresh_req = 1'b1;
      #2000 refresh_req = 1'b0;
    end
  end

endmodule

`default_nettype wire
