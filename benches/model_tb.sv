`timescale 1ns/1ps
// Testbench for the model runner: a coherent sine, dc levels or a slow ramp at 4 MS/s.
module model_tb;

  localparam real PERIOD = 25.0;
  localparam real CONVERSION = 10 * PERIOD;
  localparam real PI = 3.141592653589793;
  localparam int  LEVEL_LIMIT = 4096;

  // SETTINGS
  string mode;
  string out;
  string inputs;
  int    samples = 1024;
  int    cycles = 511;
  real   amplitude = 0.55;   // peak differential (V)
  real   phase = 0.3;        // rad
  real   span = 0.64;        // ramp from -span to +span (V)
  real   step = 0.5;         // source update (ns)

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       start = 1'b1;
  real        vin = 0.0;
  logic [7:0] code;
  logic       valid;
  logic       ready;

  didsar_model dut (.clk, .rst_n, .pd, .start, .vin, .code, .valid, .ready);

  // CLOCK AND RESET
  // Reset is a pulse, so the sequencer sees an edge, and it ends in the high phase after the
  // first rising edge.
  always #(PERIOD / 2) clk = ~clk;
  initial begin
    #1 rst_n = 1'b0;
    #(PERIOD / 2) rst_n = 1'b1;
  end

  // SOURCE
  real levels [LEVEL_LIMIT];
  int  level_count = 0;
  int  next_level = 1;
  real ramp_start = -1.0;

  task automatic read_levels();
    int  file;
    int  found;
    real level;
    string line;
    file = $fopen(inputs, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", inputs);
    while ($fgets(line, file) != 0) begin
      found = $sscanf(line, "%f", level);
      if (found != 1) continue;
      if (level_count == LEVEL_LIMIT) $fatal(1, "model_tb: more than %0d inputs", LEVEL_LIMIT);
      levels[level_count++] = level;
    end
    $fclose(file);
    if (level_count == 0) $fatal(1, "model_tb: no inputs in %s", inputs);
    samples = level_count;
  endtask

  // Updates fall half a step off the clock grid, so no update shares a time with a sampling edge.
  task automatic run_sine();
    real frequency = cycles / (samples * CONVERSION);   // cycles per ns
    #(step / 2);
    forever begin
      vin = amplitude * $sin(2.0 * PI * frequency * $realtime + phase);
      #(step);
    end
  endtask

  // The ramp starts at the first conversion's cycle 0, two cycles after ready rises and one
  // before the first sampling instant, and crosses its span in exactly the record.
  task automatic run_ramp();
    vin = -span;
    @(posedge ready);
    repeat (2) @(posedge clk);
    ramp_start = $realtime;
    #(step / 2);
    forever begin
      vin = -span + 2.0 * span * ($realtime - ramp_start) / (samples * CONVERSION);
      #(step);
    end
  endtask

  // Each level is put on at cycle 4 of the conversion before, as in the transistor ramp.
  bit dc_levels = 1'b0;

  always @(posedge dut.cmp_en)
    if (dc_levels) begin
      repeat (3) @(posedge clk);
      if (next_level < level_count) vin = levels[next_level++];
    end

  // RECORD
  real sampled [$];
  real record_input [$];
  int  record_code [$];
  int  recorded = 0;

  always @(posedge dut.cmp_en) sampled.push_back(vin);

  always @(negedge clk)
    if (valid) begin
      if (sampled.size() == 0) $fatal(1, "model_tb: code without a sampling instant");
      record_input.push_back(sampled.pop_front());
      record_code.push_back(code);
      recorded++;
    end

  task automatic write_record();
    int file = $fopen(out, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", out);
    $fdisplay(file, "# differential input at the sampling instant (V), code");
    for (int index = 0; index < record_code.size(); index++)
      $fdisplay(file, "%.9f %0d", record_input[index], record_code[index]);
    $fclose(file);
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out");
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("span=%f", span));
    void'($value$plusargs("step=%f", step));
    if (samples < 1 || step <= 0.0) $fatal(1, "model_tb: samples and step must be positive");

    if (mode == "sine") begin
      fork run_sine(); join_none
    end else if (mode == "histogram") begin
      fork run_ramp(); join_none
    end else if (mode == "codes") begin
      if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "model_tb: no +inputs");
      read_levels();
      vin = levels[0];
      dc_levels = 1'b1;
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end

    wait (recorded == samples);
    write_record();
    $display("conversions = %0d", samples);
    $finish(0);
  end

  // WATCHDOG
  // A stalled record fails after its own length plus ten conversions, counted in cycles.
  initial begin
    #1;
    #((samples + 10) * CONVERSION);
    $fatal(1, "model_tb: %0d of %0d conversions came", recorded, samples);
  end

endmodule
