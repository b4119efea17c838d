// Real-number model of saicds_pga that settles one differential output sample a clock.
`timescale 1ns / 1ps

module saicds_pga #(
  parameter string PARAMS_KEY = "params"  // plusarg that names the parameter file
) (
  input  logic CLK,    // p1 high, p2 low
  input  logic RANGE,  // low for gain 8, high for gain 2
  input  logic G32,    // high for gain 32, whatever RANGE is
  input  logic rst_n,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  output logic valid
);

  localparam int TABLE_SIZE = 80;
  localparam int RANGES = 3;
  localparam int SCALARS = 17;
  localparam real RESOLUTION = 1e-12;  // V, where the bisection stops

  // RANGE INDEX
  localparam int GAIN8 = 0;
  localparam int GAIN2 = 1;
  localparam int GAIN32 = 2;

  // PARAMETERS BY RANGE INDEX
  // Gains 8 and 2 share one tau and one pair of clip levels, gain 32 has its own.
  real gain [0:RANGES-1];
  real beta [0:RANGES-1];
  real vos [0:RANGES-1];
  real tau [0:RANGES-1];
  real clip_high [0:RANGES-1];
  real clip_low [0:RANGES-1];
  real dead_time, vcm;
  real table_vout [0:RANGES-1][0:TABLE_SIZE-1];
  real table_a [0:RANGES-1][0:TABLE_SIZE-1];
  real table_error [0:RANGES-1][0:TABLE_SIZE-1];  // integral of dv/A from the first point
  real error_at_zero [0:RANGES-1];
  int  table_count [0:RANGES-1];
  bit  table_even [0:RANGES-1];  // no negative vout, read at |vout|

  // SAMPLING STATE
  logic clock_was;
  bit   armed, pending, spoiled, fault;
  int   range_p1, sample_range;
  real  sample_vin, p2_start;
  int   fault_reports;

  // PARAMETER FILE
  string params_file;
  int    line_number;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  // Keys 0 to 9 must be above zero, 10 and 11 below zero, 12 not below zero
  function automatic string scalar_name(int index);
    case (index)
      0: return "g8";
      1: return "g2";
      2: return "g32";
      3: return "beta8";
      4: return "beta2";
      5: return "beta32";
      6: return "tau";
      7: return "tau32";
      8: return "clip_high";
      9: return "clip_high32";
      10: return "clip_low";
      11: return "clip_low32";
      12: return "dead_time";
      13: return "vos8";
      14: return "vos2";
      15: return "vos32";
      default: return "vcm";
    endcase
  endfunction

  // Icarus 13 stops at run time on a case statement over a string, so plain comparisons are used.
  function automatic int table_side(string key);
    if (key == "a8") return GAIN8;
    if (key == "a2") return GAIN2;
    if (key == "a32") return GAIN32;
    return -1;
  endfunction

  function automatic int selected_range(logic range_pin, logic g32_pin);
    if (g32_pin) return GAIN32;
    return range_pin ? GAIN2 : GAIN8;
  endfunction

  function automatic real number(string token);
    real value;
    string tail;
    if ($sscanf(token, "%f%s", value, tail) != 1)
      $fatal(1, "%s:%0d: '%s' is not a number", params_file, line_number, token);
    if (!finite(value))
      $fatal(1, "%s:%0d: '%s' is not finite", params_file, line_number, token);
    return value;
  endfunction

  task automatic add_point(int side, real vout, real a);
    int index;
    if (table_count[side] == TABLE_SIZE)
      $fatal(1, "%s:%0d: more than %0d points in the A table", params_file, line_number, TABLE_SIZE);
    if (a <= 0.0)
      $fatal(1, "%s:%0d: A must be above zero", params_file, line_number);

    // insertion keeps the table sorted by vout
    index = table_count[side];
    while (index > 0 && table_vout[side][index - 1] > vout) begin
      table_vout[side][index] = table_vout[side][index - 1];
      table_a[side][index] = table_a[side][index - 1];
      index--;
    end
    if (index > 0 && table_vout[side][index - 1] == vout)
      $fatal(1, "%s:%0d: vout %g is in the A table twice", params_file, line_number, vout);
    table_vout[side][index] = vout;
    table_a[side][index] = a;
    table_count[side]++;
  endtask

  task automatic read_params;
    string line, key, first, second, extra;
    real value [0:SCALARS-1];
    bit seen [0:SCALARS-1];
    int file, tokens, hash, index, side;

    if (!$value$plusargs({PARAMS_KEY, "=%s"}, params_file))
      $fatal(1, "saicds_pga: no parameter file, give +%s=FILE", PARAMS_KEY);
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "saicds_pga: cannot open parameter file '%s'", params_file);

    line_number = 0;
    for (side = 0; side < RANGES; side++) table_count[side] = 0;
    for (index = 0; index < SCALARS; index++) seen[index] = 0;

    while ($fgets(line, file)) begin
      line_number++;
      hash = -1;
      for (index = line.len() - 1; index >= 0; index--)
        if (line[index] == "#") hash = index;
      if (hash >= 0) line = line.substr(0, hash - 1);
      tokens = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (tokens <= 0) continue;

      side = table_side(key);
      if (side >= 0) begin
        if (tokens != 3)
          $fatal(1, "%s:%0d: expected '%s vout A'", params_file, line_number, key);
        add_point(side, number(first), number(second));
        continue;
      end

      index = -1;
      for (int scan = 0; scan < SCALARS; scan++)
        if (key == scalar_name(scan)) index = scan;
      if (index < 0)
        $fatal(1, "%s:%0d: unknown key '%s'", params_file, line_number, key);
      if (tokens != 2)
        $fatal(1, "%s:%0d: expected '%s value'", params_file, line_number, key);
      if (seen[index])
        $fatal(1, "%s:%0d: '%s' is given twice", params_file, line_number, key);
      value[index] = number(first);
      seen[index] = 1;
      if (index <= 9) begin
        if (value[index] <= 0.0)
          $fatal(1, "%s:%0d: '%s' must be above zero", params_file, line_number, key);
      end else if (index <= 11) begin
        if (value[index] >= 0.0)
          $fatal(1, "%s:%0d: '%s' must be below zero", params_file, line_number, key);
      end else if (index == 12 && value[index] < 0.0)
        $fatal(1, "%s:%0d: '%s' must not be below zero", params_file, line_number, key);
    end
    $fclose(file);

    for (index = 0; index < SCALARS; index++)
      if (!seen[index]) $fatal(1, "%s: '%s' is missing", params_file, scalar_name(index));
    if (table_count[GAIN8] == 0) $fatal(1, "%s: no 'a8' line", params_file);
    if (table_count[GAIN2] == 0) $fatal(1, "%s: no 'a2' line", params_file);
    if (table_count[GAIN32] == 0) $fatal(1, "%s: no 'a32' line", params_file);

    gain = '{value[0], value[1], value[2]};
    beta = '{value[3], value[4], value[5]};
    tau = '{value[6], value[6], value[7]};
    clip_high = '{value[8], value[8], value[9]};
    clip_low = '{value[10], value[10], value[11]};
    dead_time = value[12];
    vos = '{value[13], value[14], value[15]};
    vcm = value[16];

    // running integral of dv/A at each point
    for (side = 0; side < RANGES; side++) begin
      table_even[side] = table_vout[side][0] >= 0.0;
      table_error[side][0] = 0.0;
      for (index = 1; index < table_count[side]; index++)
        table_error[side][index] = table_error[side][index - 1]
                                   + segment_error(side, index - 1, table_vout[side][index] - table_vout[side][index - 1]);
      error_at_zero[side] = from_first(side, 0.0);
    end
  endtask

  initial begin
    read_params();
    outp = vcm;
    outn = vcm;
    valid = 0;
  end

  // OTA INPUT ERROR
  // A is taken as log-linear between the points of a table and as constant beyond its ends.
  function automatic real segment_error(int side, int index, real distance);
    real first, rate;
    first = table_a[side][index];
    if (table_a[side][index + 1] == first) return distance / first;
    rate = $ln(table_a[side][index + 1] / first) / (table_vout[side][index + 1] - table_vout[side][index]);
    return (1.0 - $exp(-rate * distance)) / (rate * first);
  endfunction

  function automatic real from_first(int side, real level);
    int low, high, middle, last;
    last = table_count[side] - 1;
    if (level <= table_vout[side][0]) return (level - table_vout[side][0]) / table_a[side][0];
    if (level >= table_vout[side][last])
      return table_error[side][last] + (level - table_vout[side][last]) / table_a[side][last];
    low = 0;
    high = last;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_vout[side][middle] <= level) low = middle;
      else high = middle;
    end
    return table_error[side][low] + segment_error(side, low, level - table_vout[side][low]);
  endfunction

  // Differential OTA input that holds the output at vout, the integral of dv/A from zero
  function automatic real input_error(real vout, int range);
    if (table_even[range] && vout < 0.0) return error_at_zero[range] - from_first(range, -vout);
    return from_first(range, vout) - error_at_zero[range];
  endfunction

  // CLOSED-LOOP SAMPLE
  // The static output solves vout (1 + 1/(A(vout) beta)) = G vin with the large-signal
  // A(vout) = vout / error(vout), that is vout + error(vout) / beta = G vin. The left side rises
  // with vout, so bisection between 0 and G vin finds the one root.
  function automatic real static_output(real vin, int range);
    real target, low, high, middle;
    target = gain[range] * vin;
    low = target < 0.0 ? target : 0.0;
    high = target < 0.0 ? 0.0 : target;
    while (high - low > RESOLUTION) begin
      middle = (low + high) / 2.0;
      if (middle + input_error(middle, range) / beta[range] > target) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // t2 is the part of the model's own p2 that the OTA has for settling
  function automatic real settled(real vin, int range, real t2);
    real vout;
    vout = static_output(vin, range) * (t2 > 0.0 ? 1.0 - $exp(-t2 / tau[range]) : 0.0) + gain[range] * vos[range];
    if (vout > clip_high[range]) return clip_high[range];
    if (vout < clip_low[range]) return clip_low[range];
    return vout;
  endfunction

  // PHASES, RESET AND BAD INPUTS
  always @(CLK, RANGE, G32, rst_n, inp, inn) begin
    bit rising, falling;
    real vout;
    rising = clock_was === 1'b0 && CLK === 1'b1;
    falling = clock_was === 1'b1 && CLK === 1'b0;
    clock_was = CLK;

    // An unknown control or a non-finite input spoils the sample in flight, whatever the phase,
    // and the outputs stay NaN until a whole clean cycle has delivered a new one. Icarus 13
    // gives $isunknown of a concatenation as 1 for clean bits, so the XOR reduction is used.
    if ((^{CLK, RANGE, G32, rst_n}) === 1'bx || !finite(inp) || !finite(inn)) begin
      if (!fault) begin
        fault_reports++;
        $error("saicds_pga: CLK %b RANGE %b G32 %b rst_n %b inp %g inn %g, outputs set to NaN",
               CLK, RANGE, G32, rst_n, inp, inn);
      end
      fault = 1;
      spoiled = 1;
      outp = not_a_number();
      outn = not_a_number();
    end else begin
      fault = 0;
      if (!rst_n) begin
        armed = 0;
        pending = 0;
        spoiled = 0;
        outp = vcm;
        outn = vcm;
        valid = 0;
      end else begin
        // end of p2: deliver, then take RANGE and G32 for the new p1
        if (rising) begin
          if (pending) begin
            // $realtime counts ns in this module
            vout = spoiled ? not_a_number()
                   : settled(sample_vin, sample_range, ($realtime - p2_start) * 1e-9 - dead_time);
            outp = vcm + vout / 2.0;
            outn = vcm - vout / 2.0;
            valid = 1;
            pending = 0;
          end
          spoiled = 0;
          range_p1 = selected_range(RANGE, G32);
          armed = 1;
        end

        // end of p1: sample the input
        if (falling && armed) begin
          sample_vin = inp - inn;
          sample_range = range_p1;
          p2_start = $realtime;
          pending = 1;
          armed = 0;
        end
      end
    end
  end

endmodule
