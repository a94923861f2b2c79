`timescale 1ps/1fs
// clk_1g side of the measurement handshake
//
// While req is high we count, by mode, ones among the first 64 decisions of one
// slicer or checker mismatches over the first 64 words that the locked checker
// took. The frequency count runs on clk_count in rx_vco_count, and this side never
// sees its requests. When req falls we load the result, with a flag for a full
// dwell in bit 16, and the checker mismatches gathered since the last handshake,
// then raise ack. A fetch (mode 3) counts nothing and brings only the mismatches. Ack falls when req rises
// again, and it is high after reset, so the reference side can tell a closed
// handshake from one that a stopped clock left open. The checker's outputs change
// at the clk_1g edge that takes word_clk low and are taken once, in the clk_1g cycle after
// it, where word_tick is high.
module rx_freq_counter (
  input  logic               clk_1g,
  input  logic               rst_n,
  input  logic               req,
  input  logic [1:0]         mode,
  input  logic [1:0]         slicer,
  input  logic [7:0]         data_q,
  input  logic [7:0]         edge_q,
  input  logic               word_tick,
  input  logic               word_checked,
  input  logic               checker_locked,
  input  logic [5:0]         mismatches,
  output logic               ack,
  output logic [19:0]        result,
  output logic [15:0]        errors
);
  localparam logic [1:0] MODE_ONES = 2'd1, MODE_DWELL = 2'd2;
  localparam logic [6:0] DECISION_CYCLES = 7'd16;
  localparam logic [6:0] DWELL_WORDS = 7'd64;

  logic        req_d, word_fresh;
  logic [15:0] count, residue, residue_next, add, add_q;
  logic [5:0]  found_q;
  logic [16:0] count_sum, residue_sum;
  logic [6:0]  samples;
  logic [3:0]  chosen;
  logic [2:0]  ones;

  assign word_fresh = word_checked & word_tick;

  always_comb begin
    case (slicer)
      2'd0:    chosen = data_q[3:0];
      2'd1:    chosen = data_q[7:4];
      2'd2:    chosen = edge_q[3:0];
      default: chosen = edge_q[7:4];
    endcase
    ones = 3'(chosen[0]) + 3'(chosen[1]) + 3'(chosen[2]) + 3'(chosen[3]);
  end

  // what this cycle adds to the count
  always_comb begin
    add = '0;
    case (mode)
      MODE_ONES:  if (samples < DECISION_CYCLES) add = {13'd0, ones};
      MODE_DWELL: if (word_fresh && checker_locked && samples < DWELL_WORDS) add = {10'd0, mismatches};
      default: ;
    endcase
    count_sum = {1'b0, count} + {1'b0, add_q};
  end

  // mismatches since the last handshake
  always_comb begin
    residue_sum  = {1'b0, residue} + {11'd0, found_q};
    residue_next = residue_sum[16] ? 16'hFFFF : residue_sum[15:0];
  end

  // Each group is clocked only when it can change, and in reset. A fetch leaves the
  // count at zero, so the count runs only for ones and dwells.
  logic count_gclk, found_gclk, load_gclk, count_open, found_open, load_open, req_fall;

  assign req_fall   = req_d && !req;
  assign count_open = (req && !req_d) || ((req || req_d) && (mode == MODE_ONES || mode == MODE_DWELL)) || !rst_n;
  assign found_open = (word_fresh && checker_locked) || found_q != '0 || req_fall || !rst_n;
  assign load_open  = req_fall || !rst_n;

  rx_clock_gate u_count_gate (.clk(clk_1g), .enable(count_open), .clk_gated(count_gclk));
  rx_clock_gate u_found_gate (.clk(clk_1g), .enable(found_open), .clk_gated(found_gclk));
  rx_clock_gate u_load_gate  (.clk(clk_1g), .enable(load_open),  .clk_gated(load_gclk));

  // handshake
  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) begin
      req_d <= 1'b0;
      ack   <= 1'b1;
    end else begin
      req_d <= req;
      if (req && !req_d) ack <= 1'b0;
      else if (req_fall) ack <= 1'b1;
    end

  // ones and dwell count
  always_ff @(posedge count_gclk or negedge rst_n)
    if (!rst_n) begin
      add_q   <= '0;
      count   <= '0;
      samples <= '0;
    end else begin
      add_q <= req && req_d ? add : '0;
      if (req && req_d && (mode == MODE_ONES || (mode == MODE_DWELL && word_fresh && checker_locked)))
        if (samples != 7'h7F) samples <= samples + 7'd1;
      if (req && !req_d) begin
        count   <= '0;
        samples <= '0;
      end else if (req) count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
    end

  // checker mismatches since the last handshake
  always_ff @(posedge found_gclk or negedge rst_n)
    if (!rst_n) begin
      found_q <= '0;
      residue <= '0;
    end else begin
      found_q <= word_fresh && checker_locked ? mismatches : 6'd0;
      residue <= req_fall ? '0 : residue_next;
    end

  // results, loaded when req falls; the last increment is still in add_q
  always_ff @(posedge load_gclk or negedge rst_n)
    if (!rst_n) begin
      result <= '0;
      errors <= '0;
    end else begin
      result <= {3'd0, mode == MODE_DWELL && samples >= DWELL_WORDS, count_sum[16] ? 16'hFFFF : count_sum[15:0]};
      errors <= residue_next;
    end
endmodule
