`timescale 1ps/1fs
// Model bench: rx_digital closed around narvo_rx_model, driven by narvo_tx_model.
// One mode a run (+mode=bringup, lock, phases, zero_idle, wander, transfer, tolerance,
// tolerance_sweep, bathtub, scan, burst or recentre); each prints `name = value` lines and the
// modes with traces write them to +trace=FILE.
module model_bench;
  import narvo_model_pkg::*;

  localparam real UI_S = 125e-12;
  localparam int RECORD = 262144;
  localparam logic [5:0] CTRL = 6'h00, BAND = 6'h04, CENTRE = 6'h08, CP_GAIN = 6'h0C,
                         RECENTRE_PERIOD = 6'h14, TIMEOUT = 6'h18, TRIM_D0 = 6'h1C,
                         TRIM_D180 = 6'h20, TRIM_E90 = 6'h24, TRIM_E270 = 6'h28, STATUS = 6'h2C,
                         ERRORS = 6'h30, SCAN_LOW = 6'h34, SCAN_HIGH = 6'h38;
  localparam logic [31:0] START = 32'h01, SLEEP = 32'h02, SELF_TEST = 32'h04, RECENTRE = 32'h10,
                          SCAN_START = 32'h20;

  logic ref_clk = 1'b0, rst_n = 1'b0, burst = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0] paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic pready, pslverr;
  logic [15:0] word;
  logic word_valid, word_clk, irq;
  logic wake, preset, track, track_force, cal_short;
  logic [2:0] gear_at;
  logic [3:0] band, cp_gain;
  logic [7:0] centre, trim_d0, trim_d180, trim_e90, trim_e270;
  logic [7:0] data, edge_word;
  logic clk_1g, clk_count, line, line_on;

  rx_digital u_logic (
    .ref_clk, .rst_n, .burst, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .word, .word_valid, .word_clk, .irq, .wake, .preset, .gear_at, .track_force, .cal_short, .band,
    .centre, .cp_gain, .trim_d0, .trim_d180, .trim_e90, .trim_e270, .data, .edges(edge_word), .clk_1g,
    .clk_count
  );

  narvo_rx_model u_model (
    .wake, .preset, .gear_at, .track_force, .track, .cal_short, .band, .centre, .cp_gain, .trim_d0,
    .trim_d180, .trim_e90, .trim_e270, .data, .edges(edge_word), .clk_1g, .clk_count, .line, .line_on
  );

  narvo_tx_model u_tx (.line, .line_on);

  always #2000 ref_clk = ~ref_clk;

  // APB
  task automatic apb_write(input logic [5:0] addr, input logic [31:0] value);
    @(posedge ref_clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = addr;
    pwdata = value;
    penable = 1'b0;
    @(posedge ref_clk);
    #1;
    penable = 1'b1;
    do @(posedge ref_clk); while (pready !== 1'b1);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] addr, output logic [31:0] value);
    @(posedge ref_clk);
    #1;
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = addr;
    penable = 1'b0;
    @(posedge ref_clk);
    #1;
    penable = 1'b1;
    do @(posedge ref_clk); while (pready !== 1'b1);
    value = prdata;
    #1;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // data samples (D0 and D180) while recording
  bit  recording = 0;
  int  recorded = 0;
  real record_time[RECORD];
  bit  record_bit[RECORD];

  // PRBS7 check on the decided stream, b(n) = b(n-7) ^ b(n-6), while counting
  bit  counting = 0;
  int  checked = 0, errors = 0;
  logic [6:0] history = '0;
  int  history_fill = 0;

  always @(u_model.sample_count) begin
    if (u_model.sample_kind == 0 || u_model.sample_kind == 2) begin
      if (recording && recorded < RECORD) begin
        record_time[recorded] = u_model.sample_time;
        record_bit[recorded] = u_model.sample_bit;
        recorded++;
      end
      if (counting) begin
        if (history_fill >= 7) begin
          checked++;
          if (u_model.sample_bit != (history[6] ^ history[5])) errors++;
        end else begin
          history_fill++;
        end
      end
      history = {history[5:0], u_model.sample_bit};
    end
  end

  // settings
  // plain vectors rather than strings, which Icarus compares reliably
  logic [8*16-1:0] mode;
  logic [8*512-1:0] trace_file;
  int trace = 0;
  logic [31:0] value;
  int code_band, code_centre, code_cp_gain, code_d0, code_d180, code_e90, code_e270;

  task automatic codes_from_plusargs();
    if (!$value$plusargs("band=%d", code_band) || !$value$plusargs("centre=%d", code_centre) ||
        !$value$plusargs("cp_gain=%d", code_cp_gain) || !$value$plusargs("trim_d0=%d", code_d0) ||
        !$value$plusargs("trim_d180=%d", code_d180) || !$value$plusargs("trim_e90=%d", code_e90) ||
        !$value$plusargs("trim_e270=%d", code_e270))
      $fatal(1, "model_bench: mode %s needs +band +centre +cp_gain and four +trim_ codes", mode);
  endtask

  task automatic write_codes();
    apb_write(BAND, code_band);
    apb_write(CENTRE, code_centre);
    apb_write(CP_GAIN, code_cp_gain);
    apb_write(TRIM_D0, code_d0 & 8'hFF);
    apb_write(TRIM_D180, code_d180 & 8'hFF);
    apb_write(TRIM_E90, code_e90 & 8'hFF);
    apb_write(TRIM_E270, code_e270 & 8'hFF);
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
  endtask

  // $realtime copied first, see narvo_rx_model
  function automatic real now_s();
    real picoseconds;
    picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  task automatic wait_s(real seconds);
    #(seconds * 1e12);
  endtask

  // Sleep with the trained centre code rewritten, so every burst starts from the
  // same C1; the logic's own centre update after a burst would otherwise move it.
  // The rewrite waits for wake to fall, which comes after the logic's vote hand-off.
  task automatic settle_in_sleep();
    wait (wake == 1'b0);
    apb_write(CENTRE, code_centre);
    wait_s(12 * preset_tau_s);
  endtask

  // Burst whose first preamble edge leaves the transmitter at a time chosen from
  // the VCO's last D0 sample, so that the data samples sit aim_ui after the bit
  // boundaries of the transmitter's grid, at least lead_ui after preset falls.
  task automatic start_burst(input real aim_ui, input real lead_ui, input int payload,
                             output real first_edge);
    real half_period, earliest;
    int steps;
    burst = 1'b1;
    @(negedge preset);
    half_period = 0.5 / u_model.vco_hz;
    earliest = now_s() + lead_ui * UI_S;
    first_edge = u_model.d0_time - aim_ui * UI_S;
    steps = 0;
    while (first_edge + steps * half_period < earliest) steps++;
    first_edge += steps * half_period;
    u_tx.first_edge_s = first_edge;
    u_tx.payload_bits = payload;
    u_tx.request++;
    wait (u_tx.busy == 1'b1);
  endtask

  task automatic end_burst();
    wait (u_tx.busy == 1'b0);
    wait_s(4 * UI_S);
    burst = 1'b0;
    wait (preset == 1'b1);
  endtask

  // circular mean position of the recorded samples in the transmitter's grid, in [0, 1)
  function automatic real settled_position(real first_edge, int from);
    real s, c, angle;
    s = 0;
    c = 0;
    for (int k = from; k < recorded; k++) begin
      angle = 2.0 * 3.14159265358979 * (record_time[k] - first_edge) / UI_S;
      s += $sin(angle);
      c += $cos(angle);
    end
    angle = $atan2(s, c) / (2.0 * 3.14159265358979);
    return angle < 0 ? angle + 1.0 : angle;
  endfunction

  task automatic write_samples(int from);
    for (int k = from; k < recorded; k++)
      $fdisplay(trace, "s %0.3f %0d", record_time[k] * 1e12, record_bit[k]);
  endtask

  task automatic open_trace();
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "model_bench: mode %s needs +trace=FILE", mode);
    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "model_bench: cannot write %s", trace_file);
  endtask

  task automatic enter_sleep_mode(logic [31:0] extra);
    apb_write(CTRL, SLEEP | extra);
    wait (preset == 1'b1);
  endtask

  // 1. bring-up
  // Codes and status are sampled on the falling ref_clk edge, half a cycle after the
  // logic's flops move them, and each of the sequencer's counts as it completes.
  bit tracing = 0, traced = 0;
  logic [7:0] status_now, status_last;
  logic [3:0] band_last, cp_gain_last;
  logic [7:0] centre_last, d0_last, d180_last, e90_last, e270_last;

  assign status_now = {u_logic.sequencer_status[6:5], u_logic.scan_clipped, u_logic.sequencer_status[4:0]};

  always @(negedge ref_clk)
    if (tracing && rst_n) begin
      if (!traced || band != band_last || centre != centre_last || cp_gain != cp_gain_last ||
          trim_d0 != d0_last || trim_d180 != d180_last || trim_e90 != e90_last || trim_e270 != e270_last ||
          status_now != status_last) begin
        $fdisplay(trace, "codes %0.3f %0d %0d %0d %0d %0d %0d %0d %0d", now_s() * 1e12, band, centre, cp_gain,
                  $signed(trim_d0), $signed(trim_d180), $signed(trim_e90), $signed(trim_e270), status_now);
        band_last = band;
        centre_last = centre;
        cp_gain_last = cp_gain;
        d0_last = trim_d0;
        d180_last = trim_d180;
        e90_last = trim_e90;
        e270_last = trim_e270;
        status_last = status_now;
        traced = 1;
      end
      if (u_logic.measure_done && !u_logic.scan_active)
        $fdisplay(trace, "count %0.3f %0d %0d %0d %0d %0d", now_s() * 1e12, u_logic.u_sequencer.step,
                  u_logic.u_measure.mode_q, u_logic.u_measure.window_q, u_logic.result_ref, u_logic.measure_ok);
    end

  task automatic train(output int polls);
    polls = 0;
    reset_logic();
    apb_write(CTRL, START);
    do begin
      wait_s(1e-6);
      apb_read(STATUS, value);
      polls++;
    end while (!value[0] && value[3:1] == 0 && polls < 4000);
  endtask

  task automatic bringup();
    int limit;
    open_trace();
    tracing = 1;
    train(limit);
    tracing = 0;
    $display("bringup_us = %0d", limit);
    // Kvco as the sequencer measured it, in its own count units
    $display("kvco_count = %0d", u_logic.u_sequencer.kvco);
    $display("status = %0d", value[7:0]);
    apb_read(BAND, value);
    $display("band = %0d", value[3:0]);
    apb_read(CENTRE, value);
    $display("centre = %0d", value[7:0]);
    apb_read(CP_GAIN, value);
    $display("cp_gain = %0d", value[3:0]);
    apb_read(TRIM_D0, value);
    $display("trim_d0 = %0d", $signed(value[7:0]));
    apb_read(TRIM_D180, value);
    $display("trim_d180 = %0d", $signed(value[7:0]));
    apb_read(TRIM_E90, value);
    $display("trim_e90 = %0d", $signed(value[7:0]));
    apb_read(TRIM_E270, value);
    $display("trim_e270 = %0d", $signed(value[7:0]));
  endtask

  // the settled sampling position of one burst from the middle of the UI
  task automatic reference_burst(input int payload, output real settled);
    real first_edge;
    settle_in_sleep();
    recorded = 0;
    recording = 1;
    start_burst(0.5, 8.0, payload, first_edge);
    end_burst();
    recording = 0;
    settled = settled_position(first_edge, recorded - 64);
  endtask

  // one recorded burst of a sweep, after the VCO has settled in sleep at the given offset
  task automatic sweep_burst(input real offset_hz, input real aim, input real lead, input int payload,
                             output real first_edge);
    u_model.knob_vco_offset_hz = offset_hz;
    settle_in_sleep();
    recorded = 0;
    recording = 1;
    start_burst(aim, lead, payload, first_edge);
    end_burst();
    recording = 0;
  endtask

  // 2. lock sweep: one calibration burst, then start phases -0.45..+0.45 UI at -5, 0, +5 MHz.
  // Lock is judged on the preamble, so the 1010 pattern runs on for the whole burst and the
  // settled phase carries none of the payload's pattern-dependent wander.
  task automatic lock_sweep();
    real first_edge, settled, aim, offsets[3];
    int payload, index, lead;
    offsets = '{-5e6, 0.0, 5e6};
    payload = 0;
    u_tx.preamble_ui = 232;
    open_trace();
    reset_logic();
    write_codes();
    enter_sleep_mode(0);
    reference_burst(payload, settled);

    index = 0;
    for (int o = 0; o < 3; o++) begin
      for (int p = -9; p <= 9; p++) begin
        aim = settled + 0.05 * p;
        lead = (index * 7) % 30;
        sweep_burst(offsets[o], aim, lead, payload, first_edge);
        $fdisplay(trace, "burst %0d %0.3f %0.2f %0.0f", index, first_edge * 1e12, 0.05 * p, offsets[o]);
        write_samples(0);
        index++;
      end
    end
    u_model.knob_vco_offset_hz = 0.0;
    u_tx.preamble_ui = 32;
    $display("settled_position_ui = %0.4f", settled);
    $display("bursts = %0d", index);
  endtask

  // 2b. start phases over the whole UI with the data slicers 8 mV off in opposite
  // directions, after a run of zeros. Near half a UI the two can read the same level
  // on the preamble, and the gear timer then starts late or never, so each burst's
  // header also gives the time track rose, -1 if it did not.
  real last_track_rise = 0.0;
  int  track_rises = 0;

  always @(posedge track) begin
    last_track_rise = now_s();
    track_rises++;
  end

  // long preamble bursts in sleep mode with the data slicers 8 mV off in opposite directions
  task automatic opposite_offsets();
    u_tx.preamble_ui = 232;
    open_trace();
    reset_logic();
    write_codes();
    enter_sleep_mode(0);
    u_model.knob_offset_d0_v = 8e-3;
    u_model.knob_offset_d180_v = -8e-3;
  endtask

  task automatic phase_sweep();
    real first_edge, settled, aim, offsets[3];
    int index, lead, rises;
    offsets = '{-5e6, 0.0, 5e6};
    opposite_offsets();
    reference_burst(0, settled);

    index = 0;
    for (int o = 0; o < 3; o++) begin
      for (int p = -10; p <= 9; p++) begin
        aim = settled + 0.05 * p;
        lead = (index * 7) % 30;
        rises = track_rises;
        sweep_burst(offsets[o], aim, lead, 0, first_edge);
        $fdisplay(trace, "burst %0d %0.3f %0.2f %0.0f %0.3f", index, first_edge * 1e12, 0.05 * p, offsets[o],
                  track_rises > rises ? last_track_rise * 1e12 : -1.0);
        write_samples(0);
        index++;
      end
    end
    u_model.knob_vco_offset_hz = 0.0;
    u_model.knob_offset_d0_v = 0.0;
    u_model.knob_offset_d180_v = 0.0;
    u_tx.preamble_ui = 32;
    $display("phases_settled_position_ui = %0.4f", settled);
    $display("phases_bursts = %0d", index);
  endtask

  // 2c. A line idling at 0 V differential with the data slicers 8 mV off in opposite
  // directions reads 1010, so the gear timer starts and the detector pumps C1 before the
  // preamble. The design has no signal detect, so this is a stated limit: each burst's
  // header gives when track rose and how far C1 had moved the VCO when the preamble came.
  function automatic real c1_hz();
    return u_model.u_vco.frequency(band, u_model.u_vco.vc1, u_model.knob_kvco_scale, u_model.knob_vco_scale,
                                   u_model.knob_vdd_rel, u_model.knob_temp_delta_c,
                                   u_model.knob_vco_offset_hz);
  endfunction

  task automatic zero_idle();
    real first_edge, start_hz, moved_hz;
    int rises;
    u_tx.idle_zeros = 0;
    opposite_offsets();
    for (int k = 0; k < 3; k++) begin
      settle_in_sleep();
      recorded = 0;
      recording = 1;
      rises = track_rises;
      start_burst(k / 3.0, 30.0, 0, first_edge);
      start_hz = c1_hz();
      wait_s(first_edge - now_s());
      moved_hz = c1_hz() - start_hz;
      end_burst();
      recording = 0;
      $fdisplay(trace, "burst %0d %0.3f %0.2f 0 %0.3f %0.1f", k, first_edge * 1e12, k / 3.0,
                track_rises > rises ? last_track_rise * 1e12 : -1.0, moved_hz);
      write_samples(0);
    end
    u_model.knob_offset_d0_v = 0.0;
    u_model.knob_offset_d180_v = 0.0;
    u_tx.preamble_ui = 32;
    u_tx.idle_zeros = 1;
    $display("zero_idle_bursts = 3");
  endtask

  // 2d. the recovered clock on a PRBS7 payload with 0.02 UI rms random jitter
  task automatic payload_wander();
    real first_edge;
    int payload;
    payload = 8 * 127;
    open_trace();
    reset_logic();
    write_codes();
    enter_sleep_mode(0);
    settle_in_sleep();
    u_tx.rj_rms_ui = 0.02;
    recorded = 0;
    recording = 1;
    start_burst(0.5, 8.0, payload, first_edge);
    wait (u_tx.busy == 1'b0);
    recording = 0;
    end_burst();
    u_tx.rj_rms_ui = 0.0;
    $fdisplay(trace, "burst 0 %0.3f %0d", first_edge * 1e12, payload);
    write_samples(0);
    $display("wander_payload_bits = %0d", payload);
  endtask

  // one long burst at tracking gain, 0.02 UI rms random jitter from the start
  task automatic long_burst(input int payload, output real first_edge);
    reset_logic();
    write_codes();
    enter_sleep_mode(0);
    settle_in_sleep();
    u_tx.rj_rms_ui = 0.02;
    start_burst(0.5, 8.0, payload, first_edge);
    wait (track == 1'b1);
    wait_s(400 * UI_S);
  endtask

  // 3. jitter transfer: sinusoidal jitter at twelve frequencies from 10 MHz to 2 GHz.
  // Each record is 256 PRBS7 periods long and holds whole SJ periods, so the
  // pattern's own phase wander, at multiples of 8 GBd/127, falls outside the bin.
  task automatic transfer();
    real freq[12], first_edge, period_ui, amplitude;
    int periods[12], settle[12], total, window_ui;
    amplitude = 0.05;
    window_ui = 256 * 127;
    open_trace();
    total = 600;
    for (int k = 0; k < 12; k++) begin
      periods[k] = int'(1e7 * $pow(200.0, k / 11.0) * window_ui * UI_S + 0.5);
      if (periods[k] % 256 == 0) periods[k]++;
      freq[k] = periods[k] / (window_ui * UI_S);
      period_ui = 1.0 / (freq[k] * UI_S);
      settle[k] = 300 + int'(2 * period_ui);
      total += settle[k] + window_ui + 8;
    end
    long_burst(total, first_edge);
    u_tx.sj_amp_uipp = amplitude;
    for (int k = 0; k < 12; k++) begin
      u_tx.sj_freq_hz = freq[k];
      wait_s(settle[k] * UI_S);
      recorded = 0;
      recording = 1;
      wait_s(periods[k] / freq[k]);
      recording = 0;
      $fdisplay(trace, "point %0d %0.6e %0.4f %0d", k, freq[k], amplitude, periods[k]);
      write_samples(0);
    end
    $display("points = 12");
    $display("sj_amp_uipp = %0.3f", amplitude);
  endtask

  // 4. jitter tolerance at 400 MHz by bisection on the amplitude
  task automatic count_errors_at(input real amplitude, input int bits, output int found);
    count_errors_quietly(amplitude, bits, found);
    $display("tolerance_point = %0.3f %0d", amplitude, found);
  endtask

  task automatic tolerance();
    real first_edge, low, high, middle;
    int bits, found, points;
    bits = 4000;
    points = 0;
    long_burst(10 * (bits + 600), first_edge);
    u_tx.sj_freq_hz = 400e6;
    low = 0.0;
    high = 1.28;
    count_errors_at(low, bits, found);
    points++;
    if (found != 0) begin
      high = 0.0;
    end else begin
      count_errors_at(high, bits, found);
      points++;
      if (found == 0) low = high;
      while (high - low > 0.02 + 1e-9) begin
        middle = 0.5 * (low + high);
        count_errors_at(middle, bits, found);
        points++;
        if (found == 0) low = middle;
        else high = middle;
      end
    end
    $display("tolerance_uipp = %0.3f", low);
    $display("tolerance_failing_uipp = %0.3f", high);
    $display("tolerance_bits = %0d", bits);
    $display("tolerance_points = %0d", points);
  endtask

  // 4b. jitter tolerance over SJ frequency by bisection on the amplitude
  localparam int SWEEP_FREQUENCIES = 13;
  localparam int SWEEP_BITS = 20000;
  localparam real SWEEP_BOUND_UIPP = 5.12;
  localparam real SWEEP_STEP_UIPP = 0.02;
  // The transmitter's random jitter is the only noise: slicers, pump and VCO are
  // noiseless, and the channel's ISI and the loop's dither are deterministic.
  real point_rj_rms_ui = 0.0;

  task automatic tolerance_sweep();
    real freq, low, high, middle;
    bit passed_any, failed_any;
    int found, points;
    string passed_text, failed_text;
    for (int k = 0; k < SWEEP_FREQUENCIES; k++) begin
      freq = 10e6 * $pow(200.0, k / real'(SWEEP_FREQUENCIES - 1));
      points = 0;
      low = 0.0;
      high = SWEEP_BOUND_UIPP;
      passed_any = 0;
      failed_any = 0;

      // no SJ, then the bound, then halve the interval down to the step
      sj_point(freq, 0.0, found);
      points++;
      if (found != 0) begin
        failed_any = 1;
        high = 0.0;
      end else begin
        passed_any = 1;
        sj_point(freq, high, found);
        points++;
        if (found == 0) low = high;
        else failed_any = 1;
        while (failed_any && high - low > SWEEP_STEP_UIPP + 1e-9) begin
          middle = 0.5 * (low + high);
          sj_point(freq, middle, found);
          points++;
          if (found == 0) low = middle;
          else high = middle;
        end
      end
      // Icarus takes no string in a ternary
      passed_text = "none";
      failed_text = "none";
      if (passed_any) passed_text = $sformatf("%0.3f", low);
      if (failed_any) failed_text = $sformatf("%0.3f", high);
      $display("tolerance_sweep_point freq_hz=%0.6e passed_uipp=%s failed_uipp=%s bound_uipp=%0.3f bits=%0d points=%0d rj_rms_ui=%0.3f other_noise=none",
               freq, passed_text, failed_text, SWEEP_BOUND_UIPP, SWEEP_BITS, points, point_rj_rms_ui);
    end
    u_tx.sj_freq_hz = 0.0;
    $display("tolerance_sweep_points = %0d", SWEEP_FREQUENCIES);
    $display("tolerance_sweep_bits = %0d", SWEEP_BITS);
    $display("tolerance_sweep_bound_uipp = %0.3f", SWEEP_BOUND_UIPP);
    $display("tolerance_sweep_step_uipp = %0.3f", SWEEP_STEP_UIPP);
    $display("tolerance_sweep_rj_rms_ui = %0.3f", point_rj_rms_ui);
  endtask

  // One amplitude on a burst of its own. A failing amplitude can pump C1 far
  // off, and on a shared burst the smaller amplitudes after it failed as well.
  task automatic sj_point(input real freq, input real amplitude, output int found);
    real first_edge;
    u_tx.sj_amp_uipp = 0.0;
    long_burst(SWEEP_BITS + 1600, first_edge);
    u_tx.sj_freq_hz = freq;
    count_errors_quietly(amplitude, SWEEP_BITS, found);
    u_tx.sj_amp_uipp = 0.0;
    u_tx.cut = 1'b1;
    end_burst();
    point_rj_rms_ui = u_tx.rj_rms_ui;
    u_tx.rj_rms_ui = 0.0;
  endtask

  // the error count of one amplitude; the sweep prints one line a frequency
  task automatic count_errors_quietly(input real amplitude, input int bits, output int found);
    u_tx.sj_amp_uipp = amplitude;
    wait_s(512 * UI_S);
    checked = 0;
    errors = 0;
    history_fill = 0;
    counting = 1;
    wait (checked >= bits);
    counting = 0;
    found = errors;
  endtask

  // 4c. horizontal bathtub: the data slicers hand on reads taken off the recovered
  // clock, a fresh burst at each offset, errors against the sent bits. Each sample is
  // matched to the bit that the clock's own instant belongs to, so a wrong bit counts
  // once where the PRBS7 check would count it three times, and a read of the
  // neighbouring bit past the crossing counts as an error where the self-synchronising
  // check would take it as good data. A sample with no sent bit to match (a clock that
  // ran off) counts as an error and as unmatched.
  localparam int BATHTUB_POINTS = 101;
  localparam int BATHTUB_BITS = 30000;

  bit  bathtub_counting = 0;
  int  bathtub_sent_from = 0, bathtub_checked = 0, bathtub_errors = 0, bathtub_unmatched = 0;
  real bathtub_first_edge = 0.0, bathtub_latency = 0.0;

  always @(u_model.sample_count)
    if (bathtub_counting && (u_model.sample_kind == 0 || u_model.sample_kind == 2)) begin : compare
      int index;
      index = int'($floor((u_model.sample_time - bathtub_first_edge - bathtub_latency) / UI_S));
      bathtub_checked++;
      if (index < 0 || index >= u_tx.sent_count - bathtub_sent_from ||
          u_tx.sent_count - bathtub_sent_from - index > 60000) begin
        bathtub_unmatched++;
        bathtub_errors++;
      end else if (u_model.sample_bit != u_tx.sent_bits[(bathtub_sent_from + index) % 65536]) begin
        bathtub_errors++;
      end
    end

  task automatic bathtub();
    real offset, first_edge;
    int payload;
    payload = BATHTUB_BITS + 1200;
    bathtub_latency = u_model.u_line.half_step_delay();
    for (int k = 0; k < BATHTUB_POINTS; k++) begin
      offset = -0.5 + k / real'(BATHTUB_POINTS - 1);
      u_model.knob_data_offset_ui = 0.0;
      bathtub_sent_from = u_tx.sent_count;
      long_burst(payload, first_edge);
      bathtub_first_edge = first_edge;
      u_model.knob_data_offset_ui = offset;
      wait_s(256 * UI_S);
      bathtub_checked = 0;
      bathtub_errors = 0;
      bathtub_unmatched = 0;
      bathtub_counting = 1;
      wait (bathtub_checked >= BATHTUB_BITS);
      bathtub_counting = 0;
      u_model.knob_data_offset_ui = 0.0;
      u_tx.cut = 1'b1;
      end_burst();
      point_rj_rms_ui = u_tx.rj_rms_ui;
      u_tx.rj_rms_ui = 0.0;
      $display("bathtub_point offset_ui=%0.4f bits=%0d errors=%0d unmatched=%0d rj_rms_ui=%0.3f other_noise=none",
               offset, bathtub_checked, bathtub_errors, bathtub_unmatched, point_rj_rms_ui);
    end
    $display("bathtub_points = %0d", BATHTUB_POINTS);
    $display("bathtub_bits = %0d", BATHTUB_BITS);
    $display("bathtub_rj_rms_ui = %0.3f", point_rj_rms_ui);
  endtask

  // 5. margin scan and the model's own eye at the data-slicer inputs
  task automatic scan();
    real first_edge, grid, step;
    int payload, eye_ui, polls, start_count, sent;
    payload = 480000;
    eye_ui = 1024;
    if ($value$plusargs("payload=%d", payload)) ;
    open_trace();
    reset_logic();
    write_codes();
    enter_sleep_mode(SELF_TEST);
    settle_in_sleep();
    start_count = u_tx.sent_count;
    start_burst(0.5, 8.0, payload, first_edge);
    wait (track == 1'b1);
    wait_s(256 * UI_S);

    // CTLE output on a UI/16 grid behind the sampling instants
    step = UI_S / 16;
    recorded = 0;
    recording = 1;
    grid = now_s() - UI_S;
    while (recorded < eye_ui) begin
      @(u_model.sample_count);
      while (grid < now_s() - UI_S) begin
        $fdisplay(trace, "w %0.3f %0.6e", grid * 1e12, u_model.u_line.value_at(grid));
        grid += step;
      end
    end
    recording = 0;
    wait_s(2 * UI_S);
    while (grid < now_s() - UI_S) begin
      $fdisplay(trace, "w %0.3f %0.6e", grid * 1e12, u_model.u_line.value_at(grid));
      grid += step;
    end
    write_samples(0);
    $fdisplay(trace, "first_edge %0.3f", first_edge * 1e12);
    sent = u_tx.sent_count;
    for (int k = start_count; k < sent; k++)
      $fdisplay(trace, "b %0d", u_tx.sent_bits[k % 65536]);

    // margin scan with the checker on; the scan's own active flag tells when it ends
    apb_write(ERRORS, 0);
    apb_write(CTRL, SLEEP | SELF_TEST | SCAN_START);
    polls = 0;
    while (u_logic.scan_active !== 1'b1 && polls < 100) begin
      @(posedge ref_clk);
      polls++;
    end
    polls = 0;
    while (u_logic.scan_active === 1'b1 && u_tx.busy) begin
      wait_s(100e-9);
      polls++;
    end
    $display("scan_done = %0d", u_logic.scan_active !== 1'b1);
    apb_read(STATUS, value);
    $display("status = %0d", value[7:0]);
    $display("scan_clipped = %0d", value[5]);
    apb_read(SCAN_LOW, value);
    $display("scan_low = %0d", $signed(value[7:0]));
    apb_read(SCAN_HIGH, value);
    $display("scan_high = %0d", $signed(value[7:0]));
    $display("scan_ns = %0d", polls * 100);
    $display("eye_samples = %0d", recorded);
    u_tx.cut = 1'b1;
    end_burst();
  endtask

  // 6. one burst from a given arrival after preset falls, for the transistor lane
  // The arrival counts from the moment preset falls, 4 ns after wake rises, and may be
  // negative, so the transmitter is started from wake as the lane bench starts it from zero.
  task automatic one_burst();
    real arrival_ui, first_edge, preset_fall, track_rise;
    if (!$value$plusargs("arrival_ui=%f", arrival_ui)) $fatal(1, "model_bench: mode burst needs +arrival_ui");
    open_trace();
    reset_logic();
    write_codes();
    enter_sleep_mode(0);
    settle_in_sleep();
    recorded = 0;
    recording = 1;
    burst = 1'b1;
    @(posedge wake);
    first_edge = now_s() + 4e-9 + arrival_ui * UI_S;
    u_tx.first_edge_s = first_edge;
    u_tx.payload_bits = 200;
    u_tx.request++;
    @(negedge preset);
    preset_fall = now_s();
    if (preset_fall - (first_edge - arrival_ui * UI_S) > 20e-12 ||
        preset_fall - (first_edge - arrival_ui * UI_S) < -20e-12)
      $fatal(1, "model_bench: preset fell %0.1f ps off 4 ns after wake",
             (preset_fall - (first_edge - arrival_ui * UI_S)) * 1e12);
    wait (track == 1'b1);
    track_rise = now_s();
    wait (u_tx.busy == 1'b1);
    end_burst();
    recording = 0;
    $fdisplay(trace, "burst 0 %0.3f %0.2f 0", first_edge * 1e12, arrival_ui);
    write_samples(0);
    $display("samples = %0d", recorded);
    $display("track_after_tx_edge_ui = %0.4f", (track_rise - first_edge) / UI_S);
  endtask

  // 7. one re-centring count in sleep with the supply moved by +vdd_rel
  localparam int PERIOD = 1500;
  // a band walk after the move may search all 16 bands
  localparam int WALK_CYCLES = 400000;
  int sleep_wakes = 0, moves = 0;
  real counted_hz = 0.0;

  always @(posedge wake) if (!burst) sleep_wakes++;

  // the VCO as it ran through the count, taken as the move starts and before centre changes
  always @(posedge ref_clk)
    if (u_logic.u_sequencer.divide_start === 1'b1) begin
      counted_hz = u_model.vco_hz;
      moves++;
    end

  // C1 sits on the DAC while preset is high, so this is the VCO's frequency once it wakes
  function automatic real preset_error_hz();
    return u_model.u_vco.frequency(band, dac_v[centre], u_model.knob_kvco_scale, u_model.knob_vco_scale,
                                   u_model.knob_vdd_rel, u_model.knob_temp_delta_c,
                                   u_model.knob_vco_offset_hz) - 4.0e9;
  endfunction

  // Only a bring-up sets the sequencer's Kvco and lets it re-centre, so we train at
  // nominal knobs first and then write the given codes over the trained ones.
  task automatic recentre_once();
    real vdd_rel, before_hz;
    int polls, wakes_before, moves_before;
    if (!$value$plusargs("vdd_rel=%f", vdd_rel)) $fatal(1, "model_bench: mode recentre needs +vdd_rel");
    train(polls);
    if (value[6] || value[3:0] != 4'b0001)
      $fatal(1, "model_bench: bring-up before re-centring ended with status 0x%02h", value[7:0]);
    write_codes();
    apb_write(RECENTRE_PERIOD, PERIOD);
    enter_sleep_mode(0);
    u_model.knob_vdd_rel = vdd_rel;
    before_hz = preset_error_hz();

    // one count, then re-centring off before the period comes round again
    wakes_before = sleep_wakes;
    moves_before = moves;
    apb_write(CTRL, SLEEP | RECENTRE);
    polls = 0;
    while (sleep_wakes == wakes_before && polls < 4 * PERIOD) begin
      @(posedge ref_clk);
      polls++;
    end
    if (sleep_wakes == wakes_before) $fatal(1, "model_bench: no re-centring count within %0d cycles", polls);
    polls = 0;
    while (wake === 1'b1 && polls < WALK_CYCLES) begin
      @(posedge ref_clk);
      polls++;
    end
    if (wake === 1'b1) $fatal(1, "model_bench: re-centring still awake after %0d cycles", polls);
    apb_write(CTRL, SLEEP);
    apb_read(STATUS, value);
    if (value[7]) $fatal(1, "model_bench: sequencer busy after re-centring, status 0x%02h", value[7:0]);
    if (sleep_wakes != wakes_before + 1)
      $fatal(1, "model_bench: %0d re-centring counts, want 1", sleep_wakes - wakes_before);
    if (moves != moves_before + 1) $fatal(1, "model_bench: re-centring count ended without a centre move");

    $display("recentre_kvco_count = %0d", u_logic.u_sequencer.kvco);
    $display("recentre_status = %0d", value[7:0]);
    $display("recentred_band = %0d", band);
    $display("recentred_centre = %0d", centre);
    $display("recentre_error_before_mhz = %0.4f", before_hz / 1e6);
    $display("recentre_error_after_mhz = %0.4f", preset_error_hz() / 1e6);
    $display("recentre_counted_error_mhz = %0.4f", (counted_hz - 4.0e9) / 1e6);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode=NAME");
    if (mode != "bringup") codes_from_plusargs();

    wait (loaded == 1'b1);
    case (mode)
      "bringup": bringup();
      "lock": lock_sweep();
      "phases": phase_sweep();
      "zero_idle": zero_idle();
      "wander": payload_wander();
      "transfer": transfer();
      "tolerance": tolerance();
      "tolerance_sweep": tolerance_sweep();
      "bathtub": bathtub();
      "scan": scan();
      "burst": one_burst();
      "recentre": recentre_once();
      default: $fatal(1, "model_bench: unknown mode %s", mode);
    endcase
    if (trace != 0) $fclose(trace);
    $display("sim_time_us = %0.3f", now_s() * 1e6);
    $display("mode_done = 1");
    $finish;
  end

endmodule
