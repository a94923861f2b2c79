`timescale 1ps/1fs
// Rounded signed division, one quotient bit a cycle, quotient clamped to +-511.
// The divider is clocked only from start until done has fallen, and in reset.
module rx_divide (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [26:0] numerator,
  input  logic [15:0]        denominator,
  output logic               done,
  output logic signed [9:0]  quotient
);
  logic        running, negative;
  logic [27:0] remainder, magnitude, shifted;
  logic [15:0] divisor;
  logic [3:0]  index;
  logic [8:0]  bits;
  logic        divide_clk, divide_open;

  // |n| + d/2, so the truncated quotient is the rounded one
  assign magnitude = (numerator[26] ? 28'(-{numerator[26], numerator}) : {1'b0, numerator})
                   + {13'd0, denominator[15:1]};
  assign shifted   = {12'd0, divisor} << index;

  assign divide_open = start || running || done || !rst_n;

  rx_clock_gate u_gate (.clk(ref_clk), .enable(divide_open), .clk_gated(divide_clk));

  always_ff @(posedge divide_clk or negedge rst_n)
    if (!rst_n) begin
      running   <= 1'b0;
      negative  <= 1'b0;
      remainder <= '0;
      divisor   <= '0;
      index     <= '0;
      bits      <= '0;
      done      <= 1'b0;
      quotient  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        negative  <= numerator[26];
        divisor   <= denominator;
        remainder <= magnitude;
        index     <= 4'd8;
        bits      <= '0;
        if (denominator == '0) begin
          quotient <= '0;
          done     <= 1'b1;
        end else if (magnitude >= {3'd0, denominator, 9'd0}) begin
          quotient <= numerator[26] ? -10'sd511 : 10'sd511;
          done     <= 1'b1;
        end else running <= 1'b1;
      end else if (running) begin
        if (remainder >= shifted) begin
          remainder   <= remainder - shifted;
          bits[index] <= 1'b1;
        end
        if (index == 4'd0) begin
          running <= 1'b0;
          done    <= 1'b1;
          quotient <= negative ? -$signed({1'b0, bits | 9'(remainder >= shifted)})
                               : $signed({1'b0, bits | 9'(remainder >= shifted)});
        end else index <= index - 4'd1;
      end
    end
endmodule
