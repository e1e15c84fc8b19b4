// Peahold sequencer. It wakes the bandgap core, tracks it onto the hold capacitor on the
// first wake, samples it again every 1000 clock cycles or on a request, and keeps the core off
// while the buffer holds. en or por_n low resets it at once, and a two-flop synchronizer
// releases the reset on the clock. Each control of the core, switches, guard and boost is one
// flop ANDed with en and por_n, set in reset so that the first wake starts from en, and no
// decoding glitch reaches the analog side.
//
// Orderings on every sample. The guard opens half a clock before the switches close on a
// refresh and closes half a clock after they open. The core stays on one clock after the
// switches open. The boost, first wake only, also bypasses the hold path's noise filter, and
// ends three clocks before the first opening so that its kick on the hold node settles
// through the filter.

`default_nettype none

module peahold_seq #(
    parameter int unsigned FirstSettle  = 5,    // cycles from reset release to the first sample
    parameter int unsigned RefreshWake  = 7,    // cycles from core on to switch opening on a refresh
    parameter int unsigned SampleCycles = 2,    // cycles the switches close on a refresh
    parameter int unsigned Period       = 1000, // cycles from sample to sample
    parameter int unsigned ReadyDelay   = 3,    // cycles from the first sample to ready
    parameter int unsigned BoostLead    = 3     // cycles from the boost's end to the first sample
) (
    input  wire  clk,
    input  wire  en,
    input  wire  refresh_req,
    input  wire  por_n,
    output logic core_on,
    output logic core_onb,
    output logic samp,
    output logic sampb,
    output logic gopen,
    output logic gopenb,
    output logic boost,
    output logic boostb,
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

  localparam int unsigned HoldCycles = Period - RefreshWake;
  localparam int CountWidth = $clog2(Period + 1);

  logic arst_n;
  logic sync1, rst_n;
  state_t state, state_next;
  logic [CountWidth-1:0] count, count_next;
  logic core_q, samp_q, guard_q, boost_q;
  logic [2:0] req_sync;
  logic req_rise;

  // reset synchronizer
  assign arst_n = en & por_n;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {rst_n, sync1} <= 2'b00;
    else         {rst_n, sync1} <= {sync1, 1'b1};

  // refresh request edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) req_sync <= 3'b000;
    else        req_sync <= {req_sync[1:0], refresh_req};

  assign req_rise = req_sync[1] & ~req_sync[2];

  // state and count
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      OFF: begin
        state_next = WAKE;
        count_next = CountWidth'(FirstSettle - SampleCycles - 2);
      end
      WAKE:
        if (count == 0) begin
          state_next = SAMPLE;
          count_next = CountWidth'(SampleCycles - 1);
        end else begin
          count_next = count - 1'b1;
        end
      SAMPLE:
        if (count == 0) begin
          state_next = HOLD;
          count_next = '0;
        end else begin
          count_next = count - 1'b1;
        end
      HOLD:
        if (count == CountWidth'(HoldCycles - 1) || req_rise) begin
          state_next = WAKE;
          count_next = CountWidth'(RefreshWake - SampleCycles - 1);
        end else begin
          count_next = count + 1'b1;
        end
      default: begin
        state_next = OFF;
        count_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // registered controls
  // Reset sets them, so each control follows en through its AND gate on the first wake. When
  // en or por_n falls, the AND gate clears the control before the preset, which comes through
  // the synchronizer's clear, reaches the flop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      core_q  <= 1'b1;
      samp_q  <= 1'b1;
      boost_q <= 1'b1;
    end else begin
      core_q  <= (state_next == WAKE) || (state_next == SAMPLE) || (state == SAMPLE);
      samp_q  <= (state_next == SAMPLE) || (samp_q && state_next != HOLD);
      boost_q <= boost_q && state_next != SAMPLE
                 && !(state_next == WAKE && count_next < CountWidth'(BoostLead - SampleCycles));
    end

  // guard on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) guard_q <= 1'b1;
    else        guard_q <= samp_q || (state == WAKE && count == 0);

  // ready after the first sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ready <= 1'b0;
    else if (state == HOLD && count == CountWidth'(ReadyDelay - 1))
      ready <= 1'b1;

  // controls
  assign core_on  = arst_n & core_q;
  assign samp     = arst_n & samp_q;
  assign gopen    = arst_n & guard_q;
  assign boost    = arst_n & boost_q;
  assign bufen    = arst_n;
  assign core_onb = ~core_on;
  assign sampb    = ~samp;
  assign gopenb   = ~gopen;
  assign boostb   = ~boost;
  assign bufenb   = ~bufen;

endmodule

`default_nettype wire
