`timescale 1ps/1fs
// Preamble start within one clk_1g data word
//
// An idle line reads 0 on both data slicers (calibration leaves them a few codes
// high), so the burst shows up as zeros followed by the 1010 preamble. The first
// step out of idle is only half a transition and reaches the threshold early, so
// the sample just before the first preamble bit can read 1 as well. We therefore
// take the start from the alternating run that reaches the newest bit: its first
// one is the first preamble bit, as long as nothing but that one stray bit lies
// between the run and idle zeros. We look at this word and the one before it, and
// report a start only when it lies in this word.
module rx_preamble (
  input  logic [7:0] data,
  input  logic [7:0] previous,
  output logic       found,
  output logic       alternating   // sixteen alternating bits
);
  logic [15:0] window;
  logic [4:0]  run_start, first_one;
  logic        clear;

  // serial order, previous word first
  assign window = {data[7], data[3], data[6], data[2], data[5], data[1], data[4], data[0],
                   previous[7], previous[3], previous[6], previous[2],
                   previous[5], previous[1], previous[4], previous[0]};

  // alternating run back from the newest bit
  always_comb begin
    run_start = 5'd15;
    for (int i = 14; i >= 0; i--)
      if (run_start == 5'(i + 1) && window[i] != window[i + 1]) run_start = 5'(i);
  end

  // only zeros before the run, but for one bit next to it
  always_comb begin
    clear = 1'b1;
    for (int i = 0; i < 14; i++)
      if (5'(i + 2) <= run_start && window[i]) clear = 1'b0;
  end

  assign first_one   = window[run_start[3:0]] ? run_start : run_start + 5'd1;
  assign found       = clear && first_one >= 5'd8 && first_one <= 5'd15;
  assign alternating = (run_start == 5'd0);
endmodule
