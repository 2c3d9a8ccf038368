`timescale 1ns/1ps

// Real-number model of the polar_pa amplitude path, after the equivalent baseband model of Kopta
// et al., "A 2.4-GHz low power polar transmitter for wireless body area network applications",
// section 3. The envelope code picks a cascode gate voltage from the code table, and vg follows it
// through a first-order pole whose rate is clipped at the slew limit. The AM-AM and AM-PM tables then
// give the carrier's amplitude and phase at rfout for that vg, interpolated linearly. The phase word
// that env_if sends with the code is added to the phase at once, as the phase modulator applies it.
module polar_pa_model #(parameter real STEP_NS = 1.0, parameter real PHASE_LSB_DEG = 0.25) (
  input  logic [3:0] d,          // envelope code at the DAC pins d3..d0
  input  logic [7:0] word,       // phase word with the code, two's complement, PHASE_LSB_DEG a step
  output real        amplitude,  // carrier amplitude at rfout, volts peak, into 50 ohm
  output real        phase       // carrier phase at rfout against the zero-code state, degrees
);

  localparam int CODES = 16;
  localparam int MAX_POINTS = 1024;

  real code_vg [CODES];
  bit  code_given [CODES];
  real point_vg [MAX_POINTS];
  real point_amplitude [MAX_POINTS];
  real point_phase [MAX_POINTS];
  int  points;

  real pole_ns;
  real slew_v_per_us;
  bit  pole_given;
  bit  slew_given;

  real vg;
  real vg_target;
  real phase_zero;
  real settle_share;
  real largest_step;

  // Table file

  string path;
  int    line_number;

  function automatic real number(input string text);
    real value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, text);
    return value;
  endfunction

  function automatic void expect_fields(input string key, input int count, input int wanted);
    if (count != wanted)
      $fatal(1, "%s:%0d: %s takes %0d values, found %0d", path, line_number, key, wanted - 1, count - 1);
  endfunction

  task automatic read_scalar(input string key, input int count, input string text, inout bit given,
                             output real value);
    expect_fields(key, count, 2);
    if (given)
      $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
    value = number(text);
    if (value < 0.0)
      $fatal(1, "%s:%0d: %s must not be negative", path, line_number, key);
    given = 1;
  endtask

  task automatic read_tables();
    int    file;
    int    count;
    int    code;
    real   value;
    string line;
    string key;
    string first;
    string second;
    string third;
    string fourth;
    string fifth;

    if (!$value$plusargs("tables=%s", path))
      $fatal(1, "polar_pa_model: no +tables=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "polar_pa_model: cannot open the tables file '%s'", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %s %s %s %s %s", key, first, second, third, fourth, fifth);
      if (count <= 0 || key.substr(0, 0) == "#")
        continue;

      if (key == "pole_ns") begin
        read_scalar(key, count, first, pole_given, pole_ns);
      end else if (key == "slew_v_per_us") begin
        read_scalar(key, count, first, slew_given, slew_v_per_us);
      end else if (key == "code") begin
        expect_fields(key, count, 3);
        value = number(first);
        code = $rtoi(value);
        if (value != code || code < 0 || code >= CODES)
          $fatal(1, "%s:%0d: '%s' is not a code from 0 to %0d", path, line_number, first, CODES - 1);
        if (code_given[code])
          $fatal(1, "%s:%0d: code %0d given twice", path, line_number, code);
        code_vg[code] = number(second);
        code_given[code] = 1;
      end else if (key == "point") begin
        expect_fields(key, count, 4);
        if (points == MAX_POINTS)
          $fatal(1, "%s:%0d: more than %0d points", path, line_number, MAX_POINTS);
        point_vg[points] = number(first);
        point_amplitude[points] = number(second);
        point_phase[points] = number(third);
        if (points > 0 && point_vg[points] <= point_vg[points - 1])
          $fatal(1, "%s:%0d: point vg does not strictly rise (%g after %g)", path, line_number,
                 point_vg[points], point_vg[points - 1]);
        points++;
      end else begin
        $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      end
    end
    $fclose(file);

    if (!pole_given)
      $fatal(1, "%s: no pole_ns", path);
    if (!slew_given)
      $fatal(1, "%s: no slew_v_per_us", path);
    for (int index = 0; index < CODES; index++)
      if (!code_given[index])
        $fatal(1, "%s: code %0d is missing", path, index);
    if (points < 2)
      $fatal(1, "%s: %0d point(s), at least 2 are needed", path, points);
  endtask

  // AM-AM and AM-PM at one vg, clamped at the table's ends. The segment is kept from the last
  // call, because vg moves little between steps and a search from the start cost most of the run.

  int segment;

  task automatic lookup(input real gate, output real carrier, output real angle);
    real share;
    while (segment > 0 && gate < point_vg[segment])
      segment--;
    while (segment < points - 2 && gate > point_vg[segment + 1])
      segment++;
    share = (gate - point_vg[segment]) / (point_vg[segment + 1] - point_vg[segment]);
    if (share < 0.0)
      share = 0.0;
    else if (share > 1.0)
      share = 1.0;
    carrier = point_amplitude[segment] + share * (point_amplitude[segment + 1] - point_amplitude[segment]);
    angle = point_phase[segment] + share * (point_phase[segment + 1] - point_phase[segment]);
  endtask

  real offset;

  task automatic drive_outputs();
    real carrier;
    real angle;
    lookup(vg, carrier, angle);
    amplitude = carrier;
    phase = angle - phase_zero + offset;
  endtask

  // Envelope pole and slew

  initial begin
    real carrier;
    real step;

    if (STEP_NS <= 0.0)
      $fatal(1, "polar_pa_model: STEP_NS must be positive");
    read_tables();

    // Exact step of a first-order pole over STEP_NS with the target held
    settle_share = pole_ns > 0.0 ? 1.0 - $exp(-STEP_NS / pole_ns) : 1.0;
    largest_step = slew_v_per_us * STEP_NS * 1.0e-3;
    lookup(code_vg[0], carrier, phase_zero);

    // vg starts at code 0, where the stage rests with the DAC off
    vg = code_vg[0];
    vg_target = vg;
    offset = 0.0;
    drive_outputs();

    forever begin
      #(STEP_NS);
      // An unknown code (before reset) leaves the DAC where it was
      if (!$isunknown(d))
        vg_target = code_vg[d];
      // An unknown word leaves the modulator's offset where it was
      if (!$isunknown(word))
        offset = PHASE_LSB_DEG * $signed(word);
      step = settle_share * (vg_target - vg);
      if (slew_v_per_us > 0.0 && step > largest_step)
        step = largest_step;
      else if (slew_v_per_us > 0.0 && step < -largest_step)
        step = -largest_step;
      vg = vg + step;
      drive_outputs();
    end
  end

endmodule
