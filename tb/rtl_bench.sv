`timescale 1ps/1fs

// Self-checking bench of rx_digital closed around narvo_rx_model
module rtl_bench;
  localparam real UI = 125.0;
  localparam real REF_PERIOD = 4000.0;

  // register map
  localparam logic [5:0] CTRL = 6'h00, BAND = 6'h04, CENTRE = 6'h08, CP_GAIN = 6'h0C,
                         GEAR = 6'h10, RECENTRE_PERIOD = 6'h14, TIMEOUT = 6'h18,
                         TRIM_D0 = 6'h1C, TRIM_D180 = 6'h20, TRIM_E90 = 6'h24, TRIM_E270 = 6'h28,
                         STATUS = 6'h2C, ERRORS = 6'h30, SCAN_LOW = 6'h34, SCAN_HIGH = 6'h38;
  localparam int START = 0, SLEEP = 1, SELF_TEST = 2, PRBS31 = 3, RECENTRE = 4, SCAN = 5;
  localparam int DONE = 0, BAND_TIMEOUT = 1, CENTRE_TIMEOUT = 2, OFFSET_TIMEOUT = 3,
                 OFFSET_RANGE = 4, SCAN_CLIPPED = 5, UNREACHABLE = 6, BUSY = 7,
                 CHECKER_LOCKED = 10;

  // clocks and reset
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic burst = 1'b0;
  real ref_slip = 0.0;

  // A slip stretches one low phase of ref_clk, which moves the reference against a
  // free-running VCO without a short pulse.
  initial forever begin
    #(REF_PERIOD / 2) ref_clk = 1'b1;
    #(REF_PERIOD / 2) ref_clk = 1'b0;
    if (ref_slip > 0.0) begin
      #(ref_slip);
      ref_slip = 0.0;
    end
  end

  // APB
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic pready, pslverr;

  // lane
  logic [15:0] word;
  logic word_valid, word_clk, irq, ready;
  logic wake, preset, track, track_force, cal_short;
  logic [2:0] gear_at;
  logic [3:0] band, cp_gain;
  logic [7:0] centre, trim_d0, trim_d180, trim_e90, trim_e270;
  logic [7:0] data, edges;
  logic clk_1g, clk_count;
  // the stall cases hold the logic's lane clocks low while the model runs on
  logic clk_1g_stop = 1'b0;
  wire  clk_1g_logic = clk_1g & ~clk_1g_stop;
  wire  clk_count_logic = clk_count & ~clk_1g_stop;
  logic line = 1'b0, line_on = 1'b0;

  rx_digital dut (
    .ref_clk, .rst_n, .burst,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .word, .word_valid, .word_clk, .irq, .ready,
    .wake, .preset, .gear_at, .track_force, .cal_short, .band, .centre, .cp_gain,
    .trim_d0, .trim_d180, .trim_e90, .trim_e270,
    .data, .edges, .clk_1g(clk_1g_logic), .clk_count(clk_count_logic)
  );

  narvo_rx_model model (
    .wake, .preset, .gear_at, .track_force, .track, .cal_short, .band, .centre, .cp_gain,
    .trim_d0, .trim_d180, .trim_e90, .trim_e270,
    .data, .edges, .clk_1g, .clk_count,
    .line, .line_on
  );

  `include "rtl_bench_tasks.sv"
  `include "rtl_bench_cases.sv"
  // These cases watch names inside the logic, which a routed netlist does not keep.
`ifndef GATE_NETLIST
  `include "rtl_bench_scan.sv"
  `include "rtl_bench_sequencer.sv"
`endif

  // case list from +case=a,b,c
  initial begin
    string list, name;
    string names[$];
    int failures;
    load_params();
    #1 find_crossing_delay();
    if (!$value$plusargs("case=%s", list)) $fatal(1, "rtl_bench: no +case=");
    name = "";
    for (int i = 0; i <= list.len(); i++) begin
      if (i == list.len() || list[i] == ",") begin
        if (name != "") names.push_back(name);
        name = "";
      end else name = {name, string'(list[i])};
    end

    failures = 0;
    foreach (names[i]) begin
      run_case(names[i]);
      if (!case_passed) failures++;
    end
    $display("failures = %0d", failures);
    $display("cases = %0d", names.size());
    $finish;
  end
endmodule
