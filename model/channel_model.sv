// copdds channel model

`timescale 1ns / 1fs

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  real        vid,
    output logic [4:0] code,
    output logic [7:0] out_acc,
    output logic [4:0] offset_code,
    output logic       captured,
    output logic       ovr
);

  // chop and dac_fast stay open: gm1 holds the mean of both chopper phases, and the
  // DAC's gate-line filter is not modelled
  logic [30:0] sel;
  logic chop, int_rst, dac_fast, cmp_en, q;
  real i_gm, i_dac, v1_start, v1_end, v2_edge;

  gm1 transconductor (.clk, .vid, .i_gm);

  idac dac (.clk, .sel, .i_dac);

  int1 first (.clk, .int_rst, .i_gm, .i_dac, .v1_start, .v1_end);

  int2 second (.clk, .int_rst, .v1_start, .v1_end, .v2_edge);

  // close the loop through the real logic
  // Loop sign, checked against the cells: sel high steers a PMOS unit into int1p (idac),
  // int1p drives the diode side of int2's PMOS pair, so int2 rises with v1 (int2), and q is
  // high when int2 is above vref (comp). A high q lowers the code (loopctl), which lowers
  // the DAC current into int1p, so the loop is negative as written. If a cell turns over,
  // change the sign of v2_edge at this comparator, and nowhere else.
  comp comparator (.clk, .cmp_en, .v2_edge, .q);

  loopctl logic_core (
      .clk, .rst_n, .pd, .cmp(q), .sel, .chop, .int_rst, .dac_fast, .cmp_en, .code,
      .out_acc, .offset_code, .captured, .ovr
  );

endmodule
