`timescale 1ps/1fs
// Preamble flag for status
//
// An idle line reads 0 on both data slicers (calibration leaves them a few codes
// high), so the burst shows up as zeros followed by the 1010 preamble. The first
// step out of idle is only half a transition and reaches the threshold early, so
// the sample just before the first preamble bit can read 1 as well. We therefore
// take the start from the alternating run that reaches the newest bit: its first
// one is the first preamble bit, as long as nothing but that one stray bit lies
// between the run and idle zeros. A start whose first bits were misread still
// leaves a long alternating run after idle, which counts too. The flag clears
// asynchronously while armed is low, which follows preset.
module rx_preamble (
  input  logic       clk_1g,
  input  logic       armed,
  input  logic [7:0] data,       // word on its way into data_q
  input  logic [7:0] data_q,
  output logic       preamble
);
  logic [15:0] window;
  logic [4:0]  run_start, first_one;
  logic        clear, found, alternating, quiet_seen;

  // serial order, previous word first
  assign window = {data[7], data[3], data[6], data[2], data[5], data[1], data[4], data[0],
                   data_q[7], data_q[3], data_q[6], data_q[2], data_q[5], data_q[1], data_q[4], data_q[0]};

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

  // a start in the newer word, or sixteen alternating bits
  assign first_one   = window[run_start[3:0]] ? run_start : run_start + 5'd1;
  assign found       = clear && first_one >= 5'd8 && first_one <= 5'd15;
  assign alternating = (run_start == 5'd0);

  always_ff @(posedge clk_1g or negedge armed)
    if (!armed) begin
      quiet_seen <= 1'b0;
      preamble   <= 1'b0;
    end else begin
      if (data == 8'd0 || data_q == 8'd0) quiet_seen <= 1'b1;
      if (found || (alternating && quiet_seen)) preamble <= 1'b1;
    end
endmodule
