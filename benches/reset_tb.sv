// copdds loop control reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_NS = 48.828125;
  localparam real SAMPLE_NS = 20.0;
  localparam int SYNC_EDGES = 2;
  localparam int HOLD_CYCLES = 16;
  localparam int CONVERSION_CYCLES = 400;

  // sel, chop, int_rst, dac_fast, cmp_en, code, out_acc, offset_code, captured, ovr
  localparam int BITS = 55;
  localparam logic [BITS-1:0] RESET_VALUE = {31'h0, 1'b0, 1'b1, 1'b1, 1'b0, 5'd16, 8'd128,
                                             5'd0, 1'b0, 1'b0};

  // inputs and registers start unknown
  logic clk = 1'b1;
  logic rst_n, pd, cmp;
  logic [30:0] sel;
  logic chop, int_rst, dac_fast, cmp_en, captured, ovr;
  logic [4:0] code, offset_code;
  logic [7:0] out_acc;

  logic [BITS-1:0] unknown_bits;
  int wrong_samples, samples;
  int reset_unknowns = 0;
  int failures = 0;
  int checks = 0;

  loopctl dut (.*);

  always #(HALF_NS) clk = !clk;

  function automatic logic [BITS-1:0] outputs();
    return {sel, chop, int_rst, dac_fast, cmp_en, code, out_acc, offset_code, captured, ovr};
  endfunction

  function automatic int unknown_count(input logic [BITS-1:0] value);
    int count = 0;
    for (int k = 0; k < BITS; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  function automatic string show(input logic [BITS-1:0] value);
    return $sformatf("sel %h chop %b int_rst %b dac_fast %b cmp_en %b code %0d out_acc %0d offset_code %0d captured %b ovr %b",
                     value[54:24], value[23], value[22], value[21], value[20], value[19:15],
                     value[14:7], value[6:2], value[1], value[0]);
  endfunction

  task automatic begin_check();
    unknown_bits = '0;
    wrong_samples = 0;
    samples = 0;
  endtask

  // note unknown bits, and known bits away from their reset value
  task automatic sample(input string name);
    logic [BITS-1:0] value = outputs();
    bit wrong = 1'b0;
    samples++;
    for (int k = 0; k < BITS; k++) begin
      if (value[k] !== 1'b0 && value[k] !== 1'b1) unknown_bits[k] = 1'b1;
      else if (value[k] !== RESET_VALUE[k]) wrong = 1'b1;
    end
    if (wrong || unknown_count(value) > 0) begin
      if (wrong) wrong_samples++;
      $display("reset_tb: %s at %0t ns: %s", name, $time, show(value));
    end
  endtask

  task automatic end_check(input string name, input string condition);
    int unknown = 0;
    for (int k = 0; k < BITS; k++) unknown += unknown_bits[k];
    checks++;
    reset_unknowns += unknown;
    if (unknown > 0 || wrong_samples > 0 || samples == 0) failures++;
    $display("reset_tb: %s %s: %s, %0d samples, %0d output bits unknown, %0d samples off the reset values",
             (unknown > 0 || wrong_samples > 0 || samples == 0) ? "FAIL" : "PASS", name,
             condition, samples, unknown, wrong_samples);
  endtask

  // sample just after each falling edge has settled
  task automatic sample_cycles(input string name, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      #(SAMPLE_NS);
      sample(name);
    end
  endtask

  // run a conversion that dithers about code 20, noting unknown output bits
  task automatic convert(input string name, input int cycles);
    logic [BITS-1:0] unknown_during = '0;
    logic [BITS-1:0] value;
    int unknown = 0;
    repeat (cycles) begin
      @(posedge clk);
      #(SAMPLE_NS);
      value = outputs();
      for (int k = 0; k < BITS; k++)
        if (value[k] !== 1'b0 && value[k] !== 1'b1) unknown_during[k] = 1'b1;
      cmp = code >= 5'd20;
    end
    for (int k = 0; k < BITS; k++) unknown += unknown_during[k];
    checks++;
    reset_unknowns += unknown;
    if (unknown > 0 || captured !== 1'b1) failures++;
    $display("reset_tb: %s %s: %0d cycles, %0d output bits unknown, then %s",
             (unknown > 0 || captured !== 1'b1) ? "FAIL" : "PASS", name, cycles, unknown,
             show(outputs()));
  endtask

  initial begin
    int unknown_at_start;

    // power-up: nothing driven and nothing reset yet
    #2;
    unknown_at_start = unknown_count(outputs());
    checks++;
    if (unknown_at_start != BITS) failures++;
    $display("reset_tb: %s power_up_unknown: %0d of %0d output bits unknown before any reset",
             unknown_at_start == BITS ? "PASS" : "FAIL", unknown_at_start, BITS);

    // rst_n low with pd and cmp unknown: reset at once, before any clock edge
    #8;
    rst_n = 1'b0;
    begin_check();
    #1;
    sample("rst_n_low");
    sample_cycles("rst_n_low", HOLD_CYCLES);
    end_check("rst_n_low", "pd and cmp unknown, from 1 ns after rst_n falls");

    // rst_n released with pd high: the synchroniser already holds power-down
    @(posedge clk);
    #(SAMPLE_NS);
    pd = 1'b1;
    rst_n = 1'b1;
    begin_check();
    sample_cycles("pd_high", HOLD_CYCLES);
    end_check("rst_n_released_pd_high", "cmp unknown, from the first falling edge");

    // a conversion, then pd raised in the middle of it
    pd = 1'b0;
    cmp = 1'b0;
    convert("conversion_before_pd", CONVERSION_CYCLES);
    pd = 1'b1;
    cmp = 1'bx;
    repeat (SYNC_EDGES - 1) @(negedge clk);
    begin_check();
    sample_cycles("pd_mid_conversion", HOLD_CYCLES);
    end_check("pd_mid_conversion",
              "cmp unknown from pd's rise, from the second falling edge after it");

    // rst_n low in the middle of a conversion: reset at once
    pd = 1'b0;
    cmp = 1'b0;
    convert("conversion_before_rst_n", CONVERSION_CYCLES);
    #10;
    rst_n = 1'b0;
    cmp = 1'bx;
    pd = 1'bx;
    begin_check();
    #1;
    sample("rst_n_mid_conversion");
    sample_cycles("rst_n_mid_conversion", HOLD_CYCLES);
    end_check("rst_n_mid_conversion", "pd and cmp unknown, from 1 ns after rst_n falls");

    $display("reset_tb: %0d checks, %0d failed", checks, failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
