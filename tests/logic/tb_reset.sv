// Reset test of cal_search that fails on any unknown output.
`timescale 1ns / 1ps
module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp = 1'bx;
  logic       preset_en = 1'b0;
  logic [4:0] preset_code = 5'bx;
  logic [4:0] trim;
  logic       sample_a, sample_b, strobe, swap, cal_en, done;

  cal_search dut (.*);

  always #8.889 clk = ~clk;

  wire [10:0] outputs = {trim, sample_a, sample_b, strobe, swap, cal_en, done};
  logic [10:0] unknown = '0;  // bits ever seen as x or z
  int checks = 0;

  task automatic check;
    for (int i = 0; i < 11; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    checks++;
  endtask

  int seed = 7;
  int failed;
  logic finished;

  initial begin
    // In reset, with the comparator and the preset code unknown
    #1 rst_n = 1'b0;
    #1 check;
    repeat (5) begin
      @(negedge clk);
      check;
    end

    // Settle wait, comparator still unknown
    rst_n = 1'b1;
    repeat (60) begin
      @(negedge clk);
      check;
    end

    // Search with a random comparator until done, then idle
    repeat (600) begin
      @(negedge clk);
      cmp = $urandom(seed) % 2;
      seed++;
      check;
    end
    finished = done;

    // Reset again mid-search
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(negedge clk);
    rst_n = 1'b0;
    #1 check;
    @(negedge clk) check;

    failed = $countones(unknown);
    $display("%0d checks, output bits unknown: %b", checks, unknown);
    $display("unknown_outputs = %0d", failed);
    $display("search finished: %s", finished === 1'b1 ? "yes" : "no");
    if (finished !== 1'b1) failed++;
    $display("%0d passed, %0d failed", failed == 0 ? 1 : 0, failed == 0 ? 0 : 1);
    $display("failures = %0d", failed == 0 ? 0 : 1);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
