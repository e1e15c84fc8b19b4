// Reset from unknown state: no output unknown or floating from the reset onward
`timescale 1ns / 1ns
`default_nettype none

module peahold_seq_reset_tb;

  localparam int HalfClock = 250;

  logic clk;

  // one sequencer reset by por_n, one by en
  logic en_por, por_n_por, request_por;
  logic en_en, por_n_en, request_en;
  logic [1:0] period_por, period_en;
  wire [12:0] outputs_por, outputs_en;

  peahold_seq by_por (
      .clk, .en(en_por), .refresh_req(request_por), .por_n(por_n_por), .period(period_por),
      .core_on(outputs_por[12]), .core_onb(outputs_por[11]), .samp(outputs_por[10]),
      .sampb(outputs_por[9]), .gopen(outputs_por[8]), .gopenb(outputs_por[7]),
      .boost(outputs_por[6]), .boostb(outputs_por[5]), .bypass(outputs_por[4]),
      .bypassb(outputs_por[3]), .bufen(outputs_por[2]), .bufenb(outputs_por[1]),
      .ready(outputs_por[0])
  );

  peahold_seq by_en (
      .clk, .en(en_en), .refresh_req(request_en), .por_n(por_n_en), .period(period_en),
      .core_on(outputs_en[12]), .core_onb(outputs_en[11]), .samp(outputs_en[10]),
      .sampb(outputs_en[9]), .gopen(outputs_en[8]), .gopenb(outputs_en[7]),
      .boost(outputs_en[6]), .boostb(outputs_en[5]), .bypass(outputs_en[4]),
      .bypassb(outputs_en[3]), .bufen(outputs_en[2]), .bufenb(outputs_en[1]),
      .ready(outputs_en[0])
  );

  // checks on every change and every 5 ns once each reset has been asserted
  bit armed_por = 1'b0, armed_en = 1'b0;
  int checks = 0, failures = 0;
  int samples_por = 0, samples_en = 0;
  int ready_rises = 0;

  task automatic check();
    if (armed_por) begin
      checks++;
      if ($isunknown(outputs_por)) begin
        failures++;
        if (failures <= 20) $display("FAIL at %0d ns: outputs %b after reset by por_n", $time, outputs_por);
      end
    end
    if (armed_en) begin
      checks++;
      if ($isunknown(outputs_en)) begin
        failures++;
        if (failures <= 20) $display("FAIL at %0d ns: outputs %b after reset by en", $time, outputs_en);
      end
    end
  endtask

  always @(outputs_por or outputs_en) #0 check();
  always #5 check();

  always @(negedge outputs_por[10]) if (armed_por) samples_por++;
  always @(negedge outputs_en[10]) if (armed_en) samples_en++;
  always @(posedge outputs_por[0] or posedge outputs_en[0]) ready_rises++;

  // clock unknown, then glitching through unknown while both are held, then running
  initial begin
    clk = 1'bx;
    #600 clk = 1'b1;
    #100 clk = 1'bx;
    #100 clk = 1'b0;
    #300 clk = 1'bz;
    #400 clk = 1'b0;
    forever #HalfClock clk = ~clk;
  end

  // reset by por_n with en, refresh_req and period unknown, then a first wake with en already high
  initial begin
    {en_por, por_n_por, request_por, period_por} = 5'bxxxxx;
    #10 por_n_por = 1'b0;
    #1 armed_por = 1'b1;
    #300 en_por = 1'b1;
    #200 en_por = 1'bx;
    #500 en_por = 1'b0;
    #400 en_por = 1'b1;
    request_por = 1'b0;
    #1200 period_por = 2'b00;
    #520 por_n_por = 1'b1;
    repeat (600) @(posedge clk);
    #120 request_por = 1'b1;
    repeat (3) @(posedge clk);
    #100 request_por = 1'b0;

    // power-down by en with refresh_req and period unknown, and a second wake
    repeat (500) @(posedge clk);
    #60 en_por = 1'b0;
    request_por = 1'bx;
    period_por = 2'bxx;
    repeat (4) @(posedge clk);
    #30 request_por = 1'b0;
    period_por = 2'b00;
    #40 en_por = 1'b1;

    // power-down by por_n inside the timed refresh
    repeat (1002) @(posedge clk);
    #300 por_n_por = 1'b0;
    repeat (3) @(posedge clk);
    #200 por_n_por = 1'b1;
  end

  // reset by en with por_n, refresh_req and period unknown, then the 1 ms setting
  initial begin
    {en_en, por_n_en, request_en, period_en} = 5'bxxxxx;
    #20 en_en = 1'b0;
    #1 armed_en = 1'b1;
    #480 por_n_en = 1'b1;
    #200 por_n_en = 1'bx;
    #300 por_n_en = 1'b1;
    #1500 request_en = 1'b0;
    #700 period_en = 2'b01;
    #610 en_en = 1'b1;
    repeat (1300) @(posedge clk);
    #40 en_en = 1'b0;
    repeat (2) @(posedge clk);
    #90 en_en = 1'b1;
  end

  initial begin
    #2_200_000;
    if (samples_por < 4 || samples_en < 3 || ready_rises < 5) begin
      failures++;
      $display("FAIL: the sequencers did not run after reset (openings %0d and %0d, ready %0d)",
               samples_por, samples_en, ready_rises);
    end
    $display("peahold_seq_reset_tb: checks %0d, failures %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
