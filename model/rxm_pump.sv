`timescale 1ps/1fs
// Alexander detector and charge pump, as charge into ctrl per decision
module rxm_pump;
  import narvo_model_pkg::*;

  // PRBS7 holds at most seven transitions in a row and seven equal bits, so a
  // longer run of transitions, or one that follows a longer quiet stretch,
  // is taken as a 1010 preamble
  localparam int PREAMBLE_RUN = 8;
  // The detector holds DN low through an RC filter once one half has seen equal
  // data with its edge sample apart for 0.17 to 0.46 ns (ff to ss), about one
  // half-rate cycle, so the second such decision of a half is taken as UP alone.
  localparam int BREAKER_CYCLES = 2;

  int run = 0, quiet = PREAMBLE_RUN;
  bit opening = 1;
  int invalid[2] = '{0, 0};
  int ups = 0, downs = 0;

  function automatic void restart();
    run = 0;
    quiet = PREAMBLE_RUN;
    opening = 1;
    invalid = '{0, 0};
  endfunction

  // Data bits a then b with edge sample e between them. The detector's stale
  // windows put more charge into a transition that follows a transition, so
  // the PRBS7 charges are fitted apart for a transition alone and one after a
  // transition. A preamble takes its own table, fitted over the whole 1010
  // stretch from its first edge.
  function automatic real charge(bit a, bit e, bit b, logic track, logic [3:0] cp_gain, int stuck, int half);
    int index;
    bit late;
    index = (track ? 16 : 0) + cp_gain;
    if (a != b) begin
      if (run == 0) opening = quiet >= PREAMBLE_RUN;
      run++;
      quiet = 0;
    end else begin
      run = 0;
      quiet++;
    end
    if (stuck == 1) return pump_q_late_c[index];
    if (stuck == 2) return pump_q_early_c[index];
    // equal data with the edge sample apart: the data slicers on the crossings, half a UI off
    invalid[half] = (run == 0 && e != a) ? invalid[half] + 1 : 0;
    if (invalid[half] >= BREAKER_CYCLES) return pump_q_late_c[index];
    if (run == 0) return pump_q_none_c[index];
    late = e == b;
    if (late) ups++;
    else downs++;
    if (opening || run >= PREAMBLE_RUN) return late ? pump_q_late_pre_c[index] : pump_q_early_pre_c[index];
    if (run >= 2) return late ? pump_q_late_after_c[index] : pump_q_early_after_c[index];
    return late ? pump_q_late_c[index] : pump_q_early_c[index];
  endfunction

endmodule
