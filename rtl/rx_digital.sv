`timescale 1ps/1fs
// Narvo receiver logic
//
// The sequencer, registers and burst timing run on ref_clk. The input words, the
// replay of the macro's gear timer, the vote count, the 1:2 word, the PRBS checker
// and the ones and dwell side of the measurement handshake run on clk_1g. The
// frequency count runs on clk_count (VCO/16), which stays within its timed
// frequency in every band. Both exist only while wake is high, and every crossing
// sits in rx_cdc. The gear shift itself is the macro's, which takes gear_at and
// track_force from here.
module rx_digital (
  input  logic        ref_clk,
  // The assertions' disable iff samples rst_n, which Verilator takes for a synchronous use.
  /* verilator lint_off SYNCASYNCNET */
  input  logic        rst_n,
  /* verilator lint_on SYNCASYNCNET */
  input  logic        burst,
  // APB slave on ref_clk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // received data
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_clk,
  output logic        irq,
  // macro controls and codes
  output logic        wake,
  output logic        preset,
  output logic [2:0]  gear_at,
  output logic        track_force,
  output logic        cal_short,
  output logic [3:0]  band,
  output logic [7:0]  centre,
  output logic [3:0]  cp_gain,
  output logic [7:0]  trim_d0,
  output logic [7:0]  trim_d180,
  output logic [7:0]  trim_e90,
  output logic [7:0]  trim_e270,
  // macro outputs
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  input  logic        clk_1g,
  input  logic        clk_count
);
  localparam logic [1:0] DWELL = 2'd2;
  localparam logic [12:0] DWELL_WINDOW = 13'd48;   // 64 words need 32 cycles, plus the handshake
  localparam logic [8:0]  DWELL_SETTLE = 9'd8;

  // registers
  logic        start, sleep, self_test, prbs31, recentre_enable, scan_start;
  logic        force_bit, force_q, preamble_seen;
  logic [15:0] recentre_period, timeout;
  logic        write_band, write_centre, write_cp_gain;
  logic [3:0]  write_trim;
  logic [6:0]  sequencer_status;
  logic        irq_event, in_burst, pump_run;
  logic [7:0]  cal_d0, cal_d180;

  // measurement engine and its clients
  logic        sequencer_start, sequencer_abort, scan_start_measure, scan_abort;
  logic [1:0]  sequencer_mode, sequencer_slicer;
  logic [12:0] sequencer_window;
  logic [8:0]  sequencer_settle;
  logic        measure_start, measure_abort, measure_busy, measure_done, measure_ok, measure_fresh;
  logic [1:0]  measure_mode;
  logic [12:0] measure_window;
  logic [8:0]  measure_settle;
  logic        req, capture, ack_ref;
  logic [1:0]  req_mode;
  logic [19:0] result_ref;
  logic [15:0] errors_ref;

  // margin scan
  logic        scan_active, scan_clipped;
  logic [7:0]  scan_d0, scan_d180, scan_low, scan_high;

  // clk_1g domain
  logic        lane_rst_n, gear_run, vote_en, req_1g, self_test_1g, prbs31_1g, scan_1g;
  logic [1:0]  mode_1g, slicer_1g;
  logic [2:0]  gear_at_1g;
  logic        force_1g, preamble_1g;
  logic [7:0]  tracking;
  logic        ack_1g;
  logic [19:0] result_1g;
  logic [15:0] errors_1g;
  logic [7:0]  data_q, edge_q;
  logic        word_strobe, word_checked, checker_locked;
  logic [4:0]  mismatches;
  logic signed [19:0] votes;

  // clk_count domain
  logic        count_rst_n, req_rise, req_fall, ack_count;
  logic [15:0] result_count;

  rx_apb_regs u_regs (
    .ref_clk, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .sleep, .self_test, .prbs31, .recentre_enable, .scan_start,
    .gear_at, .track_force(force_bit), .preamble_seen, .recentre_period, .timeout,
    .write_band, .write_centre, .write_cp_gain, .write_trim,
    .band, .centre, .cp_gain, .trim_d0, .trim_d180, .trim_e90, .trim_e270,
    .status({sequencer_status[6], sequencer_status[5], scan_clipped, sequencer_status[4:0]}),
    .irq_event, .errors_add(measure_fresh), .errors_increment(errors_ref),
    .scan_low, .scan_high, .irq
  );

  rx_sequencer u_sequencer (
    .ref_clk, .rst_n, .burst,
    .start, .sleep, .recentre_enable, .recentre_period, .timeout, .scan_active,
    .write_band, .write_centre, .write_cp_gain, .write_trim, .write_data(pwdata[7:0]),
    .wake, .preset, .pump_run, .cal_short, .band, .centre, .cp_gain,
    .trim_d0(cal_d0), .trim_d180(cal_d180), .trim_e90, .trim_e270,
    .status(sequencer_status), .irq_event, .in_burst,
    .measure_start(sequencer_start), .measure_mode(sequencer_mode), .measure_slicer(sequencer_slicer),
    .measure_window(sequencer_window), .measure_settle(sequencer_settle), .measure_abort(sequencer_abort),
    .measure_busy, .measure_done, .measure_ok, .measure_result(result_ref)
  );

  rx_margin_scan u_scan (
    .ref_clk, .rst_n, .start(scan_start), .allowed(in_burst),
    .cal_d0, .cal_d180, .active(scan_active), .scan_d0, .scan_d180,
    .measure_start(scan_start_measure), .measure_abort(scan_abort),
    .measure_busy, .measure_done, .measure_ok, .measure_errors(result_ref[15:0]),
    .scan_low, .scan_high, .clipped(scan_clipped)
  );

  // Tracking gain for the margin scan and when software asks for it, never with
  // preset high, where the macro clears track.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) force_q <= 1'b0;
    else force_q <= force_bit | scan_active;

  assign track_force = force_q & ~preset;

  // the scan takes the data trims and the engine while it runs
  assign trim_d0   = scan_active ? scan_d0 : cal_d0;
  assign trim_d180 = scan_active ? scan_d180 : cal_d180;

  assign measure_start  = scan_active ? scan_start_measure : sequencer_start;
  assign measure_abort  = scan_abort | sequencer_abort;
  assign measure_mode   = scan_active ? DWELL : sequencer_mode;
  assign measure_window = scan_active ? DWELL_WINDOW : sequencer_window;
  assign measure_settle = scan_active ? DWELL_SETTLE : sequencer_settle;

  rx_measure u_measure (
    .ref_clk, .rst_n, .start(measure_start), .mode(measure_mode), .window(measure_window),
    .settle(measure_settle), .abort(measure_abort), .ack(ack_ref),
    .req, .mode_q(req_mode), .capture, .busy(measure_busy), .done(measure_done), .ok(measure_ok),
    .fresh(measure_fresh)
  );

  rx_cdc u_cdc (
    .ref_clk, .rst_n, .wake, .preset, .pump_run, .req, .mode(req_mode), .slicer(sequencer_slicer),
    .self_test, .prbs31, .gear_at, .track_force, .scan_active, .capture, .ack_ref, .result_ref,
    .errors_ref, .preamble_seen,
    .clk_count, .count_rst_n, .req_rise, .req_fall, .ack_count, .result_count,
    .clk_1g, .lane_rst_n, .gear_run, .vote_en, .req_1g, .mode_1g, .slicer_1g,
    .self_test_1g, .prbs31_1g, .gear_at_1g, .force_1g, .scan_1g, .preamble_1g, .ack_1g, .result_1g,
    .errors_1g
  );

  // clk_1g domain
  rx_word u_word (
    .clk_1g, .rst_n(lane_rst_n), .data, .edges, .data_q, .edge_q,
    .word, .word_valid, .word_clk, .word_strobe
  );

  rx_gear u_gear (
    .clk_1g, .armed(gear_run), .data, .data_q, .gear_at(gear_at_1g), .force_track(force_1g),
    .tracking, .preamble(preamble_1g)
  );

  rx_votes u_votes (
    .clk_1g, .rst_n(lane_rst_n), .data_q, .edge_q, .vote_en, .hold(scan_1g), .tracking, .votes
  );

  rx_prbs_check u_checker (
    .clk_1g, .rst_n(lane_rst_n), .run(vote_en & self_test_1g), .prbs31(prbs31_1g),
    .word_strobe, .word, .word_checked, .locked(checker_locked), .mismatches
  );

  rx_freq_counter u_counter (
    .clk_1g, .rst_n(lane_rst_n), .req(req_1g), .mode(mode_1g), .slicer(slicer_1g),
    .data_q, .edge_q, .word_checked, .checker_locked, .mismatches, .votes,
    .ack(ack_1g), .result(result_1g), .errors(errors_1g)
  );

  // clk_count domain
  rx_vco_count u_vco_count (
    .clk_count, .rst_n(count_rst_n), .req_rise, .req_fall, .ack(ack_count), .result(result_count)
  );
endmodule
