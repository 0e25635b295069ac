// copdds DAC model

`timescale 1ns / 1fs

module idac (
    input  logic        clk,
    input  logic [30:0] sel,
    output real         i_dac
);

  import model_params::*;

  // flicker sections, one a decade from 1 Hz to 1 MHz
  // Sections up to 10 kHz step once a chopper period (16 clock periods), which leaves
  // their images near 640 kHz at least 30 dB down and saves most of the draws.
  localparam int SECTIONS = 7;
  localparam int SLOW_SECTIONS = 5;
  localparam int SLOW_CYCLES = 16;
  localparam real LN10 = 2.302585092994046;

  real section[SECTIONS];
  real fade[SECTIONS];
  real drive[SECTIONS];
  real noise_a = 0.0;
  bit started = 1'b0;
  int phase = 0;

  // draw the unchopped noise, referred to a DAC current
  // The noise is an estimate sized from the noise bench's .noise run, because the kit's
  // devices make no noise in a transient run. It goes back to a current through the static
  // gain that referred it to the input there, not the chopped one. Each section is a
  // first-order low-pass of white noise with the same variance, density^2 * corner * ln 10,
  // which sums to the density^2 * corner / f of the flicker part within 6 % between the end
  // sections.
  always @(posedge clk) begin
    real spread, step_s, sum;
    if (!started) begin
      spread = noise_unchopped_v_rthz * $sqrt(noise_flicker_corner_hz * LN10);
      for (int k = 0; k < SECTIONS; k++) begin
        step_s = (k < SLOW_SECTIONS) ? SLOW_CYCLES * PERIOD_S : PERIOD_S;
        fade[k] = $exp(-6.283185307179586 * (10.0 ** k) * step_s);
        drive[k] = spread * $sqrt(1.0 - fade[k] * fade[k]);
        section[k] = noise_on ? spread * gauss() : 0.0;
      end
      started = 1'b1;
    end
    if (noise_on) begin
      sum = noise_unchopped_v_rthz * $sqrt(0.5 / PERIOD_S) * gauss();
      for (int k = 0; k < SECTIONS; k++) begin
        if (k >= SLOW_SECTIONS || phase == 0)
          section[k] = fade[k] * section[k] + drive[k] * gauss();
        sum += section[k];
      end
      phase = (phase + 1) % SLOW_CYCLES;
      noise_a <= noise_gain_s * sum;
    end
  end

  // sum the steered units
  always_comb begin
    i_dac = dac_switch_error_a + noise_a;
    for (int k = 0; k < UNITS; k++) i_dac += sel[k] ? dac_unit[k] : -dac_unit[k];
  end

endmodule
