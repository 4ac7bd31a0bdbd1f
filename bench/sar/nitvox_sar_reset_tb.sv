// Reset test of nitvox_sar: no output is X or Z once RST_N has fallen, up to the first strobe
`timescale 1ns/1ps

module nitvox_sar_reset_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam int RESET_PERIODS = 4;
  localparam int FIRST_STROBE_EDGE = 3;
  localparam int CYCLE_LIMIT = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dec = 1'bx;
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

  int samples = 0;
  int unknown_outputs = 0;
  int edges = 0;
  int cycles = 0;

  always @(posedge clk) begin
    edges++;
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("sar_reset timeout: cycle limit %0d reached", CYCLE_LIMIT);
      $finish;
    end
  end

  // Every output bit that is not 0 or 1 counts once a sample.
  task automatic sample(input string where);
    logic [7:0] outputs;
    int unknown = 0;
    outputs = {strobe, done, trim};
    samples++;
    foreach (outputs[i])
      if ($isunknown(outputs[i])) unknown++;
    if (unknown > 0)
      $display("UNKNOWN at %0t, %s: STROBE %b DONE %b TRIM %b", $realtime, where, strobe, done, trim);
    unknown_outputs += unknown;
  endtask

  // RST_N falls after a quarter of a period, is held, and rises at the given phase. Outputs are
  // sampled 10 ns after each change and in the middle of each period, up to the first strobe.
  task automatic reset_and_release(input real phase, input string name);
    @(posedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #10 sample({name, ", reset asserted"});
    repeat (RESET_PERIODS) begin
      @(posedge clk);
      #10 sample({name, ", clock edge in reset"});
      @(negedge clk);
      #10 sample({name, ", mid-period in reset"});
    end

    @(posedge clk);
    #(phase * PERIOD_NS);
    rst_n = 1'b1;
    edges = 0;
    #10 sample({name, ", reset released"});
    while (edges < FIRST_STROBE_EDGE - 1) begin
      @(posedge clk);
      #10 sample({name, $sformatf(", edge %0d after release", edges)});
      @(negedge clk);
      #10 sample({name, $sformatf(", mid-period after edge %0d", edges)});
    end
    #(PERIOD_NS / 2 - 20) sample({name, ", before the first strobe"});
  endtask

  initial begin
    $timeformat(-6, 2, " us", 0);

    // power-up: every flop unknown, the comparator's latch too
    reset_and_release(0.3, "power-up");

    // again in the middle of a search, with the latch left unknown
    dec = 1'b0;
    repeat (12) @(posedge clk);
    dec = 1'bx;
    reset_and_release(0.7, "mid-search");

    // and after DONE
    dec = 1'b1;
    wait (done === 1'b1);
    repeat (2) @(posedge clk);
    dec = 1'bx;
    reset_and_release(0.6, "after DONE");

    $display("sar_reset summary: samples = %0d, unknown_outputs = %0d", samples, unknown_outputs);
    $finish;
  end

endmodule
