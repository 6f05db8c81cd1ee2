`timescale 1ns/1ps
// Model parameters, read from a characterisation file at time 0 or set to the ideal values.
module didsar_params (
  output real  corner_temp_c,
  output real  sah_tau_ns,
  output real  sah_gain,
  output real  sah_offset_mv,
  output real  sah_cap_pf,
  output real  vic_offset_ua,
  output real  vic_gm_ua_per_v,
  output real  vic_cubic_ua_per_v3,
  output real  dac_base_ua,
  output real  dac_weight0_ua,
  output real  dac_weight1_ua,
  output real  dac_weight2_ua,
  output real  dac_weight3_ua,
  output real  dac_weight4_ua,
  output real  dac_weight5_ua,
  output real  dac_weight6_ua,
  output real  dac_weight7_ua,
  output real  cmp_offset_ua,
  output real  cmp_noise_ua,
  output real  cmp_delay_ns,
  output real  cmp_tau_ns,
  output real  settle_left,
  output real  lat_delay_ns,
  output logic noise_on
);

  localparam int COUNT = 23;

  // KEYS AND IDEAL VALUES
  string names [COUNT] = '{
    "corner_temp_c", "sah_tau_ns", "sah_gain", "sah_offset_mv", "sah_cap_pf",
    "vic_offset_ua", "vic_gm_ua_per_v", "vic_cubic_ua_per_v3",
    "dac_base_ua", "dac_weight0_ua", "dac_weight1_ua", "dac_weight2_ua", "dac_weight3_ua",
    "dac_weight4_ua", "dac_weight5_ua", "dac_weight6_ua", "dac_weight7_ua",
    "cmp_offset_ua", "cmp_noise_ua", "cmp_delay_ns", "cmp_tau_ns", "settle_left",
    "lat_delay_ns"
  };
  real ideal [COUNT] = '{
    27.0, 2.0, 1.0, 0.0, 1.0,
    0.0, 426.0, 0.0,
    -255.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0,
    0.0, 0.1, 2.0, 0.2, 0.0,
    0.0
  };
  real value [COUNT];
  bit  seen  [COUNT];

  // TEXT HELPERS
  function automatic bit blank(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // A decimal number with optional sign, fraction and exponent, and nothing else.
  function automatic bit numeric(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && digit(text[position])) begin position++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int key_index(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  // READER
  task automatic read_file(string path);
    int    file;
    int    number = 0;
    int    index;
    int    split;
    string line;
    string name;
    string text;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "params: cannot open %s", path);
    while ($fgets(line, file) != 0) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          if (position == 0) line = "";
          else line = line.substr(0, position - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;

      split = -1;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "=") begin
          split = position;
          break;
        end
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "params: %s:%0d: expected name = value", path, number);
      name = trim(line.substr(0, split - 1));
      text = trim(line.substr(split + 1, line.len() - 1));

      index = key_index(name);
      if (index < 0) $fatal(1, "params: %s:%0d: unknown key %s", path, number, name);
      if (seen[index]) $fatal(1, "params: %s:%0d: %s given twice", path, number, name);
      if (!numeric(text)) $fatal(1, "params: %s:%0d: %s = %s is not a number", path, number, name, text);
      seen[index] = 1'b1;
      value[index] = text.atoreal();
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "params: %s: %s is missing", path, names[index]);
  endtask

  // Physical bounds only: a time constant, capacitance or noise below zero is a broken file.
  task automatic check_ranges();
    if (value[key_index("corner_temp_c")] <= -273.15) $fatal(1, "params: corner_temp_c below 0 K");
    if (value[key_index("sah_tau_ns")] <= 0.0)        $fatal(1, "params: sah_tau_ns must be positive");
    if (value[key_index("sah_cap_pf")] <= 0.0)        $fatal(1, "params: sah_cap_pf must be positive");
    if (value[key_index("cmp_noise_ua")] < 0.0)       $fatal(1, "params: cmp_noise_ua is negative");
    if (value[key_index("cmp_tau_ns")] < 0.0)         $fatal(1, "params: cmp_tau_ns is negative");
    if (value[key_index("settle_left")] <= -1.0 || value[key_index("settle_left")] >= 1.0)
      $fatal(1, "params: settle_left must lie between -1 and 1");
    if (value[key_index("lat_delay_ns")] < 0.0)       $fatal(1, "params: lat_delay_ns is negative");
  endtask

  // LOAD
  string path;

  initial begin
    if (!$value$plusargs("params=%s", path)) path = "ideal";
    if (path == "ideal") begin
      for (int index = 0; index < COUNT; index++) value[index] = ideal[index];
    end else begin
      read_file(path);
    end
    check_ranges();
    noise_on = !$test$plusargs("no_noise");

    corner_temp_c       = value[0];
    sah_tau_ns          = value[1];
    sah_gain            = value[2];
    sah_offset_mv       = value[3];
    sah_cap_pf          = value[4];
    vic_offset_ua       = value[5];
    vic_gm_ua_per_v     = value[6];
    vic_cubic_ua_per_v3 = value[7];
    dac_base_ua         = value[8];
    dac_weight0_ua      = value[9];
    dac_weight1_ua      = value[10];
    dac_weight2_ua      = value[11];
    dac_weight3_ua      = value[12];
    dac_weight4_ua      = value[13];
    dac_weight5_ua      = value[14];
    dac_weight6_ua      = value[15];
    dac_weight7_ua      = value[16];
    cmp_offset_ua       = value[17];
    cmp_noise_ua        = value[18];
    cmp_delay_ns        = value[19];
    cmp_tau_ns          = value[20];
    settle_left         = value[21];
    lat_delay_ns        = value[22];
  end

endmodule
