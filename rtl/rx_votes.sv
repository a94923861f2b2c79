`timescale 1ps/1fs
// Net detector votes of a burst
//
// Each clk_1g word gives eight Alexander decisions, the last one pairing the
// previous word's newest bit with this word's oldest. We weigh each decision by
// the charge the pump puts on C1 for it, in 1/64 of a tracking vote, and add the
// weights while vote_en is high. A decision taken before the gear timer raised
// track counts three times, because the pump runs at three times the tracking
// current then, and rx_gear tells which decisions those were. The sum clears when
// vote_en rises and holds after it falls, until the next burst. It also holds
// while a margin scan moves the data-slicer trims, whose wrong decisions would
// otherwise vote.
module rx_votes (
  input  logic               clk_1g,
  input  logic               rst_n,
  input  logic [7:0]         data_q,
  input  logic [7:0]         edge_q,
  input  logic               vote_en,
  input  logic               hold,
  input  logic [7:0]         tracking,
  output logic signed [19:0] votes
);

  // Weights in 1/64 of a tracking vote, from the pump's charge per decision. A
  // transition right after another one takes about 30 % more charge, and on this
  // channel the locked loop votes mostly early on those and late on the others,
  // so equal weights read a net late count while C1 stays put.
  localparam logic [6:0] LATE_WEIGHT        = 7'd63;
  localparam logic [6:0] EARLY_WEIGHT       = 7'd65;
  localparam logic [6:0] LATE_AFTER_WEIGHT  = 7'd82;
  localparam logic [6:0] EARLY_AFTER_WEIGHT = 7'd84;
  localparam logic [6:0] QUIET_WEIGHT       = 7'd3;

  logic [8:0] data_serial;   // [0] is the previous word's newest bit
  logic [7:0] edge_serial;
  logic       last_data, last_edge, last_transition;
  logic [7:0] late, early, quiet, after, late_q, early_q, quiet_q, after_q, tracking_q;
  logic       count_q, hold_q, vote_en_d;
  logic [4:0] late_count, early_count, late_after_count, early_after_count, quiet_count;
  logic [4:0] late_count_q, early_count_q, late_after_count_q, early_after_count_q, quiet_count_q;
  logic [1:0] gain [8];
  logic       count_k, hold_k, count_b, hold_b, add_c;
  logic [10:0]        late_units, early_units, quiet_units, late_units_q, early_units_q, quiet_units_q;
  logic signed [12:0] net64, net64_q;
  logic signed [25:0] total;
  logic [12:0]        low, low_d, low_next;
  logic               low_carry, carry_q, negative_q, add_d;
  logic signed [12:0] high;
  logic signed [13:0] high_sum;
  logic signed [20:0] rounded;

  // serial order
  assign data_serial = {data_q[7], data_q[3], data_q[6], data_q[2], data_q[5], data_q[1], data_q[4], data_q[0],
                        last_data};
  assign edge_serial = {edge_q[3], edge_q[6], edge_q[2], edge_q[5], edge_q[1], edge_q[4], edge_q[0], last_edge};

  // Alexander decisions: edge sample between data bits a and b
  always_comb
    for (int i = 0; i < 8; i++) begin
      late[i]  = (data_serial[i] != data_serial[i+1]) && (edge_serial[i] == data_serial[i+1]);
      early[i] = (data_serial[i] != data_serial[i+1]) && (edge_serial[i] == data_serial[i]);
      quiet[i] = (data_serial[i] == data_serial[i+1]);
      after[i] = (i == 0) ? last_transition : (data_serial[i-1] != data_serial[i]);
    end

  // A word's decisions are counted, weighed, netted and added in five clk_1g
  // cycles, because the whole sum does not fit one cycle at the slow corner. Each
  // decision counts in tracking votes, 3 at acquisition gain.
  always_comb begin
    late_count        = '0;
    early_count       = '0;
    late_after_count  = '0;
    early_after_count = '0;
    quiet_count       = '0;
    for (int i = 0; i < 8; i++) begin
      gain[i]           = tracking_q[i] ? 2'd1 : 2'd3;
      late_count        = late_count + (late_q[i] & ~after_q[i] ? {3'd0, gain[i]} : 5'd0);
      early_count       = early_count + (early_q[i] & ~after_q[i] ? {3'd0, gain[i]} : 5'd0);
      late_after_count  = late_after_count + (late_q[i] & after_q[i] ? {3'd0, gain[i]} : 5'd0);
      early_after_count = early_after_count + (early_q[i] & after_q[i] ? {3'd0, gain[i]} : 5'd0);
      quiet_count       = quiet_count + (quiet_q[i] ? {3'd0, gain[i]} : 5'd0);
    end
  end

  // at most 24 counts of the largest weight, 2016, so 11 bits hold every sum
  always_comb begin
    late_units  = 11'(late_count_q) * 11'(LATE_WEIGHT) + 11'(late_after_count_q) * 11'(LATE_AFTER_WEIGHT);
    early_units = 11'(early_count_q) * 11'(EARLY_WEIGHT) + 11'(early_after_count_q) * 11'(EARLY_AFTER_WEIGHT);
    quiet_units = 11'(quiet_count_q) * 11'(QUIET_WEIGHT);
  end

  assign net64 = $signed({2'b00, late_units_q}) - $signed({2'b00, early_units_q})
               - $signed({2'b00, quiet_units_q});

  // The low half of the sum takes a word's net, and the high half takes its carry
  // and sign a cycle later, because the whole 26-bit add with its saturation does
  // not fit one cycle at the slow corner. total lines the two halves up again.
  assign {low_carry, low_next} = {1'b0, low} + {1'b0, net64_q[12:0]};
  assign high_sum = {high[12], high} + {14{negative_q}} + {13'd0, carry_q};
  assign total    = {high, low_d};

  // whole votes, rounded, held inside 20 bits at the top of the range
  assign rounded = 21'(({total[25], total} + 27'sd32) >>> 6);
  assign votes   = rounded[20:19] == 2'b01 ? 20'h7FFFF : rounded[19:0];

  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) begin
      last_data       <= 1'b0;
      last_edge       <= 1'b0;
      last_transition <= 1'b0;
      late_q    <= '0;
      early_q   <= '0;
      quiet_q   <= '0;
      after_q   <= '0;
      tracking_q <= '0;
      count_q   <= 1'b0;
      hold_q    <= 1'b0;
      vote_en_d <= 1'b0;
      late_count_q        <= '0;
      early_count_q       <= '0;
      late_after_count_q  <= '0;
      early_after_count_q <= '0;
      quiet_count_q       <= '0;
      count_k   <= 1'b0;
      hold_k    <= 1'b0;
      late_units_q  <= '0;
      early_units_q <= '0;
      quiet_units_q <= '0;
      count_b   <= 1'b0;
      hold_b    <= 1'b0;
      net64_q   <= '0;
      add_c     <= 1'b0;
      low        <= '0;
      low_d      <= '0;
      carry_q    <= 1'b0;
      negative_q <= 1'b0;
      add_d      <= 1'b0;
      high       <= '0;
    end else begin
      last_data       <= data_q[7];
      last_edge       <= edge_q[7];
      last_transition <= data_q[3] != data_q[7];
      late_q    <= late;
      early_q   <= early;
      quiet_q   <= quiet;
      after_q   <= after;
      tracking_q <= tracking;
      count_q   <= vote_en;
      hold_q    <= hold;
      vote_en_d <= vote_en;

      late_count_q        <= late_count;
      early_count_q       <= early_count;
      late_after_count_q  <= late_after_count;
      early_after_count_q <= early_after_count;
      quiet_count_q       <= quiet_count;
      count_k <= count_q;
      hold_k  <= hold_q;

      late_units_q  <= late_units;
      early_units_q <= early_units;
      quiet_units_q <= quiet_units;
      count_b  <= count_k;
      hold_b   <= hold_k;

      net64_q <= net64;
      add_c   <= count_b && !hold_b;

      if (vote_en && !vote_en_d) begin
        low   <= '0;
        low_d <= '0;
        add_d <= 1'b0;
        high  <= '0;
      end else begin
        add_d <= add_c;
        low_d <= low;
        if (add_c) begin
          low        <= low_next;
          carry_q    <= low_carry;
          negative_q <= net64_q[12];
        end
        // Saturate on the sign bits of the high half. The low half then holds at the
        // same end, and a word it took meanwhile is lost there.
        if (add_d && high_sum[13] != high_sum[12]) begin
          high  <= high_sum[13] ? 13'h1000 : 13'h0FFF;
          low   <= high_sum[13] ? 13'h0000 : 13'h1FFF;
          low_d <= high_sum[13] ? 13'h0000 : 13'h1FFF;
        end else if (add_d) begin
          high <= high_sum[12:0];
        end
      end
    end
endmodule
