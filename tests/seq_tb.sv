`timescale 1ns/1ps
// Self-checking testbench for the sequencer.
module seq_tb;

  localparam logic [7:0] PARK = 8'b1000_0000;
  localparam int HOLDOFF = 37;
  localparam int READY_EDGES = 39;
  localparam int BOOST_CYCLES = 37;
  localparam int CYCLE_LIMIT = 3000;
  localparam int WAKE_LIMIT = 60;
  localparam int LEAD_LIMIT = 6;
  localparam realtime STOP_TIME = 2000.0;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic       trk_req;
  logic       cmp_en;
  logic       boost;
  logic [7:0] b;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [7:0] input_code = 8'd0;

  seq dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .cmp(cmp),
    .trk_req(trk_req), .cmp_en(cmp_en), .boost(boost), .b(b), .code(code),
    .valid(valid), .ready(ready)
  );

  // Ideal comparator
  assign cmp = input_code >= b;

  // CLOCK
  // Clearing clock_on stops clk low after the current high phase, and a restart stays on the 12.5 ns grid.
  logic clock_on = 1'b1;
  always #12.5 if (clock_on || clk) clk = ~clk;

  int edges = 0;
  int valid_pulses = 0;
  always @(posedge clk) edges++;
  always @(posedge valid) valid_pulses++;

  // CHECKS
  typedef enum int {
    RESET_KNOWN, RESET_WAKE, NEVER_UNKNOWN, IDLE, HOLDOFF_TRACKING,
    CONVERSION_CODE, CONVERSION_VALID, CONVERSION_TRACKING, CONVERSION_PARK, CONVERSION_TRIALS,
    START_IGNORED, IDLE_START, STOPPED_CLOCK_PARK, STOPPED_CLOCK_HOLDOFF, STOPPED_CLOCK_BOOST,
    SHORT_PD_PULSE, PD_ABANDONS_CONVERSION, START_DURING_HOLDOFF,
    READY_PD_BEFORE_EDGE, READY_PD_AFTER_EDGE, LAUNCH_RECHARGE, STOPPED_CLOCK_RELAUNCH,
    CHECK_COUNT
  } check_id;

  int    check_samples [CHECK_COUNT];
  int    check_errors  [CHECK_COUNT];
  string check_detail  [CHECK_COUNT];
  int    passed = 0;
  int    failed = 0;

  function automatic string check_name(check_id id);
    case (id)
      RESET_KNOWN:            return "reset_known";
      RESET_WAKE:             return "reset_wake";
      NEVER_UNKNOWN:          return "never_unknown";
      IDLE:                   return "idle";
      HOLDOFF_TRACKING:       return "holdoff_tracking";
      CONVERSION_CODE:        return "conversion_code";
      CONVERSION_VALID:       return "conversion_valid";
      CONVERSION_TRACKING:    return "conversion_tracking";
      CONVERSION_PARK:        return "conversion_park";
      CONVERSION_TRIALS:      return "conversion_trials";
      START_IGNORED:          return "start_ignored";
      IDLE_START:             return "idle_start";
      STOPPED_CLOCK_PARK:     return "stopped_clock_park";
      STOPPED_CLOCK_HOLDOFF:  return "stopped_clock_holdoff";
      STOPPED_CLOCK_BOOST:    return "stopped_clock_boost";
      SHORT_PD_PULSE:         return "short_pd_pulse";
      PD_ABANDONS_CONVERSION: return "pd_abandons_conversion";
      START_DURING_HOLDOFF:   return "start_during_holdoff";
      READY_PD_BEFORE_EDGE:   return "ready_pd_before_edge";
      READY_PD_AFTER_EDGE:    return "ready_pd_after_edge";
      LAUNCH_RECHARGE:        return "launch_recharge";
      STOPPED_CLOCK_RELAUNCH: return "stopped_clock_relaunch";
      default:                return "unnamed";
    endcase
  endfunction

  // Only the first failure of a check is kept for its message.
  function automatic void expect_that(check_id id, bit ok, string detail);
    check_samples[id]++;
    if (!ok) begin
      if (check_errors[id] == 0) check_detail[id] = detail;
      check_errors[id]++;
    end
  endfunction

  function automatic int conversion_errors();
    return check_errors[CONVERSION_CODE] + check_errors[CONVERSION_VALID]
         + check_errors[CONVERSION_TRACKING] + check_errors[CONVERSION_PARK]
         + check_errors[CONVERSION_TRIALS];
  endfunction

  // Icarus returns 1 from $isunknown on a concatenation of mixed widths, so a reduction is used.
  function automatic bit unknown_outputs();
    return (^{trk_req, cmp_en, boost, b, code, valid, ready}) === 1'bx;
  endfunction

  function automatic string state();
    return $sformatf("trk_req=%b cmp_en=%b boost=%b b=%b code=%b valid=%b ready=%b",
                     trk_req, cmp_en, boost, b, code, valid, ready);
  endfunction

  function automatic string note(bit condition, string text);
    if (condition) return text;
    return "";
  endfunction

  function automatic bit parked();
    return trk_req === 1'b0 && cmp_en === 1'b0 && boost === 1'b0 && b === PARK
        && code === 8'd0 && valid === 1'b0 && ready === 1'b0;
  endfunction

  task automatic finish_run();
    for (int id = 0; id < CHECK_COUNT; id++) begin
      if (check_samples[id] == 0) begin
        failed++;
        $display("FAIL %s: never exercised", check_name(check_id'(id)));
      end else if (check_errors[id] != 0) begin
        failed++;
        $display("FAIL %s: %s (%0d of %0d samples wrong)", check_name(check_id'(id)),
                 check_detail[id], check_errors[id], check_samples[id]);
      end else begin
        passed++;
      end
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  endtask

  // UNKNOWN OUTPUTS
  bit watch_unknown = 1'b0;
  always #1
    if (watch_unknown && unknown_outputs())
      expect_that(NEVER_UNKNOWN, 1'b0, $sformatf("unknown output at %t: %s", $realtime, state()));

  // STEPPING
  // Outputs are sampled 1 ns after a rising edge, and inputs change at the same point.
  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  // CONVERSION
  // Entered 1 ns after the edge that starts cycle 0 and left 1 ns after the edge that ends
  // cycle 9. Start is driven to hold through cycles 0 to 8 and to chain in cycle 9.
  task automatic convert(input logic [7:0] value, input logic hold, input logic chain,
                         output bit clean);
    int errors_before;
    int pulses_before;
    logic [7:0] decided;
    logic [7:0] expected;

    errors_before = conversion_errors();
    pulses_before = valid_pulses;
    input_code = value;
    start = hold;

    for (int cycle = 0; cycle <= 9; cycle++) begin
      if (cycle > 0) next_edge();
      if (cycle == 9) start = chain;

      expect_that(CONVERSION_TRACKING,
                  trk_req === (cycle == 0 || cycle == 9) && cmp_en === (cycle >= 1 && cycle <= 8),
                  $sformatf("input %h cycle %0d at %t: %s", value, cycle, $realtime, state()));
      expect_that(CONVERSION_VALID, valid === (cycle == 9),
                  $sformatf("input %h cycle %0d at %t: valid=%b", value, cycle, $realtime, valid));

      if (cycle == 0 || cycle == 9) begin
        expect_that(CONVERSION_PARK, b === PARK,
                    $sformatf("input %h cycle %0d at %t: b=%b", value, cycle, $realtime, b));
      end else begin
        decided = ~(8'hFF >> (cycle - 1));
        expected = (value & decided) | (PARK >> (cycle - 1));
        expect_that(CONVERSION_TRIALS, b === expected,
                    $sformatf("input %h cycle %0d at %t: b=%b, expected %b",
                              value, cycle, $realtime, b, expected));
      end

      if (cycle == 9)
        expect_that(CONVERSION_CODE, code === value,
                    $sformatf("input %h gave code %h at %t", value, code, $realtime));
    end

    next_edge();
    expect_that(CONVERSION_VALID, valid === 1'b0 && valid_pulses == pulses_before + 1,
                $sformatf("input %h at %t: valid=%b after cycle 9, %0d pulses",
                          value, $realtime, valid, valid_pulses - pulses_before));
    clean = conversion_errors() == errors_before;
  endtask

  // LAUNCH FROM IDLE
  // Entered 1 ns after the edge that sees start with no conversion running, and left 1 ns
  // after the edge that starts cycle 0: one recharge cycle, then one tracking cycle ahead of
  // cycle 0.
  task automatic lead_in(output bit clean);
    bit recharge;
    bit tracking;

    recharge = trk_req === 1'b0 && cmp_en === 1'b0 && b === PARK && valid === 1'b0;
    next_edge();
    tracking = trk_req === 1'b1 && cmp_en === 1'b0 && b === PARK && valid === 1'b0;
    next_edge();
    clean = recharge && tracking;
    expect_that(LAUNCH_RECHARGE, clean,
                $sformatf("launch from idle before %t:%s%s", $realtime,
                          note(!recharge, " no recharge cycle"), note(!tracking, " no tracking cycle")));
  endtask

  // IDLE
  // Every ten consecutive idle cycles must hold exactly one recharge cycle.
  task automatic watch_idle(input int cycles);
    bit low [$];
    int first_edge;
    int count;

    first_edge = edges + 1;
    for (int n = 0; n < cycles; n++) begin
      next_edge();
      low.push_back(trk_req === 1'b0);
      expect_that(IDLE, b === PARK && cmp_en === 1'b0 && valid === 1'b0 && ready === 1'b1,
                  $sformatf("idle at %t: %s", $realtime, state()));
    end

    for (int first = 0; first + 10 <= cycles; first++) begin
      count = 0;
      for (int n = first; n < first + 10; n++) count += low[n];
      expect_that(IDLE, count == 1,
                  $sformatf("%0d recharge cycles in the ten idle cycles from edge %0d",
                            count, first_edge + first));
    end
  endtask

  task automatic wait_recharge();
    int n = 0;
    do begin
      next_edge();
      n++;
    end while (trk_req !== 1'b0 && n < 12);
    expect_that(IDLE, trk_req === 1'b0, $sformatf("no recharge cycle in 12 idle cycles before %t",
                                                  $realtime));
  endtask

  // WAKE
  // Called as pd or rst_n falls, and left 1 ns after the edge that raises ready. Edges are
  // numbered from the first one after the fall, and release is the first edge with boost high.
  int      wake_ready_edge;
  int      wake_release_edge;
  int      wake_boost_cycles;
  bit      wake_boost_split;
  bit      wake_early;         // cmp_en or valid before ready
  bit      wake_unparked;
  realtime wake_delay;
  bit      wake_low [$];       // trk_req low, from release to ready

  task automatic wake();
    realtime fall;
    int n;
    bit boost_before;
    int count;
    string lows;

    fall = $realtime;
    n = 0;
    boost_before = 1'b0;
    wake_ready_edge = -1;
    wake_release_edge = -1;
    wake_boost_cycles = 0;
    wake_boost_split = 1'b0;
    wake_early = 1'b0;
    wake_unparked = 1'b0;
    wake_delay = 0.0;
    wake_low.delete();

    while (wake_ready_edge < 0 && n < WAKE_LIMIT) begin
      @(posedge clk);
      n++;
      #1;
      if (boost === 1'b1) begin
        if (wake_release_edge < 0) wake_release_edge = n;
        else if (!boost_before) wake_boost_split = 1'b1;
        wake_boost_cycles++;
      end
      boost_before = boost === 1'b1;
      if (ready === 1'b1) begin
        wake_ready_edge = n;
        wake_delay = $realtime - 1.0 - fall;
      end else begin
        if (cmp_en !== 1'b0 || valid !== 1'b0) wake_early = 1'b1;
        if (b !== PARK) wake_unparked = 1'b1;
        if (wake_release_edge > 0) wake_low.push_back(trk_req === 1'b0);
      end
    end

    lows = "";
    foreach (wake_low[k]) if (wake_low[k]) lows = $sformatf("%s %0d", lows, k);
    for (int first = 0; first + 10 <= wake_low.size(); first++) begin
      count = 0;
      for (int k = first; k < first + 10; k++) count += wake_low[k];
      expect_that(HOLDOFF_TRACKING, count == 1,
                  $sformatf("%0d recharge cycles in hold-off cycles %0d to %0d, ready at %t (trk_req low in hold-off cycles%s)",
                            count, first, first + 9, $realtime, lows));
    end
    expect_that(HOLDOFF_TRACKING, !wake_unparked && wake_low.size() >= 10,
                $sformatf("b left 1000_0000 or hold-off of %0d cycles at %t",
                          wake_low.size(), $realtime));
  endtask

  function automatic string wake_summary();
    if (wake_ready_edge < 0)
      return $sformatf("no ready within %0d edges, release at edge %0d, boost %0d cycles",
                       WAKE_LIMIT, wake_release_edge, wake_boost_cycles);
    return $sformatf("ready at edge %0d (%.1f ns after the fall), release at edge %0d, boost %0d cycles%s%s%s",
                     wake_ready_edge, wake_delay, wake_release_edge, wake_boost_cycles,
                     note(wake_boost_split, " split"), note(wake_early, ", conversion before ready"),
                     note(wake_unparked, ", b left 1000_0000"));
  endfunction

  // Ready by edge 39 and 37 cycles after release, with nothing converted before.
  function automatic bit wake_in_time();
    return wake_ready_edge > 0 && wake_ready_edge <= READY_EDGES && wake_release_edge > 0
        && wake_ready_edge - wake_release_edge == HOLDOFF && !wake_early;
  endfunction

  function automatic bit wake_boosted();
    return wake_release_edge > 0 && wake_boost_cycles == BOOST_CYCLES && !wake_boost_split;
  endfunction

  // STIMULUS
  initial begin
    int seed;
    int value;
    bit clean;
    bit seen;
    bit launched;
    int pulses;
    int edges_before;
    int lead;
    int tracking;
    bit sampled;
    string pattern;
    logic [7:0] codes [$];

    $timeformat(-9, 1, " ns", 0);
    seed = 1;

    // RESET
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b0;
    next_edge();
    watch_unknown = 1'b1;
    expect_that(NEVER_UNKNOWN, 1'b1, "");
    for (int n = 0; n < 5; n++) begin
      if (n > 0) next_edge();
      expect_that(RESET_KNOWN,
                  !unknown_outputs() && parked(),
                  $sformatf("edge %0d of reset: %s", n + 1, state()));
    end
    #5 rst_n = 1'b1;
    wake();
    expect_that(RESET_WAKE, wake_in_time() && wake_boosted(), wake_summary());

    // IDLE TRACKING
    watch_idle(60);

    // BACK-TO-BACK CONVERSIONS
    codes = '{8'd0, 8'd255, 8'd127, 8'd128, 8'd1, 8'd254, 8'h55, 8'hAA};
    for (int low = 0; low < 16; low++) begin
      value = $random(seed);
      codes.push_back({value[7:4], low[3:0]});
    end
    start = 1'b1;
    next_edge();
    lead_in(clean);
    for (int n = 0; n < codes.size(); n++)
      convert(codes[n], 1'b1, n < codes.size() - 1, clean);

    // START DURING A CONVERSION
    start = 1'b1;
    next_edge();
    lead_in(clean);
    convert(8'h3C, 1'b1, 1'b0, clean);
    pulses = valid_pulses;
    launched = 1'b0;
    repeat (11) begin
      next_edge();
      if (cmp_en !== 1'b0) launched = 1'b1;
    end
    expect_that(START_IGNORED, clean && !launched && valid_pulses == pulses,
                $sformatf("start held through cycles 0 to 8: %s%s", note(launched, "a conversion followed"),
                          note(!launched, "conversion wrong")));

    // START WHILE IDLE
    // Each pass sees start at a different phase of the recharge count.
    for (int phase = 0; phase < 10; phase++) begin
      wait_recharge();
      repeat (phase) next_edge();
      start = 1'b1;
      next_edge();
      lead_in(seen);
      seen = seen && trk_req === 1'b1 && cmp_en === 1'b0 && b === PARK;
      value = $random(seed);
      convert(value[7:0], 1'b0, 1'b0, clean);
      expect_that(IDLE_START, seen && clean,
                  $sformatf("start %0d cycles after a recharge cycle, edge at %t: %s%s",
                            phase + 1, $realtime, note(seen, "conversion wrong"),
                            note(!seen, "no recharge, tracking and cycle 0 from that edge")));
    end

    // CLOCK STOPPED IN IDLE
    // The clock stops in a tracking cycle with pd low, and start rises before it runs again.
    // The launch must recharge for one cycle and track for at least one before the sampling
    // edge, where cmp_en rises.
    wait_recharge();
    next_edge();
    seen = ready === 1'b1 && trk_req === 1'b1 && cmp_en === 1'b0 && valid === 1'b0;
    input_code = 8'h4B;
    pulses = valid_pulses;
    clock_on = 1'b0;
    #(STOP_TIME);
    seen = seen && ready === 1'b1 && trk_req === 1'b1;
    start = 1'b1;
    clock_on = 1'b1;

    lead = 0;
    tracking = 0;
    sampled = 1'b0;
    pattern = "";
    while (!sampled && lead < LEAD_LIMIT) begin
      next_edge();
      start = 1'b0;
      lead++;
      pattern = $sformatf("%s %b", pattern, trk_req);
      sampled = cmp_en === 1'b1;
      if (lead == 1) seen = seen && trk_req === 1'b0 && cmp_en === 1'b0;
      else if (!sampled) tracking += trk_req === 1'b1;
    end
    seen = seen && sampled && trk_req === 1'b0 && tracking == lead - 2;
    repeat (8) next_edge();
    expect_that(STOPPED_CLOCK_RELAUNCH,
                seen && tracking >= 1 && valid === 1'b1 && code === 8'h4B && valid_pulses == pulses + 1,
                $sformatf("trk_req after each edge from the restart to the sampling edge:%s, then valid=%b code=%h at %t",
                          pattern, valid, code, $realtime));
    // The launch edge is the first of the lead edges, and the sampling edge the last.
    $display("launch from idle: valid rises %0d cycles after the edge that sees start", lead - 1 + 8);
    next_edge();

    // POWER-DOWN WITH THE CLOCK STOPPED
    // The clock stops in cycle 9, where valid, trk_req and ready are high and code is loaded.
    start = 1'b1;
    next_edge();
    start = 1'b0;
    input_code = 8'hA5;
    repeat (11) next_edge();
    seen = valid === 1'b1 && ready === 1'b1 && trk_req === 1'b1 && code === 8'hA5;
    clock_on = 1'b0;
    #30;
    edges_before = edges;
    pd = 1'b1;
    #0.001;
    expect_that(STOPPED_CLOCK_PARK, seen && parked() && clk === 1'b0 && edges == edges_before,
                $sformatf("pd rise at %t: %s%s", $realtime, state(),
                          note(!seen, " (cycle 9 was not reached)")));
    #200;
    expect_that(STOPPED_CLOCK_PARK, parked() && edges == edges_before,
                $sformatf("pd held at %t: %s", $realtime, state()));
    pd = 1'b0;
    fork
      wake();
      begin
        #100;
        expect_that(STOPPED_CLOCK_PARK, parked() && edges == edges_before,
                    $sformatf("pd low, clock stopped at %t: %s", $realtime, state()));
        start = 1'b1;
        clock_on = 1'b1;
      end
    join
    lead_in(seen);
    convert(8'h96, 1'b0, 1'b0, clean);
    expect_that(STOPPED_CLOCK_HOLDOFF, wake_in_time() && seen && clean,
                $sformatf("%s%s", wake_summary(),
                          note(!seen, ", no recharge and tracking cycle at the end of the hold-off"),
                          note(seen && !clean, ", first conversion wrong")));
    expect_that(STOPPED_CLOCK_BOOST, wake_boosted() && wake_release_edge == 2, wake_summary());

    // SHORT POWER-DOWN PULSE
    next_edge();
    seen = ready === 1'b1;
    #4 pd = 1'b1;
    #0.001 seen = seen && ready === 1'b0;
    #10 pd = 1'b0;
    wake();
    expect_that(SHORT_PD_PULSE, seen && wake_in_time() && wake_ready_edge == READY_EDGES
                                && wake_boosted(),
                $sformatf("%s%s", note(!seen, "ready did not fall, "), wake_summary()));

    // POWER-DOWN DURING A CONVERSION
    // The first conversion loads code, so the clear is visible.
    start = 1'b1;
    next_edge();
    lead_in(clean);
    convert(8'hC3, 1'b1, 1'b1, clean);
    start = 1'b0;
    input_code = 8'h5A;
    repeat (7) next_edge();
    seen = cmp_en === 1'b1 && code === 8'hC3;
    pulses = valid_pulses;
    #1 pd = 1'b1;
    #0.001 seen = seen && parked();
    repeat (3) @(posedge clk);
    #10 pd = 1'b0;
    wake();
    repeat (20) next_edge();
    expect_that(PD_ABANDONS_CONVERSION, seen && valid_pulses == pulses && wake_in_time(),
                $sformatf("%s%0d valid pulses, %s", note(!seen, "outputs did not park at pd, "),
                          valid_pulses - pulses, wake_summary()));

    // START DURING THE HOLD-OFF
    next_edge();
    #4 pd = 1'b1;
    repeat (2) @(posedge clk);
    #5 pd = 1'b0;
    fork
      wake();
      begin
        repeat (20) @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
      end
    join
    lead_in(seen);
    convert(8'h69, 1'b0, 1'b0, clean);
    expect_that(START_DURING_HOLDOFF, wake_in_time() && seen && clean,
                $sformatf("%s%s", wake_summary(),
                          note(!seen, ", no recharge and tracking cycle at the end of the hold-off"),
                          note(seen && !clean, ", conversion wrong")));

    // READY AFTER A PD FALL NEAR AN EDGE
    next_edge();
    #4 pd = 1'b1;
    repeat (3) @(posedge clk);
    #24.9 pd = 1'b0;
    wake();
    expect_that(READY_PD_BEFORE_EDGE, wake_in_time() && wake_delay < 1000.0, wake_summary());

    next_edge();
    #4 pd = 1'b1;
    repeat (3) @(posedge clk);
    @(posedge clk);
    #0.1 pd = 1'b0;
    wake();
    expect_that(READY_PD_AFTER_EDGE, wake_in_time() && wake_delay < 1000.0, wake_summary());

    // IDLE AFTER THE WAKES
    watch_idle(60);

    finish_run();
  end

  // WATCHDOG
  initial begin
    #(CYCLE_LIMIT * 25.0);
    $display("FAIL watchdog: no finish within %0d cycles", CYCLE_LIMIT);
    failed++;
    finish_run();
  end

endmodule
