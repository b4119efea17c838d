// Self-checking testbench of the saicds_pga model and of the spectrum package.
`timescale 1ns / 1ps

module tb_saicds_pga;
  import spectrum::*;

  // VALUES OF tests/cases/model_params.txt
  localparam real VCM = 1.65;
  localparam real CLIP_HIGH = 1.1;
  localparam real CLIP_LOW = -1.05;
  localparam real CLIP_HIGH32 = 1.05;
  localparam real CLIP_LOW32 = -1.0;
  localparam real VOS8 = 50e-6;
  localparam real VOS2 = -30e-6;
  localparam real VOS32 = 20e-6;
  localparam real TAU = 40e-9;
  localparam real TAU32 = 120e-9;
  localparam real DEAD_TIME = 50e-9;

  // RANGE INDEX
  localparam int GAIN8 = 0;
  localparam int GAIN2 = 1;
  localparam int GAIN32 = 2;

  // STEEP TABLE OF tests/cases/model_params_steep.txt
  localparam real STEEP_GAIN = 7.99;
  localparam real STEEP_CLIP = 3.0;

  localparam real TOLERANCE = 1e-9;  // V
  localparam int RECORD = 4096;

  typedef enum {HELD_RESET, SAMPLE, BAD} outcome_t;

  logic CLK, RANGE, G32, rst_n, valid;
  real  inp, inn, outp, outn;

  saicds_pga dut (
    .CLK(CLK), .RANGE(RANGE), .G32(G32), .rst_n(rst_n), .inp(inp), .inn(inn),
    .outp(outp), .outn(outn), .valid(valid)
  );

  logic steep_clock, steep_valid;
  real  steep_inp, steep_inn, steep_outp, steep_outn;

  saicds_pga #(.PARAMS_KEY("steep_params")) steep (
    .CLK(steep_clock), .RANGE(1'b0), .G32(1'b0), .rst_n(1'b1), .inp(steep_inp), .inn(steep_inn),
    .outp(steep_outp), .outn(steep_outn), .valid(steep_valid)
  );

  // EXPECTED OUTPUT
  outcome_t expect_kind;
  real      expect_vout;
  logic     expect_valid;

  // STATE OF THE CYCLE IN FLIGHT
  bit  cycle_run, cycle_fault, cycle_reset;
  int  cycle_range;
  real cycle_vin, cycle_t2;
  real p2_length = 2000.0;  // ns
  bit  fault_active, reset_active;
  int  faults_injected;

  int  passed, failed;
  real tone_record [];

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // REFERENCE EQUATION
  // Points of the three tables, the gain 8 one read at |vout|
  function automatic real point_level(int range, int index);
    case ({2'(range), 3'(index)})
      {2'd0, 3'd0}: return 0.0;
      {2'd0, 3'd1}: return 0.25;
      {2'd0, 3'd2}: return 0.5;
      {2'd0, 3'd3}: return 0.75;
      {2'd0, 3'd4}: return 1.0;
      {2'd1, 3'd0}: return -1.0;
      {2'd1, 3'd1}: return 0.0;
      {2'd1, 3'd2}: return 0.5;
      {2'd1, 3'd3}: return 1.0;
      {2'd2, 3'd0}: return -1.0;
      {2'd2, 3'd1}: return 0.0;
      {2'd2, 3'd2}: return 0.6;
      {2'd2, 3'd3}: return 1.0;
      default: return not_a_number();
    endcase
  endfunction

  function automatic real point_gain(int range, int index);
    case ({2'(range), 3'(index)})
      {2'd0, 3'd0}: return 3e4;
      {2'd0, 3'd1}: return 2.8e4;
      {2'd0, 3'd2}: return 2.2e4;
      {2'd0, 3'd3}: return 1.4e4;
      {2'd0, 3'd4}: return 5e3;
      {2'd1, 3'd0}: return 6e3;
      {2'd1, 3'd1}: return 3e4;
      {2'd1, 3'd2}: return 2e4;
      {2'd1, 3'd3}: return 5e3;
      {2'd2, 3'd0}: return 4e3;
      {2'd2, 3'd1}: return 2.5e4;
      {2'd2, 3'd2}: return 1.5e4;
      {2'd2, 3'd3}: return 3e3;
      default: return not_a_number();
    endcase
  endfunction

  function automatic real open_loop_gain(real position, int range);
    int points;
    points = range == GAIN8 ? 5 : 4;
    if (position <= point_level(range, 0)) return point_gain(range, 0);
    if (position >= point_level(range, points - 1)) return point_gain(range, points - 1);
    for (int segment = points - 2; segment >= 0; segment--)
      if (position >= point_level(range, segment))
        return point_gain(range, segment) * (point_gain(range, segment + 1) / point_gain(range, segment))
               ** ((position - point_level(range, segment))
                   / (point_level(range, segment + 1) - point_level(range, segment)));
    return not_a_number();
  endfunction

  // Integral of 1/A from left to right inside one piece, where log A is a straight line
  function automatic real piece_integral(real left, real right, int range);
    real first, last;
    first = open_loop_gain(left, range);
    last = open_loop_gain(right, range);
    if (first == last) return (right - left) / first;
    return (right - left) * (1.0 / first - 1.0 / last) / $ln(last / first);
  endfunction

  // OTA input error for the output vout, summed piece by piece outward from zero
  function automatic real reference_error(real vout, int range);
    real edges [0:5];
    real sign, total, left, right, low_end, high_end;
    int points;
    points = range == GAIN8 ? 5 : 4;
    sign = 1.0;
    if (range == GAIN8 && vout < 0.0) begin
      sign = -1.0;
      vout = -vout;
    end
    edges[0] = -1e9;
    for (int index = 0; index < points; index++) edges[index + 1] = point_level(range, index);
    edges[points + 1] = 1e9;
    low_end = vout < 0.0 ? vout : 0.0;
    high_end = vout < 0.0 ? 0.0 : vout;
    total = 0.0;
    for (int piece = 0; piece <= points; piece++) begin
      left = edges[piece] > low_end ? edges[piece] : low_end;
      right = edges[piece + 1] < high_end ? edges[piece + 1] : high_end;
      if (right > left) total += piece_integral(left, right, range);
    end
    return sign * (vout < 0.0 ? -total : total);
  endfunction

  // Plain bisection over a wide interval, apart from the model's own bracket
  function automatic real expected(real vin, int range, real t2);
    real closed_gain, beta, vos, tau, clip_high, clip_low, low, high, middle, vout;
    case (range)
      GAIN8: begin
        closed_gain = 8.0;
        beta = 0.1;
        vos = VOS8;
      end
      GAIN2: begin
        closed_gain = 2.0;
        beta = 0.35;
        vos = VOS2;
      end
      default: begin
        closed_gain = 32.0;
        beta = 0.025;
        vos = VOS32;
      end
    endcase
    tau = range == GAIN32 ? TAU32 : TAU;
    clip_high = range == GAIN32 ? CLIP_HIGH32 : CLIP_HIGH;
    clip_low = range == GAIN32 ? CLIP_LOW32 : CLIP_LOW;
    low = -4.0;
    high = 4.0;
    repeat (200) begin
      middle = (low + high) / 2.0;
      if (middle + reference_error(middle, range) / beta > closed_gain * vin) high = middle;
      else low = middle;
    end
    vout = middle * (1.0 - $exp(-t2 / tau)) + closed_gain * vos;
    if (vout > clip_high) return clip_high;
    if (vout < clip_low) return clip_low;
    return vout;
  endfunction

  // CHECKS
  task automatic record_check(bit good, string message);
    if (good) passed++;
    else begin
      failed++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic check(string where);
    bit good;
    string wanted;
    case (expect_kind)
      SAMPLE: begin
        good = valid === 1'b1 && finite(outp) && finite(outn)
               && magnitude(outp - outn - expect_vout) <= TOLERANCE
               && magnitude((outp + outn) / 2.0 - VCM) <= TOLERANCE;
        wanted = $sformatf("vout %.12g valid 1", expect_vout);
      end
      BAD: begin
        good = valid === expect_valid && outp != outp && outn != outn;
        wanted = $sformatf("NaN valid %b", expect_valid);
      end
      default: begin
        good = valid === 1'b0 && magnitude(outp - VCM) <= TOLERANCE && magnitude(outn - VCM) <= TOLERANCE;
        wanted = "vcm valid 0";
      end
    endcase
    record_check(good, $sformatf("%s at %0t: outp %.12g outn %.12g vout %.12g valid %b, expected %s",
                                 where, $realtime, outp, outn, outp - outn, valid, wanted));
  endtask

  // STIMULUS
  task automatic drive(real vin);
    inp = VCM + vin / 2.0;
    inn = VCM - vin / 2.0;
  endtask

  task automatic fault_on;
    if (!fault_active) faults_injected++;
    fault_active = 1;
    cycle_fault = 1;
    expect_kind = BAD;
  endtask

  task automatic fault_off;
    fault_active = 0;
  endtask

  task automatic reset_on;
    rst_n = 0;
    reset_active = 1;
    cycle_reset = 1;
    expect_kind = HELD_RESET;
    expect_valid = 0;
  endtask

  task automatic reset_off;
    rst_n = 1;
    reset_active = 0;
  endtask

  // One clock period from the rising edge. The input is applied early in p1 and replaced by
  // a decoy in p2, so a model that samples at the wrong instant fails.
  task automatic clock_cycle(real vin);
    if (cycle_run) begin
      if (cycle_reset) begin
        expect_kind = HELD_RESET;
        expect_valid = 0;
      end else if (cycle_fault) begin
        expect_kind = BAD;
        expect_valid = 1;
      end else begin
        expect_kind = SAMPLE;
        expect_vout = expected(cycle_vin, cycle_range, cycle_t2);
        expect_valid = 1;
      end
    end
    cycle_run = 1;
    cycle_range = G32 ? GAIN32 : RANGE ? GAIN2 : GAIN8;
    cycle_fault = fault_active;
    cycle_reset = reset_active;
    CLK = 1;

    #1 check("after the rising edge");
    #99 drive(vin);
    #1900 cycle_vin = inp - inn;
    cycle_t2 = p2_length * 1e-9 - DEAD_TIME;
    CLK = 0;
    #(p2_length / 4.0) drive(-0.37);
    #(p2_length * 3.0 / 4.0 - 1.0) check("before the rising edge");
    #1;
  endtask

  // SCENARIOS
  task automatic staircase(real full_scale);
    for (int step = 0; step <= 8; step++) clock_cycle(full_scale * (step - 4) / 4.0);
  endtask

  // RANGE and G32 take new levels together at `offset` ns into a cycle, and the next cycle is the
  // first in the new range. At offset 0 the change lands in the same time step as the edge, as a
  // register driving the pins would, so the edge still takes the old levels.
  task automatic select_change(real offset, logic range_next, logic g32_next, real vin);
    fork
      clock_cycle(vin);
      if (offset == 0.0) begin
        RANGE <= range_next;
        G32 <= g32_next;
      end else begin
        #(offset);
        RANGE = range_next;
        G32 = g32_next;
      end
    join
    clock_cycle(-vin);
    clock_cycle(vin / 2.0);
  endtask

  task automatic range_change(real offset, real vin);
    select_change(offset, ~RANGE, G32, vin);
  endtask

  // A p2 of 150 ns leaves 100 ns for settling, 2.5 tau at gain 8 and 0.83 tau32 at gain 32
  task automatic faster_clock(logic g32_level, real vin, real low_ratio, real high_ratio);
    real slow, fast;
    RANGE = 0;
    G32 = g32_level;
    clock_cycle(vin);
    clock_cycle(vin);
    p2_length = 150.0;
    clock_cycle(vin);
    slow = outp - outn;
    clock_cycle(vin);
    fast = outp - outn;
    clock_cycle(vin);
    p2_length = 2000.0;
    clock_cycle(vin / 2.0);
    record_check(fast < high_ratio * slow && fast > low_ratio * slow,
                 $sformatf("faster clock, G32 %b: %.9g V at a 150 ns p2 against %.9g V at 2 us", g32_level, fast, slow));
  endtask

  // The steep table at gain 8 from -3 to +3 times full scale: every output must rise with the
  // input, stay between zero and G vin, and reach the clip only beyond 2 times full scale.
  task automatic steep_sweep;
    real vin, vout, last, at_twice;
    int rising, bounded;
    steep_clock = 1;
    last = -1e9;
    rising = 0;
    bounded = 0;
    for (int step = -150; step <= 150; step++) begin
      vin = 0.375 * step / 150.0;
      steep_inp = VCM + vin / 2.0;
      steep_inn = VCM - vin / 2.0;
      #2000 steep_clock = 0;
      #2000 steep_clock = 1;
      #1 vout = steep_outp - steep_outn;
      if (vout > last) rising++;
      else $display("steep table: %.9g V at %.6g V in, not above %.9g V", vout, vin, last);
      if (magnitude(vout) <= magnitude(STEEP_GAIN * vin) + 1e-9 && vout * vin >= 0.0) bounded++;
      else $display("steep table: %.9g V at %.6g V in, outside 0 to G vin", vout, vin);
      if (step == 100) at_twice = vout;
      last = vout;
    end
    record_check(rising == 301, $sformatf("steep table: %0d of 301 outputs rise with the input", rising));
    record_check(bounded == 301, $sformatf("steep table: %0d of 301 outputs between 0 and G vin", bounded));
    record_check(magnitude(at_twice - 2.0 * STEEP_GAIN * 0.125) < 0.01 && last < STEEP_CLIP,
                 $sformatf("steep table: %.9g V at twice full scale, %.9g V at three times", at_twice, last));
  endtask

  task automatic synthesize(int bin, real offset, real first, real second, real third, real tenth);
    real phase;
    tone_record = new[RECORD];
    for (int n = 0; n < RECORD; n++) begin
      phase = 2.0 * 3.14159265358979323846 * ((bin * n) % RECORD) / RECORD;
      tone_record[n] = offset + first * $cos(phase + 0.3) + second * $cos(2.0 * phase + 1.1)
                       + third * $cos(3.0 * phase - 0.7) + tenth * $cos(10.0 * phase + 0.5);
    end
  endtask

  task automatic check_thd(string name, int bin, real want_db, real want_amplitude);
    real thd, amplitude_found;
    thd = thd_db(tone_record, bin);
    amplitude_found = amplitude(tone_record, bin);
    record_check(magnitude(thd - want_db) <= 1e-6 && magnitude(amplitude_found - want_amplitude) <= 1e-9,
                 $sformatf("spectrum %s: thd %.9g dB amplitude %.12g, expected %.9g dB and %.12g",
                           name, thd, amplitude_found, want_db, want_amplitude));
  endtask

  task automatic check_thd_refused(string name, int bin);
    real thd;
    thd = thd_db(tone_record, bin);
    record_check(thd != thd, $sformatf("spectrum %s: thd %.9g dB, expected NaN", name, thd));
  endtask

  task automatic check_spectrum;
    synthesize(67, 0.0, 1.0, 0.0, 1e-3, 0.0);
    check_thd("third harmonic", 67, -60.0, 1.0);

    synthesize(67, 0.0, 0.5, 5e-3, 0.0, 0.0);
    check_thd("second harmonic", 67, -40.0, 0.5);

    synthesize(67, 0.0, 1.0, 1e-2, 1e-3, 0.0);
    check_thd("second and third", 67, 10.0 * $log10(1e-4 + 1e-6), 1.0);

    // 3 x 1001 folds to bin 1093
    synthesize(1001, 0.0, 0.8, 0.0, 8e-4, 0.0);
    check_thd("folded third", 1001, -60.0, 0.8);

    synthesize(67, 0.3, 1.0, 0.0, 1e-3, 1e-2);
    check_thd("offset and tenth ignored", 67, -60.0, 1.0);

    synthesize(69, 0.0, 1.0, 0.0, 1e-3, 0.0);
    check_thd_refused("tone outside its bin", 67);

    synthesize(1024, 0.0, 1.0, 0.0, 1e-3, 0.0);
    check_thd_refused("third harmonic folded onto the fundamental", 1024);

    synthesize(67, 0.0, 1.0, 0.0, 1e-3, 0.0);
    tone_record[100] = not_a_number();
    check_thd_refused("NaN in the record", 67);
  endtask

  initial begin
    CLK = 0;
    RANGE = 0;
    G32 = 0;
    inp = VCM;
    inn = VCM;
    steep_clock = 0;
    steep_inp = VCM;
    steep_inn = VCM;
    reset_on();

    // RESET
    #1 check("in reset at time zero");
    #999;
    clock_cycle(0.1);
    fork
      clock_cycle(0.1);
      #3000 reset_off();
    join

    // STAIRCASES
    staircase(0.125);
    fork
      clock_cycle(0.0);
      #3000 RANGE = 1;
    join
    staircase(0.5);

    // RANGE CHANGES THROUGH THE CYCLE
    range_change(0.0, 0.1);     // with the rising edge, to gain 8
    range_change(0.0, -0.1);    // and back to gain 2
    range_change(10.0, 0.11);   // early in p1
    range_change(10.0, -0.11);
    range_change(1990.0, 0.09); // late in p1
    range_change(1990.0, -0.09);
    range_change(2000.0, 0.12); // with the falling edge
    range_change(2000.0, -0.12);
    range_change(3000.0, 0.1);  // in p2
    range_change(3000.0, -0.1);
    range_change(3999.0, 0.08); // just before the rising edge
    range_change(3999.0, -0.08);

    // GAIN 32 AND ITS LATCH
    // G32 is taken with RANGE at the rising edge, and G32 high is gain 32 whatever RANGE is.
    RANGE = 0;
    clock_cycle(0.0);
    staircase(1.0 / 32.0);
    select_change(0.0, 0, 1, 0.02);       // with the rising edge, 8 to 32
    select_change(0.0, 1, 0, -0.02);      // both pins together, 32 to 2
    select_change(10.0, 1, 1, 0.021);     // early in p1, 2 to 32 with RANGE high
    select_change(10.0, 0, 0, -0.021);    // both fall, 32 to 8
    select_change(1990.0, 1, 1, 0.019);   // late in p1, both rise, 8 to 32
    select_change(1990.0, 0, 1, -0.019);  // RANGE alone falls, 32 stays
    select_change(2000.0, 0, 0, 0.022);   // with the falling edge, 32 to 8
    select_change(2000.0, 1, 1, -0.022);  // both rise, 8 to 32
    select_change(3000.0, 1, 0, 0.018);   // in p2, 32 to 2
    select_change(3000.0, 0, 1, -0.018);  // RANGE falls as G32 rises, 2 to 32
    select_change(3999.0, 0, 0, 0.017);   // just before the rising edge, 32 to 8
    select_change(3999.0, 0, 1, -0.017);  // 8 to 32
    staircase(1.0 / 32.0);
    G32 = 0;

    // OVER-RANGE
    RANGE = 0;
    clock_cycle(0.05);
    clock_cycle(0.2);
    clock_cycle(-0.3);
    clock_cycle(0.05);
    RANGE = 1;
    clock_cycle(0.3);
    clock_cycle(0.7);
    clock_cycle(-0.6);
    clock_cycle(0.3);
    G32 = 1;
    clock_cycle(0.0);
    clock_cycle(0.0335);  // between the two clip_high levels
    clock_cycle(-0.032);  // between the two clip_low levels
    clock_cycle(0.1);
    clock_cycle(-0.1);
    clock_cycle(0.02);
    RANGE = 0;
    G32 = 0;
    clock_cycle(0.05);

    // UNKNOWN CONTROLS AND NON-FINITE INPUTS
    fork
      clock_cycle(0.06);
      begin #3000 CLK = 1'bx; fault_on(); #100 CLK = 0; fault_off(); end
    join
    clock_cycle(0.07);
    clock_cycle(0.08);
    fork
      clock_cycle(-0.06);
      begin #1000 CLK = 1'bx; fault_on(); #100 CLK = 1; fault_off(); end
    join
    clock_cycle(-0.07);
    clock_cycle(-0.08);
    fork
      clock_cycle(0.04);
      begin #500 RANGE = 1'bx; fault_on(); #200 RANGE = 0; fault_off(); end
    join
    clock_cycle(0.03);
    clock_cycle(0.02);
    fork
      clock_cycle(-0.04);
      begin #2500 G32 = 1'bx; fault_on(); #300 G32 = 0; fault_off(); end
    join
    clock_cycle(-0.03);
    clock_cycle(-0.02);
    fork
      clock_cycle(0.04);
      begin #3500 RANGE = 1'bz; fault_on(); end
    join
    fork
      clock_cycle(0.05);
      begin #500 RANGE = 1; fault_off(); end
    join
    clock_cycle(0.2);
    clock_cycle(0.3);
    RANGE = 0;
    fork
      clock_cycle(0.01);
      begin #2800 rst_n = 1'bx; fault_on(); #100 rst_n = 1; fault_off(); end
    join
    clock_cycle(-0.01);
    clock_cycle(-0.02);
    fork
      clock_cycle(0.09);
      begin #500 inp = not_a_number(); fault_on(); #1000 drive(0.09); fault_off(); end
    join
    clock_cycle(-0.09);
    clock_cycle(0.1);
    fork
      clock_cycle(0.09);
      begin #2600 inn = -$bitstoreal(64'h7ff0_0000_0000_0000); fault_on(); #400 drive(-0.37); fault_off(); end
    join
    clock_cycle(0.11);
    clock_cycle(0.12);
    fork
      clock_cycle(-0.1);
      begin #1900 inp = not_a_number(); fault_on(); #200 drive(-0.1); fault_off(); end
    join
    clock_cycle(-0.11);
    clock_cycle(-0.12);

    // RESET WHILE RUNNING
    fork
      clock_cycle(0.1);
      #1000 reset_on();
    join
    fork
      clock_cycle(0.1);
      #3000 reset_off();
    join
    clock_cycle(-0.1);
    clock_cycle(0.05);
    clock_cycle(0.0);

    // FASTER CLOCK
    faster_clock(1'b0, 0.1, 0.9, 0.95);
    faster_clock(1'b1, 0.025, 0.5, 0.6);
    G32 = 0;
    clock_cycle(0.0);

    record_check(dut.fault_reports == faults_injected,
                 $sformatf("model reported %0d bad-input episodes, %0d were injected", dut.fault_reports,
                           faults_injected));

    check_spectrum();
    steep_sweep();

    $display("checks passed: %0d failed: %0d", passed, failed);
    if (failed > 0) $fatal(1, "tb_saicds_pga: %0d checks failed", failed);
    $finish;
  end

endmodule
