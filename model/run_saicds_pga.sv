// Runs the saicds_pga model on a file of samples and writes its output samples.
`timescale 1ns / 1ps

module run_saicds_pga;
  import spectrum::*;

  localparam int RECORD = 4096;

  logic CLK, RANGE, G32, rst_n, valid;
  real  inp, inn, outp, outn;

  saicds_pga dut (
    .CLK(CLK), .RANGE(RANGE), .G32(G32), .rst_n(rst_n), .inp(inp), .inn(inn),
    .outp(outp), .outn(outn), .valid(valid)
  );

  string input_file, output_file;
  int    line_number;
  int    ranges [$];  // 0 at gain 8, 1 at gain 2, 2 at gain 32
  real   inputs [$];
  real   outputs [$];

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  // INPUT FILE
  task automatic read_inputs;
    string line, level, vin_text, tail;
    int file, tokens, hash;
    real vin;

    file = $fopen(input_file, "r");
    if (file == 0) $fatal(1, "run_saicds_pga: cannot open input file '%s'", input_file);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      hash = -1;
      for (int index = line.len() - 1; index >= 0; index--)
        if (line[index] == "#") hash = index;
      if (hash >= 0) line = line.substr(0, hash - 1);
      tokens = $sscanf(line, "%s %s %s", level, vin_text, tail);
      if (tokens <= 0) continue;
      if (tokens != 2 || (level != "0" && level != "1" && level != "2"))
        $fatal(1, "%s:%0d: expected 'range vin_diff' with range 0, 1 or 2", input_file, line_number);
      if ($sscanf(vin_text, "%f%s", vin, tail) != 1 || !finite(vin))
        $fatal(1, "%s:%0d: '%s' is not a finite number", input_file, line_number, vin_text);
      ranges.push_back(level.atoi());
      inputs.push_back(vin);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "run_saicds_pga: no samples in '%s'", input_file);
  endtask

  task automatic write_sample(int file, int index);
    real vout;
    vout = outp - outn;
    if (valid !== 1'b1 || !finite(vout))
      $fatal(1, "run_saicds_pga: no output for input line %0d (outp %g outn %g valid %b)",
             index + 1, outp, outn, valid);
    outputs.push_back(vout);
    $fwrite(file, "%0d %.12e %.12e\n", ranges[index], inputs[index], vout);
  endtask

  initial begin
    int file, bin;
    real thd, record [];

    if (!$value$plusargs("input=%s", input_file)) $fatal(1, "run_saicds_pga: give +input=FILE");
    if (!$value$plusargs("output=%s", output_file)) $fatal(1, "run_saicds_pga: give +output=FILE");
    read_inputs();
    file = $fopen(output_file, "w");
    if (file == 0) $fatal(1, "run_saicds_pga: cannot write '%s'", output_file);

    // RESET
    CLK = 0;
    RANGE = 0;
    G32 = 0;
    rst_n = 0;

    // vcm is taken once the model has read its parameter file at time zero
    #1 inp = dut.vcm;
    inn = dut.vcm;
    #999 rst_n = 1;
    #2000;

    // CLOCK CYCLES
    // RANGE and G32 go 1 us ahead of their own p1, because the PGA takes them at the rising edge.
    for (int index = 0; index < inputs.size(); index++) begin
      RANGE = ranges[index] == 1;
      G32 = ranges[index] == 2;
      #1000 CLK = 1;
      #100 if (index > 0) write_sample(file, index - 1);
      inp = dut.vcm + inputs[index] / 2.0;
      inn = dut.vcm - inputs[index] / 2.0;
      #1900 CLK = 0;
      #1000;
    end
    #1000 CLK = 1;
    #100 write_sample(file, inputs.size() - 1);
    $fclose(file);

    // THD OF THE LAST RECORD
    if ($value$plusargs("thd_bin=%d", bin)) begin
      if (outputs.size() < RECORD)
        $fatal(1, "run_saicds_pga: %0d samples, THD needs the last %0d", outputs.size(), RECORD);
      record = new[RECORD];
      for (int n = 0; n < RECORD; n++) record[n] = outputs[outputs.size() - RECORD + n];
      thd = thd_db(record, bin);
      if (thd != thd)
        $fatal(1, "run_saicds_pga: no THD in bin %0d, the tone is not coherent there", bin);
      $display("thd_db = %.4f", thd);
    end
    $finish;
  end

endmodule
