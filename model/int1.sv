// copdds first integrator model

`timescale 1ns / 1fs

module int1 (
    input  logic clk,
    input  logic int_rst,
    input  real  i_gm,
    input  real  i_dac,
    output real  v1_start,
    output real  v1_end
);

  import model_params::*;

  localparam real HALF_S = PERIOD_S / 2.0;

  // charge on C1 at the start of the half period, and at its end
  real q1 = 0.0;
  real q1_end;

  // solve the floating branch over one half period with both currents held
  // With i_b = b + a*v1 and v1 = q1/C1 + R_Z1*i_b, dq1/dt = rate*q1 + drive exactly.
  always_comb begin
    real a, b, scale, rate, drive, growth, span;
    a = (dac_switch_slope_s - gm1_leak_s) / 2.0;
    b = (i_dac - i_gm) / 2.0;
    scale = 1.0 / (1.0 - a * rz1_ohm);
    rate = a * scale / c1_f;
    drive = b * scale;
    growth = $exp(rate * HALF_S);
    span = (rate * HALF_S < 1e-9 && rate * HALF_S > -1e-9) ? HALF_S : (growth - 1.0) / rate;
    if (int_rst) begin
      q1_end = 0.0;
      v1_start = 0.0;
      v1_end = 0.0;
    end else begin
      q1_end = q1 * growth + drive * span;
      v1_start = (q1 / c1_f + rz1_ohm * b) * scale;
      v1_end = (q1_end / c1_f + rz1_ohm * b) * scale;
    end
  end

  always @(posedge clk or negedge clk) q1 <= q1_end;

endmodule
