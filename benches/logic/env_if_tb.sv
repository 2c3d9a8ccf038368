`timescale 1ns/1ps

// Self-checking testbench of env_if driving the amplitude model
module env_if_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int CYCLES = 400;
  // Bits may move this long after their clock edge, and this far apart
  localparam real EDGE_WINDOW_NS = 1.0;
  localparam real BIT_SKEW_NS = 0.1;
  // The model's amplitude must be within AMPLITUDE_TOLERANCE_V of its table
  // SETTLE_NS after d changes
  localparam real SETTLE_NS = 80.0;
  localparam real AMPLITUDE_TOLERANCE_V = 2e-3;

  logic clk, rst_n, tx_en;
  logic [3:0] code, d;
  real amplitude, phase;

  env_if dut (.clk(clk), .rst_n(rst_n), .tx_en(tx_en), .code(code), .d(d));
  polar_pa_model model (.d(d), .amplitude(amplitude), .phase(phase));

  // Model tables, read here too for the expected amplitude
  real code_vg [0:15];
  real point_vg [$];
  real point_amplitude [$];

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
      end
    end
    $fclose(fd);
    if (seen != 16'hffff || point_vg.size() < 2)
      $fatal(1, "env_if_tb: %s lacks codes or points", path);
  endtask

  function automatic real table_amplitude(input logic [3:0] value);
    real vg;
    int last;
    vg = code_vg[value];
    last = point_vg.size() - 1;
    if (vg <= point_vg[0])
      return point_amplitude[0];
    for (int i = 1; i <= last; i++)
      if (vg <= point_vg[i])
        return point_amplitude[i - 1] + (point_amplitude[i] - point_amplitude[i - 1])
               * (vg - point_vg[i - 1]) / (point_vg[i] - point_vg[i - 1]);
    return point_amplitude[last];
  endfunction

  // Check counters
  int failures = 0;
  int value_checks = 0, reset_checks = 0, timing_checks = 0, amplitude_checks = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // Reference
  logic [3:0] expected;
  real last_edge = -1.0e9, last_reset = -1.0e9, last_change = 0.0;

  // Timing of every change of d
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
    if (!rst_n) begin
      reset_checks++;
      if (d !== 4'd0)
        fail($sformatf("d = %b in reset", d));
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

  // Reset asserted between edges clears d at once
  task automatic assert_reset();
    rst_n = 1'b0;
    last_reset = $realtime;
    expected = 4'd0;
    #0.5 check_value("reset asserted");
  endtask

  // Stimulus, one cycle at a time, at fixed offsets from each rising edge
  int seed = 20251;
  int cycle;
  real cycle_start;

  task automatic wait_until(input real offset);
    #(cycle_start + offset - $realtime);
  endtask

  initial begin
    read_tables();
    clk = 1'b0;
    tx_en = 1'b0;
    code = 4'd0;
    rst_n = 1'bx;
    #1 assert_reset();

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      cycle_start = PERIOD_NS * (cycle + 1);
      wait_until(-1.0);
      check_amplitude();

      // The reference takes what the register sees at the edge
      wait_until(0.0);
      if (rst_n)
        expected = tx_en ? code : 4'd0;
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

      // A new code every cycle; in some cycles a second code and a short tx_en pulse,
      // which the register must not see
      code = $random(seed);
      if (cycle % 7 == 3) begin
        wait_until(70.0);
        code = $random(seed);
        tx_en = ~tx_en;
        wait_until(75.0);
        tx_en = ~tx_en;
      end
      wait_until(90.0);
      check_value("mid-cycle");
    end

    #PERIOD_NS;
    if (value_checks < CYCLES || reset_checks == 0 || timing_checks == 0 || amplitude_checks < CYCLES / 2)
      fail($sformatf("too few checks ran: %0d values, %0d in reset, %0d bit changes, %0d amplitudes",
                     value_checks, reset_checks, timing_checks, amplitude_checks));
    $display("checks: %0d values, %0d in reset, %0d bit changes, %0d amplitudes",
             value_checks, reset_checks, timing_checks, amplitude_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
