// Band walk, ready, centre update and reset cases of rtl_bench

localparam int WINDOW_LOW = 28, WINDOW_HIGH = 173;
localparam real C1_SETTLE_PS = 200000.0;
localparam real SLOT_PS = 24.0e6;

// VCO of the model at a band and centre code, with the knobs as they are now
function automatic real vco_now_hz(int band_code, int centre_code);
  real f = 4.0e9 + model.knob_kvco_scale * (table_hz(band_code, dac_v[centre_code]) - 4.0e9);
  f *= model.knob_vco_scale * (1.0 + narvo_model_pkg::vco_supply_slope * model.knob_vdd_rel)
       * (1.0 + narvo_model_pkg::vco_temp_slope_per_c * model.knob_temp_delta_c);
  return f + model.knob_vco_offset_hz;
endfunction

function automatic real magnitude(real x);
  return x < 0.0 ? -x : x;
endfunction

// walk starts and pauses, and bursts whose preset fell before C1 had followed a code jump
int walk_starts, walk_pauses, unsettled_bursts, starts_at_unreachable;
bit walk_at_preset;
real t_code_jump;
logic [3:0] band_seen = 4'd8;
logic [7:0] centre_seen = 8'd128;

always @(posedge ref_clk) begin
  if (dut.u_sequencer.state.name() == "WALK_START") walk_starts++;
  if (band !== band_seen || (centre > centre_seen ? centre - centre_seen : centre_seen - centre) > 4)
    t_code_jump = $realtime;
  band_seen = band;
  centre_seen = centre;
end
always @(posedge dut.u_sequencer.walk_paused) walk_pauses++;
always @(posedge dut.u_sequencer.unreachable) starts_at_unreachable = walk_starts;
always @(negedge preset) begin
  walk_at_preset = dut.u_sequencer.walking || dut.u_sequencer.walk_gain || dut.u_sequencer.walk_pending;
  if ($realtime - t_code_jump < C1_SETTLE_PS) unsettled_bursts++;
end

function automatic bit walk_running();
  return dut.u_sequencer.walking || dut.u_sequencer.walk_gain || dut.u_sequencer.walk_pending;
endfunction

// VCO scale that puts 4 GHz just outside the window of the trained band, for a walk up or down
function automatic real walk_scale(int band_code, bit up, real beyond);
  return up ? (1.0 - beyond) * 4.0e9 / table_hz(band_code, dac_v[WINDOW_HIGH])
            : (1.0 + beyond) * 4.0e9 / table_hz(band_code, dac_v[WINDOW_LOW]);
endfunction

task automatic wait_walk_start(int starts_before, int limit);
  case_step = "waiting for a walk";
  for (int i = 0; i < limit && walk_starts == starts_before; i++) cycles(1);
  check(walk_starts > starts_before, $sformatf("no walk within %0d cycles", limit));
endtask

task automatic wait_walk_end(int limit);
  case_step = "waiting for the walk to end";
  for (int i = 0; i < limit / 16 && (walk_running() || dut.u_sequencer.state.name() != "SLEEP"); i++) cycles(16);
  check(!walk_running(), $sformatf("walk still running after %0d cycles", limit));
endtask

// Re-centring finds 4 GHz 1 % outside the window and walks. Bursts come every 24 us from
// the walk's start, held only while ready is low. The walk must resume after each burst,
// step exactly one band, and every burst after it must lock near 4 GHz.
task automatic case_walk_traffic(bit up);
  codes_t codes;
  burst_t result;
  logic [31:0] status;
  real scale, slot, worst = 0.0;
  int start_band, starts, pauses, unsettled, during = 0, after = 0, held = 0;
  string failed = "";
  nominal(codes);
  start_band = codes.band_code;
  scale = walk_scale(start_band, up, 0.01);
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  starts = walk_starts;
  pauses = walk_pauses;
  unsettled = unsettled_bursts;
  model.knob_vco_scale = scale;
  wait_walk_start(starts, 4000);
  slot = $realtime;
  for (int k = 0; k < 16 && after < 2; k++) begin
    if (slot > $realtime) #(slot - $realtime);
    case_step = $sformatf("burst %0d", k + 1);
    send_burst(4.0 + k, 0.1 * (k % 9) - 0.4, PAYLOAD, 1'b0, no_flips, result, -1.0, 1'b0);
    slot += SLOT_PS;
    if (result.ready_wait > 0) held++;
    if (walk_at_preset) during++;
    else begin
      after++;
      if (magnitude(result.vco_error_hz) > worst) worst = magnitude(result.vco_error_hz);
      if (!locked(result) || magnitude(result.vco_error_hz) > PRESET_HZ)
        failed = {failed, $sformatf("%sburst %0d after the walk: %s", failed == "" ? "" : "; ", k + 1,
                                    burst_text(result))};
    end
  end
  settle_lane();
  reg_read(STATUS, status);
  check(after == 2, $sformatf("walk still running after %0d bursts", during));
  check(during >= 1 && walk_pauses > pauses, "no burst came during the walk");
  check(walk_starts - starts == 1, $sformatf("%0d walk starts, want 1", walk_starts - starts));
  check(band == (up ? start_band + 1 : start_band - 1),
        $sformatf("walk from band %0d ended in band %0d", start_band, band));
  check(centre >= WINDOW_LOW && centre <= WINDOW_HIGH, $sformatf("centre %0d outside the window", centre));
  check(!status[UNREACHABLE], "status.unreachable set");
  check(!dut.u_sequencer.walk_pending, "walk still pending");
  check(unsettled_bursts == unsettled,
        $sformatf("%0d bursts began within 200 ns of a code jump", unsettled_bursts - unsettled));
  check(failed == "", failed);
  read_codes(codes);
  check(loop_gain_error(codes) >= -0.1 && loop_gain_error(codes) <= 0.1,
        $sformatf("Kvco*Icp %.1f %% off target after the walk", loop_gain_error(codes) * 100));
  case_note = $sformatf("VCO scaled by %.4f, band %0d to %0d centre %0d, %0d bursts during the walk (%0d held for ready), %0d pauses, worst %.2f MHz after it, cp_gain %0d",
                        scale, start_band, band, centre, during, held, walk_pauses - pauses, worst / 1e6,
                        codes.gain_code);
endtask

// A burst requested as the walk moves the band is held until C1 has followed, runs on the
// settled codes, and the walk goes on with its interrupted count afterwards.
task automatic case_burst_in_walk();
  codes_t codes;
  burst_t result;
  real scale;
  int start_band, starts, pauses, unsettled;
  nominal(codes);
  start_band = codes.band_code;
  scale = walk_scale(start_band, 1'b1, 0.01);
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  starts = walk_starts;
  pauses = walk_pauses;
  unsettled = unsettled_bursts;
  model.knob_vco_scale = scale;
  wait_walk_start(starts, 4000);
  send_burst(12.0, 0.1, PAYLOAD, 1'b0, no_flips, result, -1.0, 1'b0);
  check(result.ready_wait >= 60 && result.ready_wait <= 80,
        $sformatf("burst held %0d cycles for ready, want 60 to 80", result.ready_wait));
  check(walk_at_preset && walk_pauses == pauses + 1,
        $sformatf("%0d pauses for a burst during the walk", walk_pauses - pauses));
  check(unsettled_bursts == unsettled, "the burst began within 200 ns of a code jump");
  wait_walk_end(60000);
  check(walk_starts - starts == 1, $sformatf("%0d walk starts, want 1", walk_starts - starts));
  check(band == start_band + 1, $sformatf("walk from band %0d ended in band %0d", start_band, band));
  case_note = $sformatf("held %0d cycles, burst in the walk %s", result.ready_wait, burst_text(result));
  send_burst(20.0, -0.2, PAYLOAD, 1'b0, no_flips, result);
  check(locked(result) && magnitude(result.vco_error_hz) <= PRESET_HZ,
        {"burst after the walk: ", burst_text(result)});
  case_note = $sformatf("%s, after it band %0d centre %0d %s", case_note, band, centre, burst_text(result));
endtask

// 4 GHz 8 codes above the window, still inside the DAC: re-centring walks the band.
task automatic case_recentre_walk();
  codes_t codes;
  burst_t result;
  logic [31:0] status;
  real scale, error, gain_error;
  int start_band, starts;
  nominal(codes);
  start_band = codes.band_code;
  scale = 4.0e9 / table_hz(start_band, dac_v[WINDOW_HIGH + 8]);
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  starts = walk_starts;
  model.knob_vco_scale = scale;
  wait_walk_start(starts, 4000);
  wait_walk_end(60000);
  reg_read(STATUS, status);
  read_codes(codes);
  error = vco_now_hz(band, centre) - 4.0e9;
  gain_error = loop_gain_error(codes);
  check(walk_starts - starts == 1, $sformatf("%0d walk starts, want 1", walk_starts - starts));
  check(band == start_band + 1, $sformatf("walk from band %0d ended in band %0d", start_band, band));
  check(!status[UNREACHABLE], "status.unreachable set");
  check(magnitude(error) <= CENTRING_HZ, $sformatf("VCO %.2f MHz off at the walk's code", error / 1e6));
  check(gain_error >= -0.1 && gain_error <= 0.1, $sformatf("Kvco*Icp %.1f %% off target", gain_error * 100));
  send_burst(15.0, 0.3, PAYLOAD, 1'b0, no_flips, result);
  check(locked(result) && magnitude(result.vco_error_hz) <= PRESET_HZ, {"burst after the walk: ", burst_text(result)});
  case_note = $sformatf("VCO scaled by %.4f, band %0d to %0d centre %0d, %.2f MHz, Kvco*Icp %.1f %%, %s", scale,
                        start_band, band, centre, error / 1e6, gain_error * 100, burst_text(result));
endtask

// No band reaches 4 GHz inside the window: the walk climbs to band 15, sets unreachable and
// leaves the band whose last count was nearest, here the top one.
task automatic case_walk_no_band();
  codes_t codes;
  logic [31:0] status;
  real scale, top = 0.0, start_error, end_error;
  int start_band, start_centre, starts, irq_before;
  nominal(codes);
  start_band = codes.band_code;
  start_centre = codes.centre_code;
  for (int b = 0; b < 16; b++) if (table_hz(b, dac_v[WINDOW_HIGH]) > top) top = table_hz(b, dac_v[WINDOW_HIGH]);
  scale = 0.98 * 4.0e9 / top;
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  starts = walk_starts;
  starts_at_unreachable = -1;
  irq_before = irq_rises;
  model.knob_vco_scale = scale;
  case_step = "waiting for status.unreachable";
  for (int i = 0; i < 400 && !dut.u_sequencer.unreachable; i++) cycles(256);
  for (int i = 0; i < 100 && dut.u_sequencer.state.name() != "SLEEP"; i++) cycles(1);
  reg_read(STATUS, status);
  start_error = magnitude(vco_now_hz(start_band, start_centre) - 4.0e9);
  end_error = magnitude(vco_now_hz(band, centre) - 4.0e9);
  check(status[UNREACHABLE], $sformatf("status 0x%02h, unreachable clear", status[7:0]));
  check(irq_rises > irq_before || irq === 1'b1, "no irq with status.unreachable");
  check(starts_at_unreachable - starts == 16 - start_band,
        $sformatf("%0d walk starts up to unreachable, want %0d", starts_at_unreachable - starts, 16 - start_band));
  check(band == 15, $sformatf("ended in band %0d, want 15", band));
  check(end_error < start_error, $sformatf("left band %0d centre %0d at %.1f MHz, the start was %.1f MHz", band,
                                           centre, end_error / 1e6, start_error / 1e6));
  check(!dut.u_sequencer.walking && !dut.u_sequencer.walk_pending, "walk still running or pending");
  case_note = $sformatf("VCO scaled by %.4f, ended in band %0d centre %0d, %.1f MHz off against %.1f MHz at the start",
                        scale, band, centre, end_error / 1e6, start_error / 1e6);
endtask

// 100 bursts from random arrivals and start phases (fixed seed) with 5 % pump mismatch,
// after a 1 % supply step, re-centring off: only the count after each burst moves centre.
task automatic case_centre_update();
  codes_t codes;
  burst_t result;
  int unsigned state = 32'd20261;
  int locks = 0, start_centre;
  real error, right = 1.0e12;
  int right_code = 0;
  nominal(codes);
  start_centre = codes.centre_code;
  set_ctrl(TRAFFIC);
  model.knob_pump_mismatch = 0.05;
  model.knob_vdd_rel = -0.01;
  cycles(100);
  for (int k = 0; k < 100; k++) begin
    real arrival, phase;
    state = state * 32'd1664525 + 32'd1013904223;
    arrival = 1.0 + (state >> 8) % 31;
    state = state * 32'd1664525 + 32'd1013904223;
    phase = -0.5 + ((state >> 8) % 1000) / 1000.0;
    case_step = $sformatf("burst %0d", k + 1);
    send_burst(arrival, phase, PAYLOAD, 1'b0, no_flips, result);
    if (locked(result)) locks++;
    cycles(20);
  end
  for (int c = WINDOW_LOW; c <= WINDOW_HIGH; c++)
    if (magnitude(vco_now_hz(band, c) - 4.0e9) < right) begin
      right = magnitude(vco_now_hz(band, c) - 4.0e9);
      right_code = c;
    end
  error = vco_now_hz(band, centre) - vco_now_hz(band, right_code);
  check(magnitude(error) <= 2.0e6, $sformatf("centre %0d is %.2f MHz from the right code %0d", centre, error / 1e6,
                                             right_code));
  case_note = $sformatf("centre %0d to %0d, right code %0d, %.2f MHz from it, %0d of 100 bursts locked", start_centre,
                        centre, right_code, error / 1e6, locks);
endtask

// A failed rerun of bring-up clears trained, so re-centring stays off.
task automatic case_rerun_fail();
  codes_t codes;
  logic [31:0] status;
  int counts;
  real top = 0.0;
  nominal(codes);
  check(dut.u_sequencer.trained === 1'b1, "trained clear after bring-up");
  for (int b = 0; b < 16; b++) if (table_hz(b, dac_v[255]) > top) top = table_hz(b, dac_v[255]);
  reg_write(RECENTRE_PERIOD, 1000);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  model.knob_vco_scale = 0.95 * 4.0e9 / top;
  bring_up(status);
  check(status[BAND_TIMEOUT] && !status[DONE], $sformatf("rerun ended with status 0x%02h", status[7:0]));
  check(dut.u_sequencer.trained === 1'b0, "trained still set after a failed bring-up");
  counts = sleep_counts;
  case_step = "sleep after the failed rerun";
  cycles(3000);
  check(sleep_counts == counts, $sformatf("%0d re-centring counts after a failed bring-up", sleep_counts - counts));
  case_note = $sformatf("rerun status 0x%02h", status[7:0]);
endtask

// rst_n asserts at once and releases on the second ref_clk edge after it rises, wherever
// it rises in the cycle; ready rises once the reset's codes have settled.
task automatic case_reset_sync();
  real offsets[2] = '{1000.0, 3800.0};
  int ready_cycles;
  start_fresh();
  reg_write(CENTRE, 32'h40);
  check(centre === 8'h40, "centre write did not land");
  foreach (offsets[i]) begin
    @(posedge ref_clk);
    #1300 rst_n = 1'b0;
    #10;
    check(centre === 8'd128 && band === 4'd8 && wake === 1'b0 && preset === 1'b1 && ready === 1'b0,
          "outputs not at their reset values 10 ps after rst_n fell");
    cycles(3);
    @(posedge ref_clk);
    #(offsets[i]) rst_n = 1'b1;
    @(posedge ref_clk);
    #1;
    check(dut.ref_rst_n === 1'b0, $sformatf("released %.0f ps after an edge: out of reset on the next edge", offsets[i]));
    @(posedge ref_clk);
    #1;
    check(dut.ref_rst_n === 1'b1, $sformatf("released %.0f ps after an edge: still in reset on the second", offsets[i]));
    ready_cycles = 0;
    while (ready !== 1'b1 && ready_cycles < 200) begin
      @(posedge ref_clk);
      #1;
      ready_cycles++;
    end
    check(ready_cycles == 64, $sformatf("ready rose %0d cycles after the release, want 64", ready_cycles));
  end
  case_note = $sformatf("ready %0d cycles after the release", ready_cycles);
  reset_counts();
  ctrl_bits = '0;
  lane_state = FRESH;
  rtl_trained = 1'b0;
endtask

`BENCH_CASE(22, "walk_up_traffic", case_walk_traffic(1'b1))
`BENCH_CASE(23, "walk_down_traffic", case_walk_traffic(1'b0))
`BENCH_CASE(24, "burst_in_walk", case_burst_in_walk())
`BENCH_CASE(25, "recentre_walk", case_recentre_walk())
`BENCH_CASE(26, "walk_no_band", case_walk_no_band())
`BENCH_CASE(27, "centre_update", case_centre_update())
`BENCH_CASE(28, "rerun_fail", case_rerun_fail())
`BENCH_CASE(29, "reset_sync", case_reset_sync())
