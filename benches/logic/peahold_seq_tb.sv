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
  localparam int Period       = 1000;  // opening to opening
  localparam int ReadyAfter   = 3;     // first opening to ready
  localparam int HalfClock    = 250;   // ns

  logic clk = 1'b0;
  logic en;
  logic por_n;
  logic refresh_req = 1'b0;

  logic core_on, core_onb, samp, sampb, gopen, gopenb, boost, boostb, bypass, bypassb, bufen, bufenb;
  logic ready;

  peahold_seq dut (
      .clk, .en, .refresh_req, .por_n,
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

  // power-down and wake, asynchronous
  always @(en or por_n) begin
    if (awake && !(en === 1'b1 && por_n === 1'b1)) drops[en === 1'b1][drop_bin()]++;
    if (!awake && en === 1'b1 && por_n === 1'b1) wakes++;
    awake = (en === 1'b1) && (por_n === 1'b1);
    synced = 0;
    edge_index = -1;
    ready_model = 1'b0;
    mode = awake ? First : Off;
    guard_model = awake;
  end

  always @(posedge clk) begin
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
      else if (mode == Holding && edge_index == last_open + Period - RefreshOn) timed++;

      case (mode)
        First:
          if (edge_index == FirstOpen) begin
            mode = Holding;
            last_open = edge_index;
          end
        Holding:
          if (request || edge_index == last_open + Period - RefreshOn) begin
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
    while (!(awake && edge_index >= target) && waited < 5 * Period) begin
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
      default:    return last_open + Period;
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
    $display("peahold_seq_tb: checks %0d, failures %0d", checks, failures);
    $finish;
  end

endmodule

`default_nettype wire
