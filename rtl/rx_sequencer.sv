`timescale 1ps/1fs
// Sequencer: bring-up, burst timing, centre moves and re-centring
//
// Bring-up searches the band, centres the DAC, trains the pump gain from a Kvco
// measurement and calibrates the four slicer offsets, with every count made by the
// measurement engine. In a burst, the edge that samples burst high raises wake and
// the next drops preset, whatever the sequencer was doing after the last burst.
// Centre follows the burst's net votes while the burst runs and once more when it
// ends, and in a long sleep we re-centre against ref_clk. A move past an end of
// the DAC walks to the adjacent band.
module rx_sequencer (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        burst,
  // control
  input  logic        start,
  input  logic        sleep,
  input  logic        recentre_enable,
  input  logic [15:0] recentre_period,
  input  logic [15:0] timeout,
  input  logic        scan_active,
  // register writes
  input  logic        write_band,
  input  logic        write_centre,
  input  logic        write_cp_gain,
  input  logic [3:0]  write_trim,
  input  logic [7:0]  write_data,
  // macro controls and codes
  output logic        wake,
  output logic        preset,
  output logic        pump_run,
  output logic        cal_short,
  output logic [3:0]  band,
  output logic [7:0]  centre,
  output logic [3:0]  cp_gain,
  output logic [7:0]  trim_d0,
  output logic [7:0]  trim_d180,
  output logic [7:0]  trim_e90,
  output logic [7:0]  trim_e270,
  // status
  output logic [6:0]  status,      // busy, unreachable, offset_range, offset, centring and band time-outs, done
  output logic        irq_event,
  output logic        in_burst,
  // measurement engine
  output logic        measure_start,
  output logic [1:0]  measure_mode,
  output logic [1:0]  measure_slicer,
  output logic [12:0] measure_window,
  output logic [8:0]  measure_settle,
  output logic        measure_abort,
  input  logic        measure_busy,
  input  logic        measure_done,
  input  logic        measure_ok,
  input  logic [19:0] measure_result
);
  // measurement modes
  localparam logic [1:0] FREQ = 2'd0, ONES = 2'd1, VOTES = 2'd3;

  // timing, in reference cycles
  localparam logic [8:0]  SETTLE_VCO  = 9'd256;   // after any band or centre change, and after wake
  localparam logic [8:0]  SETTLE_TRIM = 9'd8;
  localparam logic [12:0] WINDOW_COARSE = 13'd1024;
  localparam logic [12:0] WINDOW_GAIN   = 13'd2048;
  localparam logic [12:0] WINDOW_FINE   = 13'd4096;
  localparam logic [12:0] WINDOW_ONES   = 13'd32;   // the counter takes the first 16 clk_1g cycles
  localparam logic [12:0] WINDOW_VOTES  = 13'd4;

  // targets in word-clock (VCO/8) counts
  localparam logic [15:0] TARGET_COARSE = 16'd2048;
  localparam logic [15:0] TARGET_FINE   = 16'd8192;
  localparam logic [15:0] BAND_REACH    = 16'd163;    // 8 % of 2048

  // Kvco in units of 1/(8*2048*4 ns) = 15.26 kHz per DAC code. A count over 2048
  // reference cycles across 64 codes gives it directly.
  localparam logic [15:0] KVCO_RESET = 16'd180;       // 2 GHz/V at the design DAC step
  // Kvco*Icp target: counts(64 codes, 2048 cycles) * Icp in half uA at 2 GHz/V and 66.7 uA,
  // the acquisition current of a 0.04-UI step with R = 1.2 kohm
  localparam logic [23:0] GAIN_TARGET = 24'd23999;

  localparam logic [7:0]  SQUELCH = 8'd3;             // data slicers sit above balance so idle reads 0
  localparam logic [19:0] MAJORITY = 20'd32;          // ones of 64 decisions

  typedef enum logic [4:0] {
    SLEEP, BURST_ARM, BURST, BURST_END, BURST_VOTES, MOVE_DIVIDE, MOVE_APPLY,
    BAND, BAND_WAIT, SAR, SAR_WAIT, FINE, FINE_WAIT, GAIN, GAIN_WAIT, GAIN_PICK,
    OFFSET, OFFSET_WAIT, NEXT_SLICER, DONE, FAIL, RECENTRE, RECENTRE_WAIT
  } state_t;

  typedef enum logic [1:0] {STEP_BAND, STEP_CENTRE, STEP_OFFSET} step_t;

  state_t state;
  step_t  step;

  // status
  logic done, band_timeout, centre_timeout, offset_timeout, offset_range, unreachable;
  logic trained, start_pending;

  // search
  logic [7:0]  code;
  logic [2:0]  bit_index;
  logic        second, check_end, first_trim, walking, walk_up, walk_pending;
  logic [15:0] count_first, best_error;
  logic [3:0]  best_band, saved_band;
  logic [7:0]  saved_centre;
  logic [1:0]  slicer;
  logic [15:0] step_timer, recentre_timer;

  // loop gain
  logic [15:0] kvco;
  logic [23:0] gain_product, gain_best_error;
  logic [3:0]  gain_index, gain_best;

  // moves
  logic                divide_start, divide_done;
  logic signed [26:0]  numerator, vote_numerator;
  logic signed [9:0]   quotient;
  logic signed [10:0]  moved, base_moved;
  logic [7:0]          centre_base;
  logic                polling, poll_moving;

  // helpers
  logic [15:0] count, count_error_coarse, count_error_fine, first_error_fine;
  logic [7:0]  trial, code_next, gain_low;
  logic        count_low, high_wins, ones_high, bringup, timed_out;
  logic signed [16:0] delta;
  logic [23:0] gain_error;
  logic [7:0]  squelched, offset_code, fine_pick;
  logic [15:0] fine_count;
  logic        pinned;

  assign count = measure_result[15:0];

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    return a > b ? a - b : b - a;
  endfunction

  always_comb begin
    count_error_coarse = distance(count, TARGET_COARSE);
    count_error_fine   = distance(count, TARGET_FINE);
    first_error_fine   = distance(count_first, TARGET_FINE);
    count_low  = count < TARGET_COARSE;
    high_wins  = count_error_fine < first_error_fine;
    ones_high  = measure_result > MAJORITY;
    trial      = code | (8'd1 << bit_index);
    code_next  = count_low ? trial : code;
    gain_low   = code < 8'd32 ? 8'd0 : code > 8'd223 ? 8'd191 : code - 8'd32;
    delta      = $signed({1'b0, count_first}) - $signed({1'b0, count});
    gain_error = gain_product > GAIN_TARGET ? gain_product - GAIN_TARGET : GAIN_TARGET - gain_product;
    case (state)
      BAND, BAND_WAIT, SAR, SAR_WAIT, FINE, FINE_WAIT, GAIN, GAIN_WAIT, GAIN_PICK,
      OFFSET, OFFSET_WAIT, NEXT_SLICER: bringup = !walking;
      default:                          bringup = 1'b0;
    endcase
    timed_out  = bringup && step_timer >= timeout;
    // fine pick and whether the walk is still pinned at the end it heads for
    fine_pick  = second && high_wins ? code + 8'd1 : code;
    fine_count = !second ? count : high_wins ? count : count_first;
    pinned     = walk_up ? fine_pick == 8'd255 && fine_count < TARGET_FINE
                         : fine_pick == 8'd0 && fine_count > TARGET_FINE;
    // The search runs on an offset-binary threshold code, higher meaning a higher
    // threshold. The slicer's trim lowers its threshold as the code rises, so the code
    // sent is the inverse, x ^ 8'h7F, and the idle squelch moves it down.
    offset_code = ones_high ? trial : code;
    squelched   = (offset_code >= 8'd253 ? 8'hFF : offset_code + SQUELCH) ^ 8'h7F;
    // one tracking-gain vote moves the VCO 18 units of 15.26 kHz
    vote_numerator = ($signed({{7{measure_result[19]}}, measure_result}) <<< 4)
                   + ($signed({{7{measure_result[19]}}, measure_result}) <<< 1);
    base_moved     = $signed({3'b000, centre_base}) + 11'(quotient);
  end

  assign status   = {(state != SLEEP && state != BURST_ARM && state != BURST) || scan_active,
                     unreachable, offset_range, offset_timeout, centre_timeout, band_timeout, done};
  assign in_burst = (state == BURST);

  rx_divide u_divide (
    .ref_clk, .rst_n, .start(divide_start), .numerator, .denominator(kvco),
    .done(divide_done), .quotient
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= SLEEP;
      step            <= STEP_BAND;
      wake            <= 1'b0;
      preset          <= 1'b1;
      pump_run        <= 1'b0;
      cal_short       <= 1'b0;
      band            <= 4'd8;
      centre          <= 8'd128;
      cp_gain         <= 4'd6;
      trim_d0         <= '0;
      trim_d180       <= '0;
      trim_e90        <= '0;
      trim_e270       <= '0;
      done            <= 1'b0;
      band_timeout    <= 1'b0;
      centre_timeout  <= 1'b0;
      offset_timeout  <= 1'b0;
      offset_range    <= 1'b0;
      unreachable     <= 1'b0;
      trained         <= 1'b0;
      start_pending   <= 1'b0;
      irq_event       <= 1'b0;
      code            <= '0;
      bit_index       <= '0;
      second          <= 1'b0;
      check_end       <= 1'b0;
      first_trim      <= 1'b0;
      walking         <= 1'b0;
      walk_up         <= 1'b0;
      walk_pending    <= 1'b0;
      count_first     <= '0;
      best_error      <= '0;
      best_band       <= '0;
      saved_band      <= '0;
      saved_centre    <= '0;
      slicer          <= '0;
      step_timer      <= '0;
      recentre_timer  <= '0;
      kvco            <= KVCO_RESET;
      gain_product    <= '0;
      gain_best_error <= '0;
      gain_index      <= '0;
      gain_best       <= '0;
      divide_start    <= 1'b0;
      numerator       <= '0;
      moved           <= '0;
      centre_base     <= 8'd128;
      polling         <= 1'b0;
      poll_moving     <= 1'b0;
      measure_start   <= 1'b0;
      measure_mode    <= FREQ;
      measure_slicer  <= '0;
      measure_window  <= WINDOW_COARSE;
      measure_settle  <= SETTLE_VCO;
      measure_abort   <= 1'b0;
    end else begin
      irq_event     <= 1'b0;
      measure_start <= 1'b0;
      measure_abort <= 1'b0;
      divide_start  <= 1'b0;
      if (start) start_pending <= 1'b1;
      if (step_timer != 16'hFFFF) step_timer <= step_timer + 16'd1;

      // software writes, overridden below by the sequencer's own
      if (write_band)    band      <= write_data[3:0];
      if (write_centre) begin
        centre      <= write_data;
        centre_base <= write_data;
      end
      if (write_cp_gain) cp_gain   <= write_data[3:0];
      if (write_trim[0]) trim_d0   <= write_data;
      if (write_trim[1]) trim_d180 <= write_data;
      if (write_trim[2]) trim_e90  <= write_data;
      if (write_trim[3]) trim_e270 <= write_data;

      if (timed_out) begin
        // bring-up step over its time
        measure_abort <= 1'b1;
        case (step)
          STEP_BAND:   band_timeout   <= 1'b1;
          STEP_CENTRE: centre_timeout <= 1'b1;
          default:     offset_timeout <= 1'b1;
        endcase
        state <= FAIL;
      end else if (walking && burst &&
                   (state == SAR || state == SAR_WAIT || state == FINE || state == FINE_WAIT)) begin
        // a burst ends a band walk at once and leaves the codes as they were
        measure_abort <= 1'b1;
        band          <= saved_band;
        centre        <= saved_centre;
        walking       <= 1'b0;
        walk_pending  <= 1'b1;
        state         <= BURST_ARM;
      end else begin
        case (state)
          SLEEP: begin
            wake      <= 1'b0;
            preset    <= 1'b1;
            pump_run  <= 1'b0;
            cal_short <= 1'b0;
            if (recentre_timer != 16'hFFFF) recentre_timer <= recentre_timer + 16'd1;
            if (start_pending) begin
              start_pending  <= 1'b0;
              done           <= 1'b0;
              band_timeout   <= 1'b0;
              centre_timeout <= 1'b0;
              offset_timeout <= 1'b0;
              offset_range   <= 1'b0;
              unreachable    <= 1'b0;
              walk_pending   <= 1'b0;
              wake           <= 1'b1;
              band           <= 4'd0;
              centre         <= 8'd128;
              best_error     <= 16'hFFFF;
              step           <= STEP_BAND;
              step_timer     <= '0;
              state          <= BAND;
            end else if (burst) begin
              // E0
              wake  <= 1'b1;
              state <= BURST_ARM;
            end else if (walk_pending) begin
              walk_pending <= 1'b0;
              wake         <= 1'b1;
              walking      <= 1'b1;
              band         <= walk_up ? band + 4'd1 : band - 4'd1;
              code         <= '0;
              bit_index    <= 3'd7;
              state        <= SAR;
            end else if (recentre_enable && trained && recentre_timer >= recentre_period) begin
              recentre_timer <= '0;
              wake           <= 1'b1;
              state          <= RECENTRE;
            end
          end

          // burst
          BURST_ARM: begin
            // E1
            preset      <= 1'b0;
            pump_run    <= 1'b1;
            centre_base <= centre;
            polling     <= 1'b0;
            poll_moving <= 1'b0;
            state       <= BURST;
          end
          BURST:
            if (!burst && sleep) begin
              preset   <= 1'b1;
              pump_run <= 1'b0;
              state    <= BURST_END;
            end else begin
              // Centre follows each poll's vote sum. The DAC is off C1 while preset
              // is low, so the move lands when the burst ends, and a burst that
              // follows before the last fetch is done still starts from it.
              if (measure_done) begin
                polling <= 1'b0;
                if (polling && measure_ok && sleep && !poll_moving) begin
                  numerator    <= vote_numerator;
                  divide_start <= 1'b1;
                  poll_moving  <= 1'b1;
                end
              end
              if (poll_moving && divide_done && !divide_start) begin
                poll_moving <= 1'b0;
                if (base_moved >= 11'sd0 && base_moved <= 11'sd255) centre <= base_moved[7:0];
              end
              if (!scan_active && !measure_busy && !measure_start) begin
                // keep the checker's errors flowing
                measure_start  <= 1'b1;
                measure_mode   <= VOTES;
                measure_window <= WINDOW_VOTES;
                measure_settle <= '0;
                polling        <= 1'b1;
              end
            end

          // A burst sampled during the hand-off is E0 with wake already high, so we
          // arm at once and leave the rest of the move to the votes polled so far.
          BURST_END:
            if (burst) state <= BURST_ARM;
            else if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              measure_mode   <= VOTES;
              measure_window <= WINDOW_VOTES;
              measure_settle <= '0;
              state          <= BURST_VOTES;
            end
          BURST_VOTES:
            if (burst) state <= BURST_ARM;
            else if (measure_done) begin
              if (measure_ok) begin
                numerator    <= vote_numerator;
                divide_start <= 1'b1;
                state        <= MOVE_DIVIDE;
              end else state <= SLEEP;
            end

          // centre moves from votes and from re-centring, both from centre_base
          MOVE_DIVIDE:
            if (burst) state <= BURST_ARM;
            else if (divide_done && !divide_start) begin
              moved <= base_moved;
              state <= MOVE_APPLY;
            end
          MOVE_APPLY:
            if (moved > 11'sd255 || moved < 11'sd0) begin
              centre       <= moved < 11'sd0 ? 8'd0 : 8'd255;
              saved_centre <= moved < 11'sd0 ? 8'd0 : 8'd255;
              saved_band   <= band;
              walk_up      <= !(moved < 11'sd0);
              if (moved < 11'sd0 ? band == 4'd0 : band == 4'd15) begin
                unreachable <= 1'b1;
                irq_event   <= 1'b1;
                if (burst) state <= BURST_ARM;
                else state <= SLEEP;
              end else if (burst) begin
                // walk after this burst
                walk_pending <= 1'b1;
                state        <= BURST_ARM;
              end else begin
                walking   <= 1'b1;
                band      <= moved < 11'sd0 ? band - 4'd1 : band + 4'd1;
                code      <= '0;
                bit_index <= 3'd7;
                state     <= SAR;
              end
            end else begin
              centre <= moved[7:0];
              if (burst) state <= BURST_ARM;
              else state <= SLEEP;
            end

          RECENTRE:
            if (burst) state <= BURST_ARM;
            else if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              measure_mode   <= FREQ;
              measure_window <= WINDOW_COARSE;
              measure_settle <= SETTLE_VCO;
              state          <= RECENTRE_WAIT;
            end
          RECENTRE_WAIT:
            if (burst) begin
              // a burst aborts the count and leaves the codes
              measure_abort <= 1'b1;
              state         <= BURST_ARM;
            end else if (measure_done) begin
              if (measure_ok) begin
                numerator    <= 27'(($signed({11'd0, TARGET_COARSE}) - $signed({11'd0, count})) <<< 7);
                divide_start <= 1'b1;
                centre_base  <= centre;
                state        <= MOVE_DIVIDE;
              end else state <= SLEEP;
            end

          // band search
          BAND:
            if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              measure_mode   <= FREQ;
              measure_window <= WINDOW_COARSE;
              measure_settle <= SETTLE_VCO;
              state          <= BAND_WAIT;
            end
          BAND_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                band_timeout <= 1'b1;
                state        <= FAIL;
              end else begin
                if (count_error_coarse < best_error) begin
                  best_error <= count_error_coarse;
                  best_band  <= band;
                end
                if (band != 4'd15) begin
                  band  <= band + 4'd1;
                  state <= BAND;
                end else if ((count_error_coarse < best_error ? count_error_coarse : best_error) > BAND_REACH) begin
                  band         <= count_error_coarse < best_error ? band : best_band;
                  band_timeout <= 1'b1;
                  state        <= FAIL;
                end else begin
                  band       <= count_error_coarse < best_error ? band : best_band;
                  code       <= '0;
                  bit_index  <= 3'd7;
                  step       <= STEP_CENTRE;
                  step_timer <= '0;
                  state      <= SAR;
                end
              end
            end

          // binary search of the centring code, also used by the band walk
          SAR:
            if (!measure_busy && !measure_start) begin
              centre         <= trial;
              measure_start  <= 1'b1;
              measure_mode   <= FREQ;
              measure_window <= WINDOW_COARSE;
              measure_settle <= SETTLE_VCO;
              state          <= SAR_WAIT;
            end
          SAR_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                if (walking) begin
                  band    <= saved_band;
                  centre  <= saved_centre;
                  walking <= 1'b0;
                  state   <= SLEEP;
                end else begin
                  centre_timeout <= 1'b1;
                  state          <= FAIL;
                end
              end else begin
                code <= code_next;
                if (bit_index == 3'd0) begin
                  second <= 1'b0;
                  state  <= FINE;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  state     <= SAR;
                end
              end
            end

          // nearer of code and code + 1 by the long count
          FINE:
            if (!measure_busy && !measure_start) begin
              centre         <= second ? code + 8'd1 : code;
              measure_start  <= 1'b1;
              measure_mode   <= FREQ;
              measure_window <= WINDOW_FINE;
              measure_settle <= SETTLE_VCO;
              state          <= FINE_WAIT;
            end
          FINE_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                if (walking) begin
                  band    <= saved_band;
                  centre  <= saved_centre;
                  walking <= 1'b0;
                  state   <= SLEEP;
                end else begin
                  centre_timeout <= 1'b1;
                  state          <= FAIL;
                end
              end else if (!second && code != 8'd255) begin
                count_first <= count;
                second      <= 1'b1;
                state       <= FINE;
              end else begin
                centre <= fine_pick;
                second <= 1'b0;
                if (walking) begin
                  if (pinned) begin
                    // this band cannot reach either: try the next one
                    if (walk_up ? band == 4'd15 : band == 4'd0) begin
                      unreachable <= 1'b1;
                      irq_event   <= 1'b1;
                      walking     <= 1'b0;
                      if (burst) state <= BURST_ARM;
                      else state <= SLEEP;
                    end else begin
                      band      <= walk_up ? band + 4'd1 : band - 4'd1;
                      code      <= '0;
                      bit_index <= 3'd7;
                      state     <= SAR;
                    end
                  end else begin
                    walking <= 1'b0;
                    if (burst) state <= BURST_ARM;
                    else state <= SLEEP;
                  end
                end else begin
                  code       <= fine_pick;
                  step_timer <= '0;
                  state      <= GAIN;
                end
              end
            end

          // loop gain: Kvco across 64 codes about the centred code
          GAIN:
            if (!measure_busy && !measure_start) begin
              centre         <= second ? gain_low : gain_low + 8'd64;
              measure_start  <= 1'b1;
              measure_mode   <= FREQ;
              measure_window <= WINDOW_GAIN;
              measure_settle <= SETTLE_VCO;
              state          <= GAIN_WAIT;
            end
          GAIN_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                centre_timeout <= 1'b1;
                state          <= FAIL;
              end else if (!second) begin
                count_first <= count;
                second      <= 1'b1;
                state       <= GAIN;
              end else begin
                kvco            <= delta > 17'sd0 ? delta[15:0] : 16'd1;
                gain_product    <= delta > 17'sd0 ? {2'd0, delta[15:0], 6'd0} + {4'd0, delta[15:0], 4'd0}
                                                    + {5'd0, delta[15:0], 3'd0} : 24'd88;
                gain_best_error <= 24'hFFFFFF;
                gain_index      <= '0;
                centre          <= code;
                state           <= GAIN_PICK;
              end
            end
          GAIN_PICK: begin
            // Icp = 44 + 3.5*index uA, so counts*Icp*2 = counts*(88 + 7*index)
            if (gain_error < gain_best_error) begin
              gain_best_error <= gain_error;
              gain_best       <= gain_index;
            end
            gain_product <= gain_product + {5'd0, kvco, 3'd0} - {8'd0, kvco};
            gain_index   <= gain_index + 4'd1;
            if (gain_index == 4'd15) begin
              cp_gain    <= gain_error < gain_best_error ? gain_index : gain_best;
              cal_short  <= 1'b1;
              slicer     <= '0;
              code       <= '0;
              bit_index  <= 3'd7;
              check_end  <= 1'b0;
              first_trim <= 1'b1;
              step       <= STEP_OFFSET;
              step_timer <= '0;
              state      <= OFFSET;
            end
          end

          // offset calibration, successive approximation on each slicer
          OFFSET:
            if (!measure_busy && !measure_start) begin
              case (slicer)
                2'd0:    trim_d0   <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                2'd1:    trim_d180 <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                2'd2:    trim_e90  <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                default: trim_e270 <= (check_end ? 8'd0 : trial) ^ 8'h7F;
              endcase
              first_trim     <= 1'b0;
              measure_start  <= 1'b1;
              measure_mode   <= ONES;
              measure_slicer <= slicer;
              measure_window <= WINDOW_ONES;
              measure_settle <= first_trim ? SETTLE_VCO : SETTLE_TRIM;
              state          <= OFFSET_WAIT;
            end
          OFFSET_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                offset_timeout <= 1'b1;
                state          <= FAIL;
              end else if (check_end) begin
                // still low at the lowest threshold: out of range, keep the end code
                if (!ones_high) offset_range <= 1'b1;
                state <= NEXT_SLICER;
              end else if (bit_index != 3'd0) begin
                // a majority of ones means the threshold is still below the input
                code      <= offset_code;
                bit_index <= bit_index - 3'd1;
                state     <= OFFSET;
              end else if (offset_code == 8'd255) begin
                offset_range <= 1'b1;
                state        <= NEXT_SLICER;
              end else if (offset_code == 8'd0) begin
                check_end <= 1'b1;
                state     <= OFFSET;
              end else begin
                case (slicer)
                  2'd0:    trim_d0   <= squelched;
                  2'd1:    trim_d180 <= squelched;
                  2'd2:    trim_e90  <= offset_code ^ 8'h7F;
                  default: trim_e270 <= offset_code ^ 8'h7F;
                endcase
                state <= NEXT_SLICER;
              end
            end
          NEXT_SLICER:
            if (slicer == 2'd3) state <= DONE;
            else begin
              slicer    <= slicer + 2'd1;
              code      <= '0;
              bit_index <= 3'd7;
              check_end <= 1'b0;
              state     <= OFFSET;
            end

          DONE: begin
            cal_short <= 1'b0;
            wake      <= 1'b0;
            done      <= 1'b1;
            trained   <= 1'b1;
            irq_event <= 1'b1;
            state     <= SLEEP;
          end

          FAIL: begin
            cal_short <= 1'b0;
            wake      <= 1'b0;
            preset    <= 1'b1;
            walking   <= 1'b0;
            irq_event <= 1'b1;
            state     <= SLEEP;
          end

          default: state <= SLEEP;
        endcase
      end
    end

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // the pump runs only in a burst, and never with the inputs shorted or the lane asleep
  a_preset: assert property (@(posedge ref_clk) disable iff (!rst_n)
    !preset |-> state == BURST && wake && !cal_short);
  a_pump_run: assert property (@(posedge ref_clk) disable iff (!rst_n) pump_run == !preset);
  // a sleeping lane holds C1
  a_sleep: assert property (@(posedge ref_clk) disable iff (!rst_n)
    state == SLEEP && !$past(state == SLEEP) |=> !wake || state != SLEEP);
  // preset falls exactly one cycle after wake rises for a burst
  a_burst_timing: assert property (@(posedge ref_clk) disable iff (!rst_n)
    state == BURST_ARM |=> !preset);
  // the band walk stays inside the search states
  a_walk: assert property (@(posedge ref_clk) disable iff (!rst_n)
    walking |-> state inside {SAR, SAR_WAIT, FINE, FINE_WAIT, FAIL});
  // a bring-up step ends within its time-out
  a_step_bounded: assert property (@(posedge ref_clk) disable iff (!rst_n)
    bringup |-> step_timer <= timeout);
`endif
`endif
endmodule
