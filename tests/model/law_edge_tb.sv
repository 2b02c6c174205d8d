// ===========================================================================
// law_edge_tb.sv  First code edge of the model's interpolated law
// ===========================================================================

`timescale 1ns / 1ps

module law_edge_tb;

  localparam real CODE_HERTZ = 16.0e3;

  real vdiff = 0.0;
  logic ring_clk;
  logic sign;

  dayspike_core_model core (
    .vdiff    (vdiff),
    .coarse   (5'd16),
    .fine     (32'h0000_ffff),
    .sample   (1'b0),
    .ring_clk (ring_clk),
    .sign     (sign)
  );

  // Bisection for the input where the law has fallen one code
  function automatic real code_edge(input real direction);
    real low;
    real high;
    real middle;
    real level;
    low   = 0.0;
    high  = 0.2 * direction;
    level = core.law(0.0) - CODE_HERTZ;
    repeat (40) begin
      middle = (low + high) / 2.0;
      if (core.law(middle) > level) low = middle;
      else                          high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  initial begin
    wait (core.loaded);
    $display("edge_pos_mv = %0.6f", code_edge(1.0) * 1.0e3);
    $display("edge_neg_mv = %0.6f", -code_edge(-1.0) * 1.0e3);
    $finish;
  end

endmodule
