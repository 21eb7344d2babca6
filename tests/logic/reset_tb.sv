// Reset test: every output known while EN is held low from power-up
`timescale 1ns / 1ps

module reset_tb;

  logic       clock;
  logic       en;
  logic [6:0] ci, cq;
  logic [6:0] sel1, sel2;
  logic       swap;
  logic [2:0] douti, doutq;

  integer unknown_outputs = 0;
  integer checks = 0;

  rotation dut (.*);

  // Inputs start unknown, as the comparators do at power-up.
  initial begin
    clock = 1'bx;
    en = 1'bx;
    ci = 7'bx;
    cq = 7'bx;
    #1 en = 1'b0;
    #10 clock = 1'b0;
    forever #31.25 clock = ~clock;
  end

  task automatic count_unknown();
    logic [20:0] outputs;
    outputs = {sel1, sel2, swap, douti, doutq};
    checks = checks + 1;
    for (int b = 0; b < 21; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown_outputs = unknown_outputs + 1;
  endtask

  initial begin
    #2 count_unknown();
    repeat (8) begin
      #17 ci = 7'b0101011;
      cq = 7'bx;
      #20 count_unknown();
      #25.5 count_unknown();
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
