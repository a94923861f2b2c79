`timescale 1ps/1fs
// rx_prbs_check alone, fed word by word, one line of counts a scenario
module prbs_check_tb;
  logic        word_clk = 1'b0, rst_n = 1'b0;
  logic        pump_run = 1'b0, self_test = 1'b1, prbs31_select = 1'b0;
  logic        word_valid = 1'b0;
  logic [15:0] word = '0;
  logic        word_checked, locked;
  logic [5:0]  mismatches;

  rx_prbs_check dut (
    .word_gclk(~word_clk), .rst_n, .pump_run, .self_test, .prbs31_select, .word_valid, .word,
    .word_checked, .locked, .mismatches
  );

  always #1000 word_clk = ~word_clk;

  // counts, taken half a period after the checker's edge
  int count, locks, drops, zero_words_locked;
  logic locked_before = 1'b0;

  always @(posedge word_clk) begin
    if (word_checked) count += mismatches;
    if (locked && !locked_before) locks++;
    if (!locked && locked_before && dut.run) drops++;
    locked_before = locked;
  end

  // transmitter from an all-ones register, oldest bit in word[0]
  logic [30:0] state;

  function automatic logic [15:0] next_word(bit long);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i] = long ? state[30] ^ state[27] : state[6] ^ state[5];
      state = {state[29:0], bits[i]};
    end
    return bits;
  endfunction

  // one word, presented on the rising edge for the checker's falling edge
  task automatic present(logic [15:0] value);
    @(posedge word_clk);
    word = value;
    word_valid = 1'b1;
    if (value == '0 && dut.state == 2'd2) zero_words_locked++;
  endtask

  task automatic start(bit long);
    @(posedge word_clk);
    pump_run = 1'b0;
    repeat (4) @(posedge word_clk);
    prbs31_select = long;
    state = '1;
    count = 0;
    locks = 0;
    drops = 0;
    zero_words_locked = 0;
    pump_run = 1'b1;
    // the synchroniser's two edges
    repeat (3) @(posedge word_clk);
  endtask

  task automatic finish(string name, int expected);
    @(posedge word_clk);
    word_valid = 1'b0;
    repeat (3) @(posedge word_clk);
    $display("scenario %s count=%0d locks=%0d drops=%0d expected=%0d zero_words=%0d", name, count, locks,
             drops, expected, zero_words_locked);
  endtask

  function automatic bit is_locked();
    return dut.state == 2'd2;
  endfunction

  initial begin
    int since_lock, inverted, expected;
    logic [15:0] value, lost;
    repeat (3) @(posedge word_clk);
    rst_n = 1'b1;

    // idle line and a line stuck at one never lock
    start(1'b0);
    repeat (24) present(16'h0000);
    finish("zero_seed", 0);

    start(1'b1);
    repeat (24) present(16'hFFFF);
    finish("ones_seed", 0);

    // Ten inverted words from the third locked word on: 16 mismatches each, and
    // the fifth takes the block to 80, past 64, so the lock drops with 80 counted.
    start(1'b0);
    since_lock = 0;
    inverted = 0;
    repeat (60) begin
      value = next_word(1'b0);
      if (since_lock >= 2 && inverted < 10) begin
        value = ~value;
        inverted++;
      end
      if (is_locked()) since_lock++;
      present(value);
    end
    finish("rate", 80);

    // payload ending in word 10 after the lock, bits 9 to 15 already idle
    start(1'b0);
    since_lock = 0;
    repeat (30) begin
      value = next_word(1'b0);
      if (since_lock > 10) value = '0;
      else if (since_lock == 10) value[15:9] = '0;
      if (is_locked()) since_lock++;
      present(value);
    end
    finish("idle_tail", 0);

    // Bits 12 to 15 of one word and the whole next word lost, then data again:
    // the held mismatches are counted once a one arrives.
    start(1'b0);
    since_lock = 0;
    expected = 0;
    repeat (30) begin
      value = next_word(1'b0);
      if (since_lock == 10 || since_lock == 11) begin
        lost = (since_lock == 10) ? (value & 16'hF000) : value;
        for (int i = 0; i < 16; i++) expected += lost[i];
        value &= ~lost;
      end
      if (is_locked()) since_lock++;
      present(value);
    end
    finish("held_commit", expected);

    // PRBS31 from all ones holds single all-zero words, which keep the lock
    start(1'b1);
    repeat (80) present(next_word(1'b1));
    finish("prbs31_zero_word", 0);

    $finish;
  end
endmodule
