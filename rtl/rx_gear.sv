`timescale 1ps/1fs
// Gain of each detector decision, and the preamble flag for status
//
// The gear timer in the macro raises track from the slicers' own decisions, and
// the logic never sees track. We replay the timer on the clk_1g words instead,
// so the vote count can weigh every decision by the pump gain it was taken at:
// the timer starts at the D180 decision that ends the second half-rate cycle in
// a row whose D0 and D180 differ, and the pump runs at tracking gain from the D0
// decision gear_at + 1 cycles after that. The replay holds to the decision,
// because the timer's own latency is well under half a half-rate period.
// Everything here clears asynchronously while armed is low, which follows preset.
module rx_gear (
  input  logic       clk_1g,
  input  logic       armed,
  input  logic [7:0] data,         // word on its way into data_q
  input  logic [7:0] data_q,       // word whose decisions the votes weigh now
  input  logic [2:0] gear_at,
  input  logic       force_track,
  output logic [7:0] tracking,     // per decision of data_q, serial order
  output logic       preamble
);
  // Whole half-rate cycles that the timer adds after its gear_at-th D180 decision
  // before track rises. The replay is right while the rest of the timer's latency
  // stays under half a half-rate period, so a timer with a longer pipeline must
  // have its cycles counted here (at most 4, which keeps start_at below 31).
  localparam logic [4:0] PIPELINE = 5'd3;

  logic       found, alternating, quiet_seen;
  logic [3:0] differ, pair;
  logic       last_differ, tracking_q;
  logic [4:0] remaining, start_at, from;
  logic [1:0] first;

  // D0 of half-rate cycle c is data_q[c], and the D180 after it data_q[4 + c]
  assign differ = data_q[3:0] ^ data_q[7:4];
  assign pair   = differ & {differ[2:0], last_differ};

  always_comb begin
    first = 2'd3;
    for (int c = 2; c >= 0; c--)
      if (pair[c]) first = 2'(c);
  end

  // serial bit of this word from which the pump runs at tracking gain, 31 for none
  assign start_at = 5'd2 * ({3'd0, first} + {2'd0, gear_at} + PIPELINE + 5'd1);
  always_comb begin
    if (tracking_q) from = 5'd0;
    else if (remaining != 5'd31) from = remaining;
    else if (pair != 4'd0) from = start_at;
    else from = 5'd31;
  end

  always_comb
    for (int i = 0; i < 8; i++) tracking[i] = force_track || 5'(i) >= from;

  always_ff @(posedge clk_1g or negedge armed)
    if (!armed) begin
      last_differ <= 1'b0;
      tracking_q  <= 1'b0;
      remaining   <= 5'd31;
    end else begin
      last_differ <= differ[3];
      if (from <= 5'd8) tracking_q <= 1'b1;
      else if (from != 5'd31) remaining <= from - 5'd8;
    end

  // Preamble seen by the word detector, for status only. A start whose first bits
  // were misread still leaves a long alternating run after idle.
  rx_preamble u_preamble (.data, .previous(data_q), .found, .alternating);

  always_ff @(posedge clk_1g or negedge armed)
    if (!armed) begin
      quiet_seen <= 1'b0;
      preamble   <= 1'b0;
    end else begin
      if (data == 8'd0 || data_q == 8'd0) quiet_seen <= 1'b1;
      if (found || (alternating && quiet_seen)) preamble <= 1'b1;
    end
endmodule
