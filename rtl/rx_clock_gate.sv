`timescale 1ps/1fs
// Clock gate on the kit's integrated cell, with a latch model for simulation
module rx_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic clk_gated
);
`ifdef SYNTHESIS
  // The test enable is tied low. Held high, it lets OpenSTA pass no edge through the cell.
  ICGx1_ASAP7_75t_R u_cell (.CLK(clk), .ENA(enable), .SE(1'b0), .GCLK(clk_gated));
`else
  logic open_q;

  always_latch
    if (!clk) open_q = enable;

  assign clk_gated = clk & open_q;
`endif
endmodule
