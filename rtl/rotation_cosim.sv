// Single-vector wrapper of rotation for d_cosim

// The shim feeds d_cosim port k to bit (width - 1 - k), so bit order runs
// against the port order of the rotation subcircuit. Every output goes out
// inverted, because the subcircuit's output drivers are single inverters.
module rotation_cosim (
  input  logic [15:0] pins_in,
  output logic [20:0] pins_out
);

  logic [6:0] ci, cq, sel1, sel2;
  logic [2:0] douti, doutq;
  logic       swap;

  for (genvar j = 0; j < 7; j++) begin : g_bits
    assign ci[j] = pins_in[13 - j];
    assign cq[j] = pins_in[6 - j];
    assign pins_out[20 - j] = ~sel1[j];
    assign pins_out[13 - j] = ~sel2[j];
  end

  assign pins_out[6] = ~swap;

  for (genvar b = 0; b < 3; b++) begin : g_codes
    assign pins_out[5 - b] = ~douti[b];
    assign pins_out[2 - b] = ~doutq[b];
  end

  rotation core (
    .clock(pins_in[15]),
    .en   (pins_in[14]),
    .ci   (ci),
    .cq   (cq),
    .sel1 (sel1),
    .sel2 (sel2),
    .swap (swap),
    .douti(douti),
    .doutq(doutq)
  );

endmodule
