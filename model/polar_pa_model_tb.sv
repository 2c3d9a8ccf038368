`timescale 1ns/1ps

// Plays a list of envelope codes into polar_pa_model and records its outputs. Code k is applied
// k periods plus half a model step from the start, off the model's update grid, and is sampled
// SAMPLES times over its period, the last sample just before the next code.
module polar_pa_model_tb #(parameter real STEP_NS = 1.0);

  logic [3:0] d;
  real        amplitude;
  real        phase;

  polar_pa_model #(.STEP_NS(STEP_NS)) dut (.d(d), .word(8'd0), .amplitude(amplitude), .phase(phase));

  initial begin
    string codes_path;
    string out_path;
    string line;
    string field;
    string rest;
    real   period_ns;
    real   start_ns;
    real   due_ns;
    int    samples;
    int    codes_file;
    int    out_file;
    int    code;
    int    count;
    int    index;
    int    line_number;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "polar_pa_model_tb: no +codes=PATH given");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "polar_pa_model_tb: no +out=PATH given");
    if (!$value$plusargs("period_ns=%f", period_ns) || period_ns <= STEP_NS)
      $fatal(1, "polar_pa_model_tb: +period_ns must be given and longer than a model step");
    if (!$value$plusargs("samples=%d", samples) || samples < 1)
      $fatal(1, "polar_pa_model_tb: +samples must be given and at least 1");

    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "polar_pa_model_tb: cannot open the codes file '%s'", codes_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "polar_pa_model_tb: cannot write '%s'", out_path);

    // The model reads its tables at time 0; the first code follows half a step later
    d = 4'd0;
    start_ns = 0.5 * STEP_NS;
    index = 0;
    line_number = 0;
    while ($fgets(line, codes_file) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %s", field, rest);
      if (count <= 0)
        continue;
      if (count != 1 || $sscanf(field, "%d%s", code, rest) != 1 || code < 0 || code > 15)
        $fatal(1, "%s:%0d: '%s' is not a code from 0 to 15", codes_path, line_number, line);

      #(start_ns + index * period_ns - $realtime);
      d = code[3:0];
      for (int sample = 1; sample <= samples; sample++) begin
        due_ns = start_ns + (index + real'(sample) / samples) * period_ns;
        #(due_ns - $realtime);
        $fwrite(out_file, "%.6f %0d %.9e %.9e\n", $realtime, code, amplitude, phase);
      end
      index++;
    end
    $fclose(codes_file);
    $fclose(out_file);
    if (index == 0)
      $fatal(1, "%s: no codes", codes_path);
    $finish;
  end

endmodule
