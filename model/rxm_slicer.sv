`timescale 1ps/1fs
// StrongARM slicer: fixed offset, mismatch knob and trim DAC set the threshold
module rxm_slicer;
  import narvo_model_pkg::*;

  real threshold_v = 0.0;
  real ready_s = 0.0;

  // The characterised offset and trim are the inn - inp at which q flips, as the
  // slicer benches measure them, so they enter the input threshold with a minus sign.
  // A positive code therefore lowers the threshold. The mismatch knob is the input
  // threshold itself.
  function automatic bit decide(real v, real mismatch_v, logic [7:0] trim, real t);
    threshold_v = mismatch_v - slicer_offset_v - trim_threshold_v[$signed(trim) + 128];
    ready_s = t + clk_to_q_s;
    return v > threshold_v;
  endfunction

endmodule
