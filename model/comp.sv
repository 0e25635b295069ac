// copdds comparator model

`timescale 1ns / 1fs

module comp (
    input  logic clk,
    input  logic cmp_en,
    input  real  v2_edge,
    output logic q
);

  import model_params::*;

  // decide at the rising edge, cleared while disabled
  // comp_noise_vrms is the per-decision figure that the noise bench assumes.
  always @(posedge clk) begin
    real noise;
    noise = (noise_on && cmp_en) ? comp_noise_vrms * gauss() : 0.0;
    q <= cmp_en && (v2_edge + noise > comp_trip_v);
  end

endmodule
