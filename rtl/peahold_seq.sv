// Peahold sequencer. It wakes the bandgap core, tracks it onto the hold capacitor on the
// first wake and samples it again every 1000 clock cycles or on request, then keeps the
// core off while the buffer drives the held value. en low or por_n low resets it at once,
// and a two-flop synchronizer releases the reset on the clock, so the settle count starts
// at the release while the core is already on. Every control leaves in both polarities and
// is 0 in reset, so the level shifters' safe state is the power-down state.
//
// Orderings on every sample. The guard opens half a clock before the switches close on a
// refresh, and closes half a clock after they open. The core stays on one full clock after
// the switches open, so it never loses its current while they are still closed. The boost,
// on the first wake only, also bypasses the hold path's noise filter. It ends three clocks
// before the switches open, so the last 1.5 us of the first wake track through the filter and
// the kick that ending the boost leaves on the hold node settles through it. A refresh tracks
// through the filter throughout.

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
  logic first;
  logic core_late;
  logic guard_late;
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

  // first wake tracks from en
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                 first <= 1'b1;
    else if (state == SAMPLE && state_next == HOLD) first <= 1'b0;

  // core held one clock past the sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) core_late <= 1'b0;
    else        core_late <= (state_next == WAKE) || (state_next == SAMPLE) || (state == SAMPLE);

  // guard on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) guard_late <= 1'b0;
    else        guard_late <= (state == SAMPLE) || (state == WAKE && count == 0);

  // ready after the first sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ready <= 1'b0;
    else if (state == HOLD && !first && count == CountWidth'(ReadyDelay - 1))
      ready <= 1'b1;

  // controls
  always_comb begin
    core_on = arst_n & (first | core_late);
    samp    = arst_n & (first | state == SAMPLE);
    gopen   = arst_n & (first | guard_late);
    boost   = arst_n & first & ~(state == SAMPLE)
              & ~(state == WAKE && count < CountWidth'(BoostLead - SampleCycles));
    bufen   = arst_n;
    core_onb = ~core_on;
    sampb    = ~samp;
    gopenb   = ~gopen;
    boostb   = ~boost;
    bufenb   = ~bufen;
  end

endmodule

`default_nettype wire
