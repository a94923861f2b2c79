`timescale 1ps/1fs
// Transmitter EMF to CTLE output, by superposing the measured step
module rxm_line (
  input logic line, line_on, cal_short
);
  import narvo_model_pkg::*;

  localparam int EDGES = 1024;
  // edges are folded into settled once this far past the end of the step table
  localparam real KEEP_UI = 64.0;

  real edge_time[EDGES];
  int  edge_step[EDGES];
  int  head = 0, count = 0;
  real settled = 0.0;
  int  level = 0;
  real latest = 0.0;

  // EMF in units of the 0.45 V step: idle 0, a one +1, a zero -1
  always @(line or line_on) begin : record
    int next;
    next = !line_on ? 0 : line ? 1 : -1;
    if (next != level) begin
      if (count == EDGES) fold_oldest();
      edge_time[(head + count) % EDGES] = now_s();
      edge_step[(head + count) % EDGES] = next - level;
      count++;
      level = next;
    end
  end

  // $realtime copied first, see narvo_rx_model
  function automatic real now_s();
    real picoseconds;
    picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  function automatic void fold_oldest();
    settled += edge_step[head] * line_step_v[line_step_n - 1];
    head = (head + 1) % EDGES;
    count--;
  endfunction

  function automatic real step_at(real age);
    real position;
    int index;
    if (age <= 0.0) return 0.0;
    position = age / line_step_dt_s;
    index = int'($floor(position));
    if (index >= line_step_n - 1) return line_step_v[line_step_n - 1];
    return line_step_v[index] + (position - index) * (line_step_v[index + 1] - line_step_v[index]);
  endfunction

  // Linear sum x of every edge's step, then y = offset + x - c*x^3. Queries may
  // go back up to KEEP_UI from the latest one, which the eye and edge dumps use.
  function automatic real value_at(real t);
    real x, span;
    int slot;
    if (cal_short) return ctle_offset_v;
    if (t > latest) latest = t;
    span = line_step_n * line_step_dt_s + KEEP_UI * ui_s;
    while (count > 0 && latest - edge_time[head] - line_delay_s > span) fold_oldest();
    x = settled;
    for (int k = 0; k < count; k++) begin
      slot = (head + k) % EDGES;
      x += edge_step[slot] * step_at(t - edge_time[slot] - line_delay_s);
    end
    return ctle_offset_v + x - ctle_cubic_per_v2 * x * x * x;
  endfunction

  // time for the step to reach half its final value, from the EMF edge
  function automatic real half_step_delay();
    real half;
    half = line_step_v[line_step_n - 1] / 2;
    for (int k = 1; k < line_step_n; k++)
      if (line_step_v[k] >= half)
        return line_delay_s + line_step_dt_s * (k - 1 + (half - line_step_v[k - 1]) /
                                                (line_step_v[k] - line_step_v[k - 1]));
    return line_delay_s;
  endfunction

endmodule
