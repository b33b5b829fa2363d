// Self-checking testbench of cal_search against a residue model and an ideal comparator.
`timescale 1ns / 1ps
module tb_cal_search;

  localparam int W      = 8;
  localparam int W0     = 72;    // the product's default, not passed down
  localparam int Startup = 57;   // cycles of the 1000 ns start-up allowance
  localparam int SAMPLE = 4;
  localparam int Timeout = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic       preset_en = 1'b0;
  logic [4:0] preset_code = 5'd0;
  logic [4:0] trim;
  logic       sample_a, sample_b, strobe, swap, cal_en, done;

  cal_search #(.W(W), .SAMPLE(SAMPLE)) dut (.*);

  always #8.889 clk = ~clk;  // 56.25 MHz

  // RESIDUE MODEL
  // Residue in arbitrary units: 3 per half code away from the best, plus a
  // floor of 1. The best code is given in half codes so that a tie is exact.
  int best2;
  int offset;

  function automatic int residue(input logic [4:0] code);
    int distance;
    distance = 2 * int'(code) - best2;
    if (distance < 0) distance = -distance;
    return 3 * distance + 1;
  endfunction

  // HOLDS AND COMPARATOR
  int hold_a, hold_b;
  logic [4:0] code_a, code_b;  // trim codes that the holds carry
  int since_trim;              // cycles since the trim last changed
  int closed_a, closed_b;      // cycles each hold has been tracking
  int settle_errors;
  int stable_at_hold;
  int overlap_errors;
  int track_errors;            // a hold opened without tracking long enough
  int pair_errors;             // a strobe compared other codes than the kept one and the trial
  int first_open_a;
  logic [4:0] trim_last;
  logic sample_a_last, sample_b_last;

  always @(posedge clk) begin
    if (trim !== trim_last) since_trim <= 0;
    else since_trim <= since_trim + 1;
    trim_last <= trim;

    // Track and hold: the value left on a hold is the residue of the trim
    // during its last closed cycle, which must follow W settled cycles.
    if (sample_a) begin
      hold_a <= residue(trim);
      code_a <= trim;
      stable_at_hold <= since_trim;
    end
    if (sample_b) begin
      hold_b <= residue(trim);
      code_b <= trim;
      stable_at_hold <= since_trim;
    end
    closed_a <= sample_a ? closed_a + 1 : 0;
    closed_b <= sample_b ? closed_b + 1 : 0;

    if ((sample_a_last && !sample_a) || (sample_b_last && !sample_b)) begin
      // The count lags the trim by two edges.
      if (stable_at_hold + 2 < W + SAMPLE) settle_errors <= settle_errors + 1;
    end
    // Hold B tracks at least through a wait and a sample before it opens, and
    // hold A at least through a sample.
    if (sample_b_last && !sample_b && closed_b < W + SAMPLE) track_errors <= track_errors + 1;
    if (sample_a_last && !sample_a && closed_a < SAMPLE) track_errors <= track_errors + 1;
    if (sample_a_last && !sample_a && first_open_a < 0) first_open_a <= cycle;
    sample_a_last <= sample_a;
    sample_b_last <= sample_b;

    if (strobe && (sample_a || sample_b)) overlap_errors <= overlap_errors + 1;
  end

  int cycle;
  always @(posedge clk) cycle <= rst_n ? cycle + 1 : 0;

  // Hold A carries the kept code and hold B the trial at every strobe.
  always @(posedge strobe) begin
    if (code_a != dut.code || code_b != trim || code_a == code_b) pair_errors <= pair_errors + 1;
  end

  // Ideal latch with an optional input offset: the output follows the
  // strobe's rising edge and holds until the next one.
  always @(posedge strobe) begin
    if (!swap) cmp <= (hold_a - hold_b + offset) > 0;
    else cmp <= (hold_b - hold_a + offset) > 0;
  end

  // CASES
  int passed = 0;
  int failed = 0;

  task automatic run_case(input string name, input int best_half, input int comparator_offset,
                          input logic use_preset, input logic [4:0] preset_value,
                          input int low, input int high);
    int cycles;
    int first_sample;
    logic ok;
    best2        = best_half;
    offset       = comparator_offset;
    cmp          = 1'b0;
    preset_en    = 1'b0;
    preset_code  = preset_value;
    rst_n        = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b0;
    preset_en = use_preset;
    @(negedge clk) rst_n = 1'b1;

    cycles = 0;
    settle_errors = 0;
    overlap_errors = 0;
    track_errors = 0;
    pair_errors = 0;
    first_open_a = -1;
    while (!done && cycles < Timeout) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    first_sample = first_open_a - SAMPLE;

    // After done nothing may toggle.
    ok = done && !cal_en && int'(trim) >= low && int'(trim) <= high;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (!done || cal_en || sample_a || sample_b || strobe || swap) ok = 1'b0;
    end
    if (first_sample != (use_preset ? W0 + 1 : W0)) ok = 1'b0;

    // The first hold after reset must wait out the analog start-up and one detector settling time.
    if (!use_preset && first_sample < Startup + W) ok = 1'b0;
    if (settle_errors != 0 || overlap_errors != 0 || track_errors != 0 || pair_errors != 0) ok = 1'b0;

    $display("%-28s best %5.1f  code %2d  cycles %4d  first %0d settle %0d overlap %0d track %0d pair %0d %s", name,
             best_half / 2.0, trim, cycles, first_sample, settle_errors, overlap_errors, track_errors, pair_errors,
             ok ? "pass" : "FAIL");
    if (ok) passed++;
    else failed++;
    preset_en = 1'b0;
  endtask

  initial begin
    // Required cases
    run_case("best at 0", 0, 0, 1'b0, 5'd0, 0, 0);
    run_case("best at 1", 2, 0, 1'b0, 5'd0, 1, 1);
    run_case("best at 30", 60, 0, 1'b0, 5'd0, 30, 30);
    run_case("best at 31", 62, 0, 1'b0, 5'd0, 31, 31);
    run_case("best at 13", 26, 0, 1'b0, 5'd0, 13, 13);
    run_case("exact tie 15 and 16", 31, 0, 1'b0, 5'd0, 15, 16);
    run_case("exact tie 0 and 1", 1, 0, 1'b0, 5'd0, 0, 1);
    run_case("exact tie 22 and 23", 45, 0, 1'b0, 5'd0, 22, 23);

    // Every code, ideal comparator
    for (int code = 0; code < 32; code++)
      run_case($sformatf("sweep %0d", code), 2 * code, 0, 1'b0, 5'd0, code, code);

    // Offset below one step's change in residue, both signs
    run_case("offset +4, best 7", 14, 4, 1'b0, 5'd0, 7, 7);
    run_case("offset -4, best 25", 50, -4, 1'b0, 5'd0, 25, 25);

    // Offset above one step's change: the search must not run away
    run_case("offset +9, best 16", 32, 9, 1'b0, 5'd0, 16, 16);
    run_case("offset -9, best 16", 32, -9, 1'b0, 5'd0, 16, 16);

    // Preset runs make only the last step
    run_case("preset 14, best 15", 30, 0, 1'b1, 5'd14, 15, 15);
    run_case("preset 14, best 12", 24, 0, 1'b1, 5'd14, 13, 13);
    run_case("preset 14, best 14", 28, 0, 1'b1, 5'd14, 14, 14);
    run_case("preset 0, best 0", 0, 0, 1'b1, 5'd0, 0, 0);
    run_case("preset 31, best 31", 62, 0, 1'b1, 5'd31, 31, 31);

    // Restart by start after done
    begin : restart
      logic ok;
      int cycles;
      best2 = 40;
      offset = 0;
      start = 1'b1;
      @(posedge clk);
      #1 start = 1'b0;
      ok = !done && cal_en;
      cycles = 0;
      while (!done && cycles < Timeout) begin
        @(posedge clk);
        #1;
        cycles++;
      end
      ok = ok && done && trim == 5'd20;
      $display("%-28s best %5.1f  code %2d  cycles %4d  %s", "restart by start", 20.0, trim,
               cycles, ok ? "pass" : "FAIL");
      if (ok) passed++;
      else failed++;
    end

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
