`timescale 1ps/1fs
// Input words, 1:2 word and the word clock
//
// word_clk divides clk_1g by two. The 16-bit word changes on the clk_1g edge that
// takes word_clk low, so a receiver has a full clk_1g cycle of setup and hold
// around the rising edge of word_clk.
module rx_word (
  input  logic        clk_1g,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  output logic [7:0]  data_q,
  output logic [7:0]  edge_q,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_clk,
  output logic        word_strobe
);
  logic [7:0] first_half, serial;
  logic       primed;

  assign serial = {data_q[7], data_q[3], data_q[6], data_q[2], data_q[5], data_q[1], data_q[4], data_q[0]};

  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) begin
      data_q      <= '0;
      edge_q      <= '0;
      first_half  <= '0;
      word        <= '0;
      word_valid  <= 1'b0;
      primed      <= 1'b0;
      word_clk    <= 1'b0;
      word_strobe <= 1'b0;
    end else begin
      data_q      <= data;
      edge_q      <= edges;
      word_clk    <= ~word_clk;
      word_strobe <= word_clk;
      if (!word_clk) first_half <= serial;
      else begin
        word       <= {serial, first_half};
        primed     <= 1'b1;
        word_valid <= primed;
      end
    end
endmodule
