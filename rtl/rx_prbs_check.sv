`timescale 1ps/1fs
// PRBS7 and PRBS31 checker on the 16-bit word, on word_gclk
//
// The checker loads its register from the received words until two of them have
// filled it with a history that is not all zero, then predicts the sequence on its
// own, so a bit error is counted once and does not spread. Four clean words after
// seeding lock it. It drops the lock, and seeds again, after two all-zero words or
// more than 64 mismatches in a block of 16 words, so an idle or dead lane never
// stays locked. The mismatches in a run of zeros at the newest end of a word are
// held back until a word with a one arrives; when the run reaches two whole words
// they are dropped with the lock, so the idle tail of a burst is not counted.
module rx_prbs_check (
  input  logic        word_gclk,
  input  logic        rst_n,
  // ref_clk levels, synchronised here
  input  logic        pump_run,
  input  logic        self_test,
  input  logic        prbs31_select,
  input  logic        word_valid,
  input  logic [15:0] word,
  output logic        word_checked,
  output logic        locked,
  output logic [5:0]  mismatches
);
  localparam logic [3:0] BLOCK_LAST = 4'd15;
  localparam logic [6:0] BLOCK_LIMIT = 7'd64;

  typedef enum logic [1:0] {SEED, QUALIFY, LOCKED} state_t;

  state_t      state;
  logic [1:0]  words;
  logic [2:0]  control_meta, control;
  logic        run, prbs31, seeded, zero_word, zero_before, over_limit;
  logic [30:0] history, history_next;
  logic [15:0] predicted, wrong, zero_run;
  logic [4:0]  wrong_count, run_count;
  logic [5:0]  held;
  logic [3:0]  block_words;
  logic [6:0]  block_errors;
  logic [7:0]  block_sum;

  // controls from ref_clk
  always_ff @(posedge word_gclk or negedge rst_n)
    if (!rst_n) begin
      control_meta <= '0;
      control      <= '0;
    end else begin
      control_meta <= {pump_run, self_test, prbs31_select};
      control      <= control_meta;
    end

  assign run    = control[2] & control[1];
  assign prbs31 = control[0];

  // sixteen steps of the sequence, newest bit in history[0]
  always_comb begin
    history_next = history;
    for (int i = 0; i < 16; i++) begin
      predicted[i] = prbs31 ? history_next[27] ^ history_next[30] : history_next[5] ^ history_next[6];
      history_next = {history_next[29:0], state == SEED ? word[i] : predicted[i]};
    end
    wrong = word ^ predicted;
  end

  assign seeded    = prbs31 ? (history_next != '0) : (history_next[6:0] != '0);
  assign zero_word = (word == '0);

  // zero_run marks the zeros at the newest end of the word
  always_comb
    for (int i = 0; i < 16; i++) zero_run[i] = (word >> i) == 16'd0;

  always_comb begin
    wrong_count = '0;
    run_count   = '0;
    for (int i = 0; i < 16; i++) begin
      wrong_count = wrong_count + {4'd0, wrong[i]};
      run_count   = run_count + {4'd0, wrong[i] & zero_run[i]};
    end
  end

  assign block_sum  = {1'b0, block_errors} + {3'd0, wrong_count};
  assign over_limit = block_sum > {1'b0, BLOCK_LIMIT};

  // seed, qualify, lock
  always_ff @(posedge word_gclk or negedge rst_n)
    if (!rst_n) begin
      state        <= SEED;
      words        <= '0;
      history      <= '0;
      zero_before  <= 1'b0;
      held         <= '0;
      block_words  <= '0;
      block_errors <= '0;
      word_checked <= 1'b0;
      locked       <= 1'b0;
      mismatches   <= '0;
    end else begin
      word_checked <= run && word_valid;
      locked       <= run && state == LOCKED;
      mismatches   <= '0;
      if (!run) begin
        state       <= SEED;
        words       <= '0;
        zero_before <= 1'b0;
        held        <= '0;
      end else if (word_valid) begin
        history <= history_next;
        case (state)
          SEED:
            if (words == 2'd0) words <= 2'd1;
            else if (seeded) begin
              state <= QUALIFY;
              words <= '0;
            end
          QUALIFY: begin
            words <= words + 2'd1;
            if (wrong != '0) begin
              state <= SEED;
              words <= '0;
            end else if (words == 2'd3) begin
              state        <= LOCKED;
              zero_before  <= 1'b0;
              held         <= '0;
              block_words  <= '0;
              block_errors <= '0;
            end
          end
          default: begin
            block_words  <= block_words + 4'd1;
            block_errors <= block_words == BLOCK_LAST ? 7'd0 : block_sum[6:0];
            if (zero_word && zero_before) begin
              // idle line: the held mismatches go with the lock
              state <= SEED;
              words <= '0;
              held  <= '0;
            end else if (over_limit) begin
              state      <= SEED;
              words      <= '0;
              held       <= '0;
              mismatches <= held + {1'b0, wrong_count};
            end else if (zero_word) begin
              zero_before <= 1'b1;
              held        <= held + {1'b0, wrong_count};
            end else begin
              zero_before <= 1'b0;
              held        <= {1'b0, run_count};
              mismatches  <= held + {1'b0, wrong_count - run_count};
            end
          end
        endcase
      end
    end
endmodule
