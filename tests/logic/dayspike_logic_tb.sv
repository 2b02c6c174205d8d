// ===========================================================================
// dayspike_logic_tb.sv  Testbench for the conversion logic
// ===========================================================================

`timescale 1ns / 1ps

module dayspike_logic_tb;

  localparam real RING_PERIOD = 20.833;
  localparam int  SETTLE      = 8;
  localparam int  CAPTURE_LAG = 3;
  localparam int  VALID_LAG   = 4;

  logic        ring_clk = 1'b0;
  logic        rst_n    = 1'b1;
  logic        sample   = 1'b0;
  logic        sign     = 1'b0;
  logic [12:0] target   = 13'd3000;
  logic [7:0]  code;
  logic [12:0] count;
  logic        valid;

  int passed = 0;
  int failed = 0;

  dayspike_logic dut (
    .ring_clk (ring_clk),
    .rst_n    (rst_n),
    .sample   (sample),
    .sign     (sign),
    .target   (target),
    .code     (code),
    .count    (count),
    .valid    (valid)
  );

  always #(RING_PERIOD / 2.0) ring_clk = ~ring_clk;

  // =========================================================================
  // Reference of capture and valid timing
  // =========================================================================

  // A rising edge of sample between ring edges k and k+1 is captured on the
  // falling edge after k+2 (two synchronizer flops, one edge flop), and the
  // outputs are sampled on rising edges, where they never change.
  int unsigned edge_index       = 0;
  int          pending_capture  = -1;
  int          last_capture     = 0;
  int          captures         = 0;
  bit          reset_seen       = 1'b0;
  int          valid_mismatches = 0;
  int          unknown_outputs  = 0;

  always @(negedge rst_n) begin
    reset_seen      = 1'b1;
    captures        = 0;
    pending_capture = -1;
  end

  always @(posedge sample)
    if (rst_n) pending_capture = edge_index + CAPTURE_LAG;

  always @(posedge ring_clk) begin
    edge_index++;
    if (edge_index == pending_capture) begin
      captures++;
      last_capture    = edge_index;
      pending_capture = -1;
    end

    // Icarus 13 misreports $isunknown on this concatenation, so test each port
    if (reset_seen && ($isunknown(code) || $isunknown(count) || $isunknown(valid)))
      unknown_outputs++;
    if (reset_seen &&
        valid !== (captures >= 2 && edge_index - last_capture >= VALID_LAG))
      valid_mismatches++;
  end

  // =========================================================================
  // Stimulus and checks
  // =========================================================================

  task automatic check(input string name, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s  count=%0d code=%02h valid=%b", name, count, code, valid);
    end
  endtask

  task automatic check_result(input int edges, input int magnitude, input logic sign_bit);
    check($sformatf("count %0d", edges), count === 13'(edges));
    check($sformatf("magnitude %0d for count %0d target %0d", magnitude, edges, target),
          code[6:0] === 7'(magnitude));
    check($sformatf("sign %0b for count %0d", sign_bit, edges), code[7] === sign_bit);
    check($sformatf("valid for count %0d", edges), valid === 1'b1);
  endtask

  // Sample rises on a falling ring edge, then settles
  task automatic sample_rise();
    @(negedge ring_clk);
    sample = 1'b1;
    repeat (SETTLE) @(negedge ring_clk);
  endtask

  // Remainder of a window of the given length, sign changed mid-window
  task automatic finish_window(input int edges, input logic sign_next);
    repeat (edges / 2 - SETTLE) @(negedge ring_clk);
    sample = 1'b0;
    sign   = sign_next;
    repeat (edges - edges / 2 - 1) @(negedge ring_clk);
  endtask

  int mismatches_before;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("dayspike_logic_tb.vcd");
      $dumpvars(0, dayspike_logic_tb);
    end

    // Reset released with sample low
    #3.1 rst_n = 1'b0;
    #5.0 check("async reset clears outputs", count === '0 && code === '0 && valid === 1'b0);
    repeat (5) @(negedge ring_clk);
    #4.7 rst_n = 1'b1;
    repeat (40) @(negedge ring_clk);
    check("no capture after release with sample low", count === '0 && valid === 1'b0);

    sample_rise();
    check("first capture leaves valid low", valid === 1'b0);
    finish_window(3000, 1'b0);

    // Magnitude and saturation
    mismatches_before = valid_mismatches;
    sample_rise();
    check("valid low through the first window", valid_mismatches == mismatches_before);
    check_result(3000, 0, 1'b0);
    finish_window(2990, 1'b1);

    sample_rise(); check_result(2990,  10, 1'b1); finish_window(2800, 1'b0);
    sample_rise(); check_result(2800, 127, 1'b0); finish_window(2000, 1'b1);
    sample_rise(); check_result(2000, 127, 1'b1); finish_window(2872, 1'b0);
    sample_rise(); check_result(2872, 127, 1'b0); finish_window(2873, 1'b1);
    sample_rise(); check_result(2873, 127, 1'b1); finish_window(2874, 1'b0);
    sample_rise(); check_result(2874, 126, 1'b0); finish_window(2744, 1'b1);
    sample_rise(); check_result(2744, 127, 1'b1); finish_window(3050, 1'b0);
    sample_rise(); check_result(3050,   0, 1'b0); finish_window(2999, 1'b1);
    sample_rise(); check_result(2999,   1, 1'b1); finish_window(3000, 1'b0);

    // Other targets
    target = 13'd100;
    sample_rise(); check_result(3000,   0, 1'b0); finish_window(3000, 1'b0);
    target = 13'd8191;
    sample_rise(); check_result(3000, 127, 1'b0); finish_window(8100, 1'b1);
    sample_rise(); check_result(8100,  91, 1'b1); finish_window(8191, 1'b1);
    sample_rise(); check_result(8191,   0, 1'b1); finish_window(3000, 1'b0);
    target = 13'd3000;
    sample_rise(); check_result(3000,   0, 1'b0);
    check("valid timing in every window", valid_mismatches == 0);

    // Reset released with sample high
    repeat (100) @(negedge ring_clk);
    #2.9 rst_n = 1'b0;
    #5.0 check("async reset with sample high", count === '0 && code === '0 && valid === 1'b0);
    repeat (3) @(negedge ring_clk);
    #7.3 rst_n = 1'b1;
    check("sample still high at release", sample === 1'b1);
    repeat (200) @(negedge ring_clk);
    check("no capture after release with sample high", count === '0 && valid === 1'b0);
    sample = 1'b0;
    repeat (500) @(negedge ring_clk);

    mismatches_before = valid_mismatches;
    sample_rise();
    check("count set by the first real edge", count !== '0);
    finish_window(2990, 1'b1);
    check("valid low through the first window after reset", valid_mismatches == mismatches_before);
    sample_rise();
    check_result(2990, 10, 1'b1);
    finish_window(3000, 1'b0);
    sample_rise();
    check_result(3000, 0, 1'b0);

    check("valid timing after reset", valid_mismatches == 0);
    check("no X or Z on outputs after reset", unknown_outputs == 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
