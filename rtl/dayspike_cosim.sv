// ===========================================================================
// dayspike_cosim.sv  Single-vector wrapper for ngspice co-simulation
// ===========================================================================

`timescale 1ns / 1ps

// din = {ring_clk, rst_n, sample, sign, target[12:0]}, dout = {code[7:0], count[12:0], valid}
module dayspike_cosim (
  input  logic [16:0] din,
  output logic [21:0] dout
);

  dayspike_logic logic_core (
    .ring_clk (din[16]),
    .rst_n    (din[15]),
    .sample   (din[14]),
    .sign     (din[13]),
    .target   (din[12:0]),
    .code     (dout[21:14]),
    .count    (dout[13:1]),
    .valid    (dout[0])
  );

endmodule
