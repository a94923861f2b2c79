`timescale 1ps/1fs
// clk_count side of the frequency count
//
// clk_count is VCO/16, so we count both of its edges and every count is one
// VCO/8 cycle, as the sequencer's targets expect. Each edge has its own copy of
// the request, synchronised on that edge, and its own counter. Two cycles after
// the rising-edge request falls both counters have stopped. We then take the
// falling-edge count onto a rising-edge register, and a cycle later load the sum
// and raise ack. Ack falls when the request rises again, and it is high after
// reset, so the reference side can tell a closed handshake from an open one.
module rx_vco_count (
  input  logic        clk_count,
  input  logic        rst_n,
  input  logic        req_rise,
  input  logic        req_fall,
  output logic        ack,
  output logic [15:0] result
);
  logic [15:0] rise_count, fall_count, fall_held;
  logic [16:0] total;
  logic        rise_d, fall_d, closing, summing, rise_clk, rise_open;

  // The sum reads the falling-edge count a cycle after it was held, because a
  // falling-to-rising path has only half a cycle, which the adder misses at ss.
  assign total = {1'b0, rise_count} + {1'b0, fall_held};

  // falling edges
  always_ff @(negedge clk_count or negedge rst_n)
    if (!rst_n) begin
      fall_d     <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_d <= req_fall;
      if (req_fall && !fall_d) fall_count <= 16'd1;
      else if (req_fall && fall_count != 16'hFFFF) fall_count <= fall_count + 16'd1;
    end

  // Rising edges, and the handshake. Between counts every register here holds, so
  // the clock is gated there (and open in reset). The falling side is left
  // ungated to keep the tree free of an inverted gate.
  assign rise_open = req_rise || rise_d || closing || summing || !rst_n;

  rx_clock_gate u_rise_gate (.clk(clk_count), .enable(rise_open), .clk_gated(rise_clk));

  always_ff @(posedge rise_clk or negedge rst_n)
    if (!rst_n) begin
      rise_d     <= 1'b0;
      rise_count <= '0;
      fall_held  <= '0;
      closing    <= 1'b0;
      summing    <= 1'b0;
      ack        <= 1'b1;
      result     <= '0;
    end else begin
      rise_d  <= req_rise;
      closing <= rise_d && !req_rise;
      summing <= closing;
      if (closing) fall_held <= fall_count;
      if (req_rise && !rise_d) begin
        rise_count <= 16'd1;
        ack        <= 1'b0;
      end else if (req_rise && rise_count != 16'hFFFF) begin
        rise_count <= rise_count + 16'd1;
      end
      if (summing) begin
        result <= total[16] ? 16'hFFFF : total[15:0];
        ack    <= 1'b1;
      end
    end

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // the result is loaded only once both counters have stopped
  a_stopped: assert property (@(posedge clk_count) closing |-> !req_rise && !req_fall);
`endif
`endif
endmodule
