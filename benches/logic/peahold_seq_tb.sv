// Sequencer against a cycle-based reference model, every output at every clock edge
`timescale 1ns / 100ps
`default_nettype none

module peahold_seq_tb;

  // timing as the architecture gives it, in clock cycles
  localparam int FirstOpen    = 5;     // release edge to the first opening
  localparam int BoostLead    = 3;     // boost's end to the first opening
  localparam int BypassLead   = 2;     // hold filter bypass's end to the first opening
  localparam int RefreshOn    = 7;     // core turn-on to the opening of a refresh
  localparam int SwitchCycles = 2;     // switches closed on a refresh
  localparam int Period       = 1000;  // opening to opening, period tied low
  localparam int Longest      = 8000;  // opening to opening, period 3
  localparam int ReadyAfter   = 3;     // first opening to ready
  localparam int HalfClock    = 250;   // ns

  logic clk = 1'b0;
  logic en;
  logic por_n;
  logic refresh_req = 1'b0;
  logic [1:0] period = 2'd0;

  logic core_on, core_onb, samp, sampb, gopen, gopenb, boost, boostb, bypass, bypassb, bufen, bufenb;
  logic ready;

  peahold_seq dut (
      .clk, .en, .refresh_req, .por_n, .period,
      .core_on, .core_onb, .samp, .sampb, .gopen, .gopenb,
      .boost, .boostb, .bypass, .bypassb, .bufen, .bufenb, .ready
  );

  always #HalfClock clk = ~clk;

  wire [12:0] outputs = {core_on, core_onb, samp, sampb, gopen, gopenb,
                         boost, boostb, bypass, bypassb, bufen, bufenb, ready};
  string names [13] = '{"ready", "bufenb", "bufen", "bypassb", "bypass", "boostb", "boost", "gopenb", "gopen",
                        "sampb", "samp", "core_onb", "core_on"};

  int checks = 0;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // ---------------------------------------------------------------------------
  // reference model

  typedef enum {Off, First, Holding, Refreshing} mode_t;

  mode_t mode = Off;
  bit awake = 1'b0;
  int synced = 0;          // rising edges seen while awake, up to the release
  int edge_index = -1;     // rising edges since the release edge, -1 before it
  time edge_time = 0;      // time of that edge
  int open_at = 0;         // edge of the refresh's opening
  int last_open = 0;       // edge of the last opening
  bit ready_model = 1'b0;
  bit guard_model = 1'b0;  // moves on falling edges only
  bit request_1, request_2, request_3;  // refresh_req at the last three rising edges

  // period rule
  // Each bit passes two synchroniser stages, a word becomes stable once the synchronised word
  // has been the same on two control clocks, and an opening loads the stable word. The stages
  // move on control clocks only: every edge outside HOLD, and in HOLD the first eight edges,
  // the timed terminal and any edge where the synchronised request has just changed.
  bit [1:0] period_1, period_2, period_3;  // period at the last three control clocks
  bit [1:0] stable_model = 2'd0;
  bit [1:0] setting_model = 2'd0;          // loaded at the last opening

  // what the stimulus reached
  int timed = 0, requested = 0, absorbed = 0, wakes = 0;
  int drops [2][6];  // by en and by por_n; before the release, first wake, hold, core still on
                     // after an opening, refresh before the switches close, switches closed

  function automatic int drop_bin();
    if (edge_index < 0) return 0;
    case (mode)
      First:      return 1;
      Holding:    return edge_index == last_open ? 3 : 2;
      Refreshing: return edge_index >= open_at - SwitchCycles ? 5 : 4;
      default:    return 0;
    endcase
  endfunction

  function automatic int hold_clocks();
    return (Period << setting_model) - RefreshOn;
  endfunction

  // whether the control clock passes the next rising edge, from the state before it
  function automatic bit control_clock();
    if (edge_index < 0 || mode != Holding) return 1'b1;
    return edge_index + 1 - last_open <= 8 || edge_index + 1 == last_open + hold_clocks()
           || request_2 != request_3;
  endfunction

  function automatic bit opening_next();
    return edge_index >= 0 && ((mode == First && edge_index + 1 == FirstOpen)
                               || (mode == Refreshing && edge_index + 1 == open_at));
  endfunction

  // power-down and wake, asynchronous
  always @(en or por_n) begin
    if (awake && !(en === 1'b1 && por_n === 1'b1)) drops[en === 1'b1][drop_bin()]++;
    if (!awake && en === 1'b1 && por_n === 1'b1) wakes++;
    awake = (en === 1'b1) && (por_n === 1'b1);
    {period_1, period_2, period_3, stable_model, setting_model} = '0;
    synced = 0;
    edge_index = -1;
    ready_model = 1'b0;
    mode = awake ? First : Off;
    guard_model = awake;
  end

  always @(posedge clk) begin
    if (awake) begin
      if (opening_next()) setting_model = stable_model;
      if (control_clock()) begin
        if (period_2 == period_3) stable_model = period_2;
        {period_3, period_2, period_1} = {period_2, period_1, period};
      end
    end

    if (awake && edge_index < 0) begin
      synced++;
      if (synced == 2) begin
        edge_index = 0;
        edge_time = $time;
        {request_1, request_2, request_3} = 3'b000;
      end
    end else if (awake) begin
      bit request;
      edge_index++;
      edge_time = $time;
      request = request_2 && !request_3;

      if (mode == Holding && edge_index == last_open + ReadyAfter) ready_model = 1'b1;
      if (request && mode == Holding) requested++;
      else if (request) absorbed++;
      else if (mode == Holding && edge_index == last_open + hold_clocks()) timed++;

      case (mode)
        First:
          if (edge_index == FirstOpen) begin
            mode = Holding;
            last_open = edge_index;
          end
        Holding:
          if (request || edge_index == last_open + hold_clocks()) begin
            mode = Refreshing;
            open_at = edge_index + RefreshOn;
          end
        Refreshing:
          if (edge_index == open_at) begin
            mode = Holding;
            last_open = edge_index;
          end
        default: ;
      endcase

      {request_3, request_2, request_1} = {request_2, request_1, refresh_req === 1'b1};
    end
  end

  always @(negedge clk)
    if (awake)
      case (mode)
        First:      guard_model = 1'b1;
        Holding:    guard_model = 1'b0;
        Refreshing: guard_model = edge_index >= open_at - SwitchCycles - 1;
        default:    guard_model = 1'b0;
      endcase

  function automatic logic [12:0] expected();
    logic core, switches, boosted, bypassed;
    case (mode)
      First: begin
        core = 1'b1;
        switches = 1'b1;
        boosted = edge_index < FirstOpen - BoostLead;
        bypassed = edge_index < FirstOpen - BypassLead;
      end
      Holding: begin
        core = edge_index == last_open;
        switches = 1'b0;
        boosted = 1'b0;
        bypassed = 1'b0;
      end
      Refreshing: begin
        core = 1'b1;
        switches = edge_index >= open_at - SwitchCycles;
        boosted = 1'b0;
        bypassed = 1'b0;
      end
      default: begin
        core = 1'b0;
        switches = 1'b0;
        boosted = 1'b0;
        bypassed = 1'b0;
      end
    endcase
    return {core, !core, switches, !switches, guard_model, !guard_model,
            boosted, !boosted, bypassed, !bypassed, awake, !awake, ready_model};
  endfunction

  // ---------------------------------------------------------------------------
  // comparison, 1 ns after every clock edge and every change of en or por_n
  // Stimulus never moves an input within 10 ns of a clock edge, so the checks never overlap.

  int changes [13];
  time changed_at [13];
  logic [12:0] last_expected = '0;
  time last_cause = 0;

  always @(clk or en or por_n) last_cause = $time;

  for (genvar bit_index = 0; bit_index < 13; bit_index++) begin : g_watch
    always @(outputs[bit_index]) begin
      changes[bit_index]++;
      changed_at[bit_index] = $time;
    end
  end

  task automatic compare();
    logic [12:0] want;
    want = expected();
    checks++;
    for (int i = 0; i < 13; i++) begin
      if (outputs[i] !== want[i])
        fail($sformatf("%s is %b, model %b", names[i], outputs[i], want[i]));
      if (changes[i] != int'(want[i] != last_expected[i]))
        fail($sformatf("%s changed %0d times where the model changed %0d times", names[i],
                       changes[i], int'(want[i] != last_expected[i])));
      if (changes[i] > 0 && changed_at[i] != last_cause)
        fail($sformatf("%s moved at %0t ns, away from any clock, en or por_n edge", names[i],
                       changed_at[i]));
      changes[i] = 0;
    end
    last_expected = want;
  endtask

  // en and por_n start unknown and fall at 2 ns, so that every flop sees its reset as an edge
  bit started = 1'b0;

  initial begin
    #2;
    en = 1'b0;
    por_n = 1'b0;
    #0.5;
    last_expected = expected();
    foreach (changes[i]) changes[i] = 0;
    started = 1'b1;
  end

  always @(clk or en or por_n) begin
    #1;
    if (started) compare();
  end

  // ---------------------------------------------------------------------------
  // orderings, read off the outputs alone

  // Each check waits half a ns, so that the model has seen an en or por_n edge of the same instant.
  time samp_rise = 0, samp_fall = 0, guard_rise = 0, awake_rise = 0;
  int orderings = 0;

  always @(posedge awake) awake_rise = $time;

  always @(posedge gopen) guard_rise = $time;

  always @(negedge samp) samp_fall = $time;

  always @(posedge samp) begin
    samp_rise = $time;
    #0.5;
    orderings++;
    if (!core_on) fail("switches closed with the core off");
    if (samp_rise != awake_rise && !(gopen && guard_rise < samp_rise))
      fail("switches closed before the guard opened");
  end

  always @(negedge gopen) begin
    time guard_fall;
    guard_fall = $time;
    #0.5;
    if (awake) begin
      orderings++;
      if (samp || samp_fall >= guard_fall) fail("guard closed before the switches opened");
    end
  end

  always @(negedge core_on) begin
    time core_fall;
    core_fall = $time;
    #0.5;
    if (awake) begin
      orderings++;
      if (samp || core_fall - samp_fall < 2 * HalfClock)
        fail("core off less than one clock after the opening");
    end
  end

  // ---------------------------------------------------------------------------
  // stimulus

  // wait for a rising edge, then for phase ns
  task automatic at_phase(input int phase);
    @(posedge clk);
    #phase;
  endtask

  // until the model's rising edge target, then phase ns past it
  task automatic until_edge(input int target, input int phase);
    int waited = 0;
    @(posedge clk);
    #1;
    while (!(awake && edge_index >= target) && waited < 2 * Longest) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (!awake || edge_index != target) begin
      fail($sformatf("stimulus missed edge %0d, at edge %0d, mode %s", target, edge_index,
                     mode.name()));
      return;
    end
    if (edge_time + phase > $time) #(edge_time + phase - $time);
  endtask

  // a one-edge request that the sequencer acts on at rising edge target
  task automatic request_for(input int target);
    until_edge(target - 3, 120);
    refresh_req = 1'b1;
    until_edge(target - 2, 120);
    refresh_req = 1'b0;
  endtask

  // the next opening that the model expects
  function automatic int next_opening();
    case (mode)
      First:      return FirstOpen;
      Refreshing: return open_at;
      default:    return last_open + (Period << setting_model);
    endcase
  endfunction

  task automatic request_after_opening(input int offset);
    int target;
    target = next_opening() + offset;
    request_for(target);
    until_edge(target, 20);
  endtask

  task automatic wake(input int phase);
    at_phase(phase);
    en = 1'b1;
  endtask

  task automatic sleep(input int phase);
    at_phase(phase);
    en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // first wake and two timed periods, checked in real time
  time en_rise;
  task automatic first_wake_and_period(input int phase);
    time open_1, open_2, open_3, ready_rise;
    wake(phase);
    en_rise = $time;
    @(negedge samp) open_1 = $time;
    if (open_1 - en_rise != 3500 - phase)
      fail($sformatf("first opening %0t ns after en, wanted %0d", open_1 - en_rise,
                     3500 - phase));
    @(posedge ready) ready_rise = $time;
    if (ready_rise - open_1 != ReadyAfter * 2 * HalfClock)
      fail("ready not 3 clocks after the first opening");
    @(negedge samp) open_2 = $time;
    @(negedge samp) open_3 = $time;
    if (open_2 - open_1 != 500_000 || open_3 - open_2 != 500_000)
      fail($sformatf("timed period %0t and %0t ns", open_2 - open_1, open_3 - open_2));
    repeat (20) @(posedge clk);
    sleep(60);
  endtask

  // en or por_n falls at phase ns past the given rising edge, then the next wake runs
  task automatic drop(input bit by_por, input int target, input int phase);
    until_edge(target, phase);
    if (by_por) por_n = 1'b0;
    else en = 1'b0;
    repeat (3) @(posedge clk);
    #80;
    if (by_por) por_n = 1'b1;
    else en = 1'b1;
  endtask

  // every state of a first wake and of a requested refresh, en or por_n falling in each
  task automatic drop_everywhere(input bit by_por);
    int phases [3] = '{20, 200, 380};
    foreach (phases[p]) begin
      // before the release, on the synchronizer's first edge
      wake(phases[p]);
      @(posedge clk);
      #(phases[p]);
      if (by_por) por_n = 1'b0;
      else en = 1'b0;
      repeat (2) @(posedge clk);
      #40;
      if (by_por) por_n = 1'b1;
      else en = 1'b1;

      // first wake, each edge up to and past the opening and ready
      for (int target = 0; target <= FirstOpen + ReadyAfter + 1; target++)
        drop(by_por, target, phases[p]);

      // refresh by request, each edge from turn-on to past the opening
      for (int target = 0; target <= RefreshOn + 2; target++) begin
        request_for(FirstOpen + ReadyAfter + 10);
        drop(by_por, FirstOpen + ReadyAfter + 10 + target, phases[p]);
      end
      sleep(phases[p]);
    end
  endtask

  // ---------------------------------------------------------------------------
  // period settings

  // where a change of period lands, by the model's state: off, reset releasing, first wake,
  // hold with the control clock running, hold with it stopped, refresh wake, refresh sample,
  // and the clock that ends in an opening
  int changes_by_state [8];
  int periods_timed [4];   // opening to timed opening, measured, by setting
  int loaded_old [3][2], loaded_new [3][2];  // skewed changes by opening (first, timed,
                                             // requested) and by the bit that moves first
  int requests_by_setting [4];
  time core_rise = 0;

  always @(posedge core_on) core_rise = $time;

  function automatic int change_bin();
    if (!awake) return 0;
    if (edge_index < 0) return 1;
    if (opening_next()) return 7;
    case (mode)
      First:      return 2;
      Holding:    return control_clock() ? 3 : 4;
      Refreshing: return edge_index >= open_at - SwitchCycles ? 6 : 5;
      default:    return 0;
    endcase
  endfunction

  always @(period) changes_by_state[change_bin()]++;

  function automatic int clocks_of(input logic [1:0] setting);
    return Period << setting;
  endfunction

  // The opening at edge target must load old_word or new_word, or new_word alone when
  // new_only is set. The period from it to the next opening shows which, so no request or
  // power-down may come before that. It runs beside the stimulus.
  task automatic check_loaded(input int target, input logic [1:0] old_word,
                              input logic [1:0] new_word, input bit new_only,
                              input int opening_kind, input int first_bit);
    time opened;
    int clocks, wakes_before;
    wait (awake && edge_index >= target);
    #2;
    opened = samp_fall;
    wakes_before = wakes;
    if (edge_index != target || opened != edge_time) begin
      fail($sformatf("no opening at edge %0d, the model at edge %0d in %s", target, edge_index,
                     mode.name()));
      return;
    end
    @(negedge samp);
    clocks = int'(($time - opened) / (2 * HalfClock));
    checks++;
    if (wakes != wakes_before || !awake || mode != Holding) begin
      fail($sformatf("the period after the opening at edge %0d was cut short", target));
    end else if (clocks == clocks_of(new_word)) begin
      periods_timed[new_word]++;
      if (opening_kind >= 0) loaded_new[opening_kind][first_bit]++;
    end else if (clocks == clocks_of(old_word) && !new_only) begin
      periods_timed[old_word]++;
      if (opening_kind >= 0) loaded_old[opening_kind][first_bit]++;
    end else begin
      fail($sformatf("period of %0d clocks after the opening at edge %0d, from %0d to %0d",
                     clocks, target, old_word, new_word));
    end
  endtask

  // past the next opening, from HOLD
  task automatic past_next_opening();
    until_edge(next_opening() + 2, 100);
  endtask

  // the word changes in the clock before rising edge target
  task automatic change_before(input int target, input logic [1:0] word, input int phase);
    until_edge(target - 1, phase);
    period = word;
  endtask

  // one bit changes in the clock before edge target, the other a clock later
  task automatic skew_before(input int target, input logic [1:0] word, input int first_bit,
                             input int phase);
    until_edge(target - 1, phase);
    period[first_bit] = word[first_bit];
    until_edge(target, phase);
    period = word;
  endtask

  function automatic logic [1:0] other(input logic [1:0] word);
    return word == 2'd0 ? 2'd1 : 2'd0;
  endfunction

  // each setting from en, over several periods measured in real time
  task automatic settings_from_en();
    for (int setting = 0; setting < 4; setting++) begin
      time opened;
      sleep(200);
      period = 2'(setting);
      wake(90 + 100 * setting);
      @(negedge samp) opened = $time;
      repeat (setting == 3 ? 3 : 2) begin
        @(negedge samp);
        checks++;
        if ($time - opened != clocks_of(2'(setting)) * 2 * HalfClock)
          fail($sformatf("setting %0d: period of %0t ns", setting, $time - opened));
        else
          periods_timed[setting]++;
        opened = $time;
      end
    end
    until_edge(last_open + 2, 100);
  endtask

  // A request under each setting starts its wake on the edge where it is seen, and the timed
  // period runs from its opening. Each setting is set in the HOLD before.
  task automatic requests_at_each_setting();
    for (int setting = 0; setting < 4; setting++) begin
      int opening, turn_on;
      opening = next_opening();
      change_before(opening - 20, 2'(setting), 260);
      until_edge(opening + 2, 100);
      turn_on = last_open + 25 + 7 * setting;
      request_for(turn_on);
      until_edge(turn_on, 30);
      checks++;
      if (core_rise != edge_time)
        fail($sformatf("request at setting %0d did not turn the core on at edge %0d", setting,
                       turn_on));
      else requests_by_setting[setting]++;
      fork check_loaded(turn_on + RefreshOn, 2'(setting), 2'(setting), 1'b1, -1, 0); join_none
      until_edge(turn_on + RefreshOn + 2, 100);
      past_next_opening();
    end
  endtask

  // The setting changes in the clock before edge opening - lead of the next timed opening,
  // which must load the new word, or either word when new_only is clear.
  task automatic change_ahead_of_opening(input int lead, input bit new_only, input int phase);
    logic [1:0] old_word;
    int opening;
    old_word = period;
    opening = next_opening();
    fork check_loaded(opening, old_word, other(old_word), new_only, -1, 0); join_none
    change_before(opening - lead, other(old_word), phase);
    until_edge(opening + 2, 100);
  endtask

  // a change of setting in each state, each followed by the period that it can set
  task automatic changes_everywhere();
    logic [1:0] old_word;
    int opening;

    // while en is low, and while por_n holds the sequencer with en high
    sleep(100);
    period = 2'd1;
    repeat (5) @(posedge clk);
    #130 period = 2'd0;
    wake(210);
    fork check_loaded(FirstOpen, 2'd1, 2'd0, 1'b1, -1, 0); join_none
    until_edge(FirstOpen + 2, 100);
    past_next_opening();
    #40 por_n = 1'b0;
    repeat (3) @(posedge clk);
    #170 period = 2'd1;
    repeat (2) @(posedge clk);
    #60 por_n = 1'b1;
    fork check_loaded(FirstOpen, 2'd0, 2'd1, 1'b1, -1, 0); join_none
    until_edge(FirstOpen + 2, 100);
    past_next_opening();

    // while the reset synchronizer releases, and in each clock of the first wake
    for (int target = -1; target <= FirstOpen; target++) begin
      old_word = period;
      sleep(100);
      wake(60);
      fork check_loaded(FirstOpen, old_word, other(old_word), 1'b0, -1, 0); join_none
      if (target < 1) begin
        // before the synchronizer's first edge, or between its two edges
        if (target == 0) @(posedge clk);
        #150 period = other(old_word);
      end else begin
        change_before(target, other(old_word), 300);
      end
      until_edge(FirstOpen + 2, 100);
      past_next_opening();
    end

    // In HOLD's first block and the clock after it, each change loaded at the next opening.
    // The period after that opening is measured while the next change comes.
    for (int offset = 1; offset <= 9; offset++) begin
      opening = next_opening();
      until_edge(opening + offset - 1, 200);
      old_word = period;
      period = other(old_word);
      fork check_loaded(next_opening(), old_word, period, 1'b1, -1, 0); join_none
    end
    past_next_opening();

    // late in HOLD, the control clock stopped or at the terminal
    for (int lead = 9; lead >= 7; lead--) change_ahead_of_opening(lead, 1'b1, 420);
    past_next_opening();

    // in the stopped stretch, then a request
    old_word = period;
    opening = last_open + 320 + RefreshOn;
    fork check_loaded(opening, old_word, other(old_word), 1'b1, -1, 0); join_none
    change_before(last_open + 300, other(old_word), 250);
    request_for(opening - RefreshOn);
    until_edge(opening + 2, 100);
    past_next_opening();

    // in each clock of a timed refresh's WAKE and SAMPLE, and the clock of its opening
    for (int lead = 6; lead >= 0; lead--) change_ahead_of_opening(lead, 1'b0, 340);
    past_next_opening();

    // the same in a requested refresh, and just after the opening's edge
    for (int lead = 6; lead >= -1; lead--) begin
      int turn_on;
      old_word = period;
      turn_on = last_open + 40;
      opening = turn_on + RefreshOn;
      fork check_loaded(opening, old_word, other(old_word), 1'b0, -1, 0); join_none
      request_for(turn_on);
      if (lead >= 0) begin
        change_before(opening - lead, other(old_word), 160);
      end else begin
        until_edge(opening, 15);
        period = other(old_word);
      end
      until_edge(opening + 2, 100);
      past_next_opening();
    end
  endtask

  // Two bits that change a clock apart, across an opening of the first wake, of a timed
  // refresh and of a requested refresh. The first bit changes in the clock before edge
  // opening + offset and the other a clock later, bit 0 or bit 1 first. The period that
  // follows must run at the old setting or the new one, never at the word between them.
  task automatic skewed_changes();
    logic [1:0] pairs [2][2] = '{'{2'd1, 2'd2}, '{2'd0, 2'd3}};
    int phases [3] = '{40, 250, 470};
    int trial = 0;

    // first wake, from en (offset -6) to a clock past the opening
    for (int first_bit = 0; first_bit < 2; first_bit++)
      for (int offset = -6; offset <= 1; offset++) begin
        logic [1:0] old_word, new_word;
        old_word = pairs[0][trial % 2];
        new_word = pairs[0][1 - trial % 2];
        sleep(100);
        period = old_word;
        wake(150);
        fork check_loaded(FirstOpen, old_word, new_word, 1'b0, 0, first_bit); join_none
        if (offset <= -4) begin
          // the synchronizer's own edges come before edge 0
          repeat (offset + 6) @(posedge clk);
          #(offset == -6 ? 60 : phases[trial % 3]);
          period[first_bit] = new_word[first_bit];
          @(posedge clk);
          #(phases[trial % 3]);
          period = new_word;
        end else begin
          skew_before(FirstOpen + offset, new_word, first_bit, phases[trial % 3]);
        end
        until_edge(FirstOpen + 2, 100);
        past_next_opening();
        trial++;
      end

    // timed refreshes, 01 and 10, then 00 and 11
    for (int pair = 0; pair < 2; pair++) begin
      sleep(100);
      period = pairs[pair][0];
      wake(330);
      until_edge(FirstOpen + 2, 100);
      for (int first_bit = 0; first_bit < 2; first_bit++)
        for (int offset = -8; offset <= 1; offset++) begin
          logic [1:0] old_word, new_word;
          int opening;
          if (pair == 1 && offset < -6) continue;
          old_word = period;
          new_word = old_word == pairs[pair][0] ? pairs[pair][1] : pairs[pair][0];
          opening = next_opening();
          fork check_loaded(opening, old_word, new_word, 1'b0, 1, first_bit); join_none
          skew_before(opening + offset, new_word, first_bit, phases[trial % 3]);
          until_edge(opening + 2, 100);
          trial++;
        end
      past_next_opening();
    end

    // requested refreshes, 01 and 10, each followed by its timed period
    sleep(100);
    period = 2'd1;
    wake(50);
    until_edge(FirstOpen + 2, 100);
    for (int first_bit = 0; first_bit < 2; first_bit++)
      for (int offset = -8; offset <= 1; offset++) begin
        logic [1:0] old_word, new_word;
        int turn_on;
        old_word = period;
        new_word = 2'd3 - old_word;
        turn_on = last_open + 30 + trial % 5;
        fork check_loaded(turn_on + RefreshOn, old_word, new_word, 1'b0, 2, first_bit); join_none
        fork
          request_for(turn_on);
          skew_before(turn_on + RefreshOn + offset, new_word, first_bit, phases[trial % 3]);
        join
        until_edge(turn_on + RefreshOn + 2, 100);
        past_next_opening();
        trial++;
      end
  endtask

  // random requests, power-downs and period bits, fixed seed
  task automatic random_settings();
    int period_seed = 40;
    wake(70);
    repeat (300) begin
      int wait_cycles, which;
      wait_cycles = $urandom(period_seed) % 30;
      period_seed = period_seed + 1;
      repeat (wait_cycles) @(posedge clk);
      #(30 + $urandom % 200 + ($urandom % 2) * 240);
      which = $urandom % 2;
      case ($urandom % 20)
        0: en = !en;
        1: por_n = !por_n;
        2, 3, 4, 5, 6, 7: period[which] = !period[which];
        default: refresh_req = !refresh_req;
      endcase
      if (awake && $urandom % 30 == 0) repeat ($urandom % 9000) @(posedge clk);
    end
    en = 1'b1;
    por_n = 1'b1;
    refresh_req = 1'b0;
    repeat (2 * Longest + 50) @(posedge clk);
  endtask

  int seed = 20;

  initial begin
    // reset by por_n, then en low
    #100;
    por_n = 1'b1;

    // first wake at several phases of en, settle counts, two timed periods
    first_wake_and_period(10);
    first_wake_and_period(120);
    first_wake_and_period(240);
    first_wake_and_period(260);
    first_wake_and_period(380);
    first_wake_and_period(490);

    // requests in hold, from the first edge after an opening to the timed turn-on
    wake(150);
    request_after_opening(1);
    request_after_opening(2);
    request_after_opening(3);
    request_after_opening(4);
    request_after_opening(500);
    request_after_opening(Period - RefreshOn - 1);
    request_after_opening(Period - RefreshOn);
    until_edge(next_opening() + 20, 100);

    // requests absorbed: during the first wake, on each edge of a refresh, on its opening
    sleep(100);
    refresh_req = 1'b1;
    wake(300);
    until_edge(FirstOpen + 4, 200);
    refresh_req = 1'b0;
    for (int offset = 2; offset <= RefreshOn; offset++) begin
      int turn_on;
      turn_on = last_open + 20;
      request_for(turn_on);
      request_for(turn_on + offset);
      until_edge(turn_on + RefreshOn + 10, 20);
    end

    // a request held high, and a pulse between two rising edges that no edge samples
    until_edge(last_open + 12, 130);
    refresh_req = 1'b1;
    until_edge(last_open + 2 * Period + 30, 100);
    refresh_req = 1'b0;
    until_edge(last_open + 40, 20);
    refresh_req = 1'b1;
    #200 refresh_req = 1'b0;
    until_edge(last_open + 60, 20);
    sleep(100);

    // en falling in each state, then por_n
    drop_everywhere(1'b0);
    drop_everywhere(1'b1);

    // random requests and power-downs, fixed seed
    wake(70);
    repeat (400) begin
      int wait_cycles;
      wait_cycles = $urandom(seed) % 20;
      seed = seed + 1;
      repeat (wait_cycles) @(posedge clk);
      #(30 + $urandom % 200 + ($urandom % 2) * 240);
      case ($urandom % 10)
        0: en = !en;
        1: por_n = !por_n;
        default: refresh_req = !refresh_req;
      endcase
      if (awake && $urandom % 40 == 0) repeat ($urandom % 1500) @(posedge clk);
    end
    en = 1'b1;
    por_n = 1'b1;
    repeat (2 * Period + 50) @(posedge clk);

    // period settings
    refresh_req = 1'b0;
    settings_from_en();
    requests_at_each_setting();
    changes_everywhere();
    skewed_changes();
    random_settings();

    // coverage
    $display("wakes %0d, timed refreshes %0d, requested %0d, absorbed %0d, orderings %0d",
             wakes, timed, requested, absorbed, orderings);
    $display("power-downs by en %0d %0d %0d %0d %0d %0d, by por_n %0d %0d %0d %0d %0d %0d",
             drops[0][0], drops[0][1], drops[0][2], drops[0][3], drops[0][4], drops[0][5],
             drops[1][0], drops[1][1], drops[1][2], drops[1][3], drops[1][4], drops[1][5]);
    if (wakes < 6 || timed < 10 || requested < 10 || absorbed < 6 || orderings < 100)
      fail("stimulus left a case out");
    for (int cause = 0; cause < 2; cause++)
      for (int bin = 0; bin < 6; bin++)
        if (drops[cause][bin] == 0) fail($sformatf("no power-down in case %0d, %0d", cause, bin));
    $display("period changes by state %0d %0d %0d %0d %0d %0d %0d %0d", changes_by_state[0],
             changes_by_state[1], changes_by_state[2], changes_by_state[3], changes_by_state[4],
             changes_by_state[5], changes_by_state[6], changes_by_state[7]);
    $display("periods measured by setting %0d %0d %0d %0d, requests by setting %0d %0d %0d %0d",
             periods_timed[0], periods_timed[1], periods_timed[2], periods_timed[3],
             requests_by_setting[0], requests_by_setting[1], requests_by_setting[2],
             requests_by_setting[3]);
    $display("skewed changes old/new: first wake %0d/%0d %0d/%0d, timed %0d/%0d %0d/%0d, requested %0d/%0d %0d/%0d",
             loaded_old[0][0], loaded_new[0][0], loaded_old[0][1], loaded_new[0][1],
             loaded_old[1][0], loaded_new[1][0], loaded_old[1][1], loaded_new[1][1],
             loaded_old[2][0], loaded_new[2][0], loaded_old[2][1], loaded_new[2][1]);
    foreach (changes_by_state[bin])
      if (changes_by_state[bin] == 0) fail($sformatf("no change of period in state %0d", bin));
    foreach (periods_timed[setting])
      if (periods_timed[setting] < (setting == 3 ? 3 : 2) || requests_by_setting[setting] == 0)
        fail($sformatf("setting %0d not measured", setting));
    for (int kind = 0; kind < 3; kind++)
      for (int first_bit = 0; first_bit < 2; first_bit++)
        if (loaded_old[kind][first_bit] == 0 || loaded_new[kind][first_bit] == 0)
          fail($sformatf("skewed change %0d, %0d loaded one word only", kind, first_bit));
    $display("peahold_seq_tb: checks %0d, failures %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
