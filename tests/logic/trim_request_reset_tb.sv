// ===========================================================================
// trim_request_reset_tb.sv  Trim requests held high through reset
// ===========================================================================

`timescale 1ns / 1ps

module trim_request_reset_tb;

  localparam real RING_PERIOD = 15.625;

  logic        ring_clk  = 1'b0;
  logic        rst_n     = 1'b0;
  logic        start     = 1'b1;
  logic        load      = 1'b1;
  logic [4:0]  coarse_in = 5'd3;
  logic [5:0]  fine_in   = 6'd5;
  logic [12:0] target    = 13'd4000;
  logic [12:0] count     = 13'd4000;
  logic        valid     = 1'b0;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic        busy;
  logic        done;
  logic        fail;
  logic [9:0]  error;

  dayspike_trim trim (.*);

  always #(RING_PERIOD / 2.0) ring_clk = ~ring_clk;

  logic [4:0] reset_coarse;
  bit         busy_seen;

  always @(posedge ring_clk) if (busy === 1'b1) busy_seen = 1'b1;

  initial begin
    // Requests high before and through the release
    repeat (4) @(negedge ring_clk);
    reset_coarse = coarse;
    rst_n = 1'b1;
    repeat (20) @(negedge ring_clk);
    $display("trim_request_tb: busy_after_release %0d", busy_seen);
    $display("trim_request_tb: load_taken_at_release %0d", coarse !== reset_coarse);

    // A real rising edge of load is taken
    load = 1'b0;
    repeat (5) @(negedge ring_clk);
    load = 1'b1;
    repeat (5) @(negedge ring_clk);
    $display("trim_request_tb: load_taken_on_edge %0d", coarse === coarse_in);
    $finish;
  end

endmodule
