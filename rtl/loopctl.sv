// copdds loop control

`timescale 1ns / 1ps

module loopctl #(
    parameter int WAIT_CYCLES = 64,
    parameter int FAST_CYCLES = 112,
    parameter int CAPTURE_LIMIT = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp,
    output logic [30:0] sel,
    output logic        chop,
    output logic        int_rst,
    output logic        dac_fast,
    output logic        cmp_en,
    output logic [4:0]  code,
    output logic [7:0]  out_acc,
    output logic [4:0]  offset_code,
    output logic        captured,
    output logic        ovr
);

  // refuse a bypass release at or before the end of the wait
  // The wake counter stops at the release, so a release before the wait's end leaves the
  // code held at 16 forever. Icarus takes only a single string in an elaboration task.
  if (FAST_CYCLES <= WAIT_CYCLES) begin : g_release_after_wait
    $fatal(1, "loopctl: FAST_CYCLES must exceed WAIT_CYCLES");
  end

  // power-down synchroniser, reset into power-down
  logic pd_meta, pd_sync;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // units p to p + c - 1, modulo 31
  function automatic logic [30:0] rotate_units(input logic [4:0] count, input logic [4:0] start);
    logic [61:0] doubled;
    logic [30:0] thermometer;
    thermometer = (31'h1 << count) - 31'h1;
    doubled = {31'h0, thermometer} << start;
    return doubled[30:0] | doubled[61:31];
  endfunction

  function automatic logic [4:0] wrap_pointer(input logic [5:0] sum);
    return (sum >= 6'd31) ? 5'(sum - 6'd31) : sum[4:0];
  endfunction

  logic [8:0] wake_count;
  logic [2:0] chop_count;
  logic [4:0] pointer;
  logic [2:0] push_count;
  logic [1:0] reset_left;
  logic [3:0] block_phase;
  logic [8:0] block_sum, block_last, block_min, block_max;
  logic [2:0] steady_blocks;
  logic       settled;
  logic [9:0] track_count;

  // next code from the decision
  logic       tracking, holding, step_down, push;
  logic [4:0] code_next;
  logic [8:0] sum_next;
  logic [4:0] mean_code;

  assign tracking  = wake_count >= 9'(WAIT_CYCLES);
  assign holding   = !tracking || (reset_left != 2'd0);
  assign step_down = cmp;
  assign push      = tracking && !holding &&
                     ((step_down && code == 5'd0) || (!step_down && code == 5'd31));
  assign code_next = (holding || push) ? code : (step_down ? code - 5'd1 : code + 5'd1);
  assign sum_next  = (block_phase == 4'd0) ? 9'(code_next) : block_sum + 9'(code_next);
  assign mean_code = 5'((block_last + 9'd8) >> 4);

  // rst_n clears at once, pd from its synchroniser
  logic clear_n;
  assign clear_n = rst_n && !pd_sync;

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      wake_count    <= '0;
      chop_count    <= '0;
      chop          <= 1'b0;
      int_rst       <= 1'b1;
      dac_fast      <= 1'b1;
      cmp_en        <= 1'b0;
      code          <= 5'd16;
      pointer       <= '0;
      sel           <= '0;
      push_count    <= '0;
      reset_left    <= '0;
      ovr           <= 1'b0;
      out_acc       <= 8'd128;
      offset_code   <= '0;
      captured      <= 1'b0;
      block_phase   <= '0;
      block_sum     <= '0;
      block_last    <= '0;
      block_min     <= '0;
      block_max     <= '0;
      steady_blocks <= '0;
      settled       <= 1'b0;
      track_count   <= '0;
    end else begin
      // chopper at fs/16
      chop_count <= chop_count + 3'd1;
      if (chop_count == 3'd7) chop <= !chop;

      // wake sequence
      if (wake_count != 9'(FAST_CYCLES)) wake_count <= wake_count + 9'd1;
      cmp_en <= (wake_count >= 9'(WAIT_CYCLES - 1));
      if (wake_count == 9'(FAST_CYCLES - 1)) dac_fast <= 1'b0;

      // anti-windup: four pushes past an end reset the integrators for two cycles
      ovr <= push;
      if (push && push_count == 3'd3) begin
        push_count <= '0;
        reset_left <= 2'd2;
      end else begin
        push_count <= push ? push_count + 3'd1 : 3'd0;
        if (reset_left != 2'd0) reset_left <= reset_left - 2'd1;
      end
      int_rst <= (wake_count < 9'(WAIT_CYCLES - 1)) || (push && push_count == 3'd3) ||
                 (reset_left == 2'd2);

      // feedback accumulator and DWA
      code    <= code_next;
      sel     <= rotate_units(code_next, pointer);
      if (tracking && !holding) pointer <= wrap_pointer(6'(pointer) + 6'(code_next));
      out_acc <= out_acc + 8'(code_next) - 8'(code);

      // 16-cycle block means in a 2-code window for four blocks after the first
      if (tracking) begin
        block_phase <= block_phase + 4'd1;
        block_sum   <= sum_next;
        if (!captured && track_count != 10'(CAPTURE_LIMIT)) track_count <= track_count + 10'd1;
        if (block_phase == 4'd15) begin
          block_last <= sum_next;
          if (steady_blocks == 3'd0 || sum_next > block_min + 9'd32 ||
              block_max > sum_next + 9'd32) begin
            block_min     <= sum_next;
            block_max     <= sum_next;
            steady_blocks <= 3'd1;
          end else begin
            if (sum_next < block_min) block_min <= sum_next;
            if (sum_next > block_max) block_max <= sum_next;
            if (steady_blocks != 3'd5) steady_blocks <= steady_blocks + 3'd1;
            if (steady_blocks == 3'd4) settled <= 1'b1;
          end
        end
      end

      // restart the steady window after an anti-windup pulse
      if (reset_left != 2'd0) begin
        steady_blocks <= '0;
        settled       <= 1'b0;
      end

      // capture once the code equals its rounded mean, or at the time limit
      if (!captured && ((settled && code_next == mean_code) ||
                        track_count == 10'(CAPTURE_LIMIT))) begin
        captured    <= 1'b1;
        offset_code <= code_next;
        out_acc     <= 8'd128;
      end
    end
  end

endmodule
