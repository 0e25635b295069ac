// copdds loop control, co-simulation wrapper

`timescale 1ns / 1ps

// Keep ascending ranges: d_cosim lists a vector's bits from its left index, so
// bit k of each vector is the k-th node of the ngspice instance. Keep every
// vector within 32 bits, because the Icarus shim stalls on a wider one.
module loopctl_cosim (
    input  wire [0:3]  din,
    output wire [0:30] dsel,
    output wire [0:23] dctl
);

  logic [30:0] sel;
  logic [4:0]  code, offset_code;
  logic [7:0]  out_acc;
  logic        chop, int_rst, dac_fast, cmp_en, captured, ovr;

  loopctl core (
      .clk(din[0]), .rst_n(din[1]), .pd(din[2]), .cmp(din[3]),
      .sel, .chop, .int_rst, .dac_fast, .cmp_en, .code,
      .out_acc, .offset_code, .captured, .ovr
  );

  // chop, int_rst, dac_fast, cmp_en, code, out_acc, offset_code, captured, ovr
  genvar k;
  for (k = 0; k < 31; k++) begin : g_sel
    assign dsel[k] = sel[k];
  end
  assign dctl[0:3] = {chop, int_rst, dac_fast, cmp_en};
  for (k = 0; k < 5; k++) begin : g_code
    assign dctl[4 + k]  = code[k];
    assign dctl[17 + k] = offset_code[k];
  end
  for (k = 0; k < 8; k++) begin : g_out
    assign dctl[9 + k] = out_acc[k];
  end
  assign dctl[22:23] = {captured, ovr};

endmodule
