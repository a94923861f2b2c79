`timescale 1ps/1fs
// Parameters of the real-number model, loaded once from the +params file
package narvo_model_pkg;

  localparam int STEP_MAX = 4096;
  localparam int GRID_MAX = 64;
  localparam int KEYS = 34;

  real ui_s, vdd_v, temp_c, res_scale, cap_scale, wire_scale;
  real line_delay_s, line_step_dt_s, ctle_offset_v, ctle_cubic_per_v2;
  real slicer_offset_v, clk_to_q_s;
  real loop_r_ohm, loop_c1_f, ctrl_cap_f, loop_delay_s, preset_tau_s;
  real vco_supply_slope, vco_temp_slope_per_c, divider_delay_s, channel_loss_db, gear_latency_s;

  real line_step_v[STEP_MAX];
  int  line_step_n;
  real trim_threshold_v[256];
  real pump_q_late_c[32], pump_q_early_c[32], pump_q_none_c[32];
  real pump_q_late_after_c[32], pump_q_early_after_c[32];
  real pump_q_late_pre_c[32], pump_q_early_pre_c[32];
  real vco_ctrl_v[GRID_MAX];
  int  vco_grid_n;
  real vco_freq_hz[16*GRID_MAX];
  real dac_v[256];

  bit loaded = 0;

  // key names in file order; count[k] values seen, top[k] highest index + 1
  string names[KEYS] = '{
    "ui_s", "vdd_v", "temp_c", "res_scale", "cap_scale", "wire_scale",
    "line_delay_s", "line_step_dt_s", "line_step_v", "ctle_offset_v", "ctle_cubic_per_v2",
    "slicer_offset_v", "trim_threshold_v", "clk_to_q_s",
    "pump_q_late_c", "pump_q_early_c", "pump_q_none_c", "pump_q_late_pre_c", "pump_q_early_pre_c",
    "loop_r_ohm", "loop_c1_f", "ctrl_cap_f", "loop_delay_s", "preset_tau_s",
    "vco_ctrl_v", "vco_freq_hz", "vco_supply_slope", "vco_temp_slope_per_c",
    "divider_delay_s", "dac_v", "channel_loss_db", "gear_latency_s",
    "pump_q_late_after_c", "pump_q_early_after_c"};
  // expected count, 0 for a table of any length
  int sizes[KEYS] = '{1, 1, 1, 1, 1, 1, 1, 1, 0, 1, 1, 1, 256, 1, 32, 32, 32, 32, 32,
                      1, 1, 1, 1, 1, 0, 0, 1, 1, 1, 256, 1, 1, 32, 32};
  int limits[KEYS] = '{1, 1, 1, 1, 1, 1, 1, 1, STEP_MAX, 1, 1, 1, 256, 1, 32, 32, 32, 32, 32,
                       1, 1, 1, 1, 1, GRID_MAX, 16*GRID_MAX, 1, 1, 1, 256, 1, 1, 32, 32};

  function automatic void store(int key, int index, real value);
    case (key)
      0: ui_s = value;
      1: vdd_v = value;
      2: temp_c = value;
      3: res_scale = value;
      4: cap_scale = value;
      5: wire_scale = value;
      6: line_delay_s = value;
      7: line_step_dt_s = value;
      8: line_step_v[index] = value;
      9: ctle_offset_v = value;
      10: ctle_cubic_per_v2 = value;
      11: slicer_offset_v = value;
      12: trim_threshold_v[index] = value;
      13: clk_to_q_s = value;
      14: pump_q_late_c[index] = value;
      15: pump_q_early_c[index] = value;
      16: pump_q_none_c[index] = value;
      17: pump_q_late_pre_c[index] = value;
      18: pump_q_early_pre_c[index] = value;
      19: loop_r_ohm = value;
      20: loop_c1_f = value;
      21: ctrl_cap_f = value;
      22: loop_delay_s = value;
      23: preset_tau_s = value;
      24: vco_ctrl_v[index] = value;
      25: vco_freq_hz[index] = value;
      26: vco_supply_slope = value;
      27: vco_temp_slope_per_c = value;
      28: divider_delay_s = value;
      29: dac_v[index] = value;
      30: channel_loss_db = value;
      31: gear_latency_s = value;
      32: pump_q_late_after_c[index] = value;
      default: pump_q_early_after_c[index] = value;
    endcase
  endfunction

  task automatic load_params(string file);
    int fd, got, index, key, number;
    int count[KEYS], top[KEYS];
    string text, name;
    real value;

    foreach (count[k]) begin
      count[k] = 0;
      top[k] = 0;
    end
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "narvo_rx_model: cannot open parameter file '%s'", file);
    number = 0;
    while (!$feof(fd)) begin
      text = "";
      void'($fgets(text, fd));
      number++;
      if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
      got = $sscanf(text, "%s %d %g", name, index, value);
      if (got != 3) $fatal(1, "narvo_rx_model: %s line %0d garbled: %s", file, number, text);
      key = -1;
      for (int k = 0; k < KEYS; k++)
        if (names[k] == name) key = k;
      if (key < 0) $fatal(1, "narvo_rx_model: %s line %0d: unknown key %s", file, number, name);
      if (index < 0 || index >= limits[key])
        $fatal(1, "narvo_rx_model: %s line %0d: %s index %0d out of range", file, number, name, index);
      store(key, index, value);
      count[key]++;
      if (index + 1 > top[key]) top[key] = index + 1;
    end
    $fclose(fd);

    // every key complete, tables without gaps
    for (int k = 0; k < KEYS; k++) begin
      if (count[k] == 0) $fatal(1, "narvo_rx_model: %s lacks %s", file, names[k]);
      if (count[k] != top[k] || (sizes[k] != 0 && count[k] != sizes[k]))
        $fatal(1, "narvo_rx_model: %s holds %0d values of %s", file, count[k], names[k]);
    end
    line_step_n = count[8];
    vco_grid_n = count[24];
    if (count[25] != 16 * vco_grid_n)
      $fatal(1, "narvo_rx_model: %0d VCO frequencies for %0d ctrl points", count[25], vco_grid_n);
    if (ui_s <= 0 || line_step_dt_s <= 0 || loop_c1_f <= 0 || preset_tau_s <= 0)
      $fatal(1, "narvo_rx_model: %s has a UI, step spacing, C1 or preset time that is not positive", file);
    if (gear_latency_s < 0)
      $fatal(1, "narvo_rx_model: %s has a negative gear timer latency", file);
    loaded = 1;
  endtask

endpackage
