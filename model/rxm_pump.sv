`timescale 1ps/1fs
// Alexander detector and charge pump, as charge into ctrl per decision
module rxm_pump;
  import narvo_model_pkg::*;

  bit last_transition = 0;
  int ups = 0, downs = 0;

  function automatic void restart();
    last_transition = 0;
  endfunction

  // Data bits a then b with edge sample e between them. A decision whose bit
  // pair and the pair before both transition takes the preamble table, because
  // the detector's stale windows act differently on a 1010 stretch.
  function automatic real charge(bit a, bit e, bit b, logic track, logic [3:0] cp_gain, int stuck);
    int index;
    bit transition, preamble, late;
    index = (track ? 16 : 0) + cp_gain;
    transition = a != b;
    preamble = transition && last_transition;
    last_transition = transition;
    if (stuck == 1) return pump_q_late_c[index];
    if (stuck == 2) return pump_q_early_c[index];
    if (!transition) return pump_q_none_c[index];
    late = e == b;
    if (late) ups++;
    else downs++;
    if (preamble) return late ? pump_q_late_pre_c[index] : pump_q_early_pre_c[index];
    return late ? pump_q_late_c[index] : pump_q_early_c[index];
  endfunction

endmodule
