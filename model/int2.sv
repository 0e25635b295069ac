// copdds second integrator model

`timescale 1ns / 1fs

module int2 (
    input  logic clk,
    input  logic int_rst,
    input  real  v1_start,
    input  real  v1_end,
    output real  v2_edge
);

  import model_params::*;

  localparam int SUBSTEPS = 4;
  localparam real STEP_S = PERIOD_S / 2.0 / SUBSTEPS;

  // charge on C2 and the output at the start of the half period
  real q2 = 0.0;
  real v2 = 0.0;
  real q2_end;

  // step through the half period with v1 on its straight line
  // The output current is held per substep; the pole follows the output node exactly
  // while the node ramps with the charge. The OTA's output conductance takes
  // go2 (q/C2 + R_Z2 i2) from the branch current.
  always_comb begin
    real q, v, v1, i2, node_start, node_end, slope, fade;
    q = q2;
    v = v2;
    fade = (int2_tau_s > 0.0) ? $exp(-STEP_S / int2_tau_s) : 0.0;
    for (int s = 0; s < SUBSTEPS; s++) begin
      v1 = v1_start + (v1_end - v1_start) * (s + 0.5) / SUBSTEPS;
      i2 = int2_imax_a * $tanh(int2_gm_s * (v1 - int2_v1_zero_v) / int2_imax_a);
      i2 = (i2 - int2_go_s * q / c2_f) / (1.0 + int2_go_s * rz2_ohm);

      // hold the output node inside the OTA's range
      node_start = q / c2_f + rz2_ohm * i2;
      if (node_start > int2_vhi_v || node_start < int2_vlo_v) begin
        node_start = (node_start > int2_vhi_v) ? int2_vhi_v : int2_vlo_v;
        i2 = (node_start - q / c2_f) / rz2_ohm;
      end
      q += i2 * STEP_S;
      node_end = q / c2_f + rz2_ohm * i2;

      // follow the node through the output pole
      slope = (node_end - node_start) / STEP_S;
      v = node_end - slope * int2_tau_s + (v - node_start + slope * int2_tau_s) * fade;
      if (v > int2_vhi_v) v = int2_vhi_v;
      if (v < int2_vlo_v) v = int2_vlo_v;
    end
    q2_end = int_rst ? 0.0 : q;
    v2_edge = int_rst ? 0.0 : v;
  end

  always @(posedge clk or negedge clk) begin
    q2 <= q2_end;
    v2 <= v2_edge;
  end

endmodule
