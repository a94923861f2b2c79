`timescale 1ps/1fs
// Vertical margin scan on the two data slicers
//
// Both data trims step together away from their calibrated codes, one code a
// step, and each step dwells 64 words (1024 bits) on the PRBS checker. We go up
// until a dwell sees errors, then down from the calibrated codes, and report the
// last error-free offsets. A step that would take either trim past -128 or +127
// ends that direction and sets clipped. A scan is refused unless the checker is
// locked, and any dwell that checked fewer than 64 words, or a burst that ends
// first, fails it with short set. The calibrated codes come back as soon as the
// scan stops, because the sequencer keeps them and we only override them.
module rx_margin_scan #(
  parameter int LOCK_WAIT = 64
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        allowed,
  input  logic        checker_locked,
  input  logic [7:0]  cal_d0,
  input  logic [7:0]  cal_d180,
  output logic        active,
  output logic [7:0]  scan_d0,
  output logic [7:0]  scan_d180,
  output logic        measure_start,
  output logic        measure_abort,
  input  logic        measure_busy,
  input  logic        measure_done,
  input  logic        measure_ok,
  input  logic        measure_full,
  input  logic [15:0] measure_errors,
  output logic [7:0]  scan_low,
  output logic [7:0]  scan_high,
  output logic        clipped,
  output logic        refused,
  output logic        short
);
  typedef enum logic [1:0] {IDLE, STEP, DWELL} state_t;

  state_t            state;
  logic              pending, upward;
  logic [6:0]        lock_timer;
  logic signed [7:0] offset, last_good, high_found;
  logic signed [8:0] next, next_d0, next_d180;
  logic              in_range, scan_clk, scan_open;

  assign next      = upward ? {last_good[7], last_good} + 9'sd1 : {last_good[7], last_good} - 9'sd1;
  assign next_d0   = $signed({cal_d0[7], cal_d0}) + next;
  assign next_d180 = $signed({cal_d180[7], cal_d180}) + next;
  assign in_range  = next_d0 >= -9'sd128 && next_d0 <= 9'sd127 && next_d180 >= -9'sd128 && next_d180 <= 9'sd127;

  assign scan_d0   = cal_d0 + offset;
  assign scan_d180 = cal_d180 + offset;

  assign measure_abort = active && !allowed;

  // Outside a scan and its request every register holds, so the clock is gated
  // there (and open in reset).
  assign scan_open = start || pending || state != IDLE || measure_start || lock_timer != '0 || !rst_n;

  rx_clock_gate u_gate (.clk(ref_clk), .enable(scan_open), .clk_gated(scan_clk));

  always_ff @(posedge scan_clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      pending       <= 1'b0;
      active        <= 1'b0;
      upward        <= 1'b1;
      lock_timer    <= '0;
      offset        <= '0;
      last_good     <= '0;
      high_found    <= '0;
      scan_low      <= '0;
      scan_high     <= '0;
      clipped       <= 1'b0;
      refused       <= 1'b0;
      short         <= 1'b0;
      measure_start <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      if (start) pending <= 1'b1;

      // The checker needs a few words of the burst to lock, so a scan that
      // waited for the burst gets LOCK_WAIT cycles of it before it is refused.
      if (state == IDLE && pending && allowed && !checker_locked)
        lock_timer <= lock_timer + 7'd1;
      else lock_timer <= '0;

      case (state)
        IDLE:
          if (pending && allowed && checker_locked && !measure_busy) begin
            pending   <= 1'b0;
            active    <= 1'b1;
            upward    <= 1'b1;
            offset    <= '0;
            last_good <= '0;
            clipped   <= 1'b0;
            refused   <= 1'b0;
            short     <= 1'b0;
            state     <= STEP;
          end else if (pending && allowed && !checker_locked && lock_timer == 7'(LOCK_WAIT)) begin
            pending <= 1'b0;
            clipped <= 1'b0;
            refused <= 1'b1;
            short   <= 1'b0;
          end
        STEP:
          if (!allowed) begin
            active <= 1'b0;
            offset <= '0;
            short  <= 1'b1;
            state  <= IDLE;
          end else if (!in_range) begin
            // end of the trim range: stop here, never wrap
            clipped <= 1'b1;
            if (upward) begin
              high_found <= last_good;
              upward     <= 1'b0;
              last_good  <= '0;
              offset     <= '0;
            end else begin
              scan_high <= high_found;
              scan_low  <= last_good;
              active    <= 1'b0;
              offset    <= '0;
              state     <= IDLE;
            end
          end else if (!measure_busy) begin
            offset        <= next[7:0];
            measure_start <= 1'b1;
            state         <= DWELL;
          end
        DWELL:
          if (!allowed || (measure_done && !(measure_ok && measure_full))) begin
            // too few words checked: no result, and the calibrated codes return
            active <= 1'b0;
            offset <= '0;
            short  <= 1'b1;
            state  <= IDLE;
          end else if (measure_done) begin
            if (measure_errors == '0) begin
              last_good <= offset;
              state     <= STEP;
            end else if (upward) begin
              high_found <= last_good;
              upward     <= 1'b0;
              last_good  <= '0;
              offset     <= '0;
              state      <= STEP;
            end else begin
              scan_high <= high_found;
              scan_low  <= last_good;
              active    <= 1'b0;
              offset    <= '0;
              state     <= IDLE;
            end
          end
        default: state <= IDLE;
      endcase
    end
endmodule
