// copdds logic bench

`timescale 1ns / 1fs

module logic_tb;

  import model_params::*;

  localparam real HALF_NS = 48.828125;
  localparam real SAMPLE_NS = 20.0;
  localparam real STEP_MV = 10.0;
  localparam real MID_CODE = 15.5;
  localparam int SYNC_EDGES = 2;

  // run lengths in clock periods
  localparam int SETTLED_CYCLES = 4096;
  localparam int FINAL_CYCLES = 256;
  localparam int WINDOW = 16;
  localparam int AFTER_CAPTURE_CYCLES = 1024;
  localparam int PULSE_CYCLES = 256;
  localparam int RECOVERY_CYCLES = 512;
  localparam int DOWN_CYCLES = 32;
  localparam int REWAKE_CYCLES = 1024;

  // limits
  localparam real SETTLE_LIMIT_US = 20.0;
  localparam real RECOVERY_LIMIT_US = 10.0;
  localparam real OUT_ACC_TOLERANCE = 1.0;

  typedef struct packed {
    logic [30:0] sel;
    logic [4:0]  code;
    logic [7:0]  out_acc;
    logic [4:0]  offset_code;
    logic        captured;
    logic        ovr;
    logic        chop;
    logic        int_rst;
    logic        dac_fast;
    logic        cmp_en;
    logic        q;
  } sample_t;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  real vid;
  logic [4:0] code, offset_code;
  logic [7:0] out_acc;
  logic captured, ovr;

  string params_path;
  real vin_dc = 0.040;
  real pulse_v = 0.120;
  real pulse_now = 0.0;
  int seed = 1;
  int noise = 1;
  real release_ns, pulse_end_ns;

  // loopctl's own wake and capture lengths
  int wait_cycles, fast_cycles, capture_limit;

  sample_t log[$];
  real edge_ns[$];
  int failures = 0;
  int checks = 0;

  channel_model channel (.clk, .rst_n, .pd, .vid, .code, .out_acc, .offset_code, .captured, .ovr);

  // run the clock from a rising edge at time zero
  // Keep the clock in a process of its own: Verilator reevaluates every combinational
  // block that reads a variable written by the process it resumes.
  always #(HALF_NS) clk = !clk;

  always @(posedge clk or negedge clk) vid <= vin_dc + pulse_now;

  // record one clock period
  // The sample is taken just after the rising edge: the outputs hold what the falling edge
  // before it registered, and q holds the decision that the next falling edge will use.
  task automatic step();
    sample_t s;
    @(posedge clk);
    #(SAMPLE_NS);
    s.sel = channel.logic_core.sel;
    s.code = code;
    s.out_acc = out_acc;
    s.offset_code = offset_code;
    s.captured = captured;
    s.ovr = ovr;
    s.chop = channel.logic_core.chop;
    s.int_rst = channel.logic_core.int_rst;
    s.dac_fast = channel.logic_core.dac_fast;
    s.cmp_en = channel.logic_core.cmp_en;
    s.q = channel.logic_core.cmp;
    log.push_back(s);
    edge_ns.push_back($realtime - SAMPLE_NS - HALF_NS);
  endtask

  task automatic run(input int cycles);
    repeat (cycles) step();
  endtask

  function automatic int last();
    return log.size() - 1;
  endfunction

  task automatic verdict(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) failures++;
    $display("logic_tb: %s %s: %s", pass ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic real mean_code(input int first, input int count);
    real sum = 0.0;
    for (int i = first; i < first + count; i++) sum += log[i].code;
    return sum / count;
  endfunction

  function automatic real mean_out_acc(input int first, input int count);
    real sum = 0.0;
    for (int i = first; i < first + count; i++) sum += log[i].out_acc;
    return sum / count;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // first sample after the wait, or -1
  function automatic int wait_end(input int fall);
    for (int i = fall + 1; i <= last(); i++) if (!log[i].int_rst) return i;
    return -1;
  endfunction

  // wait of 64 cycles after the synchroniser, bypass released at FAST_CYCLES
  task automatic check_wait(input string wake, input int fall);
    bit held = 1'b1;
    int rise, release_edge = -1;
    for (int k = 1; k <= wait_cycles + SYNC_EDGES - 1; k++)
      held &= log[fall + k].int_rst && !log[fall + k].cmp_en && log[fall + k].dac_fast;
    verdict({wake, "_wait"}, held, $sformatf(
            "int_rst high, cmp_en low and dac_fast high for the %0d edges after pd falls",
            wait_cycles + SYNC_EDGES - 1));

    rise = wait_end(fall);
    verdict({wake, "_wait_end"}, rise == fall + wait_cycles + SYNC_EDGES && log[rise].cmp_en,
            $sformatf("int_rst fell at edge %0d after pd fell, cmp_en %b (expected edge %0d: %0d synchroniser edges and %0d cycles)",
                      rise < 0 ? -1 : rise - fall, rise < 0 ? 1'b0 : log[rise].cmp_en,
                      wait_cycles + SYNC_EDGES, SYNC_EDGES, wait_cycles));

    for (int i = fall + 1; i <= last() && i <= fall + fast_cycles + 16; i++)
      if (release_edge < 0 && !log[i].dac_fast) release_edge = i - fall;
    verdict({wake, "_fast_release"},
            fast_cycles > wait_cycles && release_edge == fast_cycles + SYNC_EDGES,
            $sformatf("dac_fast fell at edge %0d after pd fell (FAST_CYCLES %0d, expected edge %0d, wait ends at %0d)",
                      release_edge, fast_cycles, fast_cycles + SYNC_EDGES, wait_cycles + SYNC_EDGES));
  endtask

  // 16-cycle mean of the code against the mean of the last 256 cycles, as settle.py judges it
  task automatic check_settle(input int fall, input int end_index);
    real final_code, average, settle_us;
    int first_in = -1;
    final_code = mean_code(end_index - FINAL_CYCLES + 1, FINAL_CYCLES);
    for (int i = fall + WINDOW; i <= end_index; i++) begin
      average = mean_code(i - WINDOW + 1, WINDOW);
      if (absolute(average - final_code) > 1.0) first_in = -1;
      else if (first_in < 0) first_in = i;
    end
    settle_us = first_in < 0 ? -1.0 : (edge_ns[first_in] - release_ns) * 1e-3;
    $display("logic_tb: settled mean code %.3f (decoded %.2f mV at %.1f mV in)", final_code,
             (final_code - MID_CODE) * STEP_MV, vin_dc * 1e3);
    verdict("wake_settle", first_in >= 0 && settle_us <= SETTLE_LIMIT_US,
            $sformatf("16-cycle mean within one step of %.3f from %.2f us after pd falls (limit %.0f us)",
                      final_code, settle_us, SETTLE_LIMIT_US));
  endtask

  // capture predicted from the code stream alone
  // Blocks of 16 codes start at the first tracking cycle. The first block mean and four more
  // must lie within 2 codes of each other; from the next cycle on, the code captures when it
  // equals the last block mean rounded, or at the 512th cycle after the wait.
  task automatic predict_capture(input int start, output int index, output int offset,
                                 output string rule);
    real low = 0.0, high = 0.0, block_mean, rounded = -1.0;
    int steady = 0, sum = 0;
    bit eligible = 1'b0;
    index = -1;
    offset = -1;
    rule = "none";
    for (int m = 0; start + m <= last(); m++) begin
      int i = start + m;
      if (eligible && real'(log[i].code) == rounded) begin
        index = i;
        rule = "window";
      end else if (m == capture_limit) begin
        index = i;
        rule = "limit";
      end
      if (index >= 0) begin
        offset = int'(log[i].code);
        return;
      end
      sum += int'(log[i].code);
      if (m % WINDOW == WINDOW - 1) begin
        block_mean = real'(sum) / WINDOW;
        sum = 0;
        if (steady == 0 || (block_mean > high ? block_mean : high) -
                           (block_mean < low ? block_mean : low) > 2.0) begin
          low = block_mean;
          high = block_mean;
          steady = 1;
        end else begin
          if (block_mean < low) low = block_mean;
          if (block_mean > high) high = block_mean;
          steady++;
        end
        rounded = $floor(block_mean + 0.5);
        if (steady >= 5) eligible = 1'b1;
      end
    end
  endtask

  // capture edge, captured code and OUT-ACC reset; returns the capture sample or -1
  task automatic check_capture(input string wake, input int fall, output int capture);
    int start, index, offset, actual = -1;
    string rule;
    start = wait_end(fall) + 1;
    capture = -1;
    if (start <= 0) begin
      verdict({wake, "_capture"}, 1'b0, "the wait never ended, so nothing can capture");
      verdict({wake, "_capture_offset"}, 1'b0, "no capture");
      verdict({wake, "_capture_out_acc"}, 1'b0, "no capture");
      return;
    end
    predict_capture(start, index, offset, rule);
    for (int i = fall + 1; i <= last(); i++)
      if (actual < 0 && log[i].captured) actual = i;
    verdict({wake, "_capture"}, actual >= 0 && actual == index,
            $sformatf("captured rose %0d cycles after the wait, predicted %0d by the %s rule",
                      actual < 0 ? -1 : actual - start, index < 0 ? -1 : index - start, rule));
    if (actual < 0) begin
      verdict({wake, "_capture_offset"}, 1'b0, "no capture");
      verdict({wake, "_capture_out_acc"}, 1'b0, "no capture");
      return;
    end
    verdict({wake, "_capture_offset"}, int'(log[actual].offset_code) == offset,
            $sformatf("offset_code %0d, rounded block mean %0d", log[actual].offset_code, offset));
    verdict({wake, "_capture_out_acc"}, log[actual].out_acc == 8'd128,
            $sformatf("OUT-ACC %0d at the capture edge", log[actual].out_acc));
    capture = actual;
  endtask

  // OUT-ACC after capture: tracks the code and averages near mid-range
  // The captured code is one 16-cycle mean rounded to whole codes, so the long mean of the
  // code can sit half a code from it by rounding alone, and further by the scatter of that
  // block mean (printed, about 0.06 code rms at typical). One code covers both.
  task automatic check_after_capture(input int capture, input int end_index);
    int offset, mismatches = 0;
    real mean, decoded, scatter = 0.0;
    offset = int'(log[capture].offset_code);
    decoded = (offset - MID_CODE) * STEP_MV;
    $display("logic_tb: captured offset_code %0d decodes to %.1f mV, %.1f mV from the %.1f mV input",
             offset, decoded, decoded - vin_dc * 1e3, vin_dc * 1e3);
    for (int i = capture; i <= end_index; i++)
      if (int'(log[i].out_acc) != (128 + int'(log[i].code) - offset + 256) % 256) mismatches++;
    mean = mean_out_acc(capture + 1, AFTER_CAPTURE_CYCLES);

    // scatter of the 16-cycle means about the long mean
    for (int b = 0; b < AFTER_CAPTURE_CYCLES / WINDOW; b++) begin
      real block = mean_code(capture + 1 + b * WINDOW, WINDOW) - (mean - 128.0 + offset);
      scatter += block * block;
    end
    scatter = $sqrt(scatter / (AFTER_CAPTURE_CYCLES / WINDOW));
    $display("logic_tb: 16-cycle means of the code scatter by %.3f code rms after capture",
             scatter);
    verdict("out_acc_after_capture", mismatches == 0 && absolute(mean - 128.0) <= OUT_ACC_TOLERANCE,
            $sformatf("mean %.3f over %0d cycles (%.2f mV from mid-range, tolerance %.1f code), %0d cycles off 128 + code - offset_code",
                      mean, AFTER_CAPTURE_CYCLES, (mean - 128.0) * STEP_MV, OUT_ACC_TOLERANCE,
                      mismatches));
  endtask

  // use counts of the 31 units stay within one of each other
  task automatic check_dwa(input int first, input int end_index);
    int uses[31];
    int spread, worst = 0, worst_index = -1, wrong_count = 0;
    foreach (uses[k]) uses[k] = 0;
    for (int i = first; i <= end_index; i++) begin
      int low = 1 << 30, high = 0;
      if ($countones(log[i].sel) != log[i].code) wrong_count++;
      for (int k = 0; k < 31; k++) begin
        uses[k] += log[i].sel[k];
        if (uses[k] < low) low = uses[k];
        if (uses[k] > high) high = uses[k];
      end
      spread = high - low;
      if (spread > worst) begin
        worst = spread;
        worst_index = i - first;
      end
    end
    verdict("dwa_balance", end_index - first >= 1000 && worst <= 1 && wrong_count == 0,
            $sformatf("%0d cycles from the first tracking cycle, widest spread of use counts %0d (cycle %0d), %0d cycles with a unit count other than the code",
                      end_index - first + 1, worst, worst_index, wrong_count));
  endtask

  // pulse to one end: ovr, anti-windup, OUT-ACC hold and recovery
  task automatic check_pulse(input int start, input int stop, input int end_index,
                             input real code_before, input real out_acc_before);
    int end_code, run_length = 0, pulses = 0, pushes = 0, saturated = 0;
    int ovr_wrong = 0, reset_wrong = 0, hold_wrong = 0, track_wrong = 0;
    int pulse_at = -10, reached = -1, code_back = -1, acc_back = -1;
    bit push, expected_reset;
    real recovery_us;
    end_code = pulse_v > 0.0 ? 31 : 0;
    for (int i = start + 1; i <= end_index; i++) begin
      sample_t previous = log[i - 1];
      sample_t current = log[i];

      // a decision past the end while int_rst is low is a push
      push = !previous.int_rst && ((previous.q && previous.code == 0) ||
                                   (!previous.q && previous.code == 31));
      if (push) pushes++;
      if (current.ovr != push) ovr_wrong++;
      if (reached < 0 && int'(current.code) == end_code) reached = i;

      // the fourth push in a row pulses int_rst for two cycles
      run_length = push ? run_length + 1 : 0;
      if (run_length == 4) begin
        pulse_at = i;
        run_length = 0;
        pulses++;
      end
      expected_reset = (i == pulse_at) || (i == pulse_at + 1);
      if (current.int_rst != expected_reset) reset_wrong++;

      // OUT-ACC steps with the code and holds at the end
      if ((int'(current.out_acc) - int'(previous.out_acc) + 256) % 256 !=
          (int'(current.code) - int'(previous.code) + 256) % 256) track_wrong++;
      if (int'(previous.code) == end_code && int'(current.code) == end_code) begin
        saturated++;
        if (current.out_acc != previous.out_acc) hold_wrong++;
      end
    end

    verdict("pulse_ovr", reached >= 0 && pushes > 0 && ovr_wrong == 0,
            $sformatf("code reached %0d %0d cycles into the pulse, %0d pushes past it, ovr differs from the pushes in %0d cycles",
                      end_code, reached < 0 ? -1 : reached - start, pushes, ovr_wrong));
    verdict("pulse_int_rst", pulses > 0 && reset_wrong == 0,
            $sformatf("%0d two-cycle pulses after four pushes in a row, int_rst differs from them in %0d cycles",
                      pulses, reset_wrong));
    verdict("pulse_out_acc_hold", saturated > 0 && hold_wrong == 0 && track_wrong == 0,
            $sformatf("OUT-ACC moved in %0d of %0d cycles at the end, left the code's step in %0d cycles",
                      hold_wrong, saturated, track_wrong));

    // back within one step of the means before the pulse
    for (int i = stop + WINDOW; i <= end_index; i++) begin
      bit code_in = absolute(mean_code(i - WINDOW + 1, WINDOW) - code_before) <= 1.0;
      bit acc_in = absolute(mean_out_acc(i - WINDOW + 1, WINDOW) - out_acc_before) <= 1.0;
      if (!code_in) code_back = -1;
      else if (code_back < 0) code_back = i;
      if (!acc_in) acc_back = -1;
      else if (acc_back < 0) acc_back = i;
    end
    recovery_us = (code_back < 0 || acc_back < 0) ? -1.0 :
                  (edge_ns[code_back > acc_back ? code_back : acc_back] - pulse_end_ns) * 1e-3;
    verdict("pulse_recovery", recovery_us >= 0.0 && recovery_us <= RECOVERY_LIMIT_US,
            $sformatf("16-cycle means of the code and OUT-ACC back within one step of %.3f and %.3f %.2f us after the pulse (limit %.0f us)",
                      code_before, out_acc_before, recovery_us, RECOVERY_LIMIT_US));
  endtask

  // every output at its reset value from the second falling edge after pd rises
  task automatic check_power_down(input int rise);
    int first_reset = -1, wrong = 0;
    for (int i = rise + 1; i <= last(); i++) begin
      sample_t s = log[i];
      bit at_reset = s.code == 5'd16 && s.sel == '0 && !s.chop && s.int_rst && s.dac_fast &&
                     !s.cmp_en && s.out_acc == 8'd128 && s.offset_code == '0 && !s.captured &&
                     !s.ovr;
      if (at_reset && first_reset < 0) first_reset = i - rise;
      if (i - rise >= SYNC_EDGES && !at_reset) wrong++;
    end
    verdict("pd_reset", first_reset >= 1 && first_reset <= SYNC_EDGES && wrong == 0,
            $sformatf("every output at its reset value from edge %0d after pd rose (limit %0d), off it in %0d of %0d later cycles",
                      first_reset, SYNC_EDGES, wrong, last() - rise - SYNC_EDGES + 1));
  endtask

  initial begin
    int fall, rise, pulse_start, pulse_stop, capture, recapture, dwa_start;
    real code_before, out_acc_before;

    // read the plusargs and the parameters
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic_tb: +params=FILE is missing");
    void'($value$plusargs("vin_dc=%f", vin_dc));
    void'($value$plusargs("pulse_v=%f", pulse_v));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise));
    vid = vin_dc;
    wait_cycles = channel.logic_core.WAIT_CYCLES;
    fast_cycles = channel.logic_core.FAST_CYCLES;
    capture_limit = channel.logic_core.CAPTURE_LIMIT;
    load(params_path);
    noise_on = noise != 0;
    void'($urandom(seed));
    $display("logic_tb: corner %s, %.1f mV in, %.1f mV pulse, noise %0d, WAIT_CYCLES %0d, FAST_CYCLES %0d",
             corner, vin_dc * 1e3, pulse_v * 1e3, noise, wait_cycles, fast_cycles);

    // power-on reset, then wake into the input
    run(4);
    rst_n = 1'b1;
    run(4);
    fall = last();
    release_ns = $realtime;
    pd = 1'b0;
    run(SETTLED_CYCLES);
    $display("logic_tb: woke and ran %0d cycles", SETTLED_CYCLES);
    check_wait("wake", fall);
    check_settle(fall, last());
    check_capture("wake", fall, capture);
    if (capture >= 0 && capture + AFTER_CAPTURE_CYCLES < last()) check_after_capture(capture, last());
    else verdict("out_acc_after_capture", 1'b0, "no capture, or too few cycles after it");
    dwa_start = wait_end(fall) + 1;
    if (dwa_start > 0) check_dwa(dwa_start, last());
    else verdict("dwa_balance", 1'b0, "the wait never ended");

    // pulse toward one end of the code
    code_before = mean_code(last() - FINAL_CYCLES + 1, FINAL_CYCLES);
    out_acc_before = mean_out_acc(last() - FINAL_CYCLES + 1, FINAL_CYCLES);
    pulse_start = last();
    pulse_now = pulse_v;
    run(PULSE_CYCLES);
    pulse_stop = last();
    pulse_end_ns = $realtime;
    pulse_now = 0.0;
    run(RECOVERY_CYCLES);
    $display("logic_tb: %.1f mV pulse for %0d cycles, then %0d cycles", pulse_v * 1e3,
             PULSE_CYCLES, RECOVERY_CYCLES);
    check_pulse(pulse_start, pulse_stop, last(), code_before, out_acc_before);

    // power-down in the middle of a conversion, then a second wake
    rise = last();
    pd = 1'b1;
    run(DOWN_CYCLES);
    $display("logic_tb: pd high for %0d cycles", DOWN_CYCLES);
    check_power_down(rise);
    fall = last();
    pd = 1'b0;
    run(REWAKE_CYCLES);
    $display("logic_tb: woke again and ran %0d cycles", REWAKE_CYCLES);
    check_wait("rewake", fall);
    check_capture("rewake", fall, recapture);

    $display("logic_tb: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
