// Self-checking bench of nitvox_sar around a behavioural model of the chain it trims
`timescale 1ns/1ps

module nitvox_sar_tb;

  // clock and the chain's slowest settling
  localparam real PERIOD_NS = 20000.0;
  localparam real TAU_NS = 24000.0;
  localparam real COMPARATOR_DELAY_NS = 200.0;

  // search schedule from the architecture, in rising edges after RST_N rises
  localparam int DONE_EDGE = 31;
  localparam int STROBES = 6;
  localparam int RESIDUAL_EDGE = DONE_EDGE + 12;
  localparam int RESET_PERIODS = 4;
  localparam int SETTLE_PERIODS = 20;
  localparam int CYCLE_LIMIT = 80000;
  localparam int REPORT_LIMIT = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dec = 1'b0;
  wire strobe, done;
  wire [5:0] trim;

`ifdef GATES
  nitvox_sar dut (.CLK(clk), .RST_N(rst_n), .DEC(dec), .STROBE(strobe), .DONE(done),
                  .\TRIM[0] (trim[0]), .\TRIM[1] (trim[1]), .\TRIM[2] (trim[2]),
                  .\TRIM[3] (trim[3]), .\TRIM[4] (trim[4]), .\TRIM[5] (trim[5]));
`else
  nitvox_sar dut (.CLK(clk), .RST_N(rst_n), .DEC(dec), .STROBE(strobe), .TRIM(trim), .DONE(done));
`endif

  always #(PERIOD_NS / 2) clk = ~clk;

  // Edge on which each trial's strobe rises: two edges of synchroniser, then the trial at
  // code 32 and holds of 6, 5, 4, 4 and 3 periods after each code change
  function automatic int strobe_edge(input int trial);
    case (trial)
      0: return 3;
      1: return 10;
      2: return 16;
      3: return 21;
      4: return 26;
      default: return 30;
    endcase
  endfunction

  // chain model, all in mV at the output
  real offset_mv = 0.0;
  real lsb_mv = 15.9;
  real threshold_mv = 0.0;
  real level_mv = 0.0;
  real target_mv = 0.0;
  realtime changed_at = 0;

  function automatic real settled_mv(input int code, input bit half);
    return offset_mv + lsb_mv * (code - 32) + (half ? lsb_mv / 2.0 : 0.0);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real output_mv();
    return target_mv + (level_mv - target_mv) * $exp(-($realtime - changed_at) / TAU_NS);
  endfunction

  // First-order move towards the new code; DONE moves the half unit up by half an LSB.
  always @(trim or done) begin
    level_mv = output_mv();
    changed_at = $realtime;
    target_mv = settled_mv(trim, done === 1'b1);
  end

  // The comparator decides on the strobe's rising edge and its latch holds DEC until the next one.
  always @(posedge strobe) dec <= #(COMPARATOR_DELAY_NS) (output_mv() > threshold_mv);

  // Reference search with the architecture's schedule, first-order settling and the threshold.
  // It also leaves in reference_margin how close its nearest decision came to the threshold.
  real reference_margin;

  function automatic int reference_code(input real offset, input real lsb, input real threshold);
    int code = 32;
    real margin;
    real now_mv = offset;
    real aim_mv;
    margin = 1.0e9;
    for (int trial = 0; trial < STROBES; trial++) begin
      int bit_index = 5 - trial;
      aim_mv = offset + lsb * (code - 32);
      if (magnitude(now_mv - threshold) < margin) margin = magnitude(now_mv - threshold);
      if (now_mv > threshold) code[bit_index] = 1'b0;
      if (trial < STROBES - 1) begin
        code[bit_index - 1] = 1'b1;
        // one period to the edge that ends the strobe, then the hold to the next strobe
        now_mv = aim_mv + (now_mv - aim_mv) * $exp(-PERIOD_NS / TAU_NS);
        aim_mv = offset + lsb * (code - 32);
        now_mv = aim_mv + (now_mv - aim_mv)
                 * $exp(-(strobe_edge(trial + 1) - strobe_edge(trial) - 1) * PERIOD_NS / TAU_NS);
      end
    end
    reference_margin = margin;
    return code;
  endfunction

  // Worst settling error at any decision, each step taken at full size
  function automatic real settling_bound(input real lsb);
    real worst = 0.0;
    for (int trial = 1; trial < STROBES; trial++) begin
      real error = 0.0;
      for (int step = 1; step <= trial; step++)
        error += lsb * (32 >> step)
                 * $exp(-(strobe_edge(trial) - strobe_edge(step - 1) - 1) * PERIOD_NS / TAU_NS);
      if (error > worst) worst = error;
    end
    return worst;
  endfunction

  // bookkeeping
  int checks = 0;
  int failures = 0;
  int searches = 0;
  int settled_elsewhere = 0;
  real widest_lsb = 0.0;
  int edges = 0;
  int cycles = 0;
  realtime strobe_rose_at;
  int strobe_widths_wrong = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0t: %s (offset %.3f mV, LSB %.2f mV, threshold %.2f mV)",
                 $realtime, what, offset_mv, lsb_mv, threshold_mv);
    end
  endtask

  task automatic summary();
    $display("searches %0d, codes moved by settling %0d, widest residual from the threshold %.3f LSB",
             searches, settled_elsewhere, widest_lsb);
    $display("sar_bench summary: checks = %0d, failures = %0d", checks, failures);
  endtask

  always @(posedge clk) begin
    edges++;
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("sar_bench timeout: cycle limit %0d reached", CYCLE_LIMIT);
      $finish;
    end
  end

  always @(posedge strobe) strobe_rose_at = $realtime;
  always @(negedge strobe)
    if (magnitude($realtime - strobe_rose_at - PERIOD_NS) > 1.0) strobe_widths_wrong++;

  // Drops RST_N between clock edges and holds it; a new chip is placed with its output settled.
  task automatic hold_reset(input bit place, input real offset, input int periods);
    #(PERIOD_NS / 8);
    rst_n = 1'b0;
    #10;
    if (place) begin
      offset_mv = offset;
      level_mv = settled_mv(32, 1'b0);
      target_mv = level_mv;
      changed_at = $realtime;
    end
    check(trim === 6'd32 && done === 1'b0 && strobe === 1'b0, "code 32, DONE and STROBE low on reset");
    repeat (periods) begin
      @(negedge clk);
      check(trim === 6'd32 && done === 1'b0 && strobe === 1'b0, "code 32, DONE and STROBE low in reset");
    end
  endtask

  // Releases RST_N at a phase of the period and follows the search, one sample in the middle
  // of each period. With stop_edge above zero it leaves RST_N high after that edge's sample.
  task automatic search(input real phase, input int stop_edge);
    int strobe_edges[STROBES];
    int strobe_count = 0;
    int done_edge = 0;
    bit strobe_after_done = 1'b0;
    bit done_fell = 1'b0;
    bit moved_off_edge = 1'b0;
    bit previous_strobe = 1'b0;
    logic [5:0] previous_trim = 6'd32;
    int expected;
    real residual, bound;

    @(posedge clk);
    #(phase * PERIOD_NS);
    rst_n = 1'b1;
    edges = 0;
    strobe_widths_wrong = 0;
    searches++;

    while (edges < RESIDUAL_EDGE) begin
      @(negedge clk);
      if (strobe === 1'b1 && !previous_strobe) begin
        if (strobe_count < STROBES) strobe_edges[strobe_count] = edges;
        strobe_count++;
      end
      if (done === 1'b1 && done_edge == 0) done_edge = edges;
      if (done !== 1'b1 && done_edge != 0) done_fell = 1'b1;
      if (done === 1'b1 && strobe !== 1'b0) strobe_after_done = 1'b1;
      if (trim !== previous_trim && !previous_strobe) moved_off_edge = 1'b1;
      previous_strobe = (strobe === 1'b1);
      previous_trim = trim;
      if (stop_edge > 0 && edges >= stop_edge) return;
    end

    // timing of the search
    check(strobe_count == STROBES, $sformatf("%0d strobes, %0d expected", strobe_count, STROBES));
    for (int trial = 0; trial < STROBES && trial < strobe_count; trial++)
      check(strobe_edges[trial] == strobe_edge(trial),
            $sformatf("strobe %0d rose on edge %0d, edge %0d expected",
                      trial, strobe_edges[trial], strobe_edge(trial)));
    check(strobe_widths_wrong == 0, "strobe is a one-period pulse");
    check(done_edge == DONE_EDGE, $sformatf("DONE rose on edge %0d, edge %0d expected", done_edge, DONE_EDGE));
    check(!done_fell, "DONE stays high until reset");
    check(!strobe_after_done, "STROBE low once DONE is high");
    check(!moved_off_edge, "code moves only on the edge that ends a strobe");

    // code and residual
    expected = reference_code(offset_mv, lsb_mv, threshold_mv);
    check(reference_margin > 1.0e-4 * lsb_mv, "test point clear of every decision threshold");
    check(trim === expected[5:0], $sformatf("code %0d, code %0d expected", trim, expected));
    if (expected != $floor(32.0 + (threshold_mv - offset_mv) / lsb_mv)
        && offset_mv > threshold_mv - 32 * lsb_mv && offset_mv <= threshold_mv + 32 * lsb_mv)
      settled_elsewhere++;

    // Inside the span the residual is taken from the threshold, where the search aims, so the
    // comparator's offset adds to the bound only when it is taken from zero.
    if (offset_mv > threshold_mv - 32 * lsb_mv && offset_mv <= threshold_mv + 32 * lsb_mv) begin
      residual = output_mv() - threshold_mv;
      if (magnitude(residual) / lsb_mv > widest_lsb) widest_lsb = magnitude(residual) / lsb_mv;
      bound = lsb_mv / 2.0 + settling_bound(lsb_mv)
              + 2.0 * lsb_mv * $exp(-(RESIDUAL_EDGE - DONE_EDGE) * PERIOD_NS / TAU_NS);
      check(magnitude(residual) <= bound,
            $sformatf("residual %.3f mV from the threshold, at most %.3f mV expected", residual, bound));
    end
  endtask

  // One chip: reset with its offset placed, then a whole search
  task automatic trim_chip(input real offset, input real phase);
    @(negedge clk);
    hold_reset(1'b1, offset, RESET_PERIODS);
    search(phase, 0);
  endtask

  // A search cut by RST_N after stop_edge, then a whole one from the output as the model left it
  task automatic interrupted_chip(input real offset, input int stop_edge);
    @(negedge clk);
    hold_reset(1'b1, offset, RESET_PERIODS);
    search(0.6, stop_edge);
    hold_reset(1'b0, offset, SETTLE_PERIODS);
    search(0.6, 0);
  endtask

  real phases[3] = '{0.3, 0.6, 0.85};
  real lsbs[2] = '{15.9, 17.4};
  real thresholds[2] = '{9.0, -9.0};
  real nearby[4] = '{-0.1, 0.1, -0.25, 0.25};

  int point = 0;

  initial begin
    $timeformat(-6, 2, " us", 0);
    #(PERIOD_NS / 4);
    $display("settling bound %.3f mV at LSB %.2f mV", settling_bound(15.9), 15.9);

    foreach (lsbs[l]) foreach (thresholds[t]) begin
      lsb_mv = lsbs[l];
      threshold_mv = thresholds[t];

      // Middle of every code, then a tenth and a quarter of an LSB either side of every
      // transition. Settling moves some of the first (as the reference expects) and none of
      // the second unless a hold is short.
      for (int code = 0; code < 64; code++)
        trim_chip(threshold_mv - lsb_mv * (code - 32) - lsb_mv / 2.0, phases[point++ % 3]);
      for (int code = 1; code < 64; code++)
        foreach (nearby[n])
          trim_chip(threshold_mv - lsb_mv * (code - 32) + nearby[n] * lsb_mv, phases[point++ % 3]);

      // inside both ends of the span, beyond them, and no offset at all
      trim_chip(threshold_mv + 32 * lsb_mv - 0.1 * lsb_mv, phases[point++ % 3]);
      trim_chip(threshold_mv - 32 * lsb_mv + 0.1 * lsb_mv, phases[point++ % 3]);
      trim_chip(threshold_mv + 40 * lsb_mv, phases[point++ % 3]);
      trim_chip(threshold_mv - 40 * lsb_mv, phases[point++ % 3]);
      trim_chip(0.0, phases[point++ % 3]);
    end

    // RST_N in the middle of a search: on the first strobe, in a hold, on the last strobe
    // and as DONE rises
    lsb_mv = 15.9;
    threshold_mv = 9.0;
    interrupted_chip(-123.4, 3);
    interrupted_chip(251.7, 13);
    interrupted_chip(-402.2, 30);
    interrupted_chip(37.1, 31);

    summary();
    $finish;
  end

endmodule
