// Peahold sequencer. It tracks the bandgap core onto the hold capacitor from en on the first
// wake, samples it again every 1000 x 2^period clocks or on a request, and keeps the core off
// while the buffer holds. en or por_n low resets it at once, and each control is one flop
// ANDed with them, so no decoding glitch reaches the analog side. Clock gates keep most flops
// off clk through HOLD, and every output still moves on exactly the clock it would without them.

`default_nettype none

module peahold_seq #(
    parameter int unsigned FirstSettle  = 5,    // cycles from reset release to the first sample
    parameter int unsigned RefreshWake  = 7,    // cycles from core on to switch opening on a refresh
    parameter int unsigned SampleCycles = 2,    // cycles the switches close on a refresh
    parameter int unsigned Period       = 1000, // cycles from sample to sample with period tied low
    parameter int unsigned ReadyDelay   = 3,    // cycles from the first sample to ready
    parameter int unsigned BoostLead    = 3,    // cycles from the boost's end to the first sample
    parameter int unsigned BypassLead   = 2     // cycles from the hold filter's bypass end to the first sample
) (
    input  wire  clk,
    input  wire  en,
    input  wire  refresh_req,
    input  wire  por_n,
    input  wire  [1:0] period,
    output logic core_on,
    output logic core_onb,
    output logic samp,
    output logic sampb,
    output logic gopen,
    output logic gopenb,
    output logic boost,
    output logic boostb,
    output logic bypass,
    output logic bypassb,
    output logic bufen,
    output logic bufenb,
    output logic ready
);

  typedef enum logic [1:0] {
    OFF    = 2'd0,
    WAKE   = 2'd1,
    SAMPLE = 2'd2,
    HOLD   = 2'd3
  } state_t;

  // the count is sized from the longest setting
  localparam int Settings = 4;
  localparam int unsigned LongestHold = (Period << (Settings - 1)) - RefreshWake;
  localparam int CountWidth = $clog2(LongestHold);
  localparam int unsigned StepSpan = FirstSettle > RefreshWake ? FirstSettle : RefreshWake;
  localparam int StepWidth = $clog2(StepSpan > ReadyDelay ? StepSpan : ReadyDelay);

  // The control clock runs through HOLD's first eight clocks, where step counts on to ready,
  // and hold_end reads the count's upper bits alone, so every setting's terminal must start a
  // block of eight. The period's synchroniser needs four control clocks to pass a word, and
  // the first wake and every refresh must give it them before the opening.
  if (ReadyDelay > 8) $error("ready falls outside the first eight clocks of HOLD");
  if (BypassLead >= BoostLead || BypassLead < SampleCycles)
    $error("the bypass must end after the boost and no later than the switches' last cycles");
  if (FirstSettle + 2 <= 4 || RefreshWake + 1 <= 4)
    $error("the period's synchroniser cannot settle before an opening");
  if (CountWidth < 7) $error("the HOLD count is too short for its sixty-fourth gate");
  for (genvar setting = 0; setting < Settings; setting++) begin : g_setting
    if ((((Period << setting) - RefreshWake) - 1) % 8 != 0)
      $error("a setting's HOLD terminal is not on a block of eight");
    if ((Period << setting) - RefreshWake <= 16)
      $error("a setting's HOLD is too short for its first and last blocks");
  end

  logic arst_n;
  logic clk_half, clk_eighth, clk_sixtyfourth, clk_control;
  logic half_en, eighth_en, sixtyfourth_en, control_en;
  logic sync1, rst_n;
  state_t state, state_next;
  logic [StepWidth-1:0] step, step_next;
  logic hold_low;
  logic [1:0] hold_mid;
  logic [2:0] hold_high;
  logic [CountWidth-7:0] hold_top;
  logic [CountWidth-4:0] hold_block;
  logic [CountWidth-4:0] last_block;
  logic hold_end;
  logic [1:0] period_meta, period_sync, period_last, period_stable, period_loaded;
  logic core_q, samp_q, guard_q, boost_q, bypass_q;
  logic [1:0] req_sync;
  logic req_last;
  logic req_rise;

  assign arst_n = en & por_n;

  // clock gates
  // Outside HOLD every gate is open. In HOLD the half gate opens when the count's bit 0 will
  // carry, the eighth gate when bits 1 and 2 will, the sixty-fourth gate when bits 3 to 5 will,
  // and the control gate in the count's first and last blocks of eight and while the
  // synchronized request differs from req_last. Reset moves state, and so the enables, at any
  // time, but every register behind a gate is then held in reset.
  assign half_en        = state != HOLD || hold_low;
  assign eighth_en      = state != HOLD || &hold_mid;
  assign sixtyfourth_en = state != HOLD || &hold_high;
  assign control_en     = state != HOLD
                          || hold_block == '0
                          || hold_block == last_block
                          || req_sync[1] != req_last;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 half_gate (.CLK(clk), .GATE(half_en), .GCLK(clk_half));
  sg13g2_lgcp_1 eighth_gate (.CLK(clk_half), .GATE(eighth_en), .GCLK(clk_eighth));
  sg13g2_lgcp_1 sixtyfourth_gate (.CLK(clk_eighth), .GATE(sixtyfourth_en), .GCLK(clk_sixtyfourth));
  sg13g2_lgcp_1 control_gate (.CLK(clk), .GATE(control_en), .GCLK(clk_control));
`else
  logic half_open, eighth_open, sixtyfourth_open, control_open;

  always_latch if (!clk) half_open = half_en;
  always_latch if (!clk_half) eighth_open = eighth_en;
  always_latch if (!clk_eighth) sixtyfourth_open = sixtyfourth_en;
  always_latch if (!clk) control_open = control_en;

  assign clk_half        = clk & half_open;
  assign clk_eighth      = clk_half & eighth_open;
  assign clk_sixtyfourth = clk_eighth & sixtyfourth_open;
  assign clk_control     = clk & control_open;
`endif

  // reset synchronizer
  always_ff @(posedge clk_control or negedge arst_n)
    if (!arst_n) {rst_n, sync1} <= 2'b00;
    else         {rst_n, sync1} <= {sync1, 1'b1};

  // refresh request edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) req_sync <= 2'b00;
    else        req_sync <= {req_sync[0], refresh_req};

  always_ff @(posedge clk_control or negedge rst_n)
    if (!rst_n) req_last <= 1'b0;
    else        req_last <= req_sync[1];

  assign req_rise = req_sync[1] & ~req_last;

  // HOLD count
  // It counts the clocks of HOLD from 0 and is cleared on every clock outside HOLD.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             hold_low <= 1'b0;
    else if (state != HOLD) hold_low <= 1'b0;
    else                    hold_low <= ~hold_low;

  always_ff @(posedge clk_half or negedge rst_n)
    if (!rst_n)             hold_mid <= '0;
    else if (state != HOLD) hold_mid <= '0;
    else                    hold_mid <= hold_mid + 1'b1;

  always_ff @(posedge clk_eighth or negedge rst_n)
    if (!rst_n)             hold_high <= '0;
    else if (state != HOLD) hold_high <= '0;
    else                    hold_high <= hold_high + 1'b1;

  always_ff @(posedge clk_sixtyfourth or negedge rst_n)
    if (!rst_n)             hold_top <= '0;
    else if (state != HOLD) hold_top <= '0;
    else                    hold_top <= hold_top + 1'b1;

  assign hold_block = {hold_top, hold_high};

  always_comb
    case (period_loaded)
      2'd0:    last_block = (CountWidth-3)'(((Period << 0) - RefreshWake - 1) >> 3);
      2'd1:    last_block = (CountWidth-3)'(((Period << 1) - RefreshWake - 1) >> 3);
      2'd2:    last_block = (CountWidth-3)'(((Period << 2) - RefreshWake - 1) >> 3);
      default: last_block = (CountWidth-3)'(((Period << 3) - RefreshWake - 1) >> 3);
    endcase

  assign hold_end = hold_block == last_block;

  // period setting
  // Each bit has its own two-flop synchroniser, and period_stable takes a word only once
  // period_sync has held it for two control clocks, so bits that resolve on different clocks
  // never pass a word between the old setting and the new. The flops are cleared by arst_n, so
  // they see the pins from the first edge after en rises, two clocks before the release.
  // While HOLD stops the control clock a change waits for the next edge that passes, which
  // is the timed terminal or a request at the latest. The eight control clocks from there to
  // the opening carry it through, so the next opening loads it.
  always_ff @(posedge clk_control or negedge arst_n)
    if (!arst_n) begin
      period_meta   <= '0;
      period_sync   <= '0;
      period_last   <= '0;
      period_stable <= '0;
    end else begin
      period_meta <= period;
      period_sync <= period_meta;
      period_last <= period_sync;
      if (period_sync == period_last) period_stable <= period_sync;
    end

  // the opening loads the setting for the HOLD that follows
  always_ff @(posedge clk_control or negedge rst_n)
    if (!rst_n)                                     period_loaded <= '0;
    else if (state == SAMPLE && state_next == HOLD) period_loaded <= period_stable;

  // state and step
  always_comb begin
    state_next = state;
    step_next  = step;
    case (state)
      OFF: begin
        state_next = WAKE;
        step_next  = StepWidth'(FirstSettle - SampleCycles - 2);
      end
      WAKE:
        if (step == 0) begin
          state_next = SAMPLE;
          step_next  = StepWidth'(SampleCycles - 1);
        end else begin
          step_next = step - 1'b1;
        end
      SAMPLE:
        if (step == 0) state_next = HOLD;
        else           step_next = step - 1'b1;
      HOLD:
        if (hold_end || req_rise) begin
          state_next = WAKE;
          step_next  = StepWidth'(RefreshWake - SampleCycles - 1);
        end else if (step != StepWidth'(ReadyDelay - 1)) begin
          step_next = step + 1'b1;
        end
      default: begin
        state_next = OFF;
        step_next  = '0;
      end
    endcase
  end

  always_ff @(posedge clk_control or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      step  <= '0;
    end else begin
      state <= state_next;
      step  <= step_next;
    end

  // registered controls
  // The guard opens half a clock before the switches close on a refresh and closes half a
  // clock after they open. The core stays on one clock after the switches open. The boost,
  // first wake only, ends three clocks before the first opening. The hold filter's bypass
  // ends a clock later, so the kick that the buffer's boost leaves on the hold node goes back
  // through the bypass and the filter alone sets what the opening freezes.
  // Reset sets the flops, so each control follows en through its AND gate on the first wake. When
  // en or por_n falls, the AND gate clears the control before the preset, which comes through
  // the synchronizer's clear, reaches the flop.
  always_ff @(posedge clk_control or negedge rst_n)
    if (!rst_n) begin
      core_q  <= 1'b1;
      samp_q  <= 1'b1;
      boost_q <= 1'b1;
      bypass_q <= 1'b1;
    end else begin
      core_q  <= (state_next == WAKE) || (state_next == SAMPLE) || (state == SAMPLE);
      samp_q  <= (state_next == SAMPLE) || (samp_q && state_next != HOLD);
      boost_q <= boost_q && state_next != SAMPLE
                 && !(state_next == WAKE && step_next < StepWidth'(BoostLead - SampleCycles));
      bypass_q <= bypass_q && state_next != SAMPLE
                  && !(state_next == WAKE && step_next < StepWidth'(BypassLead - SampleCycles));
    end

  // guard on the falling edge
  // clk_control falls only with clk after a rising edge that its gate passed, and the guard's
  // input changes only on such an edge.
  always_ff @(negedge clk_control or negedge rst_n)
    if (!rst_n) guard_q <= 1'b1;
    else        guard_q <= samp_q || (state == WAKE && step == 0);

  // ready after the first sample
  always_ff @(posedge clk_control or negedge rst_n)
    if (!rst_n)
      ready <= 1'b0;
    else if (state == HOLD && step == StepWidth'(ReadyDelay - 1))
      ready <= 1'b1;

  // controls
  assign core_on  = arst_n & core_q;
  assign samp     = arst_n & samp_q;
  assign gopen    = arst_n & guard_q;
  assign boost    = arst_n & boost_q;
  assign bypass   = arst_n & bypass_q;
  assign bufen    = arst_n;
  assign core_onb = ~core_on;
  assign sampb    = ~samp;
  assign gopenb   = ~gopen;
  assign boostb   = ~boost;
  assign bypassb  = ~bypass;
  assign bufenb   = ~bufen;

endmodule

`default_nettype wire
