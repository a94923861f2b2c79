`timescale 1ps/1fs
// Input words, word_clk and the 1:2 word
//
// word_clk divides clk_1g by two and leaves as a port. Inside, the 1:2 word runs
// on two gated copies of clk_1g, one pulse at each phase of word_clk, rather than
// on word_clk itself, because the tree builder crashes on a clock rooted at a
// flop's output. The word flops take the macro's data straight from the pins, as
// data_q does, so they never race data_q's own update. The word changes at the
// clk_1g edge that takes word_clk low, so a receiver on the rising edge has a
// whole clk_1g cycle of setup and hold. word_gclk also clocks the checker. The
// input registers run only while something reads them: data_q until the preamble
// flag is up and edge_q for a count of slicer ones.
module rx_word (
  input  logic        clk_1g,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  input  logic        data_open,
  input  logic        edge_open,
  output logic [7:0]  data_q,
  output logic [7:0]  edge_q,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_clk,
  output logic        word_gclk,
  output logic        word_tick
);
  logic [7:0] first_half, serial;
  logic       primed, half_gclk, data_gclk, edge_gclk;

  assign serial = {data[7], data[3], data[6], data[2], data[5], data[1], data[4], data[0]};

  // high in the clk_1g cycle that ends on a rising edge of word_clk
  assign word_tick = ~word_clk;

  // divider
  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) word_clk <= 1'b0;
    else word_clk <= ~word_clk;

  // input registers, open in reset too
  rx_clock_gate u_data_gate (.clk(clk_1g), .enable(data_open || !rst_n), .clk_gated(data_gclk));
  rx_clock_gate u_edge_gate (.clk(clk_1g), .enable(edge_open || !rst_n), .clk_gated(edge_gclk));

  always_ff @(posedge data_gclk or negedge rst_n)
    if (!rst_n) data_q <= '0;
    else data_q <= data;

  always_ff @(posedge edge_gclk or negedge rst_n)
    if (!rst_n) edge_q <= '0;
    else edge_q <= edges;

  // half-rate clocks: half_gclk where word_clk rises, word_gclk where it falls
  rx_clock_gate u_half_gate (.clk(clk_1g), .enable(~word_clk), .clk_gated(half_gclk));
  rx_clock_gate u_word_gate (.clk(clk_1g), .enable(word_clk), .clk_gated(word_gclk));

  // 1:2 word, older half first
  always_ff @(posedge half_gclk or negedge rst_n)
    if (!rst_n) first_half <= '0;
    else first_half <= serial;

  always_ff @(posedge word_gclk or negedge rst_n)
    if (!rst_n) begin
      word       <= '0;
      word_valid <= 1'b0;
      primed     <= 1'b0;
    end else begin
      word       <= {serial, first_half};
      primed     <= 1'b1;
      word_valid <= primed;
    end
endmodule
