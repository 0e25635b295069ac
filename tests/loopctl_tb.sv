// copdds loop control testbench

`timescale 1ns / 1ps

module loopctl_tb;

  localparam real PERIOD = 97.656;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, cmp = 1'b0;
  logic [30:0] sel;
  logic chop, int_rst, dac_fast, cmp_en, captured, ovr;
  logic [4:0] code, offset_code;
  logic [7:0] out_acc;
  int failures = 0, checks = 0;
  int cycle = 0;

  loopctl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  // outputs settle after the falling edge; look just before the next one
  task automatic next_cycle();
    @(negedge clk);
    #10;
    cycle++;
  endtask

  function automatic logic [30:0] rotate_left(input logic [30:0] value, input int by);
    return (value << by) | (value >> (31 - by));
  endfunction

  function automatic int start_of(input logic [30:0] value);
    for (int k = 0; k < 31; k++)
      if (value[k] && !value[(k + 30) % 31]) return k;
    return 0;
  endfunction

  logic [4:0] previous_code;
  int pulse_length, wake_cycle, chop_edges, pointer;

  initial begin
    // reset: every output known and at its reset value
    repeat (3) next_cycle();
    check(!$isunknown({sel, chop, int_rst, dac_fast, cmp_en, code, out_acc, offset_code,
                       captured, ovr}), "no unknown output in reset");
    check(code == 16 && sel == 0 && int_rst && dac_fast && !cmp_en && !chop, "reset values");
    check(out_acc == 128 && !captured && !ovr, "reset values of the output side");

    // power-down held high after rst_n keeps the reset
    rst_n = 1'b1;
    repeat (5) next_cycle();
    check(code == 16 && int_rst && !cmp_en && sel == 0, "pd high holds the reset");

    // wake: 64-cycle wait, then tracking; filter bypass held to cycle 112
    pd = 1'b0;
    cycle = 0;
    wake_cycle = -1;
    chop_edges = 0;
    cmp = 1'b0;
    while (cycle < 200) begin
      next_cycle();
      if (cycle > 3 && cycle < 60) check($countones(sel) == 16, "code 16 on the DAC during the wait");
      if (wake_cycle < 0 && !int_rst) wake_cycle = cycle;
      if (chop != previous_code[0] && cycle > 1) chop_edges++;
      previous_code[0] = chop;
      cmp = (code >= 20);
      if (cycle == 108) check(dac_fast, "bypass still on at cycle 108");
      if (cycle < 64 + 16 + 64) check(!captured, "no capture before the steady window can fill");
    end
    $display("loopctl_tb: wait ended at cycle %0d", wake_cycle);
    check(wake_cycle >= 64 && wake_cycle <= 67, "64-cycle wait after pd falls");
    check(cmp_en, "comparator enabled after the wait");
    check(!dac_fast, "bypass off after cycle 112");
    check(chop_edges >= 23 && chop_edges <= 26, "chopper toggles every eighth cycle");

    // DWA: each selection starts where the last one ended
    pointer = start_of(sel);
    repeat (40) begin
      check(sel == rotate_left((31'h1 << code) - 31'h1, pointer), "units p to p + c - 1");
      pointer = (pointer + code) % 31;
      next_cycle();
      cmp = (code >= 20);
    end

    // capture: once the mean is steady, the offset is the code at the mean
    check(captured, "capture fired while dithering around 20");
    check(offset_code >= 19 && offset_code <= 21, "captured code at the mean");
    check(out_acc == 8'(128 + code - offset_code), "output accumulator follows the code");

    // saturation: the code stops at 31, ovr rises, int_rst pulses for two cycles
    cmp = 1'b0;
    pulse_length = 0;
    repeat (60) begin
      next_cycle();
      if (int_rst) pulse_length++;
      check(out_acc == 8'(128 + code - offset_code), "output accumulator holds at the end");
    end
    check(code == 31, "code saturates at 31");
    check(pulse_length >= 2, "anti-windup pulses int_rst");
    check(ovr || int_rst, "ovr while pushing past the end");
    cmp = 1'b1;
    repeat (40) begin
      next_cycle();
      check(out_acc == 8'(128 + code - offset_code), "output accumulator after release");
    end
    check(code < 31, "code leaves the end when released");

    // power-down again resets everything
    pd = 1'b1;
    repeat (4) next_cycle();
    check(code == 16 && sel == 0 && int_rst && !captured && out_acc == 128, "pd resets");

    $display("loopctl_tb: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
