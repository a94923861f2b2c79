`timescale 1ps/1fs
// PRBS7 and PRBS31 checker on the 16-bit word
//
// The checker loads its register from two received words, then predicts the
// sequence on its own, so a bit error is counted once and does not spread. It
// must see four clean words after seeding before it counts, else it seeds again.
// Once locked it stays locked until run falls.
module rx_prbs_check (
  input  logic        clk_1g,
  input  logic        rst_n,
  input  logic        run,
  input  logic        prbs31,
  input  logic        word_strobe,
  input  logic [15:0] word,
  output logic        word_checked,
  output logic        locked,
  output logic [4:0]  mismatches
);
  typedef enum logic [1:0] {SEED, QUALIFY, LOCKED} state_t;

  state_t      state;
  logic [1:0]  words;
  logic [30:0] history, history_next;
  logic [15:0] predicted, wrong, wrong_q;
  logic        checked_q, locked_q;
  logic [4:0]  wrong_count;

  // sixteen steps of the sequence, newest bit in history[0]
  always_comb begin
    history_next = history;
    for (int i = 0; i < 16; i++) begin
      predicted[i] = prbs31 ? history_next[27] ^ history_next[30] : history_next[5] ^ history_next[6];
      history_next = {history_next[29:0], state == SEED ? word[i] : predicted[i]};
    end
    wrong = word ^ predicted;
  end

  always_comb begin
    wrong_count = '0;
    for (int i = 0; i < 16; i++) wrong_count = wrong_count + {4'd0, wrong_q[i]};
  end

  // seed, qualify, lock
  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) begin
      state     <= SEED;
      words     <= '0;
      history   <= '0;
      wrong_q   <= '0;
      checked_q <= 1'b0;
      locked_q  <= 1'b0;
    end else begin
      checked_q <= run && word_strobe;
      if (!run) begin
        state    <= SEED;
        words    <= '0;
        locked_q <= 1'b0;
      end else if (word_strobe) begin
        history  <= history_next;
        wrong_q  <= wrong;
        locked_q <= (state == LOCKED);
        case (state)
          SEED: begin
            words <= words + 2'd1;
            if (words == 2'd1) begin
              state <= QUALIFY;
              words <= '0;
            end
          end
          QUALIFY: begin
            words <= words + 2'd1;
            if (wrong != '0) begin
              state <= SEED;
              words <= '0;
            end else if (words == 2'd3) state <= LOCKED;
          end
          default: ;
        endcase
      end
    end

  // count stage
  always_ff @(posedge clk_1g or negedge rst_n)
    if (!rst_n) begin
      word_checked <= 1'b0;
      locked       <= 1'b0;
      mismatches   <= '0;
    end else begin
      word_checked <= checked_q;
      locked       <= locked_q;
      mismatches   <= locked_q ? wrong_count : 5'd0;
    end
endmodule
