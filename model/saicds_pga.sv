// Real-number model of saicds_pga that settles one differential output sample a clock.
`timescale 1ns / 1ps

module saicds_pga (
  input  logic CLK,    // p1 high, p2 low
  input  logic RANGE,  // low for gain 8, high for gain 2
  input  logic rst_n,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  output logic valid
);

  localparam int ITERATIONS = 8;
  localparam int TABLE_SIZE = 64;
  localparam int SCALARS = 9;

  // PARAMETERS, INDEX 0 AT GAIN 8 AND 1 AT GAIN 2
  real gain [0:1];
  real beta [0:1];
  real vos, tau, t2, swing, vcm;
  real table_vout [0:1][0:TABLE_SIZE-1];
  real table_a [0:1][0:TABLE_SIZE-1];
  int  table_count [0:1];
  bit  table_even [0:1];  // no negative vout, read at |vout|

  // SAMPLING STATE
  logic clock_was;
  bit   armed, pending, spoiled, fault;
  bit   range_p1, sample_range;
  real  sample_vin;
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

  function automatic string scalar_name(int index);
    case (index)
      0: return "g8";
      1: return "g2";
      2: return "beta8";
      3: return "beta2";
      4: return "vos";
      5: return "tau";
      6: return "t2";
      7: return "swing";
      default: return "vcm";
    endcase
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

    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "saicds_pga: no parameter file, give +params=FILE");
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "saicds_pga: cannot open parameter file '%s'", params_file);

    line_number = 0;
    table_count = '{0, 0};
    for (index = 0; index < SCALARS; index++) seen[index] = 0;

    while ($fgets(line, file)) begin
      line_number++;
      hash = -1;
      for (index = line.len() - 1; index >= 0; index--)
        if (line[index] == "#") hash = index;
      if (hash >= 0) line = line.substr(0, hash - 1);
      tokens = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (tokens <= 0) continue;

      if (key == "a8" || key == "a2") begin
        if (tokens != 3)
          $fatal(1, "%s:%0d: expected '%s vout A'", params_file, line_number, key);
        side = key == "a8" ? 0 : 1;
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
      if (value[index] <= 0.0 && key != "vos" && key != "vcm")
        $fatal(1, "%s:%0d: '%s' must be above zero", params_file, line_number, key);
    end
    $fclose(file);

    for (index = 0; index < SCALARS; index++)
      if (!seen[index]) $fatal(1, "%s: '%s' is missing", params_file, scalar_name(index));
    if (table_count[0] == 0) $fatal(1, "%s: no 'a8' line", params_file);
    if (table_count[1] == 0) $fatal(1, "%s: no 'a2' line", params_file);

    gain = '{value[0], value[1]};
    beta = '{value[2], value[3]};
    vos = value[4];
    tau = value[5];
    t2 = value[6];
    swing = value[7];
    vcm = value[8];
    for (side = 0; side < 2; side++) table_even[side] = table_vout[side][0] >= 0.0;
  endtask

  initial begin
    read_params();
    outp = vcm;
    outn = vcm;
    valid = 0;
  end

  // CLOSED-LOOP SAMPLE
  function automatic real open_loop(real vout, bit range);
    real level;
    int index;
    level = table_even[range] && vout < 0.0 ? -vout : vout;
    if (level <= table_vout[range][0]) return table_a[range][0];
    for (index = 1; index < table_count[range]; index++)
      if (level <= table_vout[range][index])
        return table_a[range][index - 1] + (table_a[range][index] - table_a[range][index - 1])
               * (level - table_vout[range][index - 1])
               / (table_vout[range][index] - table_vout[range][index - 1]);
    return table_a[range][table_count[range] - 1];
  endfunction

  // A depends on the output, so a fixed count of fixed-point steps solves for it
  function automatic real settled(real vin, bit range);
    real vout;
    vout = 0.0;
    repeat (ITERATIONS)
      vout = gain[range] * vin / (1.0 + 1.0 / (open_loop(vout, range) * beta[range]))
             * (1.0 - $exp(-t2 / tau)) + gain[range] * vos;
    if (vout > swing) return swing;
    if (vout < -swing) return -swing;
    return vout;
  endfunction

  // PHASES, RESET AND BAD INPUTS
  always @(CLK, RANGE, rst_n, inp, inn) begin
    bit rising, falling;
    real vout;
    rising = clock_was === 1'b0 && CLK === 1'b1;
    falling = clock_was === 1'b1 && CLK === 1'b0;
    clock_was = CLK;

    // An unknown control or a non-finite input spoils the sample in flight, whatever the phase,
    // and the outputs stay NaN until a whole clean cycle has delivered a new one. Icarus 13
    // gives $isunknown of a concatenation as 1 for clean bits, so the XOR reduction is used.
    if ((^{CLK, RANGE, rst_n}) === 1'bx || !finite(inp) || !finite(inn)) begin
      if (!fault) begin
        fault_reports++;
        $error("saicds_pga: CLK %b RANGE %b rst_n %b inp %g inn %g, outputs set to NaN",
               CLK, RANGE, rst_n, inp, inn);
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
        // end of p2: deliver, then take RANGE for the new p1
        if (rising) begin
          if (pending) begin
            vout = spoiled ? not_a_number() : settled(sample_vin, sample_range);
            outp = vcm + vout / 2.0;
            outn = vcm - vout / 2.0;
            valid = 1;
            pending = 0;
          end
          spoiled = 0;
          range_p1 = RANGE;
          armed = 1;
        end

        // end of p1: sample the input
        if (falling && armed) begin
          sample_vin = inp - inn;
          sample_range = range_p1;
          pending = 1;
          armed = 0;
        end
      end
    end
  end

endmodule
