// Testbench of the behavioural model: parameter and stimulus files in, codes out
`timescale 1ns / 1ps

module model_tb;

  logic       clock = 1'b1;
  logic       reset = 1'b0;
  real        xi = 0.0, xq = 0.0;
  logic [5:0] trim = 6'd0;
  logic [2:0] douti, doutq;
  real        vi, vq, dac_gain_i, dac_gain_q, dac_element_i, dac_element_q;

  string parameter_path, stimulus_path, codes_path;
  integer parameters, stimulus, codes;
  integer line_number, clocks;
  string line, extra;
  real values [0:6];

  fogquadsdm_model dut (.*);

  task automatic fail(input string message);
    $fatal(1, "error: %s", message);
  endtask

  // one parameter line: a name and exactly the given count of numbers
  task automatic read_line(input string name, input integer expected);
    string found;
    integer fields;
    if ($fgets(line, parameters) == 0)
      fail($sformatf("%s: ends before %s", parameter_path, name));
    line_number++;
    fields = $sscanf(line, "%s %f %f %f %f %f %f %f %s", found, values[0], values[1], values[2],
                     values[3], values[4], values[5], values[6], extra);
    if (found != name)
      fail($sformatf("%s: line %0d names %s, %s expected", parameter_path, line_number, found, name));
    if (fields != expected + 1)
      fail($sformatf("%s: line %0d (%s) needs %0d numbers", parameter_path, line_number, name, expected));
  endtask

  task automatic read_parameters();
    integer code;
    parameters = $fopen(parameter_path, "r");
    if (parameters == 0) fail($sformatf("%s: cannot open the parameter file", parameter_path));
    line_number = 0;

    read_line("ota_gain_db", 2);
    dut.ota_gain_db[1] = values[0];
    dut.ota_gain_db[2] = values[1];
    read_line("beta", 2);
    dut.beta[1] = values[0];
    dut.beta[2] = values[1];
    read_line("settling_residual", 2);
    dut.settling_residual[1] = values[0];
    dut.settling_residual[2] = values[1];
    read_line("offset_i", 7);
    for (int j = 1; j <= 7; j++) dut.offset_i[j] = values[j - 1];
    read_line("offset_q", 7);
    for (int j = 1; j <= 7; j++) dut.offset_q[j] = values[j - 1];
    read_line("dac1", 7);
    for (int e = 0; e < 7; e++) dut.dac1_error[e] = values[e];
    read_line("dac2", 7);
    for (int e = 0; e < 7; e++) dut.dac2_error[e] = values[e];
    read_line("trim_step", 1);
    dut.trim_step = values[0];
    read_line("hd3_dbc", 1);
    dut.hd3_dbc = values[0];

    // signed trim code onto TRIM[5:0], sign and magnitude
    read_line("trim_code", 1);
    code = $rtoi(values[0]);
    if (code != values[0] || code < -31 || code > 31)
      fail($sformatf("%s: trim code %g is not a whole number from -31 to 31", parameter_path, values[0]));
    trim = (code < 0) ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};

    if ($fgets(line, parameters) != 0 && $sscanf(line, "%s", extra) == 1)
      fail($sformatf("%s: unexpected line after trim_code", parameter_path));
    $fclose(parameters);
  endtask

  initial begin
    real x_i, x_q;
    integer fields;

    if (!$value$plusargs("parameters=%s", parameter_path)) fail("no +parameters=FILE");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) fail("no +stimulus=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) fail("no +codes=FILE");

    read_parameters();
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) fail($sformatf("%s: cannot open the stimulus", stimulus_path));
    codes = $fopen(codes_path, "w");
    if (codes == 0) fail($sformatf("%s: cannot write the codes", codes_path));
    $fdisplay(codes, "douti doutq vi vq dac_gain_i dac_gain_q dac_element_i dac_element_q");

    // reset, after the parameters are in
    #1 reset = 1'b1;
    #1 reset = 1'b0;

    // one stimulus line a clock
    clocks = 0;
    while ($fgets(line, stimulus) != 0) begin
      fields = $sscanf(line, "%f %f %s", x_i, x_q, extra);
      if (fields != 2)
        fail($sformatf("%s: line %0d is not two numbers", stimulus_path, clocks + 1));
      xi = x_i;
      xq = x_q;
      #1 clock = 1'b0;
      #1 clock = 1'b1;
      #1 $fdisplay(codes, "%0d %0d %.9e %.9e %.9e %.9e %.9e %.9e", douti, doutq, vi, vq,
                   dac_gain_i, dac_gain_q, dac_element_i, dac_element_q);
      clocks++;
    end
    if (clocks == 0) fail($sformatf("%s: no stimulus lines", stimulus_path));

    $fclose(stimulus);
    $fclose(codes);
    $display("clocks = %0d", clocks);
    $finish;
  end

endmodule
