`timescale 1ps/1fs
// Real-number model of the Narvo lane. One process walks the VCO phase in real
// time and takes a data then an edge sample every half VCO period (D0, E90,
// D180, E270). Each Alexander decision queues a pump pulse loop_delay_s after
// its edge sample, and the pulse moves ctrl and so the VCO frequency. The gear
// timer raises track from the D0 and D180 decisions as the macro's does.
module narvo_rx_model (
  input  logic       wake, preset, cal_short,
  input  logic [2:0] gear_at,
  input  logic       track_force,
  output logic       track,
  input  logic [3:0] band,
  input  logic [7:0] centre,
  input  logic [3:0] cp_gain,
  input  logic [7:0] trim_d0, trim_d180, trim_e90, trim_e270,
  output logic [7:0] data, edges,
  output logic       clk_1g,
  output logic       clk_count,
  input  logic       line, line_on
);
  import narvo_model_pkg::*;

  // bench knobs
  real knob_vdd_rel = 0.0;
  real knob_temp_delta_c = 0.0;
  real knob_vco_scale = 1.0;
  real knob_kvco_scale = 1.0;
  real knob_vco_offset_hz = 0.0;
  real knob_offset_d0_v = 0.0, knob_offset_d180_v = 0.0;
  real knob_offset_e90_v = 0.0, knob_offset_e270_v = 0.0;
  int  knob_pd_stuck = 0;
  // UP charge over DN charge minus one, split evenly between the two
  real knob_pump_mismatch = 0.0;
  // data that D0 and D180 hand on is read this far after their clock
  real knob_data_offset_ui = 0.0;

  // observation: the last sample of any kind, counted
  real d0_time = 0.0;
  real ctrl_v = 0.0;
  real vco_hz = 0.0;
  real sample_time = 0.0;
  int  sample_kind = 0;
  real sample_v = 0.0;
  bit  sample_bit = 0;
  int  sample_count = 0;

  localparam real SLEEP_TICK_PS = 1000.0;
  localparam real NEVER = 1.0;

  // Gear timer (rxm_gear): track rises its own latency after the decision from
  // which it is due. preset clears it at once.
  rxm_gear u_gear ();
  logic gear_track = 1'b0;
  real  gear_due = NEVER;

  assign track = gear_track | track_force;

  function automatic void gear_clear();
    gear_track = 1'b0;
    gear_due = NEVER;
    u_gear.clear();
  endfunction

  always @(posedge preset) gear_clear();

  function automatic void gear_decide(bit d0, bit d180, real now);
    if (preset) begin
      gear_clear();
      return;
    end
    if (gear_track || gear_due < NEVER) return;
    if (u_gear.decide(d0, d180, gear_at)) gear_due = now + gear_latency_s;
  endfunction

  // Copy $realtime to a variable before scaling it, because Verilator 5.046
  // drops its fraction inside a product. Each module keeps its own copy
  // because Icarus rejects $realtime inside a package.
  function automatic real now_s();
    real picoseconds;
    picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  // A read ahead of the clock must stay inside the line's bulk delay, because an
  // edge the transmitter has not yet sent is missing from the line's sum.
  function automatic real data_offset_s();
    real offset;
    offset = knob_data_offset_ui * ui_s;
    if (offset >= line_delay_s)
      $fatal(1, "narvo_rx_model: data sampling offset %0.3f UI reaches past the line delay", knob_data_offset_ui);
    return offset;
  endfunction

  rxm_line   u_line (.line(line), .line_on(line_on), .cal_short(cal_short));
  rxm_slicer u_d0 ();
  rxm_slicer u_e90 ();
  rxm_slicer u_d180 ();
  rxm_slicer u_e270 ();
  rxm_pump   u_pump ();
  rxm_vco    u_vco ();
  rxm_deser  u_deser (.data(data), .edges, .clk_1g(clk_1g), .clk_count(clk_count));

  function automatic real frequency();
    return u_vco.frequency(band, u_vco.ctrl(), knob_kvco_scale, knob_vco_scale, knob_vdd_rel,
                           knob_temp_delta_c, knob_vco_offset_hz);
  endfunction

  function automatic bit slice(int kind, real v, real t);
    case (kind)
      0: return u_d0.decide(v, knob_offset_d0_v, trim_d0, t);
      1: return u_e90.decide(v, knob_offset_e90_v, trim_e90, t);
      2: return u_d180.decide(v, knob_offset_d180_v, trim_d180, t);
      default: return u_e270.decide(v, knob_offset_e270_v, trim_e270, t);
    endcase
  endfunction

  initial begin : walk
    string file;
    real now, next, sample_at, f, phase_left, charge, ready;
    int kind;
    bit running, bit_now, data_bit, last_data, last_edge, have_data, last_d0;
    real edge_at, elapsed;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "narvo_rx_model: no +params=FILE");
    load_params(file);
    running = 0;
    have_data = 0;
    kind = 0;
    phase_left = 0.0;
    edge_at = 0.0;
    last_data = 0;
    last_edge = 0;
    last_d0 = 0;
    now = now_s();

    forever begin
      // asleep: C1 follows the DAC, no clocks
      if (wake !== 1'b1) begin
        running = 0;
        u_deser.restart();
        #(SLEEP_TICK_PS);
        now = now_s();
        u_vco.settle(now, preset, dac_v[centre]);
        ctrl_v = u_vco.ctrl();
        vco_hz = 0.0;
        continue;
      end
      if (!running) begin
        running = 1;
        now = now_s();
        u_vco.settle(now, preset, dac_v[centre]);
        kind = 0;
        phase_left = 0.25;
        have_data = 0;
        u_vco.clear();
        u_pump.restart();
      end

      // next event: a sample, a pump pulse edge or a deserialiser output
      f = frequency();
      vco_hz = f;
      sample_at = now + phase_left / f;
      next = sample_at;
      if (u_vco.next_time() < next) next = u_vco.next_time();
      if (u_deser.next_time() < next) next = u_deser.next_time();
      if (gear_due < next) next = gear_due;
      if (next < now) next = now;
      #((next - now) * 1e12);

      // The delay is rounded to 1 fs, so we take the event's own time when
      // the simulator stops short of it, to avoid a run of zero delays.
      elapsed = now_s();
      if (elapsed < next && next - elapsed < 2e-15) elapsed = next;
      phase_left -= f * (elapsed - now);
      now = elapsed;
      u_vco.settle(now, preset, dac_v[centre]);
      u_vco.fire(now);
      u_deser.fire(now);
      if (now >= gear_due) begin
        gear_track = 1'b1;
        gear_due = NEVER;
      end
      ctrl_v = u_vco.ctrl();
      if (next < sample_at || wake !== 1'b1) continue;

      // sample and decide
      sample_v = u_line.value_at(now);
      bit_now = slice(kind, sample_v, now);

      // With an offset, the data slicers hand on a second read off the clock,
      // while the detector and the gear timer keep the read at the clock's own
      // instant, so the clock is recovered as in normal operation.
      data_bit = bit_now;
      if (!kind[0] && knob_data_offset_ui != 0.0) begin
        sample_v = u_line.value_at(now + data_offset_s());
        data_bit = slice(kind, sample_v, now);
      end
      u_deser.take(kind, data_bit, now);
      if (kind == 0) begin
        d0_time = now;
        last_d0 = bit_now;
      end
      if (kind == 2) gear_decide(last_d0, bit_now, now);
      if (kind == 1 || kind == 3) begin
        last_edge = bit_now;
        edge_at = now;
      end else begin
        // Alexander decision on last data, edge, this data
        if (have_data && !preset) begin
          charge = u_pump.charge(last_data, last_edge, bit_now, gear_track | track_force, cp_gain,
                                 knob_pd_stuck, kind == 2 ? 0 : 1);
          charge *= charge > 0.0 ? 1.0 + 0.5 * knob_pump_mismatch : 1.0 - 0.5 * knob_pump_mismatch;
          ready = now + clk_to_q_s;
          u_vco.push(edge_at + loop_delay_s > ready ? edge_at + loop_delay_s : ready, charge);
        end
        last_data = bit_now;
        have_data = 1;
      end
      sample_time = now;
      sample_kind = kind;
      sample_bit = data_bit;
      sample_count++;
      kind = (kind + 1) % 4;
      phase_left += 0.25;
    end
  end

`ifndef __ICARUS__
  // track is low whenever preset is high
  a_track_clear: assert property (@(posedge clk_1g) preset |-> !track);
`endif

endmodule
