`timescale 1ns/1ps
// Self-checking testbench of the sequencer around the model with ideal blocks.
module seq_model_tb;

  localparam real PERIOD = 25.0;
  localparam int  READY_EDGES = 39;      // two synchroniser edges and the 37-cycle hold-off
  localparam int  LEAD_EDGES = 2;        // recharge and tracking cycles of a launch from idle
  localparam int  VALID_EDGES = 9;       // cycle 0 to the edge that raises valid
  localparam int  CONVERSION_EDGES = 10;
  localparam real LSB_PER_V = 213.0;
  // Ideal blocks give the ideal quantiser's code exactly. Within this much of a transition
  // either neighbour is accepted, because a decision on a residue of a few fA is still
  // regenerating when the sequencer reads it and cmp keeps its previous value.
  localparam real TOLERANCE_LSB = 0.001;
  localparam int  PRINT_LIMIT = 40;

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       start = 1'b0;
  real        vin = 0.0;
  logic [7:0] code;
  logic       valid;
  logic       ready;

  didsar_model dut (.clk, .rst_n, .pd, .start, .vin, .code, .valid, .ready);

  always #(PERIOD / 2) clk = ~clk;

  int edges = 0;
  always @(posedge clk) edges++;

  // CHECK COUNTS
  int passed = 0;
  int failed = 0;

  function automatic void expect_that(bit ok, string detail);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= PRINT_LIMIT) $display("FAIL %s (edge %0d, %0t)", detail, edges, $realtime);
    end
  endfunction

  // IDEAL QUANTISER
  function automatic int clamp(int value);
    return value < 0 ? 0 : value > 255 ? 255 : value;
  endfunction

  function automatic bit quantised(real level, logic [7:0] value);
    real position = LSB_PER_V * level + 127.5;
    return value >= clamp($floor(position - TOLERANCE_LSB)) && value <= clamp($floor(position + TOLERANCE_LSB));
  endfunction

  // EXPECTED CONVERSIONS
  // Each conversion the scenario makes is queued with its valid edge and input, counted from
  // the edge that starts its cycle 0 (LEAD_EDGES after the launch edge from idle). The monitor
  // pops it when valid is seen, and a valid nobody expected fails.
  int  expected_edge [$];
  real expected_level [$];
  string expected_case [$];

  function automatic void expect_conversion(int first, real level, string name);
    expected_edge.push_back(first + VALID_EDGES);
    expected_level.push_back(level);
    expected_case.push_back(name);
  endfunction

  function automatic void abandon_conversions();
    expected_edge.delete();
    expected_level.delete();
    expected_case.delete();
  endfunction

  // MONITOR
  // Outputs are read 1 ns after each rising edge.
  logic       last_valid = 1'b0;
  logic [7:0] last_code = 8'd0;
  bit         slept = 1'b0;      // pd or reset since the last sample
  bit         watching = 1'b0;

  always @(posedge pd or negedge rst_n) slept = 1'b1;

  always @(posedge clk) begin
    #1;
    if (watching) begin
      expect_that((^{code, valid, ready}) !== 1'bx, $sformatf("unknown output code=%b valid=%b ready=%b", code, valid, ready));
      if (valid) begin
        expect_that(!last_valid, "valid high for more than one cycle");
        if (expected_edge.size() == 0) begin
          expect_that(1'b0, $sformatf("valid with no conversion launched, code %0d", code));
        end else begin
          expect_that(expected_edge[0] == edges, $sformatf("%s: valid at edge %0d, expected %0d",
                      expected_case[0], edges, expected_edge[0]));
          expect_that(quantised(expected_level[0], code), $sformatf("%s: code %0d for %.6f V (%.4f LSB)",
                      expected_case[0], code, expected_level[0], LSB_PER_V * expected_level[0] + 127.5));
          void'(expected_edge.pop_front());
          void'(expected_level.pop_front());
          void'(expected_case.pop_front());
        end
      end else if (expected_edge.size() != 0 && expected_edge[0] <= edges) begin
        expect_that(1'b0, $sformatf("%s: no valid at edge %0d", expected_case[0], expected_edge[0]));
        void'(expected_edge.pop_front());
        void'(expected_level.pop_front());
        void'(expected_case.pop_front());
      end
      expect_that(code == last_code || valid || (slept && code == 8'd0),
                  $sformatf("code moved from %0d to %0d without valid", last_code, code));
    end
    last_valid = valid;
    last_code = code;
    slept = 1'b0;
  end

  // LEVELS
  real ramp [$] = '{-0.591549, -0.492958, -0.394366, -0.370892, -0.272300, -0.173709, -0.075117,
                    -0.051643, 0.046948, 0.145540, 0.169014, 0.267606, 0.361502, 0.413146,
                    0.464789, 0.591549};
  int  transitions [11] = '{1, 2, 63, 64, 127, 128, 129, 191, 192, 254, 255};
  real offsets [7] = '{0.0, -0.3, -0.002, -0.0005, 0.0005, 0.002, 0.3};
  real levels [$];
  integer seed = 7;
  int  cases = 0;

  function automatic real mid_code(int value);
    return (value - 127.0) / LSB_PER_V;
  endfunction

  function automatic real next_mid_code();
    cases++;
    return mid_code((37 * cases) % 250 + 3);
  endfunction

  // STEPPING
  task automatic step(int count);
    repeat (count) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Releases pd or reset in the clock's low phase and checks the hold-off edge by edge.
  // Returns the edge that raises ready, which launches a conversion when start is high.
  task automatic wake(string name, output int ready_edge);
    #(PERIOD / 2);
    pd = 1'b0;
    rst_n = 1'b1;
    for (int count = 1; count < READY_EDGES; count++) begin
      step(1);
      expect_that(!ready, $sformatf("%s: ready at edge %0d of the hold-off", name, count));
    end
    step(1);
    expect_that(ready, $sformatf("%s: ready low %0d edges after release", name, READY_EDGES));
    ready_edge = edges;
  endtask

  // Back-to-back conversions of the levels from the first one's cycle 0 with start high; each
  // level goes on at cycle 4 of the conversion before, as in the transistor ramp. start falls
  // after the last launch, and the task ends 1 ns after the idle state is entered.
  task automatic convert(int first, string name);
    for (int index = 0; index < levels.size(); index++) begin
      expect_conversion(first + index * CONVERSION_EDGES, levels[index], $sformatf("%s %0d", name, index));
      if (index + 1 == levels.size()) start = 1'b0;
      step(4);
      if (index + 1 < levels.size()) vin = levels[index + 1];
      expect_that(ready, $sformatf("%s %0d: ready fell during conversions", name, index));
      step(CONVERSION_EDGES - 4);
    end
  endtask

  // With start high, the wake launches a conversion at ready; start falls before it ends.
  // Ends 1 ns after the idle state is entered.
  task automatic wake_and_convert(real level, string name);
    int ready_edge;
    vin = level;
    start = 1'b1;
    wake(name, ready_edge);
    expect_conversion(ready_edge + LEAD_EDGES, level, name);
    step(LEAD_EDGES + VALID_EDGES);
    start = 1'b0;
    step(1);
  endtask

  // A launch from idle, then pd in the high or low phase of the given edge after it.
  task automatic sleep_after_launch(int wait_edges, bit low, string where);
    string phase = low ? "low" : "high";
    vin = next_mid_code();
    start = 1'b1;
    step(1);
    expect_conversion(edges + LEAD_EDGES, vin, $sformatf("launch before pd in %s", where));
    step(wait_edges);
    sleep_at(low ? 16.5 : 4.0, $sformatf("pd in %s, %s phase", where, phase));
    wake_and_convert(next_mid_code(), $sformatf("wake after pd in %s, %s phase", where, phase));
  endtask

  // pd rises at the given delay after the present instant and stays for three edges.
  task automatic sleep_at(real delay, string name);
    #(delay);
    pd = 1'b1;
    abandon_conversions();
    #1;
    expect_that(!ready && !valid && code == 8'd0, $sformatf("%s: ready=%b valid=%b code=%0d in power-down",
                name, ready, valid, code));
    step(3);
    expect_that(!ready && !valid, $sformatf("%s: output in power-down", name));
  endtask

  // RUN
  int    launch;
  real   delay;
  string phase;

  initial begin
    #1;
    if (dut.noise_on !== 1'b0) begin
      $display("FAIL the bench needs +no_noise, so that the ideal quantiser holds exactly");
      $display("0 passed, 1 failed");
      $finish(0);
    end

    // RESET AND START DURING THE HOLD-OFF
    // A one-cycle start at hold-off edge 10 waits for ready and launches one conversion.
    vin = mid_code(200);
    #(PERIOD * 2 + 4) rst_n = 1'b0;
    step(2);
    watching = 1'b1;
    fork
      wake("reset", launch);
      begin
        step(10);
        start = 1'b1;
        step(1);
        start = 1'b0;
      end
    join
    expect_conversion(launch + LEAD_EDGES, vin, "start during hold-off");
    step(LEAD_EDGES + VALID_EDGES + 1);
    expect_that(expected_edge.size() == 0, "start during hold-off: no conversion");

    // IDLE
    step(40);

    // CONVERSIONS
    // The ramp's 16 inputs, 200 random levels over slightly more than full scale, and levels
    // on transitions and 0.0005 LSB from them (either code), 0.002 and 0.3 LSB from them (exact).
    levels = ramp;
    repeat (200) levels.push_back($dist_uniform(seed, -650000, 650000) / 1.0e6);
    foreach (transitions[value])
      foreach (offsets[offset])
        levels.push_back((transitions[value] - 127.5 + offsets[offset]) / LSB_PER_V);
    vin = levels[0];
    start = 1'b1;
    step(1 + LEAD_EDGES);
    convert(edges, "conversion");

    // START IN EVERY IDLE CYCLE
    for (int cycle = 0; cycle < CONVERSION_EDGES; cycle++) begin
      vin = next_mid_code();
      step(cycle);
      start = 1'b1;
      step(1);
      start = 1'b0;
      expect_conversion(edges + LEAD_EDGES, vin, $sformatf("start in idle cycle %0d", cycle));
      step(LEAD_EDGES + CONVERSION_EDGES);
    end

    // POWER-DOWN IN EVERY CYCLE OF A CONVERSION
    for (int cycle = 0; cycle < CONVERSION_EDGES; cycle++)
      for (int low = 0; low < 2; low++)
        sleep_after_launch(LEAD_EDGES + cycle, low, $sformatf("conversion cycle %0d", cycle));

    // POWER-DOWN IN EVERY CYCLE OF THE HOLD-OFF
    // The release falls in the low phase, so its own cycle has only a low phase left.
    for (int cycle = 0; cycle < READY_EDGES; cycle++)
      for (int low = 0; low < 2; low++) begin
        if (cycle == 0 && !low) continue;
        phase = low ? "low" : "high";
        sleep_at(1.0, "pd before the hold-off case");
        #(PERIOD / 2);
        pd = 1'b0;
        for (int count = 1; count <= cycle; count++) begin
          step(1);
          expect_that(!ready, $sformatf("pd in hold-off cycle %0d: ready at edge %0d", cycle, count));
        end
        delay = cycle == 0 ? 5.0 : low ? 16.5 : 4.0;
        sleep_at(delay, $sformatf("pd in hold-off cycle %0d, %s phase", cycle, phase));
        wake_and_convert(next_mid_code(), $sformatf("wake after pd in hold-off cycle %0d, %s phase", cycle, phase));
      end

    // POWER-DOWN IN EVERY IDLE CYCLE
    for (int cycle = 0; cycle < CONVERSION_EDGES; cycle++)
      for (int low = 0; low < 2; low++) begin
        phase = low ? "low" : "high";
        step(cycle);
        sleep_at(low ? 16.5 : 4.0, $sformatf("pd in idle cycle %0d, %s phase", cycle, phase));
        wake_and_convert(next_mid_code(), $sformatf("wake after pd in idle cycle %0d, %s phase", cycle, phase));
      end

    // POWER-DOWN IN THE RECHARGE AND TRACKING CYCLES OF A LAUNCH FROM IDLE
    for (int cycle = 0; cycle < LEAD_EDGES; cycle++)
      for (int low = 0; low < 2; low++)
        sleep_after_launch(cycle, low, $sformatf("lead cycle %0d of a launch", cycle));

    step(2 * CONVERSION_EDGES);
    expect_that(expected_edge.size() == 0, "conversions left without valid at the end");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
