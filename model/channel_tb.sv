// copdds channel model testbench

`timescale 1ns / 1fs

module channel_tb;

  import model_params::*;

  localparam real HALF_NS = 48.828125;
  localparam real TWO_PI = 6.283185307179586;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  real vid;
  logic [4:0] code, offset_code;
  logic [7:0] out_acc;
  logic captured, ovr;

  string params_path, stream_path;
  longint cycles;
  real vin_dc = 0.0;
  real tone_vpp = 0.0;
  real tone_hz = 1000.9765625;
  int seed = 1;
  int noise = 1;
  int stream;

  logic [4:0] pending[8];
  int held = 0;
  longint written = 0;
  longint capture_cycle = -1;
  longint after_capture = 0;
  real out_acc_sum = 0.0;

  channel_model channel (.clk, .rst_n, .pd, .vid, .code, .out_acc, .offset_code, .captured, .ovr);

  // input at the middle of the half period that starts at this edge
  function automatic real input_at(input real time_ns);
    return vin_dc + tone_vpp / 2.0 * $sin(TWO_PI * tone_hz * time_ns * 1e-9);
  endfunction

  always @(posedge clk or negedge clk) vid <= input_at($realtime + HALF_NS / 2.0);

  // run the clock from a rising edge at time zero
  // Keep the clock in a process of its own: Verilator reevaluates every combinational
  // block that reads a variable written by the process it resumes.
  always #(HALF_NS) clk = !clk;

  // power-on reset and power-down release, as in the transistor bench
  initial #500 rst_n = 1'b1;
  initial #1000 pd = 1'b0;

  // print the summary after the last period
  task automatic report();
    for (int k = 0; k < held; k++) $fwrite(stream, "%0d\n", pending[k]);
    $fclose(stream);
    $display("cycles = %0d", cycles);
    $display("captured = %0d", captured);
    $display("offset_code = %0d", offset_code);
    $display("capture_cycle = %0d", capture_cycle);
    if (after_capture > 0) $display("out_acc_mean = %.6f", out_acc_sum / after_capture);
    else $display("out_acc_mean = nan");
    $finish;
  endtask

  // write the code of the period that ends here, eight lines a call
  always @(posedge clk) begin
    pending[held] = code;
    held++;
    if (held == 8) begin
      $fwrite(stream, "%0d\n%0d\n%0d\n%0d\n%0d\n%0d\n%0d\n%0d\n", pending[0], pending[1],
              pending[2], pending[3], pending[4], pending[5], pending[6], pending[7]);
      held = 0;
    end
    if (captured) begin
      if (capture_cycle < 0) capture_cycle = written;
      else begin
        out_acc_sum += out_acc;
        after_capture++;
      end
    end
    written++;
    if (written == cycles) report();
  end

  // read the plusargs and the parameters, open the stream
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "channel_tb: +params=FILE is missing");
    if (!$value$plusargs("stream=%s", stream_path)) $fatal(1, "channel_tb: +stream=FILE is missing");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
      $fatal(1, "channel_tb: +cycles=N is missing or below 1");
    void'($value$plusargs("vin_dc=%f", vin_dc));
    void'($value$plusargs("tone_vpp=%f", tone_vpp));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise));
    vid = input_at(HALF_NS / 2.0);

    load(params_path);
    noise_on = noise != 0;
    $display("channel_tb: corner %s at %0.1f C, %0d cycles, noise %s", corner, temp_c, cycles,
             noise_on ? "on" : "off");
    void'($urandom(seed));

    stream = $fopen(stream_path, "w");
    if (stream == 0) $fatal(1, "channel_tb: cannot write %s", stream_path);
    $fwrite(stream, "# copdds code stream fs_hz=10240000 cycles=%0d\n", cycles);
  end

endmodule
