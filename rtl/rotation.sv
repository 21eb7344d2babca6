// Element rotation, swap and output codes for the two feedback DACs.
// A two-bit cycle count decodes the swap and both DAC directions, and each DAC
// keeps a pointer that moves by its own code, so that the element errors of
// either DAC are shaped by 1 - j z^-1. The selects are decoded combinationally
// from the thermometer codes and the registered state, and every register
// updates on the rising edge of clock (P1), after two flops release enable.

module rotation (
  input  logic       clock,
  input  logic       en,
  input  logic [6:0] ci,
  input  logic [6:0] cq,
  output logic [6:0] sel1,
  output logic [6:0] sel2,
  output logic       swap,
  output logic [2:0] douti,
  output logic [2:0] doutq
);

  logic       enable_meta, enable_sync;
  logic [1:0] count;
  logic [2:0] pointer1, pointer2;
  logic [2:0] code_i, code_q, code1, code2;
  logic       right1, right2;
  logic [2:0] next1, next2;

  // enable release
  always_ff @(posedge clock or negedge en)
    if (!en) {enable_sync, enable_meta} <= 2'b00;
    else     {enable_sync, enable_meta} <= {enable_meta, 1'b1};

  // codes as counts of ones, so a bubble costs one level at most
  function automatic logic [2:0] ones(input logic [6:0] thermometer);
    logic [2:0] sum;
    sum = 3'd0;
    for (int j = 0; j < 7; j++) sum = sum + {2'b00, thermometer[j]};
    return sum;
  endfunction

  // pointer arithmetic mod 7
  function automatic logic [2:0] add7(input logic [2:0] pointer, input logic [2:0] code);
    logic [3:0] sum;
    sum = {1'b0, pointer} + {1'b0, code};
    return (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
  endfunction

  function automatic logic [2:0] sub7(input logic [2:0] pointer, input logic [2:0] code);
    logic [3:0] difference;
    difference = {1'b0, pointer} + 4'd7 - {1'b0, code};
    return (difference >= 4'd7) ? 3'(difference - 4'd7) : difference[2:0];
  endfunction

  // the k elements from boundary start upward, mod 7
  function automatic logic [6:0] window(input logic [2:0] start, input logic [2:0] code);
    logic [6:0] selected;
    for (int e = 0; e < 7; e++) selected[e] = sub7(3'(e), start) < code;
    return selected;
  endfunction

  // control decode
  assign code_i = ones(ci);
  assign code_q = ones(cq);
  assign swap   = count[0];
  assign right1 = count[1];
  assign right2 = count[1] ~^ count[0];
  assign code1  = swap ? code_q : code_i;
  assign code2  = swap ? code_i : code_q;

  assign next1 = right1 ? add7(pointer1, code1) : sub7(pointer1, code1);
  assign next2 = right2 ? add7(pointer2, code2) : sub7(pointer2, code2);

  // a left move selects the elements below the pointer, which is the window
  // that starts at the next pointer
  // Until enable is through its synchroniser the DACs hold codes 4 and 3, the
  // two levels nearest zero, so the integrators that EN has already released
  // see a kick of one step instead of full scale.
  assign sel1 = enable_sync ? window(right1 ? pointer1 : next1, code1) : 7'b0001111;
  assign sel2 = enable_sync ? window(right2 ? pointer2 : next2, code2) : 7'b0000111;

  // state
  always_ff @(posedge clock or negedge en)
    if (!en) begin
      count    <= 2'd0;
      pointer1 <= 3'd0;
      pointer2 <= 3'd0;
      douti    <= 3'd0;
      doutq    <= 3'd0;
    end else if (enable_sync) begin
      count    <= count + 2'd1;
      pointer1 <= next1;
      pointer2 <= next2;
      douti    <= code_i;
      doutq    <= code_q;
    end

endmodule
