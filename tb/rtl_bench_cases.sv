// Cases of rtl_bench, each run from reset with the model's knobs at their defaults

localparam logic [31:0] TRAFFIC = (1 << SLEEP) | (1 << SELF_TEST);
localparam real CENTRING_HZ = 2.1e6;    // half a DAC step and one count
localparam real PRESET_HZ = 5.0e6;      // preset budget
localparam int PAYLOAD = 381;
`ifndef GATE_NETLIST
`define ERRORS_COUNTER dut.u_regs.errors
`endif
localparam int SCAN_PAYLOAD = 280000;

int no_flips[$];
bit all_in_reach[4] = '{0, 0, 0, 0};

// What the lane holds between the cases of one run. A case that needs a lane trained at
// nominal knobs reuses one, which saves a bring-up of about 45000 reference cycles.
localparam int FRESH = 0, NOMINAL = 1, RECENTRED = 2, PERTURBED = 3;
int lane_state;
bit rtl_trained;

// reset with the knobs at their defaults, for a case that sets knobs before bring-up
task automatic start_fresh();
  knobs_default();
  reset_lane();
  lane_state = FRESH;
  rtl_trained = 1'b0;
endtask

// train at the knobs set so far; a training that does not finish cleanly fails the case
task automatic train(output codes_t codes);
  logic [31:0] status;
  set_ctrl(TRAFFIC);
  bring_up(status);
  check(status[DONE] && status[6:1] == 0, $sformatf("bring-up ended with status 0x%02h", status[7:0]));
  rtl_trained = status[DONE];
  read_codes(codes);
endtask

// a lane trained at nominal knobs, from an earlier case when there is one
task automatic nominal(output codes_t codes);
  if (lane_state != NOMINAL) begin
    start_fresh();
    train(codes);
    lane_state = NOMINAL;
  end else begin
    reset_counts();
    set_ctrl(TRAFFIC);
    read_codes(codes);
  end
endtask

function automatic bit knobs_at_default();
  return model.knob_vdd_rel == 0.0 && model.knob_temp_delta_c == 0.0 && model.knob_vco_scale == 1.0
         && model.knob_kvco_scale == 1.0 && model.knob_vco_offset_hz == 0.0
         && model.knob_offset_d0_v == 0.0 && model.knob_offset_d180_v == 0.0
         && model.knob_offset_e90_v == 0.0 && model.knob_offset_e270_v == 0.0
         && model.knob_pd_stuck == 0 && model.knob_pump_mismatch == 0.0;
endfunction

task automatic case_bringup();
  logic [31:0] status;
  codes_t codes;
  burst_t result;
  real gain_error;
  start_fresh();
  set_ctrl(TRAFFIC);
  bring_up(status);
  rtl_trained = status[DONE];
  check(status[DONE], "status.done clear");
  check(status[3:1] == 0, $sformatf("time-out bits %03b", status[3:1]));
  check(!status[OFFSET_RANGE] && !status[UNREACHABLE],
        $sformatf("status 0x%02h flags a slicer or the VCO", status[7:0]));
  read_codes(codes);
  check(codes.centre_code > 0 && codes.centre_code < 255, $sformatf("centre %0d at a rail", codes.centre_code));
  check_trims(codes, all_in_reach);
  gain_error = loop_gain_error(codes);
  check(gain_error >= -0.1 && gain_error <= 0.1,
        $sformatf("Kvco*Icp %.1f %% off target", gain_error * 100));
  send_burst(8.0, 0.0, PAYLOAD, 1'b0, no_flips, result);
  check(result.vco_error_hz <= CENTRING_HZ && result.vco_error_hz >= -CENTRING_HZ,
        $sformatf("VCO %.2f MHz off 4 GHz at preset fall", result.vco_error_hz / 1e6));
  check(locked(result), {"first burst did not lock: ", burst_text(result)});
  case_note = $sformatf("%s, VCO %.2f MHz, Kvco*Icp %.1f %%", codes_text(codes),
                        result.vco_error_hz / 1e6, gain_error * 100);
  if (case_passed) lane_state = NOMINAL;
endtask

task automatic case_apb_unmapped();
  logic [5:0] mapped[$] = '{CTRL, BAND, CENTRE, CP_GAIN, GEAR, RECENTRE_PERIOD, TIMEOUT,
                            TRIM_D0, TRIM_D180, TRIM_E90, TRIM_E270, STATUS, ERRORS, SCAN_LOW,
                            SCAN_HIGH};
  logic [5:0] unmapped[$] = '{6'h3C, 6'h3D, 6'h09, 6'h1E, 6'h3F, 6'h01};
  logic [31:0] first[$], after[$], value;
  logic [47:0] ports_before;
  bit error;

  logic [31:0] centre_kept, trim_kept;
  reg_read(CENTRE, centre_kept);
  reg_read(TRIM_E90, trim_kept);

  // a mapped register answers without error, so the check below can fail
  reg_write(CENTRE, 32'h5A);
  reg_write(TRIM_E90, 32'hE7);
  foreach (mapped[i]) begin
    reg_read(mapped[i], value);
    first.push_back(value);
  end
  ports_before = {band, centre, cp_gain, trim_d0, trim_d180, trim_e90, trim_e270};

  foreach (unmapped[i]) begin
    apb(1'b1, unmapped[i], 32'hFFFF_FFFF, value, error);
    check(error, $sformatf("write to 0x%02h gave no pslverr", unmapped[i]));
    apb(1'b0, unmapped[i], '0, value, error);
    check(error, $sformatf("read of 0x%02h gave no pslverr", unmapped[i]));
  end

  foreach (mapped[i]) begin
    reg_read(mapped[i], value);
    check(value === first[i], $sformatf("register 0x%02h changed from 0x%08h to 0x%08h", mapped[i],
                                         first[i], value));
  end
  check(ports_before === {band, centre, cp_gain, trim_d0, trim_d180, trim_e90, trim_e270},
        "codes at the ports changed");
  check(first[2] === 32'h5A && first[9] === 32'hE7, "mapped writes did not land");
  reg_write(CENTRE, centre_kept);
  reg_write(TRIM_E90, trim_kept);
endtask

task automatic case_offset_range();
  logic [31:0] status;
  codes_t codes;
  bit d0_only[4] = '{1, 0, 0, 0};
  start_fresh();
  // The threshold table is held at the end of its characterisation span beyond the codes
  // that reach it, so the offset is put 0.2 V past the top of the table.
  model.knob_offset_d0_v = slicer_offset_v + ctle_offset_v + trim_v(127) + 0.2;
  set_ctrl(TRAFFIC);
  bring_up(status);
  check(status[OFFSET_RANGE], $sformatf("status 0x%02h, offset_range clear", status[7:0]));
  check(status[3:1] == 0, $sformatf("time-out bits %03b", status[3:1]));
  read_codes(codes);
  // a threshold beyond reach needs the most positive trim, which lowers it most
  check(codes.trims[0] == 127, $sformatf("trim_d0 %0d, want 127", codes.trims[0]));
  check_trims(codes, d0_only);
  case_note = codes_text(codes);
endtask

task automatic case_band_timeout();
  logic [31:0] status;
  real top = 0.0;
  real scale;
  for (int b = 0; b < 16; b++) if (table_hz(b, dac_v[255]) > top) top = table_hz(b, dac_v[255]);
  scale = 0.95 * 4.0e9 / top;
  if (scale > 0.8) scale = 0.8;
  start_fresh();
  model.knob_vco_scale = scale;
  set_ctrl(TRAFFIC);
  bring_up(status);
  check(status[BAND_TIMEOUT], $sformatf("status 0x%02h, band time-out clear", status[7:0]));
  check(!status[DONE], "status.done set on a VCO that never reaches 4 GHz");
  case_note = $sformatf("VCO scaled by %.3f, top %.2f GHz, status 0x%02h", scale, top * scale / 1e9,
                        status[7:0]);
endtask

task automatic case_sleep_wake();
  codes_t codes;
  burst_t result;
  logic [31:0] count;
  logic [31:0] gear;
  real arrivals[3] = '{8.0, 17.0, 29.0};
  real phases[3] = '{-0.3, 0.1, 0.4};
  nominal(codes);
  read_errors(count);
  reg_read(GEAR, gear);
  check(gear[2:0] == 3'd1 && !gear[3] && gear[2:0] === gear_at,
        $sformatf("gear register 0x%02h, gear_at port %0d", gear[7:0], gear_at));
  for (int i = 0; i < 3; i++) begin
    string label = $sformatf("burst %0d", i + 1);
    cycles(100);
    check(wake === 1'b0 && preset === 1'b1 && track === 1'b0 && track_force === 1'b0,
          {label, ": lane not asleep before it"});
    send_burst(arrivals[i], phases[i], PAYLOAD, 1'b0, no_flips, result);
    check_timing(result, label);
    check(locked(result), {label, " did not lock: ", burst_text(result)});
    read_errors(count);
    check(count == 0, $sformatf("%s: errors register %0d", label, count));
    reg_read(GEAR, gear);
    check(gear[4], {label, ": preamble flag clear after the burst"});
  end
endtask

task automatic case_arrival_sweep();
  codes_t codes;
  burst_t result;
  real low = 1.0e9, high = -1.0e9;
  int bursts = 0, outside = 0, fewest = 1000000, most = 0;
  nominal(codes);
  for (int pass = 0; pass < 2; pass++) begin
    for (int k = 0; k < 31; k++) begin
      real phase = -0.45 + 0.05 * ((7 * k + 9 * pass) % 19);
      string label = $sformatf("arrival %0d UI phase %.2f", k + 1, phase);
      send_burst(k + 1, phase, 64, 1'b0, no_flips, result);
      // track is summed up below, the rest of the sequence is checked burst by burst
      result.track_ui = result.saw_track ? TRACK_EARLIEST_UI : result.track_ui;
      check_timing(result, label);
      if (result.saw_track) begin
        real track_ui = (t_track_rise - t_first_edge) / UI;
        if (track_ui < low) low = track_ui;
        if (track_ui > high) high = track_ui;
        if (track_ui < TRACK_EARLIEST_UI || track_ui > TRACK_LATEST_UI) outside++;
      end
      if (result.model_acquisition < fewest) fewest = result.model_acquisition;
      if (result.model_acquisition > most) most = result.model_acquisition;
      bursts++;
    end
  end
  check(outside == 0, $sformatf("track outside %.0f to %.0f UI after the first edge in %0d of %0d bursts (%.1f to %.1f UI)",
                                TRACK_EARLIEST_UI, TRACK_LATEST_UI, outside, bursts, low, high));
  case_note = $sformatf("track %.1f to %.1f UI after the first edge over %0d bursts, %0d to %0d transitions at acquisition gain",
                        low, high, bursts, fewest, most);
endtask

// clk_1g rising just after and just before the reference edge at which preset falls,
// two bursts in a row each time with burst low for one reference cycle between them.
// The phase is taken from the rise nearest the fall, because the pump's first pulses
// move the VCO by over 100 MHz at once and so stretch the first period after it.
task automatic case_sync_extremes();
  codes_t codes;
  burst_t result;
  real wanted[4] = '{10.0, 990.0, 990.0, 10.0};
  real arrivals[4] = '{1.0, 1.0, 31.0, 31.0};
  real phases[4] = '{-0.45, 0.45, -0.45, 0.45};
  real low = 1.0e9, high = -1.0e9;
  nominal(codes);
  for (int i = 0; i < 4; i++) begin
    string label = $sformatf("burst %0d at %.0f ps", i + 1, wanted[i]);
    if (i % 2 == 0) cycles(50);
    send_burst(arrivals[i], phases[i], PAYLOAD, 1'b0, no_flips, result, wanted[i], i % 2 == 1);
    check(result.clk_held_ps > wanted[i] - 20.0 && result.clk_held_ps < wanted[i] + 20.0,
          $sformatf("%s: clk_1g at %.0f ps after preset fell", label, result.clk_held_ps));
    check_timing(result, label, i % 2 == 0);
    check(locked(result), {label, " did not lock: ", burst_text(result)});
    if (result.clk_held_ps < low) low = result.clk_held_ps;
    if (result.clk_held_ps > high) high = result.clk_held_ps;
  end
  case_note = $sformatf("clk_1g %.0f to %.0f ps after the edge at which preset fell", low, high);
endtask

// a count that a burst interrupts leaves the codes as they were
task automatic case_burst_during_recentre();
  codes_t codes;
  burst_t result;
  logic [31:0] value;
  int before_band, before_centre, counts;
  nominal(codes);
  // a residual that a finished count would correct by a few codes
  model.knob_vco_offset_hz = 6.0e6;
  reg_write(RECENTRE_PERIOD, 2000);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  read_errors(value);
  counts = sleep_counts;
  case_step = "waiting for a re-centring count";
  for (int i = 0; i < 3000 && sleep_counts == counts; i++) cycles(1);
  check(sleep_counts > counts, "no re-centring count started within 3000 cycles");
  cycles(300);
  check(wake === 1'b1 && preset === 1'b1, "count not running 300 cycles after it started");
  before_band = band;
  before_centre = centre;
  fork
    begin
      @(negedge preset);
      check(band == before_band && centre == before_centre,
            $sformatf("codes moved from band %0d centre %0d to band %0d centre %0d by the aborted count",
                      before_band, before_centre, band, centre));
    end
  join_none
  send_burst(12.0, 0.2, PAYLOAD, 1'b0, no_flips, result);
  check_timing(result, "burst", 1'b0);
  check(locked(result), {"burst did not lock: ", burst_text(result)});
  reg_read(ERRORS, value);
  check(value == 0, $sformatf("errors register %0d", value));
endtask

// Drift after training: -2 % supply and 40 C hotter or colder, whichever moves the VCO the
// same way as the supply does. Without re-centring the drifted burst must fail, which shows
// that the drift is large enough for the cases after it to mean something.
function automatic real drift_temp_c();
  return (narvo_model_pkg::vco_supply_slope * narvo_model_pkg::vco_temp_slope_per_c > 0.0) ? -40.0 : 40.0;
endfunction

// The count after the failed burst corrects centre for the drift, and on the tt set it
// takes centre past code 173 and walks the band, so the lane left here is no longer drifted.
task automatic case_drift_no_recentre();
  codes_t codes;
  burst_t result;
  nominal(codes);
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC);
  model.knob_vdd_rel = -0.02;
  model.knob_temp_delta_c = drift_temp_c();
  case_step = "sleep with drift";
  cycles(6000);
  send_burst(12.0, -0.2, PAYLOAD, 1'b0, no_flips, result, -1.0, 1'b0);
  settle_lane(WALK_SETTLE_LIMIT);
  check(sleep_counts == 0, $sformatf("%0d re-centring counts with re-centring off", sleep_counts));
  check(!locked(result), {"burst locked without re-centring: ", burst_text(result)});
  case_note = $sformatf("no lock without re-centring, as expected: %s, then band %0d centre %0d to band %0d centre %0d",
                        burst_text(result), codes.band_code, codes.centre_code, band, centre);
  lane_state = PERTURBED;
endtask

// The same drift with re-centring on, from a lane trained at nominal knobs. The drift takes
// centre past code 173, so the first count walks the band. The sleep covers two periods,
// that count (256 + 1024 cycles and 208 of limits) and a walk, so the second count has
// started: 2 * 1500 + 1488 + 15536 = 20024 cycles.
localparam int RECENTRE_SLEEP = 2 * 1500 + (256 + 1024 + 3 * 64 + 16) + (WALK_SETTLE_LIMIT - SETTLE_LIMIT);

task automatic case_drift_recentre();
  codes_t codes;
  burst_t result;
  logic [31:0] value;
  nominal(codes);
  model.knob_vdd_rel = -0.02;
  model.knob_temp_delta_c = drift_temp_c();
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  read_errors(value);
  case_step = "sleep with drift";
  cycles(RECENTRE_SLEEP);
  send_burst(12.0, -0.2, PAYLOAD, 1'b0, no_flips, result);
  check(sleep_counts >= 2, $sformatf("%0d re-centring counts in %0d cycles", sleep_counts, RECENTRE_SLEEP));
  check(result.vco_error_hz <= PRESET_HZ && result.vco_error_hz >= -PRESET_HZ,
        $sformatf("VCO %.2f MHz at preset fall", result.vco_error_hz / 1e6));
  check(locked(result), {"burst did not lock: ", burst_text(result)});
  reg_read(ERRORS, value);
  check(value == 0, $sformatf("errors register %0d", value));
  case_note = $sformatf("band %0d centre %0d to band %0d centre %0d, %0d re-centring counts, %s", codes.band_code,
                        codes.centre_code, band, centre, sleep_counts, burst_text(result));
  lane_state = RECENTRED;
endtask

// Bursts closer than the re-centring period while the drift moves in four steps, so only
// the count after each burst can keep centre right. From a re-centred drifted lane
// the steps lead back to nominal, else away from it, where the third step takes centre
// past code 173 and the count after that burst walks the band.
real t_wake_low;
always @(negedge wake) t_wake_low = $realtime;

task automatic case_drift_close_bursts();
  codes_t codes;
  burst_t result;
  logic [31:0] value;
  int start_centre;
  real awake, awake_min = 1.0e12, awake_max = 0.0;
  bit back = (lane_state == RECENTRED);
  string failed = "";
  string direction;
  if (back) direction = "back to";
  else direction = "away from";
  if (back) begin
    reset_counts();
    start_centre = centre;
  end else begin
    nominal(codes);
    start_centre = codes.centre_code;
  end
  reg_write(RECENTRE_PERIOD, 3000);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  read_errors(value);
  for (int i = 1; i <= 8; i++) begin
    int step = (i <= 4) ? i : 4;
    model.knob_vdd_rel = back ? -0.02 + 0.005 * step : -0.005 * step;
    model.knob_temp_delta_c = drift_temp_c() * (back ? 1.0 - 0.25 * step : 0.25 * step);
    cycles(800);
    send_burst(4.0 * i, 0.1 * (i % 5) - 0.2, 1016, 1'b0, no_flips, result, -1.0, 1'b0);
    settle_lane(back ? SETTLE_LIMIT : WALK_SETTLE_LIMIT);
    if (wake === 1'b1) @(negedge wake);
    awake = (t_wake_low - t_preset_rise) / 1.0e6;
    if (awake < awake_min) awake_min = awake;
    if (awake > awake_max) awake_max = awake;
    read_errors(value);
    if (!locked(result) || value != 0)
      failed = {failed, $sformatf("%sburst %0d: %s, errors register %0d", failed == "" ? "" : "; ", i,
                                  burst_text(result), value)};
  end
  check(failed == "", failed);
  check(result.vco_error_hz <= PRESET_HZ && result.vco_error_hz >= -PRESET_HZ,
        $sformatf("last burst: VCO %.2f MHz at preset fall", result.vco_error_hz / 1e6));
  case_note = $sformatf("steps %s nominal, centre %0d to %0d, %0d re-centring counts started, wake high %.2f to %.2f us after preset rose, last burst %s",
                        direction, start_centre, centre, sleep_counts, awake_min, awake_max, burst_text(result));
  lane_state = PERTURBED;
endtask

// Direction of a drift that walks the sequencer over the fewest bands: a slower VCO
// needs a faster band.
function automatic bit slow_drift_is_shorter(int band_code);
  bit faster_up = table_hz(15, dac_v[128]) > table_hz(0, dac_v[128]);
  int steps_slow = faster_up ? 15 - band_code : band_code;
  return steps_slow <= 15 - steps_slow;
endfunction

task automatic wait_band_move(int old_band, int limit);
  logic [31:0] status;
  case_step = "waiting for the band to move";
  for (int i = 0; i < limit / 256; i++) begin
    cycles(256);
    if (band != old_band) break;
  end
  for (int i = 0; i < limit / 256; i++) begin
    reg_read(STATUS, status);
    if (!status[BUSY]) break;
    cycles(256);
  end
endtask

task automatic case_band_edge();
  codes_t codes;
  burst_t result;
  logic [31:0] status;
  real scale;
  bit slow;
  nominal(codes);
  slow = slow_drift_is_shorter(codes.band_code);
  // just past the end of the DAC in the trained band
  scale = slow ? 0.97 * 4.0e9 / table_hz(codes.band_code, dac_v[255])
               : 1.03 * 4.0e9 / table_hz(codes.band_code, dac_v[0]);
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  model.knob_vco_scale = scale;
  wait_band_move(codes.band_code, 80000);
  check(band != codes.band_code, $sformatf("band still %0d with the VCO scaled by %.3f", band, scale));
  reg_read(STATUS, status);
  check(!status[UNREACHABLE], "status.unreachable set although the next band reaches 4 GHz");
  send_burst(20.0, 0.3, PAYLOAD, 1'b0, no_flips, result);
  check(result.vco_error_hz <= PRESET_HZ && result.vco_error_hz >= -PRESET_HZ,
        $sformatf("VCO %.2f MHz at preset fall", result.vco_error_hz / 1e6));
  check(locked(result), {"burst did not lock: ", burst_text(result)});
  case_note = $sformatf("VCO scaled by %.3f, band %0d centre %0d to band %0d centre %0d", scale,
                        codes.band_code, codes.centre_code, band, centre);
endtask

task automatic case_unreachable();
  codes_t codes;
  logic [31:0] status;
  real scale, edge_hz;
  bit slow;
  int irq_before;
  if (rtl_trained) begin
    knobs_default();
    read_codes(codes);
  end else nominal(codes);
  slow = slow_drift_is_shorter(codes.band_code);
  edge_hz = slow ? 0.0 : 1.0e12;
  for (int b = 0; b < 16; b++) begin
    real top = table_hz(b, dac_v[255]);
    real bottom = table_hz(b, dac_v[0]);
    if (slow && top > edge_hz) edge_hz = top;
    if (!slow && bottom < edge_hz) edge_hz = bottom;
  end
  scale = slow ? 0.95 * 4.0e9 / edge_hz : 1.05 * 4.0e9 / edge_hz;
  irq_before = irq_rises;
  reg_write(RECENTRE_PERIOD, 1500);
  set_ctrl(TRAFFIC | (1 << RECENTRE));
  model.knob_vco_scale = scale;
  case_step = "waiting for status.unreachable";
  for (int i = 0; i < 1000; i++) begin
    cycles(256);
    reg_read(STATUS, status);
    if (status[UNREACHABLE]) break;
  end
  check(status[UNREACHABLE], $sformatf("status 0x%02h, unreachable clear with the VCO scaled by %.3f",
                                       status[7:0], scale));
  check(irq_rises > irq_before || irq === 1'b1, "no irq with status.unreachable");
  case_note = $sformatf("VCO scaled by %.3f, ended in band %0d centre %0d", scale, band, centre);
endtask

task automatic case_pd_stuck(int stuck);
  codes_t codes;
  burst_t result;
  real gain_error;
  start_fresh();
  model.knob_pd_stuck = stuck;
  train(codes);
  check_trims(codes, all_in_reach);
  gain_error = loop_gain_error(codes);
  check(gain_error >= -0.1 && gain_error <= 0.1, $sformatf("Kvco*Icp %.1f %% off target", gain_error * 100));
  // the burst cannot lock with the detector stuck; it only shows the trained frequency
  send_burst(8.0, 0.0, 64, 1'b0, no_flips, result);
  check(result.vco_error_hz <= CENTRING_HZ && result.vco_error_hz >= -CENTRING_HZ,
        $sformatf("VCO %.2f MHz off 4 GHz at preset fall", result.vco_error_hz / 1e6));
  case_note = $sformatf("%s, VCO %.2f MHz", codes_text(codes), result.vco_error_hz / 1e6);
endtask

task automatic case_kvco(real target);
  codes_t codes;
  real gain_error, kvco;
  int guess = nearest_band();
  start_fresh();
  model.knob_kvco_scale = target / table_kvco(guess);
  train(codes);
  gain_error = loop_gain_error(codes);
  kvco = GAIN_TARGET * (1.0 + gain_error) / (ICP_BASE + ICP_STEP * codes.gain_code);
  check(gain_error >= -0.1 && gain_error <= 0.1,
        $sformatf("Kvco %.2f GHz/V, cp_gain %0d: Kvco*Icp %.1f %% off target", kvco / 1e9,
                  codes.gain_code, gain_error * 100));
  case_note = $sformatf("Kvco %.2f GHz/V, cp_gain %0d, Kvco*Icp %.1f %%", kvco / 1e9, codes.gain_code,
                        gain_error * 100);
endtask

// A data slicer 60 mV off leaves its calibrated code far from zero, so the scan has less
// reach on one side; it must flag the clip or report the model's eye.
task automatic case_margin_scan();
  codes_t codes;
  burst_t result;
  logic [31:0] status, value;
  int low, high, steps;
  real scan_v, scan_up, scan_down, model_v, error;
  bit finished, forced;
  start_fresh();
  model.knob_offset_d0_v = 0.06;
  train(codes);
  forced = 1'b1;
  eye_on = 1'b0;
  eye_one_min = '{1.0e3, 1.0e3};
  eye_zero_max = '{-1.0e3, -1.0e3};
  fork
    send_burst(10.0, 0.0, SCAN_PAYLOAD, 1'b0, no_flips, result);
    begin
      @(posedge track);
      #(200 * UI) eye_on = 1'b1;
      fork
        watch_eye();
      join_none
      #(400 * UI) eye_on = 1'b0;
      case_step = "margin scan";
      reg_write(CTRL, ctrl_bits | (1 << SCAN));
      finished = 1'b0;
      while (!finished && burst) begin
        cycles(64);
        // the scan holds tracking gain whatever the gear timer did
`ifndef GATE_NETLIST
        if (dut.scan_active && track_force !== 1'b1) forced = 1'b0;
`endif
        reg_read(CTRL, value);
        reg_read(STATUS, status);
        finished = !value[SCAN] && !status[BUSY];
      end
      check(finished, "scan still running when the payload ended");
    end
  join
  reg_read(STATUS, status);
  reg_read(SCAN_LOW, value);
  low = signed_code(value[7:0]);
  reg_read(SCAN_HIGH, value);
  high = signed_code(value[7:0]);
  model_v = eye_one_min[0] - eye_zero_max[0];
  if (eye_one_min[1] - eye_zero_max[1] < model_v) model_v = eye_one_min[1] - eye_zero_max[1];
  // each direction stops at the first slicer to see errors, the one that moved furthest
  scan_up = trim_v(codes.trims[0] + high) - trim_v(codes.trims[0]);
  if (trim_v(codes.trims[1] + high) - trim_v(codes.trims[1]) > scan_up)
    scan_up = trim_v(codes.trims[1] + high) - trim_v(codes.trims[1]);
  scan_down = trim_v(codes.trims[0]) - trim_v(codes.trims[0] + low);
  if (trim_v(codes.trims[1]) - trim_v(codes.trims[1] + low) > scan_down)
    scan_down = trim_v(codes.trims[1]) - trim_v(codes.trims[1] + low);
  scan_v = scan_up + scan_down;
  error = scan_v / model_v - 1.0;
  check(low <= 0 && high >= 0, $sformatf("scan limits %0d and %0d around the calibrated codes", low, high));
  check(forced, "track_force low during the scan");
  if (status[SCAN_CLIPPED]) begin
    case_note = $sformatf("scan clipped at %0d and %0d codes", low, high);
  end else begin
    for (int i = 0; i < 2; i++)
      check(codes.trims[i] + high < 127 && codes.trims[i] + low > -128,
            $sformatf("scan reached the end of the range at %0d..%0d without scan_clipped",
                      codes.trims[i] + low, codes.trims[i] + high));
    check(error >= -0.2 && error <= 0.2,
          $sformatf("scan height %.1f mV against the model's %.1f mV", scan_v * 1e3, model_v * 1e3));
    case_note = $sformatf("scan %0d to %0d codes, %.1f mV against the model's %.1f mV", low, high,
                          scan_v * 1e3, model_v * 1e3);
  end
endtask

// injected errors counted exactly, the count saturating and cleared by a write
task automatic case_prbs_errors(bit long);
  codes_t codes;
  burst_t result;
  logic [31:0] count;
  int flips[$] = '{300, 411, 523, 640, 777};
  nominal(codes);
  set_ctrl(TRAFFIC | (long << PRBS31));
  read_errors(count);
  send_burst(10.0, 0.0, 1016, long, no_flips, result);
  check(locked(result), {"clean burst did not lock: ", burst_text(result)});
  read_errors(count);
  check(count == 0, $sformatf("clean burst: errors register %0d", count));

  send_burst(10.0, 0.0, 1016, long, flips, result);
  check(result.bit_errors == 3 * flips.size(),
        $sformatf("bench saw %0d mismatches for %0d flips", result.bit_errors, flips.size()));
  reg_read(ERRORS, count);
  check(count == flips.size(), $sformatf("errors register %0d for %0d flipped bits", count, flips.size()));
  reg_read(ERRORS, count);
  check(count == flips.size(), "errors register changed on a read");
  reg_write(ERRORS, 32'h1234);
  reg_read(ERRORS, count);
  check(count == 0, $sformatf("errors register %0d after a write", count));

  `ifdef ERRORS_COUNTER
  // the counter starts near full, so the flips run it into saturation
  `ERRORS_COUNTER = 32'hFFFF_FFFD;
  send_burst(10.0, 0.0, 1016, long, flips, result);
  reg_read(ERRORS, count);
  check(count == 32'hFFFF_FFFF, $sformatf("errors register 0x%08h, not saturated", count));
  reg_write(ERRORS, 32'h0);
  reg_read(ERRORS, count);
  check(count == 0, $sformatf("errors register %0d after a write", count));
  `else
  fail("saturation not checked: no path to the counter");
  `endif
endtask

// Each case runs in a process of its own, which keeps Verilator from inlining every case
// into one routine.
int case_request;
event case_go, case_done;
// Band search with the top band at 9 GHz at mid-scale, where clk_count runs at 562.5 MHz.
// The committed table's band 15 tops out near 6 GHz, so we stretch the whole table about
// 4 GHz with the Kvco knob; that also stretches the gain, so only band search is judged.
localparam real TOP_BAND_HZ = 9.0e9;
localparam int  TOP_COUNT = 4608;      // VCO/8 cycles in the 1024-cycle coarse window
int top_count;
bit top_watch;

task automatic case_band_top_9g();
  logic [31:0] status;
  real stretch, miss_hz, best_hz, next_hz, mid_v;
  int want;
  mid_v = dac_v[128];
  stretch = (TOP_BAND_HZ - 4.0e9) / (table_hz(15, mid_v) - 4.0e9);

  // the band the search must keep, and the premise that the next one is clearly farther
  best_hz = 1.0e12;
  next_hz = 1.0e12;
  want = -1;
  for (int b = 0; b < 16; b++) begin
    miss_hz = stretch * (table_hz(b, mid_v) - 4.0e9);
    if (miss_hz < 0.0) miss_hz = -miss_hz;
    if (miss_hz < best_hz) begin
      next_hz = best_hz;
      best_hz = miss_hz;
      want = b;
    end else if (miss_hz < next_hz) next_hz = miss_hz;
  end
  check(next_hz - best_hz > 8.0e6, $sformatf("bands %.1f and %.1f MHz from 4 GHz, too close to tell",
                                             best_hz / 1e6, next_hz / 1e6));

  start_fresh();
  model.knob_kvco_scale = stretch;
  top_count = -1;
  top_watch = 1'b1;
  fork
    while (top_watch) begin
      @(posedge ref_clk);
`ifndef GATE_NETLIST
      if (dut.capture && dut.u_cdc.count_mode && band == 4'd15 && top_count < 0)
        top_count = int'(dut.result_count);
`endif
    end
  join_none
  set_ctrl(TRAFFIC);
  bring_up(status);
  top_watch = 1'b0;

  check(!status[BAND_TIMEOUT], $sformatf("status 0x%02h, band time-out", status[7:0]));
  check(band == want, $sformatf("band %0d, want %0d", band, want));
  check(top_count >= TOP_COUNT - 2 && top_count <= TOP_COUNT + 2,
        $sformatf("band 15 counted %0d, want %0d +-2", top_count, TOP_COUNT));
  case_note = $sformatf("table stretched %.2f times about 4 GHz, band 15 counted %0d, band %0d kept (%.0f MHz off, next %.0f MHz), status 0x%02h",
                        stretch, top_count, band, best_hz / 1e6, next_hz / 1e6, status[7:0]);
endtask

int case_ids[string];
string case_names[int];

// Two cases on one id would both run on its request, so a reused id stops the bench.
`define BENCH_CASE(ID, NAME, CALL) \
  initial begin \
    if (case_names.exists(ID)) $fatal(1, "case id %0d given to %s and %s", ID, case_names[ID], NAME); \
    case_names[ID] = NAME; \
    case_ids[NAME] = ID; \
    forever begin \
      @(case_go); \
      if (case_request == ID) begin \
        CALL; \
        -> case_done; \
      end \
    end \
  end

`BENCH_CASE(1, "bringup", case_bringup())
`BENCH_CASE(2, "apb_unmapped", case_apb_unmapped())
`BENCH_CASE(3, "offset_range", case_offset_range())
`BENCH_CASE(4, "band_timeout", case_band_timeout())
`BENCH_CASE(5, "sleep_wake", case_sleep_wake())
`BENCH_CASE(6, "arrival_sweep", case_arrival_sweep())
`BENCH_CASE(7, "sync_extremes", case_sync_extremes())
`BENCH_CASE(8, "burst_during_recentre", case_burst_during_recentre())
`BENCH_CASE(9, "drift_recentre", case_drift_recentre())
`BENCH_CASE(10, "drift_no_recentre", case_drift_no_recentre())
`BENCH_CASE(11, "drift_close_bursts", case_drift_close_bursts())
`BENCH_CASE(12, "band_edge", case_band_edge())
`BENCH_CASE(13, "unreachable", case_unreachable())
`BENCH_CASE(14, "pd_stuck_up", case_pd_stuck(1))
`BENCH_CASE(15, "pd_stuck_dn", case_pd_stuck(2))
`BENCH_CASE(16, "kvco_1500", case_kvco(1.5e9))
`BENCH_CASE(17, "kvco_2000", case_kvco(2.0e9))
`BENCH_CASE(18, "kvco_2500", case_kvco(2.5e9))
`BENCH_CASE(19, "margin_scan", case_margin_scan())
`BENCH_CASE(20, "prbs7_errors", case_prbs_errors(1'b0))
`BENCH_CASE(21, "prbs31_errors", case_prbs_errors(1'b1))
`BENCH_CASE(71, "band_top_9g", case_band_top_9g())

string timed_out;

task automatic run_case(string name);
  int limit = 200000;
  case_passed = 1'b1;
  case_reasons = "";
  case_note = "";
  case_step = "start";
  if (name == "drift_close_bursts") limit = 250000;
  // every burst of the sweep ends with a 4096-cycle count at centre
  if (name == "arrival_sweep") limit = 400000;
  if (name == "unreachable" || name == "band_edge") limit = 400000;
  if (name inside {"walk_up_traffic", "walk_down_traffic", "burst_in_walk", "recentre_walk", "walk_no_band"})
    limit = 300000;
  // a hundred bursts, each with its count at centre
  if (name == "centre_update") limit = 600000;
  // the bus and burst processes may still be busy in a case that timed out
  if (timed_out != "") begin
    fail({"not run after the time-out of ", timed_out});
  end else if (!case_ids.exists(name)) begin
    fail("unknown case");
  end else begin
    case_request = case_ids[name];
    -> case_go;
    fork
      @(case_done);
      begin
        repeat (limit) @(posedge ref_clk);
        timed_out = name;
        fail($sformatf("time-out after %0d reference cycles during %s", limit, case_step));
      end
    join_any
  end
  disable fork;
  burst = 1'b0;
  if (lane_state == NOMINAL && !knobs_at_default()) lane_state = PERTURBED;
  if (case_passed)
    $display("case %s: pass%s", name, case_note == "" ? "" : {" (", case_note, ")"});
  else
    $display("case %s: FAIL %s", name, case_reasons);
endtask

`ifndef GATE_NETLIST
// Checker cases: a long lead, an idle tail, a dead lane, and a clearing write of
// errors that meets an increment. The lock is watched at the checker's own output.
int checker_locks, checker_drops, checked_words, words_at_lock;
real t_checker_lock, t_checker_drop;

always @(posedge dut.u_checker.locked) begin
  checker_locks++;
  t_checker_lock = $realtime;
  words_at_lock = checked_words;
end

// a drop is a lock that ends while the checker still runs
always @(negedge dut.u_checker.locked)
  if (dut.u_checker.run) begin
    checker_drops++;
    t_checker_drop = $realtime;
  end

always @(negedge word_clk)
  if (dut.u_checker.word_checked === 1'b1) checked_words++;

function automatic void checker_watch_clear();
  checker_locks = 0;
  checker_drops = 0;
  checked_words = 0;
  words_at_lock = 0;
endfunction

function automatic string checker_text();
  return $sformatf("%0d locks, %0d drops, %0d words checked, %0d before the lock", checker_locks,
                   checker_drops, checked_words, words_at_lock);
endfunction

// A burst with STATUS read over APB while burst is high, for the checker's lock bit.
// The lane settles only once the reads have stopped, so the two never share the bus.
task automatic burst_reading_lock(real arrival_ui, int payload_bits, bit long, int flips[$],
                                  output burst_t result, output bit lock_seen);
  logic [31:0] status;
  lock_seen = 1'b0;
  fork
    send_burst(arrival_ui, 0.0, payload_bits, long, flips, result, -1.0, 1'b0);
    begin
      wait (burst === 1'b1);
      while (burst === 1'b1) begin
        reg_read(STATUS, status);
        if (status[CHECKER_LOCKED]) lock_seen = 1'b1;
        cycles(16);
      end
    end
  join
  settle_lane();
endtask

// A lead of 160 UI, the sequence's 32 UI and four reference cycles of a link
// layer's synchroniser, puts about 8 idle words into the running checker ahead of
// the preamble. The checker must not lock on them, so it locks once, on the payload,
// and each of the five flips is exactly one mismatch: the register reads 5. Each
// burst starts from the trained centre, because the centre move after such a lead
// is a case of its own below.
task automatic case_checker_long_lead();
  codes_t codes;
  burst_t result;
  bit lock_seen;
  logic [31:0] count;
  int flips[$] = '{300, 411, 523, 640, 777};
  string mode;
  nominal(codes);
  for (int long = 0; long < 2; long++) begin
    mode = long ? "PRBS31" : "PRBS7";
    reg_write(CENTRE, codes.centre_code);
    set_ctrl(TRAFFIC | (long << PRBS31));
    read_errors(count);
    checker_watch_clear();
    burst_reading_lock(160.0, 1016, long, flips, result, lock_seen);
    check(lock_seen, $sformatf("%s: status.checker_locked never read high in the burst", mode));
    check(result.bit_errors == 3 * flips.size(),
          $sformatf("%s: bench saw %0d mismatches for %0d flips (%s)", mode, result.bit_errors, flips.size(),
                    burst_text(result)));
    reg_read(ERRORS, count);
    check(count == flips.size(), $sformatf("%s: errors register %0d, want %0d", mode, count, flips.size()));
    check(checker_locks == 1 && t_checker_lock > t_first_edge,
          $sformatf("%s: %s, lock %.1f ns after the first edge", mode, checker_text(),
                    (t_checker_lock - t_first_edge) / 1e3));
    check(words_at_lock >= 8, $sformatf("%s: only %0d idle or preamble words checked before the lock", mode,
                                         words_at_lock));
    if (long == 0) case_note = checker_text();
  end
endtask

// Two bursts with a 400-UI lead. The second must start within the preset budget,
// so the centre move after the first may not be thrown off by its idle lead.
task automatic case_long_lead_centre();
  codes_t codes;
  burst_t result;
  nominal(codes);
  set_ctrl(TRAFFIC);
  send_burst(400.0, 0.0, 1016, 1'b0, no_flips, result);
  send_burst(400.0, 0.0, 1016, 1'b0, no_flips, result);
  check(result.vco_error_hz <= PRESET_HZ && result.vco_error_hz >= -PRESET_HZ,
        $sformatf("second burst: VCO %.2f MHz at preset fall, centre %0d after training %0d",
                  result.vco_error_hz / 1e6, centre, codes.centre_code));
  check(locked(result), {"second burst did not lock: ", burst_text(result)});
  case_note = $sformatf("second burst %s, centre %0d after training %0d", burst_text(result), centre,
                        codes.centre_code);
  reg_write(CENTRE, codes.centre_code);
endtask

// The transmitter idles at zero right after the payload and burst stays high 320 UI
// longer. The checker drops its lock on the second all-zero word, and the zeros it
// held back go with it, so the tail adds nothing: the register reads the 5 flips.
task automatic case_checker_idle_tail();
  codes_t codes;
  burst_t result;
  logic [31:0] count;
  int flips[$] = '{300, 411, 523, 640, 777};
  real payload_end;
  string mode;
  nominal(codes);
  for (int long = 0; long < 2; long++) begin
    mode = long ? "PRBS31" : "PRBS7";
    set_ctrl(TRAFFIC | (long << PRBS31));
    read_errors(count);
    checker_watch_clear();
    tx_idle_tail = 1'b1;
    burst_hold_ui = 256.0;
    send_burst(10.0, 0.0, 1016, long, flips, result);
    tx_idle_tail = 1'b0;
    burst_hold_ui = 0.0;
    payload_end = t_first_edge + (32 + 1016) * UI;
    check(result.bit_errors == 3 * flips.size(),
          $sformatf("%s: bench saw %0d mismatches for %0d flips", mode, result.bit_errors, flips.size()));
    reg_read(ERRORS, count);
    check(count == flips.size(), $sformatf("%s: errors register %0d, want %0d", mode, count, flips.size()));
    check(checker_locks == 1 && checker_drops == 1 && t_checker_drop > payload_end,
          $sformatf("%s: %s, drop %.1f ns after the payload", mode, checker_text(),
                    (t_checker_drop - payload_end) / 1e3));
    if (long == 0) case_note = $sformatf("%s, drop %.1f ns after the payload", checker_text(),
                                         (t_checker_drop - payload_end) / 1e3);
  end
endtask

// The macro's data outputs held at one level through a whole burst. Such a lane
// reads as an unlocked checker: the checker runs on every word, never locks and
// counts nothing, so the register reads 0 with no lock, in both modes.
task automatic case_dead_lane(bit level);
  codes_t codes;
  burst_t result;
  bit lock_seen;
  logic [31:0] count;
  string mode;
  nominal(codes);
  for (int long = 0; long < 2; long++) begin
    mode = long ? "PRBS31" : "PRBS7";
    set_ctrl(TRAFFIC | (long << PRBS31));
    read_errors(count);
    checker_watch_clear();
    if (level) force data = 8'hFF;
    else force data = 8'h00;
    burst_reading_lock(10.0, 1016, long, no_flips, result, lock_seen);
    release data;
    reg_read(ERRORS, count);
    check(count == 0 && checker_locks == 0,
          $sformatf("%s: errors register %0d, %s", mode, count, checker_text()));
    check(!lock_seen, $sformatf("%s: status.checker_locked read high on a dead lane", mode));
    check(checked_words >= 64, $sformatf("%s: only %0d words checked", mode, checked_words));
    if (long == 0) case_note = checker_text();
  end
  // the dead lane's votes moved centre
  reg_write(CENTRE, codes.centre_code);
endtask

// A clearing write whose access phase falls in the cycle in which a handshake adds
// a non-zero increment. The first such increment of the burst is taken, so nothing
// was counted before it: right after the write the register holds exactly that
// increment, and at the end of the burst all 5 flips.
task automatic clear_on_increment(output int increment, output int held_before, output int held_after,
                                  output bit hit);
  hit = 1'b0;
  increment = 0;
  held_before = 0;
  held_after = 0;
  wait (burst === 1'b1);
  while (!hit && burst === 1'b1) begin
    @(posedge ref_clk);
    #1;
    if (dut.capture === 1'b1 && dut.u_cdc.errors_1g != 16'd0) begin
      increment = dut.u_cdc.errors_1g;
      psel = 1'b1;
      penable = 1'b0;
      pwrite = 1'b1;
      paddr = ERRORS;
      pwdata = 32'h0;
      @(posedge ref_clk);
      #1;
      penable = 1'b1;
      #1;
      check(dut.measure_fresh === 1'b1 && dut.u_regs.write === 1'b1,
            "the clearing write missed the cycle of the increment");
      held_before = dut.u_regs.errors;
      @(posedge ref_clk);
      #1;
      held_after = dut.u_regs.errors;
      psel = 1'b0;
      penable = 1'b0;
      pwrite = 1'b0;
      hit = 1'b1;
    end
  end
endtask

task automatic case_errors_clear_increment();
  codes_t codes;
  burst_t result;
  logic [31:0] count;
  int flips[$] = '{300, 411, 523, 640, 777};
  int increment, held_before, held_after;
  bit hit;
  nominal(codes);
  set_ctrl(TRAFFIC);
  read_errors(count);
  fork
    send_burst(10.0, 0.0, 1016, 1'b0, flips, result);
    clear_on_increment(increment, held_before, held_after, hit);
  join
  reg_read(ERRORS, count);
  check(hit, "no non-zero increment during the burst");
  check(held_before == 0 && held_after == increment,
        $sformatf("register %0d before the clearing write, %0d after it, increment %0d", held_before, held_after,
                  increment));
  check(count == flips.size(), $sformatf("errors register %0d at the end, want %0d", count, flips.size()));
  case_note = $sformatf("increment of %0d kept through the clear", increment);
endtask

`BENCH_CASE(41, "checker_long_lead", case_checker_long_lead())
`BENCH_CASE(42, "checker_idle_tail", case_checker_idle_tail())
`BENCH_CASE(43, "dead_lane_zero", case_dead_lane(1'b0))
`BENCH_CASE(44, "dead_lane_one", case_dead_lane(1'b1))
`BENCH_CASE(45, "errors_clear_increment", case_errors_clear_increment())
`BENCH_CASE(46, "long_lead_centre", case_long_lead_centre())
`endif
