// Margin-scan self-test, engine arbitration and engine stall cases of rtl_bench

localparam int SCAN_REFUSED = 8, SCAN_SHORT = 9;
localparam logic [1:0] MODE_FREQ = 2'd0, MODE_DWELL = 2'd2, MODE_FETCH = 2'd3;
localparam int HANDSHAKE_LIMIT = 64, LOCK_WAIT = 64;
// a nominal lane's scan runs about 150 steps of 63 cycles
localparam int SHORT_PAYLOAD = 8000, LONG_PAYLOAD = 40000, FULL_PAYLOAD = 360000;

real t_wake_fall, t_scan_request, t_scan_refused;
always @(negedge wake) t_wake_fall = $realtime;
always @(posedge dut.scan_start) t_scan_request = $realtime;
always @(posedge dut.u_scan.refused) t_scan_refused = $realtime;

// Ownership of the measurement engine. Every request of a client must be answered
// once, by a done of the mode it asked for, and a client acts on no other done.
bit engine_watch;
int ties, sequencer_answers, scan_answers;
bit sequencer_open, scan_open, scan_was_active;
logic [1:0] sequencer_open_mode;
int sequencer_waited, scan_waited, sequencer_allowed;

task automatic watch_engine_start();
  ties = 0;
  sequencer_answers = 0;
  scan_answers = 0;
  sequencer_open = 1'b0;
  scan_open = 1'b0;
  sequencer_waited = 0;
  scan_waited = 0;
  scan_was_active = (dut.scan_active === 1'b1);
  engine_watch = 1'b1;
endtask

// a sequencer state that takes the engine's done as the answer to its request
function automatic bit sequencer_waits_for_done();
  string state = dut.u_sequencer.state.name();
  return state == "BURST_FETCH" || (state.len() > 5 && state.substr(state.len() - 5, state.len() - 1) == "_WAIT");
endfunction

always @(negedge ref_clk) if (engine_watch) begin
  // both clients claiming the engine in one cycle
  if (dut.sequencer_start === 1'b1 && (dut.scan_start_measure === 1'b1
      || (dut.scan_active === 1'b1 && !scan_was_active)))
    ties++;
  scan_was_active = (dut.scan_active === 1'b1);

  // answers to the sequencer
  if (dut.u_sequencer.measure_done === 1'b1) begin
    if (sequencer_open) begin
      check(dut.u_measure.mode_q === sequencer_open_mode,
            $sformatf("the sequencer asked for mode %0d and took the answer of mode %0d",
                      sequencer_open_mode, dut.u_measure.mode_q));
      sequencer_open = 1'b0;
      sequencer_answers++;
    end else
      check(!sequencer_waits_for_done(), "the sequencer took a done that it had not asked for");
  end
  if (dut.sequencer_abort === 1'b1) sequencer_open = 1'b0;
  if (dut.sequencer_start === 1'b1) begin
    check(!sequencer_open, "the sequencer asked again before its last request was answered");
    sequencer_open = 1'b1;
    sequencer_open_mode = dut.sequencer_mode;
    sequencer_waited = 0;
    // An error fetch (settle 0, window 4) gets the 400 cycles below. A longer request adds
    // its own settle and window, so the count after a burst gets 396 + 64 + 4096 = 4556.
    sequencer_allowed = 396 + dut.sequencer_settle + dut.sequencer_window;
  end else if (sequencer_open) sequencer_waited++;

  // answers to the scan
  if (dut.u_scan.measure_done === 1'b1 && dut.u_scan.state == 2'd2) begin
    check(scan_open, "the scan took a done that it had not asked for");
    check(dut.u_measure.mode_q === MODE_DWELL,
          $sformatf("the scan took the answer of mode %0d", dut.u_measure.mode_q));
    scan_open = 1'b0;
    scan_answers++;
  end
  if (dut.scan_abort === 1'b1) scan_open = 1'b0;
  if (dut.scan_start_measure === 1'b1) begin
    scan_open = 1'b1;
    scan_waited = 0;
  end else if (scan_open) scan_waited++;

  // a dwell and a poll with all their limits take under 400 cycles
  if (sequencer_open && sequencer_waited == sequencer_allowed)
    fail($sformatf("a request of the sequencer went unanswered for %0d cycles", sequencer_allowed));
  if (scan_waited == 400) fail("a request of the scan went unanswered for 400 cycles");
end

// trims at the ports against the calibrated codes, cycle by cycle
bit trims_watch, trims_moved, trims_left;

always @(negedge ref_clk) if (trims_watch) begin
  bit calibrated;
  calibrated = signed_code(trim_d0) == codes_kept.trims[0] && signed_code(trim_d180) == codes_kept.trims[1]
               && signed_code(trim_e90) == codes_kept.trims[2] && signed_code(trim_e270) == codes_kept.trims[3];
  if (!calibrated) trims_moved = 1'b1;
  if (!calibrated && dut.scan_active !== 1'b1) trims_left = 1'b1;
end

codes_t codes_kept;

task automatic watch_trims(codes_t codes);
  codes_kept = codes;
  trims_moved = 1'b0;
  trims_left = 1'b0;
  trims_watch = 1'b1;
endtask

function automatic bit trims_at(codes_t codes);
  return signed_code(trim_d0) == codes.trims[0] && signed_code(trim_d180) == codes.trims[1]
         && signed_code(trim_e90) == codes.trims[2] && signed_code(trim_e270) == codes.trims[3];
endfunction

// Scan request from ctrl bit 5 once the checker has locked in the current burst,
// waiting first for an error fetch to start when poll_first is set.
task automatic request_scan(bit poll_first);
  @(posedge track);
  #(200 * UI);
  if (poll_first)
    do @(negedge ref_clk);
    while (!(dut.measure_start === 1'b1 && dut.measure_mode === MODE_FETCH) && burst);
  case_step = "margin scan";
  reg_write(CTRL, ctrl_bits | (1 << SCAN));
endtask

// A scan started with self-test off finds no locked checker and is refused
task automatic case_scan_refused();
  codes_t codes;
  burst_t result;
  logic [31:0] status, low_before, high_before, value;
  real waited;
  bit active_seen, locked_seen;
  nominal(codes);
  set_ctrl(1 << SLEEP);
  reg_read(SCAN_LOW, low_before);
  reg_read(SCAN_HIGH, high_before);
  watch_trims(codes);
  active_seen = 1'b0;
  locked_seen = 1'b0;
  t_scan_request = 0.0;
  t_scan_refused = 0.0;
  fork
    send_burst(10.0, 0.0, SHORT_PAYLOAD, 1'b0, no_flips, result);
    begin
      request_scan(1'b0);
      while (dut.u_scan.refused !== 1'b1 && burst) begin
        @(negedge ref_clk);
        if (dut.scan_active === 1'b1) active_seen = 1'b1;
        if (dut.checker_locked === 1'b1) locked_seen = 1'b1;
      end
    end
  join
  trims_watch = 1'b0;
  reg_read(STATUS, status);
  check(status[9:0] == 10'h101, $sformatf("status 0x%03h, want 0x101 (done, scan_refused)", status[9:0]));
  check(!active_seen && !trims_moved, "the refused scan moved a trim");
  check(trims_at(codes), "trims not at their calibrated codes after the burst");
  check(!locked_seen, "the checker locked with self-test off");
  waited = (t_scan_refused - t_scan_request) / REF_PERIOD;
  check(t_scan_request > 0.0 && waited >= LOCK_WAIT + 1 && waited <= LOCK_WAIT + 4,
        $sformatf("refused %.0f reference cycles after the request", waited));
  reg_read(SCAN_LOW, value);
  check(value == low_before, "scan_low changed");
  reg_read(SCAN_HIGH, value);
  check(value == high_before, "scan_high changed");
  reg_read(CTRL, value);
  check(!value[SCAN], "ctrl bit 5 reads 1");
  case_note = $sformatf("status 0x%03h %.0f cycles after the request, trims %0d %0d %0d %0d throughout",
                        status[9:0], waited, codes.trims[0], codes.trims[1],
                        codes.trims[2], codes.trims[3]);
  set_ctrl(TRAFFIC);
endtask

// The scan's first step meets an error fetch at the engine: exactly one of them owns
// each request, the other waits, and the scan still ends with a result.
task automatic case_scan_poll_tie();
  codes_t codes;
  burst_t result;
  logic [31:0] status, value;
  int low, high;
  bit finished;
  nominal(codes);
  set_ctrl(TRAFFIC);
  watch_engine_start();
  fork
    send_burst(10.0, 0.0, FULL_PAYLOAD, 1'b0, no_flips, result);
    begin
      request_scan(1'b1);
      finished = 1'b0;
      while (!finished && burst) begin
        cycles(64);
        reg_read(CTRL, value);
        reg_read(STATUS, status);
        finished = !value[SCAN] && !status[BUSY];
      end
      check(finished, "scan still running when the payload ended");
    end
  join
  engine_watch = 1'b0;
  check(ties > 0, "the scan and an error fetch never claimed the engine in the same cycle");
  check(!sequencer_open && !scan_open, "a request left unanswered at the end of the burst");
  reg_read(STATUS, status);
  check(status[9:0] == 10'h001, $sformatf("status 0x%03h, want 0x001 (done)", status[9:0]));
  reg_read(SCAN_LOW, value);
  low = signed_code(value[7:0]);
  reg_read(SCAN_HIGH, value);
  high = signed_code(value[7:0]);
  check(low < 0 && high > 0, $sformatf("scan limits %0d and %0d around the calibrated codes", low, high));
  check(trims_at(codes), "trims not back at their calibrated codes");
  case_note = $sformatf("%0d tie, %0d polls and %0d dwells answered, scan %0d to %0d codes", ties,
                        sequencer_answers, scan_answers, low, high);
endtask

// A dwell that checks too few words fails the scan: first the burst ends during a
// scan, then the checker stops during one when self-test is switched off.
task automatic case_scan_short();
  codes_t codes;
  burst_t result;
  logic [31:0] status, low_before, high_before, value;
  real t_off, t_failed;
  nominal(codes);
  set_ctrl(TRAFFIC);
  reg_read(SCAN_LOW, low_before);
  reg_read(SCAN_HIGH, high_before);

  // burst ends a few steps into the scan
  watch_trims(codes);
  fork
    send_burst(10.0, 0.0, SHORT_PAYLOAD, 1'b0, no_flips, result);
    request_scan(1'b0);
  join
  trims_watch = 1'b0;
  reg_read(STATUS, status);
  check(status[9:0] == 10'h201, $sformatf("burst end: status 0x%03h, want 0x201 (done, scan_short)", status[9:0]));
  check(trims_moved, "burst end: the scan never stepped the trims");
  check(!trims_left, "burst end: a trim off its calibrated code with no scan running");
  check(trims_at(codes), "burst end: trims not at their calibrated codes");
  check(dut.scan_active !== 1'b1, "burst end: scan still active");

  // checker stops in a long burst
  watch_trims(codes);
  t_failed = 0.0;
  fork
    send_burst(10.0, 0.0, LONG_PAYLOAD, 1'b0, no_flips, result);
    begin
      request_scan(1'b0);
      cycles(300);
      check(dut.scan_active === 1'b1, "self-test off: scan no longer active 300 cycles in");
      set_ctrl(1 << SLEEP);
      t_off = $realtime;
      while (dut.scan_active === 1'b1 && burst) @(negedge ref_clk);
      t_failed = $realtime;
      check(burst, "self-test off: scan ran to the end of the burst");
      check(trims_at(codes), "self-test off: trims not back at their calibrated codes in the burst");
    end
  join
  trims_watch = 1'b0;
  reg_read(STATUS, status);
  check(status[9:0] == 10'h201, $sformatf("self-test off: status 0x%03h, want 0x201", status[9:0]));
  check(trims_moved && !trims_left, "self-test off: trims moved outside the scan, or never");
  // the dwell in flight and at most one more, each with its settle, window and limits
  check(t_failed - t_off <= 200 * REF_PERIOD,
        $sformatf("self-test off: scan failed %.0f cycles after the write", (t_failed - t_off) / REF_PERIOD));
  reg_read(SCAN_LOW, value);
  check(value == low_before, "scan_low changed by a failed scan");
  reg_read(SCAN_HIGH, value);
  check(value == high_before, "scan_high changed by a failed scan");
  case_note = $sformatf("status 0x%03h both times, the second %.0f cycles after self-test went off",
                        status[9:0], (t_failed - t_off) / REF_PERIOD);
  set_ctrl(TRAFFIC);
endtask

// every req rise must find the last handshake closed
bit req_watch, req_was, ack_was;
int req_rises;

always @(negedge ref_clk) begin
  if (req_watch && dut.req === 1'b1 && !req_was) begin
    check(ack_was, $sformatf("req rose at %0t with ack low", $realtime));
    req_rises++;
  end
  req_was = (dut.req === 1'b1);
  ack_was = (dut.ack_ref === 1'b1);
end

// clk_1g stops 10 cycles into a dwell of a scan and runs again 300 cycles later,
// all within one burst, so the clk_1g side is never reset in between
task automatic case_dwell_stall();
  codes_t codes;
  burst_t result;
  logic [31:0] status;
  real t_req, t_done, t_restart, t_answer;
  int failed_polls, rises;
  bit stalled_done, stalled_ok, next_ok, answered;
  nominal(codes);
  set_ctrl(TRAFFIC);
  req_was = 1'b0;
  ack_was = 1'b0;
  req_rises = 0;
  req_watch = 1'b1;
  answered = 1'b0;
  fork
    send_burst(10.0, 0.0, LONG_PAYLOAD, 1'b0, no_flips, result);
    begin
      request_scan(1'b0);
      do @(negedge ref_clk);
      while (!(dut.req === 1'b1 && dut.u_measure.mode_q === MODE_DWELL) && burst);
      t_req = $realtime;
      cycles(10);
      @(negedge clk_1g_logic);
      clk_1g_stop = 1'b1;
      case_step = "stalled dwell";
      do @(negedge ref_clk); while (dut.u_scan.measure_done !== 1'b1 && $realtime - t_req < 400.0 * REF_PERIOD);
      t_done = $realtime;
      stalled_done = (dut.u_scan.measure_done === 1'b1);
      stalled_ok = (dut.measure_ok === 1'b1);
      cycles(2);
      check(stalled_done && !stalled_ok, "stalled dwell: no done with ok low");
      // the window, then the wait for ack
      check(t_done - t_req >= (48 + HANDSHAKE_LIMIT) * REF_PERIOD
            && t_done - t_req <= (48 + HANDSHAKE_LIMIT + 4) * REF_PERIOD,
            $sformatf("stalled dwell ended %.0f cycles after req rose", (t_done - t_req) / REF_PERIOD));
      check(dut.scan_active === 1'b0 && dut.u_scan.short === 1'b1, "stalled dwell: scan not failed short");
      check(trims_at(codes), "stalled dwell: trims not back at their calibrated codes");

      // the polls that follow fail within their limit while clk_1g is stopped
      failed_polls = 0;
      for (int i = 0; i < 300; i++) begin
        @(negedge ref_clk);
        if (dut.u_sequencer.measure_done === 1'b1) begin
          if (dut.measure_ok === 1'b1) fail("a poll answered ok with clk_1g stopped");
          else failed_polls++;
        end
      end
      check(failed_polls >= 4, $sformatf("%0d failed polls in 300 cycles with clk_1g stopped", failed_polls));

      // the next request after the restart waits for ack and ends ok
      @(negedge clk_1g);
      clk_1g_stop = 1'b0;
      t_restart = $realtime;
      rises = req_rises;
      do @(negedge ref_clk);
      while (!(dut.u_sequencer.measure_done === 1'b1 && req_rises > rises) && $realtime - t_restart < 400.0 * REF_PERIOD);
      t_answer = $realtime;
      answered = (dut.u_sequencer.measure_done === 1'b1);
      next_ok = (dut.measure_ok === 1'b1);
      check(answered && next_ok, "first poll after the restart not answered ok");
      check(burst, "burst ended before the first poll after the restart");
    end
  join
  req_watch = 1'b0;
  reg_read(STATUS, status);
  check(status[9:0] == 10'h201, $sformatf("status 0x%03h, want 0x201 (done, scan_short)", status[9:0]));
  case_note = $sformatf("stalled dwell ended %.0f cycles after req rose, %0d polls failed in 300 cycles, next poll ok %.0f cycles after the restart",
                        (t_done - t_req) / REF_PERIOD, failed_polls, (t_answer - t_restart) / REF_PERIOD);
  // the votes of the stalled stretch are lost, so centre is no longer the trained one
  lane_state = PERTURBED;
endtask

// clk_1g stops 300 cycles into the first band count of bring-up
task automatic case_measure_stall();
  codes_t codes;
  logic [31:0] status;
  real t_req, t_done, expected;
  int answer;
  bit answer_ok;
  start_fresh();
  set_ctrl(TRAFFIC);
  case_step = "stalled band count";
  reg_write(CTRL, ctrl_bits | (1 << START));
  do @(negedge ref_clk); while (dut.req !== 1'b1);
  t_req = $realtime;
  cycles(300);
  @(negedge clk_1g_logic);
  clk_1g_stop = 1'b1;
  do @(negedge ref_clk); while (dut.measure_done !== 1'b1 && $realtime - t_req < 2000.0 * REF_PERIOD);
  t_done = $realtime;
  check(dut.measure_done === 1'b1 && dut.measure_ok === 1'b0, "stalled count: no done with ok low");
  // the window, then the wait for ack
  check(t_done - t_req >= (1024 + HANDSHAKE_LIMIT) * REF_PERIOD
        && t_done - t_req <= (1024 + HANDSHAKE_LIMIT + 4) * REF_PERIOD,
        $sformatf("stalled count ended %.0f cycles after req rose", (t_done - t_req) / REF_PERIOD));
  cycles(4);
  check(irq === 1'b1 && wake === 1'b0 && preset === 1'b1 && cal_short === 1'b0,
        "lane not asleep with irq after the failed step");
  reg_read(STATUS, status);
  check(status[9:0] == 10'h002, $sformatf("status 0x%03h, want 0x002 (band time-out)", status[9:0]));
  read_codes(codes);
  check(codes.band_code == 0 && codes.centre_code == 128 && codes.gain_code == 6
        && codes.trims[0] == 0 && codes.trims[1] == 0 && codes.trims[2] == 0 && codes.trims[3] == 0, {"codes left ", codes_text(codes)});

  // clk_1g runs again, and the next count starts clean
  clk_1g_stop = 1'b0;
  answer = -1;
  fork
    begin
      do @(negedge ref_clk); while (dut.measure_done !== 1'b1);
      answer_ok = dut.measure_ok;
      answer = dut.result_ref[15:0];
      expected = model.vco_hz / 8.0 * 1024 * REF_PERIOD * 1e-12;
    end
  join_none
  bring_up(status);
  rtl_trained = status[DONE];
  check(answer_ok && answer >= expected - 2.0 && answer <= expected + 2.0,
        $sformatf("first count after the stall %0d, ok %0d, the model's VCO gives %.1f", answer, answer_ok,
                  expected));
  check(status[9:0] == 10'h001, $sformatf("bring-up after the stall: status 0x%03h", status[9:0]));
  read_codes(codes);
  check(codes.band_code == nearest_band(), $sformatf("band %0d after the stall, want %0d", codes.band_code,
                                                     nearest_band()));
  case_note = $sformatf("stalled count ended %.0f cycles after req rose, next count %0d against %.1f, %s",
                        (t_done - t_req) / REF_PERIOD, answer, expected, codes_text(codes));
  if (case_passed) lane_state = NOMINAL;
endtask

// Band search held past a short step time-out. Each band count takes 1291 cycles
// (256 settle, 1024 window, the handshake and the sequencer's own), so a 4500-cycle
// limit fires in the count of band 3.
task automatic case_step_timeout();
  codes_t codes;
  logic [31:0] status;
  real awake;
  start_fresh();
  set_ctrl(TRAFFIC);
  reg_write(TIMEOUT, 4500);
  bring_up(status);
  awake = (t_wake_fall - t_wake_rise) / REF_PERIOD;
  check(status[9:0] == 10'h002, $sformatf("status 0x%03h, want 0x002 (band time-out)", status[9:0]));
  check(awake >= 4501.0 && awake <= 4503.0, $sformatf("lane awake %.1f cycles", awake));
  read_codes(codes);
  check(codes.band_code == 3 && codes.centre_code == 128 && codes.gain_code == 6
        && codes.trims[0] == 0 && codes.trims[1] == 0 && codes.trims[2] == 0 && codes.trims[3] == 0, {"codes left ", codes_text(codes)});
  cycles(2 * HANDSHAKE_LIMIT + 8);
  check(dut.measure_busy === 1'b0 && dut.ack_ref === 1'b1 && dut.req === 1'b0,
        "the aborted count left the handshake open");
  check(wake === 1'b0 && preset === 1'b1 && cal_short === 1'b0, "lane not asleep after the time-out");
  case_note = $sformatf("awake %.0f cycles, %s", awake, codes_text(codes));
  reg_write(TIMEOUT, 32'h8000);
endtask

`BENCH_CASE(61, "scan_refused", case_scan_refused())
`BENCH_CASE(62, "scan_poll_tie", case_scan_poll_tie())
`BENCH_CASE(63, "scan_short", case_scan_short())
`BENCH_CASE(64, "measure_stall", case_measure_stall())
`BENCH_CASE(66, "dwell_stall", case_dwell_stall())
`BENCH_CASE(65, "step_timeout", case_step_timeout())
