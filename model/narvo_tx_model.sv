`timescale 1ps/1fs
// Bench transmitter: idle, 1010 preamble (32 UI unless set longer), PRBS7 or PRBS31 payload, jittered edges
module narvo_tx_model (
  output logic line,
  output logic line_on
);
  localparam int PREAMBLE_UI = 32;
  localparam int HISTORY = 65536;

  // settings, read when a burst starts except the jitter, read at every boundary
  real ui_s = 125e-12;
  real first_edge_s = 0.0;
  int  payload_bits = 200;
  int  preamble_ui = PREAMBLE_UI;
  bit  prbs31 = 0;
  real rj_rms_ui = 0.0;
  real sj_amp_uipp = 0.0;
  real sj_freq_hz = 0.0;
  int unsigned seed = 32'h1234_5678;
  // between bursts, a run of zeros as the far end holds it; 0 gives a line at 0 V differential
  bit  idle_zeros = 1;

  // a burst starts when request changes, and cut ends it at the next boundary
  int  request = 0;
  bit  busy = 0;
  bit  cut = 0;
  bit  sent_bits[HISTORY];
  int  sent_count = 0;
  real last_edge_s = 0.0;

  int unsigned noise_state;
  int unsigned prbs_state;
  bit have_spare = 0;
  real spare = 0.0;

  initial begin
    line = 1'b0;
    line_on = idle_zeros;
    noise_state = seed;
  end

  always @(idle_zeros)
    if (!busy) begin
      line = 1'b0;
      line_on = idle_zeros;
    end

  // $realtime copied first, see narvo_rx_model
  function automatic real now_s();
    real picoseconds;
    picoseconds = $realtime;
    return picoseconds * 1e-12;
  endfunction

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller, two normal values per pair of uniforms
  function automatic real gauss();
    real radius, angle;
    if (have_spare) begin
      have_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979 * uniform();
    spare = radius * $sin(angle);
    have_spare = 1;
    return radius * $cos(angle);
  endfunction

  // PRBS7 x^7 + x^6 + 1, PRBS31 x^31 + x^28 + 1, newest bit out
  function automatic bit prbs_next();
    bit next;
    if (prbs31) begin
      next = prbs_state[30] ^ prbs_state[27];
      prbs_state = ((prbs_state << 1) | next) & 32'h7FFF_FFFF;
    end else begin
      next = prbs_state[6] ^ prbs_state[5];
      prbs_state = ((prbs_state << 1) | next) & 32'h7F;
    end
    return next;
  endfunction

  function automatic real jitter_s(real t);
    return ui_s * (rj_rms_ui * gauss() + 0.5 * sj_amp_uipp * $sin(2.0 * 3.14159265358979 * sj_freq_hz * t));
  endfunction

  initial begin : bursts
    int total;
    bit value;
    real nominal, t;
    forever begin
      @(request);
      busy = 1;
      prbs_state = prbs31 ? 32'h7FFF_FFFF : 32'h7F;
      total = preamble_ui + payload_bits;
      cut = 0;
      for (int k = 0; k <= total; k++) begin
        if (cut && k < total) total = k;
        value = k < preamble_ui ? !k[0] : k < total ? prbs_next() : 1'b0;
        nominal = first_edge_s + k * ui_s;
        t = nominal + jitter_s(nominal);
        if (t < last_edge_s + 1e-15) t = last_edge_s + 1e-15;
        if (t < now_s()) t = now_s();
        #((t - now_s()) * 1e12);
        last_edge_s = t;
        if (k == total) begin
          line = 1'b0;
          line_on = idle_zeros;
        end else begin
          line = value;
          line_on = 1'b1;
          sent_bits[sent_count % HISTORY] = value;
          sent_count++;
        end
      end
      busy = 0;
    end
  end

endmodule
