`timescale 1ps/1fs
// Reset test: unknown outputs of rx_digital after reset, inputs unknown or random
module reset_tb;
  localparam int SEED = 1;
  localparam int OUTPUT_BITS = 32 + 1 + 1 + 16 + 1 + 1 + 1 + 1 + 4 + 3 + 4 + 8 + 4 + 4 * 8;

  logic        ref_clk = 1'b0, clk_1g = 1'b0, clk_count = 1'b0;
  logic        rst_n, burst, psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [31:0] pwdata;
  logic [7:0]  data, edges;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [15:0] word;
  logic        word_valid, word_clk, irq, ready, wake, preset, track_force, cal_short;
  logic [2:0]  gear_at;
  logic [3:0]  band, cp_gain;
  logic [7:0]  centre, trim_d0, trim_d180, trim_e90, trim_e270;

  logic [OUTPUT_BITS-1:0] outputs, unknown;
  int seed = SEED;
  bit randomise = 1'b0;

  rx_digital dut (
    .ref_clk, .rst_n, .burst,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .word, .word_valid, .word_clk, .irq, .ready,
    .wake, .preset, .gear_at, .track_force, .cal_short, .band, .centre, .cp_gain,
    .trim_d0, .trim_d180, .trim_e90, .trim_e270,
    .data, .edges, .clk_1g, .clk_count
  );

  assign outputs = {prdata, pready, pslverr, word, word_valid, word_clk, irq, ready,
                    wake, preset, track_force, cal_short, gear_at, band, cp_gain, centre,
                    trim_d0, trim_d180, trim_e90, trim_e270};

  // clocks: 250 MHz, about 1 GHz and about 330 MHz, unrelated
  always #2000 ref_clk = ~ref_clk;
  always #497 clk_1g = ~clk_1g;
  always #1511 clk_count = ~clk_count;

  // inputs change away from both clocks' edges
  always @(negedge ref_clk)
    if (randomise) begin
      burst   = $random(seed);
      psel    = $random(seed);
      penable = psel & $random(seed);
      pwrite  = $random(seed);
      paddr   = $random(seed);
      pwdata  = $random(seed);
    end
  always @(negedge clk_1g)
    if (randomise) begin
      data  = $random(seed);
      edges = $random(seed);
    end

  initial begin
    // unknown inputs through the first half of reset
    rst_n   = 1'b0;
    {burst, psel, penable, pwrite, paddr, pwdata, data, edges} = 'x;
    repeat (4) @(posedge ref_clk);

    // random inputs for the rest of reset and after it
    randomise = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1000 rst_n = 1'b1;

    // any bit unknown at any sample after reset counts
    unknown = '0;
    repeat (16) begin
      @(posedge ref_clk);
      #1500 unknown = unknown | (outputs ^ outputs);
      @(posedge clk_1g);
      #300 unknown = unknown | (outputs ^ outputs);
    end
    report();
    $finish;
  end

  // names of the bits, in the order of outputs from its top
  task automatic report();
    string names[20] = '{"prdata", "pready", "pslverr", "word", "word_valid", "word_clk", "irq", "ready",
                         "wake", "preset", "track_force", "cal_short", "gear_at", "band", "cp_gain",
                         "centre", "trim_d0", "trim_d180", "trim_e90", "trim_e270"};
    int widths[20] = '{32, 1, 1, 16, 1, 1, 1, 1, 1, 1, 1, 1, 3, 4, 4, 8, 8, 8, 8, 8};
    int top, count;
    top = OUTPUT_BITS;
    count = 0;
    for (int n = 0; n < 20; n++) begin
      for (int i = 0; i < widths[n]; i++)
        if (unknown[top - widths[n] + i] !== 1'b0) begin
          $display("unknown: %s[%0d]", names[n], i);
          count++;
        end
      top -= widths[n];
    end
    $display("unknown_outputs = %0d", count);
  endtask
endmodule
