`timescale 1ps/1fs
// Narvo receiver logic
//
// The sequencer, registers and burst timing run on ref_clk. The input words, the
// preamble flag and the ones, dwell and error side of the measurement handshake
// run on clk_1g. The 1:2 word and the PRBS checker run on clk_1g gated to every
// other cycle in rx_word, in step with word_clk, and hand their counts to the
// clk_1g counter on timed paths. The frequency count runs on clk_count (VCO/16),
// which stays within its timed frequency in every band. The lane clocks exist
// only while wake is high, and every crossing with ref_clk sits in rx_cdc. The
// gear shift is the macro's own, which takes gear_at and track_force from here.
module rx_digital (
  input  logic        ref_clk,
  input  logic        rst_n,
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
  output logic        ready,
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
  localparam logic [1:0] ONES = 2'd1, DWELL = 2'd2;
  localparam logic [12:0] DWELL_WINDOW = 13'd48;   // 64 words need 32 cycles, plus the handshake
  localparam logic [8:0]  DWELL_SETTLE = 9'd8;

  // reset, released on ref_clk
  logic [1:0]  reset_sync;
  // The assertions' disable iff samples ref_rst_n, which Verilator takes for a synchronous use.
  /* verilator lint_off SYNCASYNCNET */
  logic        ref_rst_n;
  /* verilator lint_on SYNCASYNCNET */

  // registers
  logic        start, sleep, self_test, prbs31, recentre_enable, scan_start;
  logic        force_bit, force_q, preamble_seen;
  logic [15:0] recentre_period, timeout;
  logic        write_band, write_centre, write_cp_gain;
  logic [3:0]  write_trim;
  logic [6:0]  sequencer_status;
  logic [10:0] status;
  logic        irq_event, in_burst, pump_run;
  logic [7:0]  cal_d0, cal_d180;

  // measurement engine and its clients
  logic        sequencer_start, sequencer_abort, scan_start_measure, scan_abort;
  logic        sequencer_request, sequencer_waiting, sequencer_grant, sequencer_busy, sequencer_done;
  logic        scan_request, scan_waiting, scan_grant, scan_busy, scan_done, scan_owns;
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
  logic        scan_active, scan_clipped, scan_refused, scan_short, locked_ref;
  logic [7:0]  scan_d0, scan_d180, scan_low, scan_high;

  // clk_1g domain
  logic        lane_rst_n, preamble_armed, req_1g;
  logic [1:0]  mode_1g, slicer_1g;
  logic        preamble_1g;
  logic        ack_1g;
  logic [19:0] result_1g;
  logic [15:0] errors_1g;
  logic [7:0]  data_q, edge_q;
  logic        word_gclk, word_tick, word_checked, checker_locked;
  logic [5:0]  mismatches;

  // clk_count domain
  logic        count_rst_n, req_rise, req_fall, ack_count;
  logic [15:0] result_count;

  // Reset asserts at once and releases on the second ref_clk edge, so every flop of the
  // reference domain leaves reset on the same edge. The clk_1g domain keeps its own
  // release in rx_cdc.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign ref_rst_n = reset_sync[1];

  rx_apb_regs u_regs (
    .ref_clk, .rst_n(ref_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .sleep, .self_test, .prbs31, .recentre_enable, .scan_start,
    .gear_at, .track_force(force_bit), .preamble_seen, .recentre_period, .timeout,
    .write_band, .write_centre, .write_cp_gain, .write_trim,
    .band, .centre, .cp_gain, .trim_d0, .trim_d180, .trim_e90, .trim_e270,
    .status,
    .irq_event, .errors_add(measure_fresh), .errors_increment(errors_ref),
    .scan_low, .scan_high, .irq
  );

  assign status = {locked_ref, scan_short, scan_refused, sequencer_status[6], sequencer_status[5],
                   scan_clipped, sequencer_status[4:0]};

  rx_sequencer u_sequencer (
    .ref_clk, .rst_n(ref_rst_n), .burst,
    .start, .sleep, .recentre_enable, .recentre_period, .timeout, .scan_active,
    .write_band, .write_centre, .write_cp_gain, .write_trim, .write_data(pwdata[7:0]),
    .wake, .preset, .pump_run, .cal_short, .band, .centre, .cp_gain,
    .trim_d0(cal_d0), .trim_d180(cal_d180), .trim_e90, .trim_e270,
    .status(sequencer_status), .irq_event, .in_burst, .ready,
    .measure_start(sequencer_start), .measure_mode(sequencer_mode), .measure_slicer(sequencer_slicer),
    .measure_window(sequencer_window), .measure_settle(sequencer_settle), .measure_abort(sequencer_abort),
    .measure_busy(sequencer_busy), .measure_done(sequencer_done), .measure_ok, .measure_result(result_ref)
  );

  rx_margin_scan u_scan (
    .ref_clk, .rst_n(ref_rst_n), .start(scan_start), .allowed(in_burst), .checker_locked(locked_ref),
    .cal_d0, .cal_d180, .active(scan_active), .scan_d0, .scan_d180,
    .measure_start(scan_start_measure), .measure_abort(scan_abort),
    .measure_busy(scan_busy), .measure_done(scan_done), .measure_ok, .measure_full(result_ref[16]),
    .measure_errors(result_ref[15:0]),
    .scan_low, .scan_high, .clipped(scan_clipped), .refused(scan_refused), .short(scan_short)
  );

  // Tracking gain for the margin scan and when software asks for it, never with
  // preset high, where the macro clears track.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) force_q <= 1'b0;
    else force_q <= force_bit | scan_active;

  assign track_force = force_q & ~preset;

  // the scan takes the data trims and the engine while it runs
  assign trim_d0   = scan_active ? scan_d0 : cal_d0;
  assign trim_d180 = scan_active ? scan_d180 : cal_d180;

  // Engine arbitration. A start that finds the engine taken, or that ties with
  // the other client's, waits here and is granted when the engine is next idle.
  // The scan wins a tie, because the sequencer's error fetch can wait a dwell. Done
  // and abort belong to the client that owns the request.
  assign sequencer_request = sequencer_start | sequencer_waiting;
  assign scan_request      = scan_start_measure | scan_waiting;
  assign scan_grant        = scan_request && !measure_busy;
  assign sequencer_grant   = sequencer_request && !measure_busy && !scan_request;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      sequencer_waiting <= 1'b0;
      scan_waiting      <= 1'b0;
      scan_owns         <= 1'b0;
    end else begin
      sequencer_waiting <= sequencer_request && !sequencer_grant && !sequencer_abort;
      scan_waiting      <= scan_request && !scan_grant && !scan_abort;
      if (measure_start) scan_owns <= scan_grant;
    end

  assign sequencer_busy = measure_busy | sequencer_waiting;
  assign scan_busy      = measure_busy | scan_waiting;
  assign sequencer_done = measure_done && !scan_owns;
  assign scan_done      = measure_done && scan_owns;

  assign measure_start  = scan_grant | sequencer_grant;
  assign measure_abort  = scan_owns ? scan_abort : sequencer_abort;
  assign measure_mode   = scan_grant ? DWELL : sequencer_mode;
  assign measure_window = scan_grant ? DWELL_WINDOW : sequencer_window;
  assign measure_settle = scan_grant ? DWELL_SETTLE : sequencer_settle;

  rx_measure u_measure (
    .ref_clk, .rst_n(ref_rst_n), .start(measure_start), .mode(measure_mode), .window(measure_window),
    .settle(measure_settle), .abort(measure_abort), .ack(ack_ref),
    .req, .mode_q(req_mode), .capture, .busy(measure_busy), .done(measure_done), .ok(measure_ok),
    .fresh(measure_fresh)
  );

  rx_cdc u_cdc (
    .ref_clk, .rst_n(ref_rst_n), .wake, .preset, .req, .mode(req_mode), .slicer(sequencer_slicer),
    .capture, .ack_ref, .result_ref,
    .errors_ref, .preamble_seen, .locked_ref,
    .clk_count, .count_rst_n, .req_rise, .req_fall, .ack_count, .result_count,
    .clk_1g, .lane_rst_n, .preamble_armed, .req_1g, .mode_1g, .slicer_1g, .preamble_1g, .locked_1g(checker_locked), .ack_1g, .result_1g,
    .errors_1g
  );

  // clk_1g domain
  rx_word u_word (
    .clk_1g, .rst_n(lane_rst_n), .data, .edges, .data_open(!preamble_1g || mode_1g == ONES),
    .edge_open(mode_1g == ONES), .data_q, .edge_q,
    .word, .word_valid, .word_clk, .word_gclk, .word_tick
  );

  rx_preamble u_preamble (.clk_1g, .armed(preamble_armed), .data, .data_q, .preamble(preamble_1g));

  // word_clk domain
  rx_prbs_check u_checker (
    .word_gclk, .rst_n(lane_rst_n), .pump_run, .self_test, .prbs31_select(prbs31),
    .word_valid, .word, .word_checked, .locked(checker_locked), .mismatches
  );

  rx_freq_counter u_counter (
    .clk_1g, .rst_n(lane_rst_n), .req(req_1g), .mode(mode_1g), .slicer(slicer_1g),
    .data_q, .edge_q, .word_tick, .word_checked, .checker_locked, .mismatches,
    .ack(ack_1g), .result(result_1g), .errors(errors_1g)
  );

  // clk_count domain
  rx_vco_count u_vco_count (
    .clk_count, .rst_n(count_rst_n), .req_rise, .req_fall, .ack(ack_count), .result(result_count)
  );
endmodule
