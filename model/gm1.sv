// copdds gm1 model

`timescale 1ns / 1fs

module gm1 (
    input  logic clk,
    input  real  vid,
    output real  i_gm
);

  import model_params::*;

  real noise_v = 0.0;

  // static transfer, linear between grid points and along the end slopes beyond
  function automatic real transfer(input real v);
    int low = 0;
    int high = GRID_POINTS - 1;
    if (v <= gm1_vid[1]) high = 1;
    else if (v >= gm1_vid[GRID_POINTS - 2]) low = GRID_POINTS - 2;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (v < gm1_vid[middle]) high = middle;
      else low = middle;
    end
    return gm1_i[low] + (gm1_i[high] - gm1_i[low]) * (v - gm1_vid[low]) /
           (gm1_vid[high] - gm1_vid[low]);
  endfunction

  // draw the chopped noise, one sample a clock period
  // The noise is an estimate sized from the noise bench's .noise run, because the kit's
  // devices make no noise in a transient run. The chopped part is white at the input.
  always @(posedge clk)
    noise_v <= noise_on ? noise_chopped_v_rthz * $sqrt(0.5 / PERIOD_S) * gauss() : 0.0;

  // apply the chopping loss and the residual offset
  always_comb i_gm = transfer(vid + noise_v) * (1.0 - gm1_chop_loss) + gm1_offset_a;

endmodule
