`timescale 1ns/1ps

// Plays a symbol stream through env_if into polar_pa_model on the envelope clock and records the
// model's output SAMPLES times each clock. The stream's own carrier phase is registered on the same
// edge as its code, as the phase modulator would take it.
module polar_pa_stream_tb #(parameter real STEP_NS = 1.0, parameter real CLOCK_NS = 100.0);

  localparam int CODES = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tx_en = 1'b0;
  logic [3:0] code = 4'd0;
  logic       table_we = 1'b0;
  logic [3:0] table_addr = 4'd0;
  logic [7:0] table_wdata = 8'd0;
  logic [3:0] d;
  logic [7:0] word;
  logic [7:0] table_rdata;
  real        amplitude;
  real        phase;
  real        carrier_phase = 0.0;
  real        carrier_phase_sent = 0.0;

  env_if envelope (.clk(clk), .rst_n(rst_n), .tx_en(tx_en), .code(code), .table_we(table_we),
                   .table_addr(table_addr), .table_wdata(table_wdata), .d(d), .phase(word),
                   .table_rdata(table_rdata));
  polar_pa_model #(.STEP_NS(STEP_NS)) model (.d(d), .word(word), .amplitude(amplitude), .phase(phase));

  // Edges sit half a model step off the model's update grid, so the model never samples d on an edge
  initial begin
    #(0.5 * STEP_NS);
    forever begin
      #(0.5 * CLOCK_NS) clk = 1'b1;
      #(0.5 * CLOCK_NS) clk = 1'b0;
    end
  end

  always @(posedge clk)
    carrier_phase_sent <= carrier_phase;

  // Input files

  function automatic string trimmed(input string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == "\r"))
      last--;
    return line.substr(0, last);
  endfunction

  // $sscanf's %d takes x and z as digits, so whole numbers are checked by hand
  function automatic bit whole(input string text, input bit signed_ok);
    int first;
    first = signed_ok && text.len() > 1 && text.substr(0, 0) == "-" ? 1 : 0;
    if (text.len() == first)
      return 0;
    for (int index = first; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9")
        return 0;
    return 1;
  endfunction

  int    stream_codes [$];
  real   stream_phases [$];
  int    table_words [CODES];
  bit    write_table;

  task automatic read_stream(input string path);
    int    file;
    int    line_number;
    int    value;
    real   angle;
    string line;
    string first;
    string second;
    string rest;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "polar_pa_stream_tb: cannot open the stream file '%s'", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", first) <= 0 || first.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%s %s %s", first, second, rest) != 2 || !whole(first, 0) || first.len() > 2
          || $sscanf(first, "%d", value) != 1 || value >= CODES
          || $sscanf(second, "%f%s", angle, rest) != 1 || angle != angle)
        $fatal(1, "%s:%0d: '%s' is not a code from 0 to %0d and a phase in degrees", path, line_number,
               trimmed(line), CODES - 1);
      stream_codes.push_back(value);
      stream_phases.push_back(angle);
    end
    $fclose(file);
    if (stream_codes.size() == 0)
      $fatal(1, "%s: no samples", path);
  endtask

  task automatic read_words(input string path);
    int    file;
    int    line_number;
    int    count;
    int    value;
    string line;
    string first;
    string rest;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "polar_pa_stream_tb: cannot open the words file '%s'", path);
    line_number = 0;
    count = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", first) <= 0 || first.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%s %s", first, rest) != 1 || !whole(first, 1) || first.len() > 4
          || $sscanf(first, "%d", value) != 1 || value < -128 || value > 127)
        $fatal(1, "%s:%0d: '%s' is not a phase word from -128 to 127", path, line_number,
               trimmed(line));
      if (count == CODES)
        $fatal(1, "%s:%0d: more than %0d words", path, line_number, CODES);
      table_words[count] = value;
      count++;
    end
    $fclose(file);
    if (count != CODES)
      $fatal(1, "%s: %0d words, %0d expected", path, count, CODES);
  endtask

  initial begin
    string stream_path;
    string words_path;
    string out_path;
    int    samples;
    int    out_file;
    real   edge_ns;

    if (!$value$plusargs("stream=%s", stream_path))
      $fatal(1, "polar_pa_stream_tb: no +stream=PATH given");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "polar_pa_stream_tb: no +out=PATH given");
    if (!$value$plusargs("samples=%d", samples) || samples < 1 || CLOCK_NS / samples < STEP_NS
        || CLOCK_NS / samples / STEP_NS != $floor(CLOCK_NS / samples / STEP_NS))
      $fatal(1, "polar_pa_stream_tb: +samples must be given and space the samples by whole model steps");
    write_table = $value$plusargs("words=%s", words_path);
    read_stream(stream_path);
    if (write_table)
      read_words(words_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "polar_pa_stream_tb: cannot write '%s'", out_path);

    // Reset restores the default table
    @(negedge clk);
    rst_n = 1'b1;
    tx_en = 1'b1;

    // Table through the register port
    if (write_table) begin
      for (int entry = 0; entry < CODES; entry++) begin
        @(negedge clk);
        table_we = 1'b1;
        table_addr = 4'(entry);
        table_wdata = 8'(table_words[entry]);
      end
      @(negedge clk);
      table_we = 1'b0;
    end

    // Table read back, as it is played
    table_addr = 4'd0;
    for (int entry = 0; entry < CODES; entry++) begin
      @(negedge clk);
      $fwrite(out_file, "word %0d %0d\n", entry, $signed(table_rdata));
      table_addr = 4'(entry + 1);
    end

    // Stream. Each sample waits at env_if's input for the next edge, and is recorded in the middle
    // of each of its clock's parts, a quarter of a model step late to keep off the update grid.
    for (int index = 0; index < stream_codes.size(); index++) begin
      code = 4'(stream_codes[index]);
      carrier_phase = stream_phases[index];
      @(posedge clk);
      edge_ns = $realtime;
      for (int sample = 0; sample < samples; sample++) begin
        #(edge_ns + (sample + 0.5) * CLOCK_NS / samples + 0.25 * STEP_NS - $realtime);
        $fwrite(out_file, "sample %0d %0d %.4f %0d %0d %.9e %.9e %.9e\n", index, sample, $realtime, d,
                $signed(word), amplitude, phase, carrier_phase_sent);
      end
    end
    $fclose(out_file);
    $finish;
  end

endmodule
