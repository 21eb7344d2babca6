// Behavioural model of fogquadsdm, one loop update a clock in real numbers.
// The comparators decide at the falling edge of clock, the rotation logic picks
// the DAC elements from their codes, and at the rising edge the four integrators
// take their charge while the pointers, cycle count and output codes register.
// The block non-idealities are plain variables that the testbench loads before
// it asserts reset, and reset works out the coefficients and tables from them.

module fogquadsdm_model (
  input  logic       clock,
  input  logic       reset,
  input  real        xi,
  input  real        xq,
  input  logic [5:0] trim,
  output logic [2:0] douti,
  output logic [2:0] doutq,
  output real        vi,
  output real        vq,
  output real        dac_gain_i,
  output real        dac_gain_q,
  output real        dac_element_i,
  output real        dac_element_q
);

  // block parameters, loaded by the testbench
  real ota_gain_db [1:2];
  real beta [1:2];
  real settling_residual [1:2];
  real offset_i [1:7];
  real offset_q [1:7];
  real dac1_error [0:6];
  real dac2_error [0:6];
  real trim_step;
  real hd3_dbc;

  // worked out at reset
  real gain1, gain2, residual1, residual2;
  real cubic, trim_gain, mean1, mean2;
  real threshold_i [1:7];
  real threshold_q [1:7];
  real level1_table [0:127];
  real level2_table [0:127];

  // loop state
  real u1i, u1q, u2i, u2q;
  real xi_sampled, xq_sampled;

  // rotation
  logic [6:0] ci, cq;
  logic [1:0] count;
  logic [2:0] pointer1, pointer2;
  logic [2:0] code_i, code_q, code1, code2;
  logic       swap, right1, right2;
  logic [2:0] next1, next2;
  logic [6:0] sel1, sel2;

  function automatic real stage_gain(input real gain_db, input real feedback);
    return 1.0 / (1.0 + 1.0 / (10.0 ** (gain_db / 20.0) * feedback));
  endfunction

  // Compressive cubic whose third harmonic of a 0.5 tone lies level_dbc below
  // the compressed fundamental. Only the level is measured, not the sign.
  function automatic real cubic_term(input real level_dbc);
    real ratio;
    ratio = 10.0 ** (level_dbc / 20.0);
    return -4.0 * ratio / (0.25 * (1.0 + 3.0 * ratio));
  endfunction

  function automatic real sampled(input real x);
    return x + cubic * x * x * x;
  endfunction

  // Written out comparator by comparator, because a loop here costs vvp
  // about as much as the whole rest of a clock.
  function automatic logic [6:0] thermometer_i(input real v);
    return {v > threshold_i[7], v > threshold_i[6], v > threshold_i[5], v > threshold_i[4],
            v > threshold_i[3], v > threshold_i[2], v > threshold_i[1]};
  endfunction

  function automatic logic [6:0] thermometer_q(input real v);
    return {v > threshold_q[7], v > threshold_q[6], v > threshold_q[5], v > threshold_q[4],
            v > threshold_q[3], v > threshold_q[2], v > threshold_q[1]};
  endfunction

  // rotation functions, as in the RTL
  function automatic logic [2:0] ones(input logic [6:0] bits);
    logic [2:0] sum;
    sum = 3'd0;
    for (int j = 0; j < 7; j++) sum = sum + {2'b00, bits[j]};
    return sum;
  endfunction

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

  // The k elements from boundary start upward, mod 7. A thermometer code
  // rotated by start selects what the RTL's element loop selects, at a
  // fraction of the loop's cost in vvp.
  function automatic logic [6:0] window(input logic [2:0] start, input logic [2:0] code);
    logic [13:0] spread;
    spread = {7'd0, 7'(8'd1 << code) - 7'd1} << start;
    return spread[6:0] | spread[13:7];
  endfunction

  // Decode in one block, because separate assigns make vvp evaluate the
  // selects several times a clock.
  always @* begin
    code_i = ones(ci);
    code_q = ones(cq);
    swap   = count[0];
    right1 = count[1];
    right2 = count[1] ~^ count[0];
    code1  = swap ? code_q : code_i;
    code2  = swap ? code_i : code_q;

    next1 = right1 ? add7(pointer1, code1) : sub7(pointer1, code1);
    next2 = right2 ? add7(pointer2, code2) : sub7(pointer2, code2);

    // a left move selects the elements below the pointer, which is the
    // window that starts at the next pointer
    sel1 = window(right1 ? pointer1 : next1, code1);
    sel2 = window(right2 ? pointer2 : next2, code2);
  end

  // a selected unit adds 1 + d, an unselected one subtracts it
  function automatic real level(input logic [6:0] selected, input bit second);
    real sum;
    sum = 0.0;
    for (int e = 0; e < 7; e++)
      sum += (selected[e] ? 1.0 : -1.0) * (1.0 + (second ? dac2_error[e] : dac1_error[e]));
    return sum / 7.0;
  endfunction

  function automatic real ideal_level(input logic [2:0] code);
    return (2.0 * code - 7.0) / 7.0;
  endfunction

  // coefficients and tables
  always @(posedge reset) begin
    gain1 = stage_gain(ota_gain_db[1], beta[1]);
    gain2 = stage_gain(ota_gain_db[2], beta[2]);
    residual1 = settling_residual[1];
    residual2 = settling_residual[2];
    cubic = cubic_term(hd3_dbc);
    trim_gain = (trim[5] ? -1.0 : 1.0) * trim[4:0] * trim_step;
    mean1 = 0.0;
    mean2 = 0.0;
    for (int e = 0; e < 7; e++) begin
      mean1 += dac1_error[e] / 7.0;
      mean2 += dac2_error[e] / 7.0;
    end
    for (int j = 1; j <= 7; j++) begin
      threshold_i[j] = (2.0 * j - 8.0) / 7.0 + offset_i[j];
      threshold_q[j] = (2.0 * j - 8.0) / 7.0 + offset_q[j];
    end
    for (int s = 0; s < 128; s++) begin
      level1_table[s] = level(7'(s), 1'b0);
      level2_table[s] = level(7'(s), 1'b1);
    end
  end

  // sampling and decisions
  always @(negedge clock or posedge reset)
    if (reset) begin
      ci <= 7'd0;
      cq <= 7'd0;
      xi_sampled <= 0.0;
      xq_sampled <= 0.0;
      vi <= 0.0;
      vq <= 0.0;
    end else begin
      xi_sampled <= sampled(xi);
      xq_sampled <= sampled(xq);
      vi <= sampled(xi) - 2.0 * u1q - u2i;
      vq <= sampled(xq) + 2.0 * u1i - u2q;
      ci <= thermometer_i(sampled(xi) - 2.0 * u1q - u2i);
      cq <= thermometer_q(sampled(xq) + 2.0 * u1i - u2q);
    end

  // charge transfer
  always @(posedge clock or posedge reset) begin
    real level1, level2, yi, yq;
    real target1i, target1q, target2i, target2q;

    if (reset) begin
      u1i <= 0.0;
      u1q <= 0.0;
      u2i <= 0.0;
      u2q <= 0.0;
      dac_gain_i <= 0.0;
      dac_gain_q <= 0.0;
      dac_element_i <= 0.0;
      dac_element_q <= 0.0;
    end else begin
      // DAC2 carries the trim, a gain change of trim_gain
      level1 = level1_table[sel1];
      level2 = level2_table[sel2] + trim_gain * ideal_level(code2);
      yi = swap ? level2 : level1;
      yq = swap ? level1 : level2;

      // Finite OTA gain scales each update by the stage's static gain, and
      // incomplete settling leaves the fraction residual of the step undone.
      target1i = -u1q + xi_sampled - yi;
      target1q = u1i + xq_sampled - yq;
      target2i = -u2q + u1i;
      target2q = u2i + u1q;
      u1i <= gain1 * (target1i + residual1 * (u1i - target1i));
      u1q <= gain1 * (target1q + residual1 * (u1q - target1q));
      u2i <= gain2 * (target2i + residual2 * (u2i - target2i));
      u2q <= gain2 * (target2q + residual2 * (u2q - target2q));

      // level errors split into gain and element parts, for the breakdown
      dac_gain_i <= swap ? (mean2 + trim_gain) * ideal_level(code2) : mean1 * ideal_level(code1);
      dac_gain_q <= swap ? mean1 * ideal_level(code1) : (mean2 + trim_gain) * ideal_level(code2);
      dac_element_i <= swap ? level2_table[sel2] - (1.0 + mean2) * ideal_level(code2)
                            : level1_table[sel1] - (1.0 + mean1) * ideal_level(code1);
      dac_element_q <= swap ? level1_table[sel1] - (1.0 + mean1) * ideal_level(code1)
                            : level2_table[sel2] - (1.0 + mean2) * ideal_level(code2);
    end
  end

  // logic registers
  always_ff @(posedge clock or posedge reset)
    if (reset) begin
      count <= 2'd0;
      pointer1 <= 3'd0;
      pointer2 <= 3'd0;
      douti <= 3'd0;
      doutq <= 3'd0;
    end else begin
      count <= count + 2'd1;
      pointer1 <= next1;
      pointer2 <= next2;
      douti <= code_i;
      doutq <= code_q;
    end

endmodule
