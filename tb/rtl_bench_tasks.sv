// Parameters, monitors, APB, bring-up and burst tasks of rtl_bench

// model parameters the checks need
real slicer_offset_v, ctle_offset_v;
real trim_threshold_v[256];
real dac_v[256];
real vco_ctrl_v[$];
real vco_freq_hz[$];

task automatic load_params();
  string file, line, name;
  int fd, index, fields;
  real value;
  real table_ctrl[int];
  real table_freq[int];
  if (!$value$plusargs("params=%s", file)) $fatal(1, "rtl_bench: no +params=");
  fd = $fopen(file, "r");
  if (fd == 0) $fatal(1, "rtl_bench: cannot open %s", file);
  while ($fgets(line, fd) > 0) begin
    if (line.len() == 0 || line[0] == "#") continue;
    fields = $sscanf(line, "%s %d %g", name, index, value);
    if (fields != 3) continue;
    case (name)
      "slicer_offset_v": slicer_offset_v = value;
      "ctle_offset_v": ctle_offset_v = value;
      "trim_threshold_v": trim_threshold_v[index] = value;
      "dac_v": dac_v[index] = value;
      "vco_ctrl_v": table_ctrl[index] = value;
      "vco_freq_hz": table_freq[index] = value;
      default: ;
    endcase
  end
  $fclose(fd);
  foreach (table_ctrl[i]) vco_ctrl_v.push_back(table_ctrl[i]);
  foreach (table_freq[i]) vco_freq_hz.push_back(table_freq[i]);
  if (vco_ctrl_v.size() < 2 || vco_freq_hz.size() != 16 * vco_ctrl_v.size())
    $fatal(1, "rtl_bench: VCO table of %0d points for %0d ctrl values", vco_freq_hz.size(),
           vco_ctrl_v.size());
endtask

// VCO table, linear between grid points
function automatic real table_hz(int band_code, real ctrl);
  int points = vco_ctrl_v.size();
  int k = 0;
  while (k < points - 2 && ctrl > vco_ctrl_v[k + 1]) k++;
  return vco_freq_hz[band_code * points + k] + (ctrl - vco_ctrl_v[k])
         * (vco_freq_hz[band_code * points + k + 1] - vco_freq_hz[band_code * points + k])
         / (vco_ctrl_v[k + 1] - vco_ctrl_v[k]);
endfunction

// df/dctrl of the table where its band crosses 4 GHz, 0 if it never does
function automatic real table_kvco(int band_code);
  int points = vco_ctrl_v.size();
  for (int k = 0; k < points - 1; k++) begin
    real low = vco_freq_hz[band_code * points + k];
    real high = vco_freq_hz[band_code * points + k + 1];
    if ((low - 4.0e9) * (high - 4.0e9) <= 0.0 && high != low)
      return (high - low) / (vco_ctrl_v[k + 1] - vco_ctrl_v[k]);
  end
  return 0.0;
endfunction

// band whose frequency at mid-scale DAC is nearest 4 GHz, as the band search picks it
function automatic int nearest_band();
  int best = 0;
  for (int b = 1; b < 16; b++)
    if ((table_hz(b, dac_v[128]) - 4.0e9) ** 2 < (table_hz(best, dac_v[128]) - 4.0e9) ** 2)
      best = b;
  return best;
endfunction

function automatic real trim_v(int code);
  if (code < -128) code = -128;
  if (code > 127) code = 127;
  return trim_threshold_v[code + 128];
endfunction

function automatic int signed_code(logic [7:0] code);
  return int'($signed(code));
endfunction

// case bookkeeping
bit case_passed;
string case_reasons;
string case_note;
string case_step;

function automatic void fail(string reason);
  case_passed = 1'b0;
  if (case_reasons == "") case_reasons = reason;
  else case_reasons = {case_reasons, "; ", reason};
endfunction

function automatic void check(bit condition, string reason);
  if (!condition) fail(reason);
endfunction

task automatic cycles(int count);
  repeat (count) @(posedge ref_clk);
endtask

// time stamps
real t_clk_after_preset, t_clk_before_preset, t_clk_last;
bit clk_pending;
real t_wake_rise, t_preset_fall, t_preset_rise, t_track_rise, t_track_fall;
real vco_at_preset_fall;
int wake_rises, irq_rises, track_rises, sleep_counts;

always @(posedge wake) begin
  t_wake_rise = $realtime;
  wake_rises++;
  if (!burst) sleep_counts++;
end
always @(negedge preset) begin
  t_preset_fall = $realtime;
  t_clk_before_preset = t_clk_last;
  vco_at_preset_fall = model.vco_hz;
  clk_pending = 1'b1;
end
always @(posedge preset) t_preset_rise = $realtime;
always @(posedge track) begin
  t_track_rise = $realtime;
  track_rises++;
end
always @(negedge track) t_track_fall = $realtime;
always @(posedge irq) irq_rises++;
always @(posedge clk_1g) begin
  if (clk_pending) t_clk_after_preset = $realtime;
  clk_pending = 1'b0;
  t_clk_last = $realtime;
end

// eye of the model at the data samples, by the slicer's own decision
bit eye_on;
real eye_one_min[2], eye_zero_max[2];

// runs only while the eye is wanted, because a wake-up on every sample is costly
task automatic watch_eye();
  while (eye_on) begin
    @(model.sample_count);
    if (model.sample_kind == 0 || model.sample_kind == 2) begin
      int slicer = model.sample_kind / 2;
      if (model.sample_bit && model.sample_v < eye_one_min[slicer]) eye_one_min[slicer] = model.sample_v;
      if (!model.sample_bit && model.sample_v > eye_zero_max[slicer]) eye_zero_max[slicer] = model.sample_v;
    end
  end
endtask

// received words, oldest bit first
bit rx_bits[$];
real rx_word_time[$];

bit recording;

always @(posedge word_clk) begin
  if (recording && word_valid === 1'b1) begin
    for (int i = 0; i < 16; i++) rx_bits.push_back(word[i]);
    rx_word_time.push_back($realtime);
  end
end

// APB on ref_clk, sampled at the falling edge away from the slave's own edge. One process
// drives the bus for every caller, because Verilator inlines a task at each call.
event apb_go, apb_done;
bit apb_write, apb_error;
logic [5:0] apb_address;
logic [31:0] apb_value;

initial forever begin
  int waits;
  @(apb_go);
  @(posedge ref_clk);
  #1;
  psel = 1'b1;
  penable = 1'b0;
  pwrite = apb_write;
  paddr = apb_address;
  pwdata = apb_value;
  @(posedge ref_clk);
  #1;
  penable = 1'b1;
  waits = 0;
  forever begin
    @(negedge ref_clk);
    if (pready === 1'b1 || waits > 16) break;
    waits++;
  end
  if (waits > 16) fail($sformatf("APB access to 0x%02h never completed", apb_address));
  apb_value = prdata;
  apb_error = (pslverr === 1'b1);
  @(posedge ref_clk);
  #1;
  psel = 1'b0;
  penable = 1'b0;
  pwrite = 1'b0;
  -> apb_done;
end

task automatic apb(input bit write, input logic [5:0] address, input logic [31:0] value,
                   output logic [31:0] read_value, output bit error);
  apb_write = write;
  apb_address = address;
  apb_value = value;
  -> apb_go;
  @(apb_done);
  read_value = apb_value;
  error = apb_error;
endtask

task automatic reg_write(logic [5:0] address, logic [31:0] value);
  logic [31:0] ignored;
  bit error;
  apb(1'b1, address, value, ignored, error);
  check(!error, $sformatf("pslverr on write to 0x%02h", address));
endtask

task automatic reg_read(logic [5:0] address, output logic [31:0] value);
  bit error;
  apb(1'b0, address, '0, value, error);
  check(!error, $sformatf("pslverr on read of 0x%02h", address));
  if ($isunknown(value)) fail($sformatf("register 0x%02h reads unknown", address));
endtask

// control bits kept by the bench, so a start or scan pulse never clears them
logic [31:0] ctrl_bits;

task automatic set_ctrl(logic [31:0] bits);
  ctrl_bits = bits & 32'h1E;
  reg_write(CTRL, ctrl_bits);
endtask

task automatic knobs_default();
  model.knob_vdd_rel = 0.0;
  model.knob_temp_delta_c = 0.0;
  model.knob_vco_scale = 1.0;
  model.knob_kvco_scale = 1.0;
  model.knob_vco_offset_hz = 0.0;
  model.knob_offset_d0_v = 0.0;
  model.knob_offset_d180_v = 0.0;
  model.knob_offset_e90_v = 0.0;
  model.knob_offset_e270_v = 0.0;
  model.knob_pd_stuck = 0;
  model.knob_pump_mismatch = 0.0;
endtask

// The far end holds a run of zeros between bursts, as the burst sequence asks.
task automatic reset_lane();
  burst = 1'b0;
  line_on = 1'b1;
  line = 1'b0;
  psel = 1'b0;
  penable = 1'b0;
  rst_n = 1'b0;
  cycles(4);
  #1 rst_n = 1'b1;
  cycles(2);
  ctrl_bits = '0;
  reset_counts();
endtask

task automatic reset_counts();
  irq_rises = 0;
  wake_rises = 0;
  track_rises = 0;
  sleep_counts = 0;
endtask

// bring-up from start to busy low; returns the status register
event bring_up_go, bring_up_done;
logic [31:0] bring_up_status;

task automatic bring_up(output logic [31:0] status);
  -> bring_up_go;
  @(bring_up_done);
  status = bring_up_status;
endtask

initial forever begin
  @(bring_up_go);
  run_bring_up(bring_up_status);
  -> bring_up_done;
end

task automatic run_bring_up(output logic [31:0] status);
  int polls = 0;
  int irq_before = irq_rises;
  int counts = sleep_counts;
  case_step = "bring-up";
  reg_write(CTRL, ctrl_bits | (1 << START));
  cycles(8);
  forever begin
    reg_read(STATUS, status);
    if (!status[BUSY]) break;
    polls++;
    if (polls > 1200) begin
      fail("bring-up still busy after 300000 reference cycles");
      break;
    end
    cycles(256);
  end
  check(irq_rises > irq_before || irq === 1'b1, "no irq at the end of bring-up");
  // bring-up wakes the lane without a burst, which is no re-centring count
  sleep_counts = counts;
endtask

// trained codes as the registers and the ports hold them
typedef struct {
  int band_code, centre_code, gain_code;
  int trims[4];
} codes_t;

event codes_go, codes_done;
codes_t codes_read;

task automatic read_codes(output codes_t codes);
  -> codes_go;
  @(codes_done);
  codes = codes_read;
endtask

initial forever begin
  @(codes_go);
  run_read_codes(codes_read);
  -> codes_done;
end

task automatic run_read_codes(output codes_t codes);
  logic [31:0] value;
  reg_read(BAND, value);
  codes.band_code = value[3:0];
  check(value[3:0] === band, "band register and port differ");
  reg_read(CENTRE, value);
  codes.centre_code = value[7:0];
  check(value[7:0] === centre, "centre register and port differ");
  reg_read(CP_GAIN, value);
  codes.gain_code = value[3:0];
  check(value[3:0] === cp_gain, "cp_gain register and port differ");
  reg_read(TRIM_D0, value);
  codes.trims[0] = signed_code(value[7:0]);
  reg_read(TRIM_D180, value);
  codes.trims[1] = signed_code(value[7:0]);
  reg_read(TRIM_E90, value);
  codes.trims[2] = signed_code(value[7:0]);
  reg_read(TRIM_E270, value);
  codes.trims[3] = signed_code(value[7:0]);
  check(codes.trims[0] == signed_code(trim_d0) && codes.trims[1] == signed_code(trim_d180)
        && codes.trims[2] == signed_code(trim_e90) && codes.trims[3] == signed_code(trim_e270),
        "trim registers and ports differ");
endtask

function automatic string codes_text(codes_t codes);
  return $sformatf("band %0d centre %0d cp_gain %0d trims %0d %0d %0d %0d", codes.band_code,
                   codes.centre_code, codes.gain_code, codes.trims[0], codes.trims[1],
                   codes.trims[2], codes.trims[3]);
endfunction

// residual threshold of one slicer against the CTLE output with cal_short high; the
// offset and trim tables are the inn - inp at which q flips, so they enter negated
function automatic real residual_v(int code, real knob);
  return knob - slicer_offset_v - trim_v(code) - ctle_offset_v;
endfunction

function automatic real trim_lsb_v(int code);
  real up = (code < 127) ? trim_v(code + 1) - trim_v(code) : trim_v(code) - trim_v(code - 1);
  real down = (code > -128) ? trim_v(code) - trim_v(code - 1) : up;
  return (up > down) ? up : down;
endfunction

// Offset trims: an edge slicer within one trim step of its crossing, a data slicer within
// the specification's 8 mV, because the logic may set the data slicers a little above
// balance on purpose so that an idle line reads 0.
task automatic check_trims(codes_t codes, bit beyond_reach[4]);
  string names[4] = '{"d0", "d180", "e90", "e270"};
  real knobs[4];
  knobs[0] = model.knob_offset_d0_v;
  knobs[1] = model.knob_offset_d180_v;
  knobs[2] = model.knob_offset_e90_v;
  knobs[3] = model.knob_offset_e270_v;
  for (int i = 0; i < 4; i++) begin
    real residual = residual_v(codes.trims[i], knobs[i]);
    real allowed = (i < 2) ? 8.0e-3 : 1.05 * trim_lsb_v(codes.trims[i]);
    if (beyond_reach[i]) continue;
    check(codes.trims[i] > -128 && codes.trims[i] < 127,
          $sformatf("trim_%s %0d at the end of its range", names[i], codes.trims[i]));
    check(residual <= allowed && residual >= -allowed,
          $sformatf("trim_%s %0d leaves %.2f mV", names[i], codes.trims[i], residual * 1e3));
  end
endtask

// loop gain: Kvco at the trained point times Icp = 44 uA + 3.5 uA * cp_gain, against 2 GHz/V * 66.7 uA
localparam real ICP_BASE = 44.0e-6, ICP_STEP = 3.5e-6, GAIN_TARGET = 2.0e9 * 66.7e-6;

function automatic real loop_gain_error(codes_t codes);
  int low = (codes.centre_code >= 4) ? codes.centre_code - 4 : 0;
  int high = (codes.centre_code <= 251) ? codes.centre_code + 4 : 255;
  real slope = (table_hz(codes.band_code, dac_v[high]) - table_hz(codes.band_code, dac_v[low]))
               / (dac_v[high] - dac_v[low]);
  real kvco = slope * model.knob_kvco_scale * model.knob_vco_scale;
  real icp = ICP_BASE + ICP_STEP * codes.gain_code;
  return kvco * icp / GAIN_TARGET - 1.0;
endfunction

// Transmitter: preamble, then PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from an
// all-ones register, with some payload bits flipped. It goes on sending the sequence after
// the payload until tx_stop, so the lane sees data for as long as burst keeps it awake.
// With tx_idle_tail set it idles at zero right after the payload instead, and
// burst_hold_ui keeps burst high that much longer.
bit tx_busy, tx_stop;
bit tx_idle_tail;
real burst_hold_ui;

task automatic transmit(real start, int preamble_bits, int payload_bits, bit long, int flips[$]);
  logic [30:0] state = '1;
  tx_busy = 1'b1;
  tx_stop = 1'b0;
  #(start - $realtime);
  line_on = 1'b1;
  for (int k = 0; k < preamble_bits; k++) begin
    line = (k % 2 == 0);
    #(UI);
  end
  for (int k = 0; k < payload_bits || (!tx_stop && !tx_idle_tail); k++) begin
    bit value = long ? state[30] ^ state[27] : state[6] ^ state[5];
    state = {state[29:0], value};
    foreach (flips[i]) if (flips[i] == k) value = !value;
    line = value;
    #(UI);
  end
  line = 1'b0;
  tx_busy = 1'b0;
endtask

real t_first_edge;

// what one burst showed
typedef struct {
  real wake_delay_ps;       // wake rise after the edge that sampled burst
  real preset_delay_ps;     // preset fall after that edge
  real track_ui;            // track rise after the first preamble edge at the slicers
  real vco_error_hz;        // at the moment preset fell
  int bits;                 // payload bits compared by the bench
  int bit_errors;           // self-synchronised PRBS mismatches among them
  int ones;
  real clk_phase_ps;        // first clk_1g rise after preset fell
  real clk_held_ps;         // the same rise had the VCO held its frequency at preset fall
  bit saw_preset, saw_track;
  int model_acquisition;    // transitions the model's pump took at acquisition gain
  int ready_wait;           // reference cycles the link layer held the burst for ready
} burst_t;

// Transitions that the model's pump took at acquisition gain. The watch wakes on every
// sample, so it runs only while a burst does.
bit gain_watch;
int model_acquisition;

task automatic watch_model_gain();
  bit last = 1'b0;
  while (gain_watch) begin
    @(model.sample_count);
    if (model.sample_kind == 0 || model.sample_kind == 2) begin
      if (preset === 1'b0 && !(model.gear_track || track_force === 1'b1) && model.sample_bit != last)
        model_acquisition++;
      last = model.sample_bit;
    end
  end
endtask

// first clk_1g rise at or after a time, from one rise and the VCO frequency
function automatic real next_rise(real rise, real after);
  real period = 4.0e12 / model.vco_hz;
  return rise + $ceil((after - rise) / period) * period;
endfunction

// The VCO starts at an arbitrary phase, so the bench pulls it by a frequency offset while
// preset is still high to put a clk_1g rise clk_phase_ps after the edge at which preset
// falls. The offset is gone before preset falls, and the pump is off until then.
task automatic rotate_clock(real e1, real clk_phase_ps);
  real rise, shift, window, period;
  @(posedge clk_1g);
  rise = $realtime;
  period = 4.0e12 / model.vco_hz;
  shift = clk_phase_ps - (next_rise(rise, e1) - e1);
  shift -= period * $floor(shift / period + 0.5);
  #100;
  window = e1 - 700.0 - $realtime;
  model.knob_vco_offset_hz = -shift * model.vco_hz / window;
  #(window);
  model.knob_vco_offset_hz = 0.0;
endtask

// Delay, modulo one UI, from the transmitter edges of the preamble to the zero crossings
// that they make at the slicers late in the preamble, after a run of zeros. The crossings,
// not the half-way points of a lone step, are what the edge slicers see, and the two differ
// by a good part of a UI on this channel.
real crossing_delay;

function automatic real preamble_v(real t);
  real v = -model.u_line.step_at(1e-6);
  for (int m = 0; m < 32 && m * UI < t; m++)
    v += ((m % 2 == 1) ? -2.0 : 2.0) * model.u_line.step_at((t - m * UI) * 1e-12);
  return v;
endfunction

task automatic find_crossing_delay();
  real previous = preamble_v(29.0 * UI);
  crossing_delay = -1.0;
  for (real t = 29.0 * UI + 0.25; t < 31.0 * UI; t += 0.25) begin
    real v = preamble_v(t);
    if ((previous < 0.0) != (v < 0.0)) begin
      crossing_delay = t - 29.0 * UI + narvo_model_pkg::line_delay_s * 1e12;
      break;
    end
    previous = v;
  end
  if (crossing_delay < 0.0) $fatal(1, "rtl_bench: no crossing in the preamble");
endtask

// +dump=FILE dumps the logic's switching in the first burst, for the flow's power
string dump_file;
real dump_from, dump_to;
initial if (!$value$plusargs("dump=%s", dump_file)) dump_file = "";

// Raise burst, put the first preamble edge at the slicers arrival_ui after the edge after
// the sampling edge, at a start phase against the edge samples, then drop burst after the
// payload. The link layer's lead is the shortest the sequence allows. A clk_phase_ps of
// zero or more sets where clk_1g rises against that edge.
event burst_go, burst_done;
real burst_arrival_ui, burst_phase_ui, burst_clk_phase_ps;
int burst_payload_bits;
bit burst_long;
int burst_flips[$];
burst_t burst_result;

task automatic send_burst(real arrival_ui, real phase_ui, int payload_bits, bit long,
                          int flips[$], output burst_t result, input real clk_phase_ps = -1.0,
                          input bit settle = 1'b1);
  burst_arrival_ui = arrival_ui;
  burst_phase_ui = phase_ui;
  burst_payload_bits = payload_bits;
  burst_long = long;
  burst_flips = flips;
  burst_clk_phase_ps = clk_phase_ps;
  -> burst_go;
  @(burst_done);
  result = burst_result;
  if (settle) settle_lane();
endtask

// After a burst the sequencer fetches the last errors, counts the VCO at centre over
// 4096 cycles after a 64-cycle settle and moves centre, about 4250 cycles in all.
localparam int SETTLE_LIMIT = 4500;

// A count after the burst that takes centre out of codes 28 to 173 walks the band, with
// up to four coarse counts, a fine count and two gain counts, each after a 256-cycle
// settle and each allowed the engine's three 64-cycle handshake limits and 16 cycles
// to divide and step: 4 * 1280 + 4352 + 2 * 2304 + 7 * 208 = 15536 cycles more.
localparam int WALK_SETTLE_LIMIT = SETTLE_LIMIT + 4 * (256 + 1024) + (256 + 4096) + 2 * (256 + 2048)
                                   + 7 * (3 * 64 + 16);

task automatic settle_lane(input int cycles_allowed = SETTLE_LIMIT);
  logic [31:0] status;
  real limit = $realtime + cycles_allowed * REF_PERIOD;
  forever begin
    reg_read(STATUS, status);
    if (!status[BUSY] || $realtime > limit) break;
    cycles(12);
  end
  check(!status[BUSY], $sformatf("sequencer still busy %0d cycles after a burst", cycles_allowed));
endtask

initial forever begin
  @(burst_go);
  run_burst(burst_arrival_ui, burst_phase_ui, burst_payload_bits, burst_long, burst_flips,
            burst_result, burst_clk_phase_ps);
  -> burst_done;
end

task automatic run_burst(real arrival_ui, real phase_ui, int payload_bits, bit long,
                         int flips[$], output burst_t result, input real clk_phase_ps);
  real e0, e1, target, grid, period, first_edge, payload_start, payload_end, latency, crossing;
  int seed_bits = long ? 31 : 7;
  int errors, compared, ones, track_before;
  case_step = "burst";
  result = '{default: 0};
  rx_bits.delete();
  rx_word_time.delete();
  recording = 1'b1;
  track_before = track_rises;
  latency = model.u_line.half_step_delay() * 1e12;

  // the link layer holds the burst while the lane is not ready
  result.ready_wait = 0;
  forever begin
    @(posedge ref_clk);
    #100;
    if (ready === 1'b1) break;
    result.ready_wait++;
  end
  burst = 1'b1;
  if (dump_file != "") begin
    $dumpfile(dump_file);
    $dumpvars(0, dut);
    dump_from = $realtime;
  end
  @(posedge ref_clk);
  e0 = $realtime;
  e1 = e0 + REF_PERIOD;
  if (clk_phase_ps >= 0.0) rotate_clock(e1, clk_phase_ps);
  #(e1 - 550.0 - $realtime);

  // edge-sample grid of the VCO now running at its trained frequency
  period = (model.vco_hz > 1.0e9) ? 1.0e12 / model.vco_hz : 2.0 * UI;
  grid = model.d0_time * 1e12 + period / 4.0;
  target = e1 + arrival_ui * UI;
  crossing = target - latency + crossing_delay;
  crossing = grid + $floor((crossing - grid) / (period / 2.0) + 0.5) * (period / 2.0) + phase_ui * UI;
  first_edge = crossing - crossing_delay + latency;
  if (first_edge - latency < $realtime + 1.0)
    $fatal(1, "rtl_bench: slicer latency %.0f ps leaves no time to schedule", latency);
  model_acquisition = 0;
  gain_watch = 1'b1;
  fork
    transmit(first_edge - latency, 32, payload_bits, long, flips);
    watch_model_gain();
  join_none

  payload_start = first_edge + 32 * UI;
  payload_end = payload_start + payload_bits * UI;
  #(payload_end + (64 + burst_hold_ui) * UI - $realtime);
  @(posedge ref_clk);
  #100 burst = 1'b0;
  dump_to = $realtime;
  recording = 1'b0;

  // the line goes idle once preset is back
  for (int i = 0; i < 64 && preset !== 1'b1; i++) @(posedge ref_clk);
  tx_stop = 1'b1;
  #(2 * UI);
  tx_stop = 1'b0;

  result.wake_delay_ps = t_wake_rise - e0;
  result.saw_preset = (t_preset_fall > e0);
  result.preset_delay_ps = t_preset_fall - e0;
  result.vco_error_hz = vco_at_preset_fall - 4.0e9;
  result.saw_track = (track_rises > track_before);
  result.track_ui = (t_track_rise - first_edge) / UI;
  t_first_edge = first_edge;
  result.clk_phase_ps = t_clk_after_preset - t_preset_fall;
  // from whichever rise is nearer the fall, because the pump moves the VCO after it
  // and the bench's rotation before it
  if (t_clk_after_preset - t_preset_fall < t_preset_fall - t_clk_before_preset)
    result.clk_held_ps = result.clk_phase_ps;
  else
    result.clk_held_ps = t_clk_before_preset + 4.0e12 / vco_at_preset_fall - t_preset_fall;
  gain_watch = 1'b0;
  result.model_acquisition = model_acquisition;

  // bench PRBS check on words that can hold only payload bits
  errors = 0;
  compared = 0;
  ones = 0;
  foreach (rx_word_time[w]) begin
    if (rx_word_time[w] < payload_start + 96 * UI || rx_word_time[w] > payload_end) continue;
    for (int i = 16 * w; i < 16 * w + 16; i++) begin
      bit expected;
      if (i < seed_bits) continue;
      expected = long ? rx_bits[i - 28] ^ rx_bits[i - 31] : rx_bits[i - 6] ^ rx_bits[i - 7];
      if (rx_bits[i] != expected) errors++;
      if (rx_bits[i]) ones++;
      compared++;
    end
  end
  result.bits = compared;
  result.bit_errors = errors;
  result.ones = ones;

  // one burst is dumped, then the run ends
  if (dump_file != "") begin
    $display("dumped burst from %.0f ps to %.0f ps, %0d bits, %0d errors, %0d ones", dump_from, dump_to,
             compared, errors, ones);
    $dumpflush;
    $finish;
  end
endtask

// a burst that locked: enough payload, balanced, no mismatch
function automatic bit locked(burst_t result);
  return result.bits >= 127 && result.bit_errors == 0 && result.ones > result.bits / 4
         && result.ones < 3 * result.bits / 4;
endfunction

function automatic string burst_text(burst_t result);
  return $sformatf("track %.1f UI, %0d of %0d bits wrong, VCO %.2f MHz at preset fall",
                   result.track_ui, result.bit_errors, result.bits, result.vco_error_hz / 1e6);
endfunction

// sequence timing of one burst: wake on the sampling edge, preset one period later,
// the macro's track 10 to 13 UI after the first preamble edge. A burst that follows the
// last one within its hand-off finds wake still high, so there wake need only be high by then.
localparam real TRACK_EARLIEST_UI = 10.0, TRACK_LATEST_UI = 13.0;

function automatic void check_timing(burst_t result, string label, bit from_sleep = 1'b1);
  if (from_sleep)
    check(result.wake_delay_ps >= 0.0 && result.wake_delay_ps < 500.0,
          $sformatf("%s: wake rose %.0f ps after the sampling edge", label, result.wake_delay_ps));
  else
    check(result.wake_delay_ps < 500.0,
          $sformatf("%s: wake rose %.0f ps after the sampling edge", label, result.wake_delay_ps));
  check(result.saw_preset && result.preset_delay_ps >= REF_PERIOD
        && result.preset_delay_ps < REF_PERIOD + 500.0,
        $sformatf("%s: preset fell %.0f ps after the sampling edge", label, result.preset_delay_ps));
  check(result.saw_track && result.track_ui >= TRACK_EARLIEST_UI && result.track_ui <= TRACK_LATEST_UI,
        result.saw_track ? $sformatf("%s: track rose %.1f UI after the first edge", label, result.track_ui)
                         : $sformatf("%s: track never rose", label));
endfunction

// errors register read, then cleared
task automatic read_errors(output logic [31:0] count);
  reg_read(ERRORS, count);
  reg_write(ERRORS, 32'h0);
endtask
