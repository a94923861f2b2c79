`timescale 1ps/1fs
// Gear shift: track rises a fixed time after the first preamble bit
//
// The detector gives the slot of the first preamble bit within its word, and we
// raise track on the clk_1g edge, rising or falling, that lands 18 to 21 UI after
// that bit, plus gear_delay whole cycles. Words that place the bit late in the word
// wait for the next word to confirm the pattern first, and a word that fails to
// confirm is looked at as a start of its own. Everything here clears
// asynchronously while armed is low, which follows preset.
module rx_gear (
  input  logic       clk_1g,
  input  logic       armed,
  input  logic [7:0] data,
  input  logic [7:0] previous,     // the word before data
  input  logic [2:0] gear_delay,
  output logic       track
);
  logic       found, alternating, even_phase, odd_phase;
  logic       start, quiet_seen;
  logic [2:0] slot, start_slot;
  logic       pending, confirm, phase, fire_falling;
  logic [3:0] count;
  logic       track_rising, track_falling;
  logic       confirmed;

  rx_preamble u_preamble (
    .data, .previous, .found, .slot, .alternating, .even_phase, .odd_phase
  );

  // A start whose first bits were misread still leaves a long alternating run, so
  // once the line has been seen idle such a run starts the count late rather than
  // never. A line that alternates from the moment we are armed starts nothing.
  assign start      = found || (alternating && quiet_seen);
  assign start_slot = found ? slot : {2'b00, ~data[0]};

  // the next word must carry on the same alternation
  assign confirmed = phase ? odd_phase : even_phase;

  // detection and count on the rising edge
  always_ff @(posedge clk_1g or negedge armed)
    if (!armed) begin
      pending      <= 1'b0;
      confirm      <= 1'b0;
      phase        <= 1'b0;
      fire_falling <= 1'b0;
      count        <= 4'd0;
      track_rising <= 1'b0;
    end else if (!pending || (confirm && !confirmed)) begin
      pending <= 1'b0;
      confirm <= 1'b0;
      if (start && !track) begin
        pending      <= 1'b1;
        confirm      <= (start_slot >= 3'd3);
        phase        <= start_slot[0];
        fire_falling <= (start_slot <= 3'd2) || (start_slot == 3'd7);
        count        <= {1'b0, gear_delay} + {3'd0, start_slot == 3'd7};
      end
    end else if (track_falling) begin
      pending <= 1'b0;
    end else begin
      confirm <= 1'b0;
      if (count != 4'd0) count <= count - 4'd1;
      else if (!fire_falling) begin
        track_rising <= 1'b1;
        pending      <= 1'b0;
      end
    end

  // idle seen since arming
  always_ff @(posedge clk_1g or negedge armed)
    if (!armed) quiet_seen <= 1'b0;
    else if (data == 8'd0 || previous == 8'd0) quiet_seen <= 1'b1;

  // half-cycle option
  always_ff @(negedge clk_1g or negedge armed)
    if (!armed) track_falling <= 1'b0;
    else if (pending && fire_falling && !confirm && count == 4'd0) track_falling <= 1'b1;

  assign track = track_rising | track_falling;
endmodule
