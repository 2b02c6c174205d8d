// ===========================================================================
// dayspike_reset_tb.sv  Unknown outputs of the logic and trim after reset
// ===========================================================================

`timescale 1ns / 1ps

module dayspike_reset_tb;

  localparam real RING_PERIOD   = 15.625;
  localparam int  WINDOW_CLOCKS = 200;
  localparam int  OUTPUT_BITS   = 72;

  logic        ring_clk  = 1'b0;
  logic        rst_n     = 1'bx;
  logic        sample    = 1'bx;
  logic        sign      = 1'bx;
  logic        start     = 1'bx;
  logic        load      = 1'bx;
  logic [4:0]  coarse_in = 'x;
  logic [5:0]  fine_in   = 'x;
  logic [12:0] target    = 'x;
  logic [7:0]  code;
  logic [12:0] count;
  logic        valid;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic        busy;
  logic        done;
  logic        fail;
  logic [9:0]  error;

  // The logic and the trim search as the macro wires them
  dayspike_digital digital (.*);

  always #(RING_PERIOD / 2.0) ring_clk = ~ring_clk;

  // ---------------------------------------------------------------------------
  // Output bits
  // ---------------------------------------------------------------------------
  // Every output of both modules, each bit tested on its own
  logic [OUTPUT_BITS-1:0] outputs;
  string                  names [OUTPUT_BITS];
  bit                     unknown_ever [OUTPUT_BITS];
  int                     checks = 0;

  assign outputs = {code, count, valid, coarse, fine, busy, done, fail, error};

  initial begin
    int bit_index;
    bit_index = OUTPUT_BITS;
    for (int i = 7;  i >= 0; i--) names[--bit_index] = $sformatf("code[%0d]", i);
    for (int i = 12; i >= 0; i--) names[--bit_index] = $sformatf("count[%0d]", i);
    names[--bit_index] = "valid";
    for (int i = 4;  i >= 0; i--) names[--bit_index] = $sformatf("coarse[%0d]", i);
    for (int i = 31; i >= 0; i--) names[--bit_index] = $sformatf("fine[%0d]", i);
    names[--bit_index] = "busy";
    names[--bit_index] = "done";
    names[--bit_index] = "fail";
    for (int i = 9;  i >= 0; i--) names[--bit_index] = $sformatf("error[%0d]", i);
  end

  task automatic check_outputs(input string name);
    int    unknown;
    string listed;
    unknown = 0;
    listed  = "";
    for (int index = OUTPUT_BITS - 1; index >= 0; index--)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        unknown_ever[index] = 1'b1;
        if (unknown <= 8) listed = {listed, " ", names[index]};
      end
    checks++;
    $display("reset_tb: check %s unknown bits %0d%s", name, unknown, listed);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Inputs toggle through X while reset is asserted and are driven just
  // before its release.
  bit     scramble = 1'b0;
  integer seed     = 7;

  function automatic logic [12:0] scrambled(input int width);
    logic [12:0] value;
    value = 13'($random(seed));
    if (value[12:11] == 2'b00) value = 'x;
    return value & ((13'd1 << width) - 13'd1);
  endfunction

  always @(negedge ring_clk)
    if (scramble) begin
      sample    = 1'(scrambled(1));
      sign      = 1'(scrambled(1));
      start     = 1'(scrambled(1));
      load      = 1'(scrambled(1));
      coarse_in = 5'(scrambled(5));
      fine_in   = 6'(scrambled(6));
      target    = scrambled(12);
    end

  task automatic drive_inputs(input logic sample_level);
    scramble  = 1'b0;
    sample    = sample_level;
    sign      = 1'b0;
    start     = 1'b0;
    load      = 1'b0;
    coarse_in = 5'd7;
    fine_in   = 6'd9;
    target    = 13'd190;
  endtask

  task automatic window(input logic sign_level);
    @(negedge ring_clk);
    sample = 1'b1;
    repeat (WINDOW_CLOCKS / 2) @(negedge ring_clk);
    sample = 1'b0;
    sign   = sign_level;
    repeat (WINDOW_CLOCKS / 2 - 1) @(negedge ring_clk);
  endtask

  task automatic capture_and_check(input string name);
    @(negedge ring_clk);
    sample = 1'b1;
    repeat (8) @(negedge ring_clk);
    check_outputs(name);
    repeat (WINDOW_CLOCKS / 2 - 8) @(negedge ring_clk);
    sample = 1'b0;
    repeat (WINDOW_CLOCKS / 2 - 1) @(negedge ring_clk);
  endtask

  initial begin
    int unknown_outputs;

    // Power-up with reset and inputs unknown
    scramble = 1'b1;
    repeat (3) @(negedge ring_clk);
    #3.1 rst_n = 1'b0;
    repeat (6) @(negedge ring_clk);
    check_outputs("during_reset");

    // Release with sample low
    drive_inputs(1'b0);
    #4.7 rst_n = 1'b1;
    repeat (5) @(posedge ring_clk);
    #1.0 check_outputs("after_release");
    capture_and_check("after_first_capture");
    capture_and_check("after_second_capture");
    window(1'b1);
    check_outputs("after_third_window");

    // Reset during a search, released with sample high
    start = 1'b1;
    repeat (4) @(negedge ring_clk);
    start = 1'b0;
    repeat (4) window(1'b0);
    check_outputs("during_search");
    scramble = 1'b1;
    #2.9 rst_n = 1'b0;
    repeat (4) @(negedge ring_clk);
    check_outputs("search_reset");
    drive_inputs(1'b1);
    #7.3 rst_n = 1'b1;
    repeat (5) @(posedge ring_clk);
    #1.0 check_outputs("after_release_sample_high");
    repeat (20) @(negedge ring_clk);
    sample = 1'b0;
    repeat (20) @(negedge ring_clk);
    capture_and_check("after_first_capture_sample_high");
    capture_and_check("after_second_capture_sample_high");

    unknown_outputs = 0;
    foreach (unknown_ever[index]) unknown_outputs += unknown_ever[index];
    $display("reset_tb: %0d checks, %0d unknown outputs", checks, unknown_outputs);
    $finish;
  end

endmodule
