`timescale 1ns/1ps

// Self-checking testbench of env_if driving the amplitude model
module env_if_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int CYCLES = 400;
  // Bits may move this long after their clock edge, and this far apart
  localparam real EDGE_WINDOW_NS = 1.0;
  localparam real BIT_SKEW_NS = 0.1;
  // The model's amplitude must be within AMPLITUDE_TOLERANCE_V of its table, and its phase within
  // PHASE_TOLERANCE_DEG of the table's phase plus the word, SETTLE_NS after d or the word changes
  localparam real SETTLE_NS = 80.0;
  localparam real AMPLITUDE_TOLERANCE_V = 2e-3;
  localparam real PHASE_TOLERANCE_DEG = 0.01;
  localparam real WORD_LSB_DEG = 0.25;

  logic clk, rst_n, tx_en, table_we;
  logic [3:0] code, d, table_addr;
  logic [7:0] table_wdata, phase, table_rdata;
  real amplitude, carrier_phase;

  env_if dut (.clk(clk), .rst_n(rst_n), .tx_en(tx_en), .code(code), .table_we(table_we),
              .table_addr(table_addr), .table_wdata(table_wdata), .d(d), .phase(phase),
              .table_rdata(table_rdata));
  polar_pa_model model (.d(d), .word(phase), .amplitude(amplitude), .phase(carrier_phase));

  // Model tables, read here too for the expected amplitude and phase
  real code_vg [0:15];
  real point_vg [$];
  real point_amplitude [$];
  real point_phase [$];

  task automatic read_tables();
    string path, line, key;
    int fd, fields, index;
    real vg, value, angle;
    bit [15:0] seen;

    if (!$value$plusargs("tables=%s", path))
      $fatal(1, "env_if_tb: no +tables=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "env_if_tb: cannot open %s", path);
    seen = '0;
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.substr(0, 0) == "#")
        continue;
      if (key == "code") begin
        fields = $sscanf(line, "%s %d %f", key, index, vg);
        if (fields != 3 || index < 0 || index > 15)
          $fatal(1, "env_if_tb: bad line in %s: %s", path, line);
        code_vg[index] = vg;
        seen[index] = 1'b1;
      end else if (key == "point") begin
        fields = $sscanf(line, "%s %f %f %f", key, vg, value, angle);
        if (fields != 4)
          $fatal(1, "env_if_tb: bad line in %s: %s", path, line);
        point_vg.push_back(vg);
        point_amplitude.push_back(value);
        point_phase.push_back(angle);
      end
    end
    $fclose(fd);
    if (seen != 16'hffff || point_vg.size() < 2)
      $fatal(1, "env_if_tb: %s lacks codes or points", path);
  endtask

  function automatic real interpolate(input real vg, input bit want_phase);
    int last;
    real low, high;
    last = point_vg.size() - 1;
    if (vg <= point_vg[0])
      return want_phase ? point_phase[0] : point_amplitude[0];
    for (int i = 1; i <= last; i++)
      if (vg <= point_vg[i]) begin
        low = want_phase ? point_phase[i - 1] : point_amplitude[i - 1];
        high = want_phase ? point_phase[i] : point_amplitude[i];
        return low + (high - low) * (vg - point_vg[i - 1]) / (point_vg[i] - point_vg[i - 1]);
      end
    return want_phase ? point_phase[last] : point_amplitude[last];
  endfunction

  function automatic real table_amplitude(input logic [3:0] value);
    return interpolate(code_vg[value], 1'b0);
  endfunction

  // The model gives its phase against the zero-code state
  function automatic real table_phase(input logic [3:0] value);
    return interpolate(code_vg[value], 1'b1) - interpolate(code_vg[0], 1'b1);
  endfunction

  // Default phase words, from the .param lines that the codes bench includes. Every line is a
  // comment, a .param line or its continuation, and all sixteen words must be there once.
  logic [7:0] default_table [16];

  string tokens [$];

  task automatic split(input string line);
    byte character;
    int start;
    tokens.delete();
    start = 0;
    for (int i = 0; i <= line.len(); i++) begin
      character = i < line.len() ? line[i] : 8'h20;
      if (character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d) begin
        if (i > start)
          tokens.push_back(line.substr(start, i - 1));
        start = i + 1;
      end
    end
  endtask

  function automatic bit digits_only(input string text);
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_words();
    string path, line, token, name, text, rest, suffix;
    int fd, line_number, equals, index, value;
    bit [15:0] seen;
    bit lsb_seen, in_param;
    real lsb;

    if (!$value$plusargs("words=%s", path))
      $fatal(1, "env_if_tb: no +words=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "env_if_tb: cannot open %s", path);
    seen = '0;
    lsb_seen = 1'b0;
    in_param = 1'b0;
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      split(line);
      if (tokens.size() == 0 || tokens[0].substr(0, 0) == "*")
        continue;
      if (tokens[0] == ".param")
        in_param = 1'b1;
      else if (!(tokens[0] == "+" && in_param))
        $fatal(1, "env_if_tb: %s:%0d: not a .param line: %s", path, line_number, line);
      if (tokens.size() < 2)
        $fatal(1, "env_if_tb: %s:%0d: .param without a value", path, line_number);

      for (int i = 1; i < tokens.size(); i++) begin
        token = tokens[i];
        equals = -1;
        for (int j = 0; j < token.len() && equals < 0; j++)
          if (token[j] == "=")
            equals = j;
        if (equals < 1 || equals == token.len() - 1)
          $fatal(1, "env_if_tb: %s:%0d: '%s' is not NAME=VALUE", path, line_number, token);
        name = token.substr(0, equals - 1);
        text = token.substr(equals + 1, token.len() - 1);

        if (name == "pd_lsb_deg") begin
          if (lsb_seen)
            $fatal(1, "env_if_tb: %s:%0d: pd_lsb_deg given twice", path, line_number);
          if ($sscanf(text, "%f%s", lsb, rest) != 1 || lsb != WORD_LSB_DEG)
            $fatal(1, "env_if_tb: %s:%0d: pd_lsb_deg is '%s', env_if's LSB is %0.2f deg", path, line_number,
                   text, WORD_LSB_DEG);
          lsb_seen = 1'b1;
        end else if (name.len() > 8 && name.len() <= 10 && name.substr(0, 7) == "pd_word_"
                     && digits_only(name.substr(8, name.len() - 1))) begin
          suffix = name.substr(8, name.len() - 1);
          index = suffix.atoi();
          if (index > 15)
            $fatal(1, "env_if_tb: %s:%0d: %s names no code", path, line_number, name);
          if (seen[index])
            $fatal(1, "env_if_tb: %s:%0d: %s given twice", path, line_number, name);
          if (!(digits_only(text) || (text[0] == "-" && digits_only(text.substr(1, text.len() - 1))))
              || text.len() > 4)
            $fatal(1, "env_if_tb: %s:%0d: %s is '%s', not a whole number", path, line_number, name, text);
          // atoi takes no sign
          if (text[0] == "-") begin
            suffix = text.substr(1, text.len() - 1);
            value = suffix.atoi();
            value = -value;
          end else begin
            value = text.atoi();
          end
          if (value < -128 || value > 127)
            $fatal(1, "env_if_tb: %s:%0d: %s is %0d, outside -128..127", path, line_number, name, value);
          default_table[index] = 8'(value);
          seen[index] = 1'b1;
        end else begin
          $fatal(1, "env_if_tb: %s:%0d: unknown parameter '%s'", path, line_number, name);
        end
      end
    end
    $fclose(fd);
    if (!lsb_seen)
      $fatal(1, "env_if_tb: %s: no pd_lsb_deg", path);
    for (int code_index = 0; code_index < 16; code_index++)
      if (!seen[code_index])
        $fatal(1, "env_if_tb: %s: pd_word_%0d is missing", path, code_index);
  endtask

  // Check counters
  int failures = 0;
  int value_checks = 0, reset_checks = 0, timing_checks = 0, amplitude_checks = 0;
  int phase_checks = 0, phase_off_checks = 0, phase_reset_checks = 0, read_checks = 0;
  int write_checks = 0, write_read_checks = 0, write_phase_checks = 0, transmit_write_checks = 0;
  int restore_checks = 0, model_phase_checks = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // Reference
  logic [3:0] expected;
  logic [7:0] expected_phase, expected_rdata;
  logic [7:0] reference_table [16];
  real last_edge = -1.0e9, last_reset = -1.0e9, last_change = 0.0, last_word_change = 0.0;

  // Timing of every change of d, phase and table_rdata
  real bit_change [0:3];
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : watch
    always @(d[bit_index]) begin
      bit_change[bit_index] = $realtime;
      last_change = $realtime;
      timing_checks++;
      if (!($realtime - last_edge <= EDGE_WINDOW_NS || $realtime - last_reset <= EDGE_WINDOW_NS))
        fail($sformatf("d[%0d] moved %0.3f ns after the last rising edge", bit_index, $realtime - last_edge));
    end
  end

  always @(phase) begin
    last_word_change = $realtime;
    timing_checks++;
    if (!($realtime - last_edge <= EDGE_WINDOW_NS || $realtime - last_reset <= EDGE_WINDOW_NS))
      fail($sformatf("phase moved %0.3f ns after the last rising edge", $realtime - last_edge));
  end

  always @(table_rdata) begin
    timing_checks++;
    if (!($realtime - last_edge <= EDGE_WINDOW_NS || $realtime - last_reset <= EDGE_WINDOW_NS))
      fail($sformatf("table_rdata moved %0.3f ns after the last rising edge", $realtime - last_edge));
  end

  task automatic check_together();
    real first, last;
    first = 1.0e9;
    last = -1.0e9;
    for (int i = 0; i < 4; i++)
      if (bit_change[i] >= last_edge) begin
        if (bit_change[i] < first) first = bit_change[i];
        if (bit_change[i] > last) last = bit_change[i];
      end
    if (last - first > BIT_SKEW_NS)
      fail($sformatf("bits of d moved %0.3f ns apart", last - first));
  endtask

  task automatic check_value(input string when);
    value_checks++;
    if (d !== expected)
      fail($sformatf("%s: d = %b, expected %b", when, d, expected));
    phase_checks++;
    if (phase !== expected_phase)
      fail($sformatf("%s: phase = %0d for d = %0d, expected %0d", when, $signed(phase), d, $signed(expected_phase)));
    read_checks++;
    if (table_rdata !== expected_rdata)
      fail($sformatf("%s: table_rdata = %0d, expected %0d", when, $signed(table_rdata), $signed(expected_rdata)));
    if (!rst_n) begin
      reset_checks++;
      if (d !== 4'd0)
        fail($sformatf("d = %b in reset", d));
      phase_reset_checks++;
      if (phase !== default_table[0])
        fail($sformatf("phase = %0d in reset, code 0's default word is %0d", $signed(phase), $signed(default_table[0])));
      if (table_rdata !== 8'd0)
        fail($sformatf("table_rdata = %0d in reset", $signed(table_rdata)));
    end
  endtask

  task automatic check_amplitude();
    real want;
    if ($realtime - last_change < SETTLE_NS || $isunknown(d))
      return;
    amplitude_checks++;
    want = table_amplitude(d);
    if (amplitude > want + AMPLITUDE_TOLERANCE_V || amplitude < want - AMPLITUDE_TOLERANCE_V)
      fail($sformatf("amplitude %0.4f V at d = %0d, table %0.4f V", amplitude, d, want));
  endtask

  task automatic check_model_phase();
    real want;
    if ($realtime - last_change < SETTLE_NS || $realtime - last_word_change < SETTLE_NS
        || $isunknown(d) || $isunknown(phase))
      return;
    model_phase_checks++;
    want = table_phase(d) + WORD_LSB_DEG * $signed(phase);
    if (carrier_phase > want + PHASE_TOLERANCE_DEG || carrier_phase < want - PHASE_TOLERANCE_DEG)
      fail($sformatf("model phase %0.4f deg at d = %0d with word %0d, table plus word %0.4f deg",
                     carrier_phase, d, $signed(phase), want));
  endtask

  // Reset asserted between edges clears d, loads code 0's default word and restores the table at once
  task automatic assert_reset();
    rst_n = 1'b0;
    last_reset = $realtime;
    expected = 4'd0;
    expected_phase = default_table[0];
    expected_rdata = 8'd0;
    for (int entry = 0; entry < 16; entry++)
      reference_table[entry] = default_table[entry];
    #0.5 check_value("reset asserted");
  endtask

  // What the registers load at a rising edge, from what they see just before it
  bit restore_read;

  task automatic reference_edge();
    if (!rst_n)
      return;
    expected = tx_en ? code : 4'd0;
    expected_phase = reference_table[expected];
    expected_rdata = reference_table[table_addr];
    if (!tx_en)
      phase_off_checks++;
    if (restore_read) begin
      restore_checks++;
      if (reference_table[table_addr] !== default_table[table_addr])
        fail($sformatf("entry %0d was written since reset, so the restore read proves nothing", table_addr));
    end
    if (table_we) begin
      write_checks++;
      if (tx_en)
        transmit_write_checks++;
      // Every write reads its own entry on the same edge, so it must give the old word
      if (reference_table[table_addr] !== table_wdata) begin
        write_read_checks++;
        if (table_addr == expected)
          write_phase_checks++;
      end
      reference_table[table_addr] = table_wdata;
    end
  endtask

  // Stimulus, one cycle at a time, at fixed offsets from each rising edge
  int seed = 20251;
  int cycle;
  real cycle_start;

  task automatic wait_until(input real offset);
    #(cycle_start + offset - $realtime);
  endtask

  // A word for an entry that differs from both its current and its default word
  function automatic logic [7:0] fresh_word(input logic [3:0] entry);
    logic [7:0] word;
    word = $random(seed);
    while (word == reference_table[entry] || word == default_table[entry])
      word = word + 8'd37;
    return word;
  endfunction

  // Table port for the next edge: sweeps that write every entry, sweeps that read every entry
  // back (after each reset against the default table), and random traffic in between
  localparam int SWEEP = 16;
  int write_sweeps [3] = '{3, 119, 267};
  int read_sweeps [4] = '{19, 103, 251, 336};

  task automatic drive_port();
    restore_read = 1'b0;
    for (int i = 0; i < 3; i++)
      if (cycle >= write_sweeps[i] && cycle < write_sweeps[i] + SWEEP) begin
        table_we = 1'b1;
        table_addr = 4'(cycle - write_sweeps[i]);
        table_wdata = fresh_word(table_addr);
        return;
      end
    for (int i = 0; i < 4; i++)
      if (cycle >= read_sweeps[i] && cycle < read_sweeps[i] + SWEEP) begin
        table_we = 1'b0;
        table_addr = 4'(cycle - read_sweeps[i]);
        table_wdata = $random(seed);
        restore_read = i > 0;
        return;
      end

    // Writes always change their entry, so no entry is back at its default word before a reset
    table_we = ($random(seed) & 3) == 0;
    table_addr = $random(seed);
    table_wdata = table_we ? fresh_word(table_addr) : 8'($random(seed));
    // Now and then a write to the entry of the code that the same edge sends
    if (cycle % 5 == 0) begin
      table_we = 1'b1;
      table_addr = tx_en ? code : 4'd0;
      table_wdata = fresh_word(table_addr);
    end
  endtask

  initial begin
    read_tables();
    read_words();
    clk = 1'b0;
    tx_en = 1'b0;
    code = 4'd0;
    table_we = 1'b0;
    table_addr = 4'd0;
    table_wdata = 8'd0;
    rst_n = 1'bx;
    #1 assert_reset();

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      cycle_start = PERIOD_NS * (cycle + 1);
      wait_until(-1.0);
      check_amplitude();
      check_model_phase();

      // The reference takes what the registers see at the edge
      wait_until(0.0);
      reference_edge();
      clk = 1'b1;
      last_edge = $realtime;
      wait_until(1.0);
      check_value("after the edge");
      check_together();

      // Reset asserted in a few cycles, released at a falling edge later
      wait_until(23.0);
      if (cycle == 100 || cycle == 250 || cycle == 333)
        assert_reset();
      wait_until(50.0);
      clk = 1'b0;
      if (cycle == 2 || cycle == 103 || cycle == 251 || cycle == 336)
        rst_n = 1'b1;

      // tx_en off until cycle 5, then off for two, eleven and three edges
      if (cycle == 5 || cycle == 62 || cycle == 161 || cycle == 303)
        tx_en = 1'b1;
      else if (cycle == 60 || cycle == 150 || cycle == 300)
        tx_en = 1'b0;

      // A new code every cycle; in some cycles a second code, a short tx_en pulse and a short
      // write pulse, which the registers must not see
      code = $random(seed);
      drive_port();
      if (cycle % 7 == 3) begin
        wait_until(70.0);
        code = $random(seed);
        tx_en = ~tx_en;
        table_we = ~table_we;
        wait_until(75.0);
        tx_en = ~tx_en;
        table_we = ~table_we;
      end
      wait_until(90.0);
      check_value("mid-cycle");
    end

    #PERIOD_NS;
    if (value_checks < CYCLES || reset_checks == 0 || timing_checks == 0 || amplitude_checks < CYCLES / 2)
      fail($sformatf("too few checks ran: %0d values, %0d in reset, %0d changes, %0d amplitudes",
                     value_checks, reset_checks, timing_checks, amplitude_checks));
    if (phase_checks < CYCLES || phase_off_checks < 10 || phase_reset_checks == 0 || read_checks < CYCLES
        || restore_checks < 3 * SWEEP || write_checks < 3 * SWEEP || write_read_checks < 3 * SWEEP
        || write_phase_checks < 10 || transmit_write_checks < 2 * SWEEP || model_phase_checks < CYCLES / 2)
      fail($sformatf({"too few table checks ran: %0d phase words, %0d with tx_en low, %0d in reset, ",
                      "%0d reads, %0d restored entries, %0d writes, %0d writes read on their edge, ",
                      "%0d writes to the code sent, %0d writes while transmitting, %0d model phases"},
                     phase_checks, phase_off_checks, phase_reset_checks, read_checks, restore_checks,
                     write_checks, write_read_checks, write_phase_checks, transmit_write_checks,
                     model_phase_checks));
    $display("checks: %0d values, %0d in reset, %0d changes, %0d amplitudes", value_checks, reset_checks,
             timing_checks, amplitude_checks);
    $display({"table checks: %0d phase words, %0d with tx_en low, %0d in reset, %0d reads, ",
              "%0d restored entries, %0d writes, %0d writes read on their edge, %0d writes to the code sent, ",
              "%0d writes while transmitting, %0d model phases"},
             phase_checks, phase_off_checks, phase_reset_checks, read_checks, restore_checks, write_checks,
             write_read_checks, write_phase_checks, transmit_write_checks, model_phase_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
