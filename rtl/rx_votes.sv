`timescale 1ps/1fs
// Net detector votes of a burst
//
// Each clk_1g word gives eight Alexander decisions, the last one pairing the
// previous word's newest bit with this word's oldest. We weigh each decision by
// the charge the pump puts on C1 for it, in 1/64 of a tracking vote, and add the
// weights while vote_en is high. A decision counts twice before track rises
// because the pump runs at double current then. The sum clears when vote_en
// rises and holds after it falls, until the next burst. It also holds while a
// margin scan moves the data-slicer trims, whose wrong decisions would otherwise
// vote.
module rx_votes (
  input  logic               clk_1g,
  input  logic               rst_n,
  input  logic [7:0]         data_q,
  input  logic [7:0]         edge_q,
  input  logic               vote_en,
  input  logic               hold,
  input  logic               track,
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
  logic [7:0] late, early, quiet, after, late_q, early_q, quiet_q, after_q;
  logic       count_q, hold_q, double_q, vote_en_d;
  logic [1:0] track_d;
  logic [3:0] late_count, early_count, late_after_count, early_after_count, quiet_count;
  logic       count_b, hold_b, double_b, add_c;
  logic [10:0]        late_units, early_units, quiet_units, late_units_q, early_units_q, quiet_units_q;
  logic signed [12:0] net64, net64_q;
  logic signed [25:0] total;
  logic signed [26:0] sum;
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

  // A word's decisions are weighed, netted and added in three clk_1g cycles,
  // because the whole sum does not fit one cycle at the slow corner.
  always_comb begin
    late_count        = '0;
    early_count       = '0;
    late_after_count  = '0;
    early_after_count = '0;
    quiet_count       = '0;
    for (int i = 0; i < 8; i++) begin
      late_count        = late_count + {3'd0, late_q[i] & ~after_q[i]};
      early_count       = early_count + {3'd0, early_q[i] & ~after_q[i]};
      late_after_count  = late_after_count + {3'd0, late_q[i] & after_q[i]};
      early_after_count = early_after_count + {3'd0, early_q[i] & after_q[i]};
      quiet_count       = quiet_count + {3'd0, quiet_q[i]};
    end
    late_units  = 11'(late_count) * 11'(LATE_WEIGHT) + 11'(late_after_count) * 11'(LATE_AFTER_WEIGHT);
    early_units = 11'(early_count) * 11'(EARLY_WEIGHT) + 11'(early_after_count) * 11'(EARLY_AFTER_WEIGHT);
    quiet_units = 11'(quiet_count) * 11'(QUIET_WEIGHT);
  end

  always_comb begin
    net64 = $signed({2'b00, late_units_q}) - $signed({2'b00, early_units_q});
    if (double_b) net64 = net64 <<< 1;
    net64 = net64 - $signed({2'b00, quiet_units_q});
  end

  assign sum = {total[25], total} + {{14{net64_q[12]}}, net64_q};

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
      count_q   <= 1'b0;
      hold_q    <= 1'b0;
      double_q  <= 1'b0;
      track_d   <= '0;
      vote_en_d <= 1'b0;
      late_units_q  <= '0;
      early_units_q <= '0;
      quiet_units_q <= '0;
      count_b   <= 1'b0;
      hold_b    <= 1'b0;
      double_b  <= 1'b0;
      net64_q   <= '0;
      add_c     <= 1'b0;
      total     <= '0;
    end else begin
      last_data       <= data_q[7];
      last_edge       <= edge_q[7];
      last_transition <= data_q[3] != data_q[7];
      late_q    <= late;
      early_q   <= early;
      quiet_q   <= quiet;
      after_q   <= after;
      count_q   <= vote_en;
      hold_q    <= hold;
      // A word's decisions were made two clk_1g cycles before late_q holds them,
      // so the doubling takes track as the pump saw it then.
      track_d   <= {track_d[0], track};
      double_q  <= ~track_d[1];
      vote_en_d <= vote_en;

      late_units_q  <= late_units;
      early_units_q <= early_units;
      quiet_units_q <= quiet_units;
      count_b  <= count_q;
      hold_b   <= hold_q;
      double_b <= double_q;

      net64_q <= net64;
      add_c   <= count_b && !hold_b;

      if (vote_en && !vote_en_d) total <= '0;
      else if (add_c) begin
        // saturate on the sign bits alone, which keeps the add inside a cycle
        if (sum[26] != sum[25]) total <= sum[26] ? 26'h2000000 : 26'h1FFFFFF;
        else total <= sum[25:0];
      end
    end
endmodule
