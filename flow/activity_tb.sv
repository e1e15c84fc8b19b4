// Activity of the sequencer over one refresh period at one period setting, for its power estimate

`timescale 1ns / 1ps

module activity_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic por_n = 1'b0;
  logic refresh_req = 1'b0;
  logic [1:0] period = 2'd0;
  logic core_on, core_onb, samp, sampb, gopen, gopenb, boost, boostb, bypass, bypassb, bufen, bufenb;
  logic ready;
  int samples = 0;
  int earlier;
  int clocks = 0;
  int opened_at = 0, opened_before = 0;
  int half_edges = 0, eighth_edges = 0, sixtyfourth_edges = 0, control_edges = 0;
  int setting = 0;
  string vcd = "activity.vcd";

  peahold_seq dut (
      .clk        (clk),
      .en         (en),
      .refresh_req(refresh_req),
      .por_n      (por_n),
      .period     (period),
      .core_on    (core_on),
      .core_onb   (core_onb),
      .samp       (samp),
      .sampb      (sampb),
      .gopen      (gopen),
      .gopenb     (gopenb),
      .boost      (boost),
      .boostb     (boostb),
      .bypass     (bypass),
      .bypassb    (bypassb),
      .bufen      (bufen),
      .bufenb     (bufenb),
      .ready      (ready)
  );

  // 2 MHz
  always #250 clk = ~clk;

  always @(posedge clk) clocks++;

  always @(negedge samp) begin
    samples++;
    opened_before = opened_at;
    opened_at = clocks;
  end

  // gated clocks' edges
  // flow.py compares them between the routed netlist and the RTL, so that a gate that the
  // zero-delay run opens or closes on the wrong clock shows.
  always @(posedge dut.clk_half) half_edges++;
  always @(posedge dut.clk_eighth) eighth_edges++;
  always @(posedge dut.clk_sixtyfourth) sixtyfourth_edges++;
  always @(posedge dut.clk_control) control_edges++;

  // The window runs from the end of the first sample to the same point of the next, so it holds
  // the HOLD count and one timed refresh and leaves out the first wake. The setting is on the
  // pins before en rises, so the first HOLD already runs at it.
  initial begin
    void'($value$plusargs("setting=%d", setting));
    void'($value$plusargs("vcd=%s", vcd));
    period = 2'(setting);
    #1000 por_n = 1'b1;
    #1000 en = 1'b1;
    @(negedge samp);
    #1 earlier = samples;
    half_edges = 0;
    eighth_edges = 0;
    sixtyfourth_edges = 0;
    control_edges = 0;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (1000 << setting) @(posedge clk);
    #1 $dumpoff;
    $display("setting = %0d", setting);
    $display("samples = %0d", samples - earlier);
    $display("period = %0d", opened_at - opened_before);
    $display("ready = %b", ready);
    $display("clk_half_edges = %0d", half_edges);
    $display("clk_eighth_edges = %0d", eighth_edges);
    $display("clk_sixtyfourth_edges = %0d", sixtyfourth_edges);
    $display("clk_control_edges = %0d", control_edges);
    $finish;
  end

endmodule
