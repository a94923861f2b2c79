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
  localparam logic signed [26:0] SUM_MAX = 27'sd33554431;
  localparam logic signed [26:0] SUM_MIN = -27'sd33554431;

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
  logic [10:0]        late_units, early_units, quiet_units;
  logic signed [12:0] net64;
  logic signed [25:0] total;
  logic signed [26:0] sum;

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
    net64 = $signed({2'b00, late_units}) - $signed({2'b00, early_units});
    if (double_q) net64 = net64 <<< 1;
    net64 = net64 - $signed({2'b00, quiet_units});
    sum = {total[25], total} + {{14{net64[12]}}, net64};
  end

  // whole votes, rounded
  assign votes = 20'((total + 26'sd32) >>> 6);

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
      if (vote_en && !vote_en_d) total <= '0;
      else if (count_q && !hold_q) begin
        if (sum > SUM_MAX) total <= SUM_MAX[25:0];
        else if (sum < SUM_MIN) total <= SUM_MIN[25:0];
        else total <= sum[25:0];
      end
    end
endmodule
