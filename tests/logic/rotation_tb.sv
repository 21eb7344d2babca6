// Rotation logic against an integer model of the rotation table
`timescale 1ns / 1ps

module rotation_tb;

  localparam int CLOCKS = 20000;
  localparam int UNITS_PER_CLOCK = 625;  // 0.1 ns units in 62.5 ns

  logic       clock = 1'b0;
  logic       en = 1'b0;
  logic [6:0] ci = 7'd0, cq = 7'd0;
  logic [6:0] sel1, sel2;
  logic       swap;
  logic [2:0] douti, doutq;

  integer seed = 20261219;
  integer failures = 0;
  integer enabled_clocks = 0;
  integer bubbles = 0;

  rotation dut (.*);

  always #31.25 clock = ~clock;

  // model of the rotation table, indexed by the cycle count m
  function automatic integer dac1_serves_q(input integer m);
    return m % 2;
  endfunction

  function automatic integer dac1_right(input integer m);
    case (m)
      0: return 0;
      1: return 0;
      2: return 1;
      default: return 1;
    endcase
  endfunction

  function automatic integer dac2_right(input integer m);
    case (m)
      0: return 1;
      1: return 0;
      2: return 0;
      default: return 1;
    endcase
  endfunction

  function automatic integer ones(input logic [6:0] thermometer);
    integer sum;
    sum = 0;
    for (int j = 0; j < 7; j++) if (thermometer[j]) sum = sum + 1;
    return sum;
  endfunction

  // elements walked one by one from the pointer
  function automatic logic [6:0] walk(input integer pointer, input integer code, input integer right);
    logic [6:0] selected;
    selected = 7'd0;
    for (int i = 0; i < code; i++)
      if (right != 0) selected[(pointer + i) % 7] = 1'b1;
      else selected[(pointer + 6 - i) % 7] = 1'b1;
    return selected;
  endfunction

  function automatic integer moved(input integer pointer, input integer code, input integer right);
    return (right != 0) ? (pointer + code) % 7 : (pointer + 14 - code) % 7;
  endfunction

  integer model_stage = 0, model_count = 0, model_p1 = 0, model_p2 = 0;
  integer model_douti = 0, model_doutq = 0;

  function automatic integer code_of_dac1();
    return dac1_serves_q(model_count) ? ones(cq) : ones(ci);
  endfunction

  function automatic integer code_of_dac2();
    return dac1_serves_q(model_count) ? ones(ci) : ones(cq);
  endfunction

  always @(posedge clock or negedge en)
    if (!en) begin
      model_stage = 0;
      model_count = 0;
      model_p1 = 0;
      model_p2 = 0;
      model_douti = 0;
      model_doutq = 0;
    end else begin
      if (model_stage == 2) begin
        model_p1 = moved(model_p1, code_of_dac1(), dac1_right(model_count));
        model_p2 = moved(model_p2, code_of_dac2(), dac2_right(model_count));
        model_douti = ones(ci);
        model_doutq = ones(cq);
        model_count = (model_count + 1) % 4;
      end
      if (model_stage < 2) model_stage = model_stage + 1;
    end

  // comparison
  task automatic check(input string name, input integer got, input integer expected);
    if (got !== expected) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("mismatch at %0t: %s = %0d, model %0d", $time, name, got, expected);
    end
  endtask

  task automatic compare();
    logic [6:0] expected1, expected2;
    integer running;
    running = (model_stage == 2);
    expected1 = running ? walk(model_p1, code_of_dac1(), dac1_right(model_count)) : 7'b0001111;
    expected2 = running ? walk(model_p2, code_of_dac2(), dac2_right(model_count)) : 7'b0000111;
    check("pointer1", dut.pointer1, model_p1);
    check("pointer2", dut.pointer2, model_p2);
    check("right1", dut.right1, dac1_right(model_count));
    check("right2", dut.right2, dac2_right(model_count));
    check("swap", swap, dac1_serves_q(model_count));
    check("sel1", sel1, expected1);
    check("sel2", sel2, expected2);
    check("douti", douti, model_douti);
    check("doutq", doutq, model_doutq);
    if (running) enabled_clocks = enabled_clocks + 1;
  endtask

  // random thermometer, now and then with one bit flipped
  function automatic logic [6:0] thermometer();
    logic [6:0] code;
    integer level, draw;
    level = $unsigned($random(seed)) % 8;
    code = 7'((8'd1 << level) - 8'd1);
    draw = $unsigned($random(seed)) % 8;
    if (draw == 0) begin
      code[$unsigned($random(seed)) % 7] ^= 1'b1;
      bubbles = bubbles + 1;
    end
    return code;
  endfunction

  // Enable moves at random phases, kept off the clock edges and off the
  // instants where the codes change or are checked, so that no event races.
  function automatic integer off_grid(input integer units);
    integer phase;
    phase = units % UNITS_PER_CLOCK;
    return (phase == 0 || phase == 200 || phase == 400) ? units + 1 : units;
  endfunction

  initial begin : enable_pattern
    integer now, target;
    now = off_grid(3 * UNITS_PER_CLOCK + $unsigned($random(seed)) % UNITS_PER_CLOCK);
    #(now * 0.1) en = 1'b1;
    forever begin
      target = off_grid(now + 1 + $unsigned($random(seed)) % (400 * UNITS_PER_CLOCK));
      #((target - now) * 0.1) en = 1'b0;
      now = target;
      target = off_grid(now + 1 + $unsigned($random(seed)) % (4 * UNITS_PER_CLOCK));
      #((target - now) * 0.1) en = 1'b1;
      now = target;
    end
  end

  initial begin
    for (int n = 0; n < CLOCKS; n++) begin
      @(posedge clock);
      #20 ci = thermometer();
      cq = thermometer();
      #20 compare();
    end
    $display("clocks = %0d", CLOCKS);
    $display("enabled_clocks = %0d", enabled_clocks);
    $display("bubbles = %0d", bubbles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
