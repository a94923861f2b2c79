`timescale 1ps/1fs
// Loop filter (R in series with C1) and ring VCO
module rxm_vco;
  import narvo_model_pkg::*;

  localparam int PULSES = 64;
  localparam real NEVER = 1.0;

  real vc1 = 0.0;
  real current = 0.0;
  real last_s = 0.0;

  // pump pulses, one UI long each, queued in time order
  real start_time[PULSES], start_current[PULSES];
  real stop_time[PULSES], stop_current[PULSES];
  int  start_head = 0, start_count = 0, stop_head = 0, stop_count = 0;

  function automatic void clear();
    start_count = 0;
    stop_count = 0;
    current = 0.0;
  endfunction

  function automatic void push(real t, real charge);
    int slot;
    if (start_count == PULSES || stop_count == PULSES) $fatal(1, "rxm_vco: pump pulse queue full");
    slot = (start_head + start_count) % PULSES;
    start_time[slot] = t;
    start_current[slot] = charge / ui_s;
    start_count++;
    slot = (stop_head + stop_count) % PULSES;
    stop_time[slot] = t + ui_s;
    stop_current[slot] = charge / ui_s;
    stop_count++;
  endfunction

  function automatic real next_time();
    real t;
    t = NEVER;
    if (start_count > 0 && start_time[start_head] < t) t = start_time[start_head];
    if (stop_count > 0 && stop_time[stop_head] < t) t = stop_time[stop_head];
    return t;
  endfunction

  // C1 follows the DAC through the preset switch, and the pump is off meanwhile
  function automatic void settle(real now, logic preset, real dac);
    real dt;
    dt = now - last_s;
    last_s = now;
    if (preset) begin
      vc1 = dac + (vc1 - dac) * $exp(-dt / preset_tau_s);
      clear();
    end
  endfunction

  // a pulse's charge lands on C1 at its end, its current through R meanwhile
  function automatic void fire(real now);
    while (start_count > 0 && start_time[start_head] <= now) begin
      current += start_current[start_head];
      start_head = (start_head + 1) % PULSES;
      start_count--;
    end
    while (stop_count > 0 && stop_time[stop_head] <= now) begin
      current -= stop_current[stop_head];
      vc1 += stop_current[stop_head] * ui_s / loop_c1_f;
      stop_head = (stop_head + 1) % PULSES;
      stop_count--;
    end
    if (start_count == 0 && stop_count == 0) current = 0.0;
  endfunction

  function automatic real ctrl();
    return vc1 + loop_r_ohm * current;
  endfunction

  function automatic real table_hz(int band, real v);
    int base, n;
    n = vco_grid_n;
    base = band * n;
    if (v <= vco_ctrl_v[0]) return vco_freq_hz[base];
    for (int k = 1; k < n; k++)
      if (v <= vco_ctrl_v[k])
        return vco_freq_hz[base + k - 1] + (v - vco_ctrl_v[k - 1]) / (vco_ctrl_v[k] - vco_ctrl_v[k - 1]) *
               (vco_freq_hz[base + k] - vco_freq_hz[base + k - 1]);
    return vco_freq_hz[base + n - 1];
  endfunction

  // f = (4 GHz + s*(table - 4 GHz)) * scale * (1 + supply) * (1 + temperature) + offset
  function automatic real frequency(int band, real v, real kvco_scale, real scale, real vdd_rel,
                                    real temp_delta, real offset_hz);
    real f;
    f = 4.0e9 + kvco_scale * (table_hz(band, v) - 4.0e9);
    f *= scale * (1.0 + vco_supply_slope * vdd_rel) * (1.0 + vco_temp_slope_per_c * temp_delta);
    f += offset_hz;
    return f > 1.0e8 ? f : 1.0e8;
  endfunction

endmodule
