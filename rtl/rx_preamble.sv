`timescale 1ps/1fs
// Preamble start within one clk_1g data word
//
// An idle line reads 0 on both data slicers (calibration leaves them a few codes
// high), so the burst shows up as zeros followed by the 1010 preamble. A word
// matches when its serial bits are zero up to some slot and alternate from there
// starting with a one; slot is where that first one sits, 0 the oldest.
module rx_preamble (
  input  logic [7:0] data,
  output logic       found,
  output logic [2:0] slot,
  output logic       even_phase,   // 1010 1010 in serial order, oldest first
  output logic       odd_phase     // 0101 0101
);
  logic [7:0] bits;

  // serial order
  assign bits = {data[7], data[3], data[6], data[2], data[5], data[1], data[4], data[0]};

  assign even_phase = (bits == 8'h55);
  assign odd_phase  = (bits == 8'hAA);

  always_comb begin
    found = 1'b0;
    slot  = 3'd0;
    for (int p = 7; p >= 0; p--)
      if (bits == 8'(8'h55 << p)) begin
        found = 1'b1;
        slot  = 3'(p);
      end
  end
endmodule
