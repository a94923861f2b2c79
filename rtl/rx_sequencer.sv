`timescale 1ps/1fs
// Sequencer: bring-up, burst timing, centre moves, re-centring and the band walk
//
// Bring-up searches the band, centres the DAC, trains the pump gain from a Kvco
// measurement and calibrates the four slicer offsets, with every count made by the
// measurement engine. In a burst, the edge that samples burst high raises wake and
// the next drops preset, whatever the sequencer was doing after the last burst.
// After each burst, and every recentre_period in a long sleep, we count the VCO at
// centre and move centre by the error over the trained step per code. A move that
// would leave the codes where ctrl lies in 0.25 to 0.44 V walks to the adjacent
// band, and ready is low while C1 follows a large move of the codes.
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
  output logic        ready,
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
  localparam logic [1:0] FREQ = 2'd0, ONES = 2'd1, FETCH = 2'd3;

  // timing, in reference cycles
  localparam logic [8:0]  SETTLE_VCO  = 9'd256;   // after any band or centre change, and after wake
  localparam logic [8:0]  SETTLE_TRIM = 9'd8;
  localparam logic [8:0]  SETTLE_POST = 9'd64;    // C1 back on the DAC after preset rises
  localparam logic [12:0] WINDOW_COARSE = 13'd1024;
  localparam logic [12:0] WINDOW_GAIN   = 13'd2048;
  localparam logic [12:0] WINDOW_FINE   = 13'd4096;
  localparam logic [12:0] WINDOW_ONES   = 13'd32;   // the counter takes the first 16 clk_1g cycles
  localparam logic [12:0] WINDOW_FETCH  = 13'd4;

  // targets in word-clock (VCO/8) counts
  localparam logic [15:0] TARGET_COARSE = 16'd2048;
  localparam logic [15:0] TARGET_FINE   = 16'd8192;
  localparam logic [15:0] BAND_REACH    = 16'd163;    // 8 % of 2048

  // centre codes where ctrl lies between 0.25 and 0.44 V, from the DAC table at tt
  localparam logic [7:0]  CODE_LOW  = 8'd28;
  localparam logic [7:0]  CODE_HIGH = 8'd173;

  // A band step moves C1 by up to 0.17 V, which the DAC follows in about 0.2 us.
  localparam logic [7:0]  READY_CODES  = 8'd4;
  localparam logic [6:0]  READY_CYCLES = 7'd64;
  localparam logic [1:0]  WALK_COARSE_TRIES = 2'd3;

  // Kvco in units of 1/(8*2048*4 ns) = 15.26 kHz per DAC code. A count over 2048
  // reference cycles across 64 codes gives it directly.
  localparam logic [15:0] KVCO_RESET = 16'd180;       // 2 GHz/V at the design DAC step
  // Kvco*Icp target: counts(64 codes, 2048 cycles) * Icp in half uA at 2 GHz/V and 66.7 uA,
  // the acquisition current of a 0.04-UI step with R = 1.2 kohm
  localparam logic [23:0] GAIN_TARGET = 24'd23999;

  localparam logic [7:0]  SQUELCH = 8'd3;             // data slicers sit above balance so idle reads 0
  localparam logic [19:0] MAJORITY = 20'd32;          // ones of 64 decisions

  typedef enum logic [4:0] {
    SLEEP, BURST_ARM, BURST, BURST_END, BURST_FETCH, POST_COUNT, POST_WAIT, MOVE_DIVIDE, MOVE_APPLY,
    BAND, BAND_WAIT, SAR, SAR_WAIT, FINE, FINE_WAIT, GAIN, GAIN_WAIT, GAIN_PICK,
    OFFSET, OFFSET_WAIT, NEXT_SLICER, DONE, FAIL, RECENTRE, RECENTRE_WAIT,
    WALK_START, WALK_ESTIMATE, WALK_COUNT, WALK_WAIT, WALK_STEP, WALK_ABORT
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
  logic        second, check_end, first_trim;
  logic [15:0] count_first, best_error;
  logic [3:0]  best_band;
  logic [1:0]  slicer;
  logic [15:0] step_timer, recentre_timer;

  // loop gain
  logic [15:0] kvco;
  logic [23:0] gain_product, gain_best_error;
  logic [3:0]  gain_index, gain_best;

  // moves
  logic                divide_start, divide_done;
  logic signed [26:0]  numerator;
  logic signed [9:0]   quotient;
  logic signed [10:0]  moved, base_moved;
  logic [7:0]          centre_base;
  logic [19:0]         last_error, numerator_size;

  // band walk: each band's code from training or the last walk, else its band-search error
  logic        walking, walk_up, walk_pending, walk_paused, walk_fine, walk_gain;
  logic [1:0]  walk_tries;
  logic [7:0]  band_code [16];
  logic [15:0] band_known;
  logic signed [11:0] band_error [16];
  logic [3:0]  walk_best_band, band_next;
  logic [7:0]  walk_best_centre;
  logic [19:0] walk_best_error;
  logic        walk_beyond, walk_past_low, walk_past_high;

  // ready
  logic [6:0]  ready_timer;
  logic [3:0]  ready_band;
  logic [7:0]  ready_centre;
  logic        code_jump, ready_hold;

  // gated clocks
  logic        walk_interrupt, stepping;
  logic        move_clk, train_clk, trim_clk, ready_clk, request_clk;
  logic        move_open, train_open, trim_open, ready_open, launch;
  logic [1:0]  request_mode;
  logic [12:0] request_window;
  logic [8:0]  request_settle;

  // helpers
  logic [15:0] count, count_error_coarse, count_error_fine, first_error_fine;
  logic [7:0]  trial, code_next, gain_low;
  logic        count_low, high_wins, ones_high, bringup, timed_out;
  logic signed [16:0] delta;
  logic [23:0] gain_error;
  logic [7:0]  squelched, offset_code, fine_pick;
  logic signed [12:0] search_error;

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
      OFFSET, OFFSET_WAIT, NEXT_SLICER: bringup = !walk_gain;
      default:                          bringup = 1'b0;
    endcase
    timed_out  = bringup && step_timer >= timeout;
    fine_pick  = second && high_wins ? code + 8'd1 : code;
    // The search runs on an offset-binary threshold code, higher meaning a higher
    // threshold. The slicer's trim lowers its threshold as the code rises, so the code
    // sent is the inverse, x ^ 8'h7F, and the idle squelch moves it down.
    offset_code = ones_high ? trial : code;
    squelched   = (offset_code >= 8'd253 ? 8'hFF : offset_code + SQUELCH) ^ 8'h7F;

    base_moved     = $signed({3'b000, centre_base}) + 11'(quotient);
    numerator_size = numerator[26] ? 20'(-numerator) : 20'(numerator);
    // band-search error at mid-code, held to 12 bits
    search_error   = $signed({1'b0, count[11:0]}) - 13'sd2048;
    if (count > 16'd4095) search_error = 13'sd2047;
    if (search_error < -13'sd2047) search_error = -13'sd2047;
    // the walk's next band and whether the last count leaves the window
    band_next      = walk_up ? band + 4'd1 : band - 4'd1;
    walk_past_low  = base_moved < $signed({3'b000, CODE_LOW});
    walk_past_high = base_moved > $signed({3'b000, CODE_HIGH});
    walk_beyond    = walk_up ? walk_past_high : walk_past_low;
    // C1 follows a band step or a jump of more than a few codes
    code_jump      = band != ready_band
                   || (centre > ready_centre ? centre - ready_centre : ready_centre - centre) > READY_CODES;
    // bring-up, a walk's band step and the gain counts 32 codes off
    case (state)
      WALK_START, WALK_ESTIMATE, BAND, BAND_WAIT, SAR, SAR_WAIT, FINE, FINE_WAIT,
      GAIN, GAIN_WAIT, GAIN_PICK, OFFSET, OFFSET_WAIT, NEXT_SLICER, DONE, FAIL: ready_hold = 1'b1;
      default:                                                                 ready_hold = 1'b0;
    endcase
  end

  assign ready = !ready_hold && !code_jump && ready_timer == '0;

  // A burst during a walk's counts takes the sequencer to the burst; otherwise a step
  // that has not timed out runs its state.
  assign walk_interrupt = burst && (state == WALK_COUNT || state == WALK_WAIT || state == WALK_STEP
                                    || (walk_gain && (state == GAIN || state == GAIN_WAIT || state == GAIN_PICK)));
  assign stepping = !timed_out && !walk_interrupt;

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
      walk_paused     <= 1'b0;
      walk_fine       <= 1'b0;
      walk_gain       <= 1'b0;
      walk_tries      <= '0;
      slicer          <= '0;
      step_timer      <= '0;
      recentre_timer  <= '0;
      divide_start    <= 1'b0;
      ready_timer     <= READY_CYCLES;
      measure_start   <= 1'b0;
      measure_abort   <= 1'b0;
    end else begin
      irq_event     <= 1'b0;
      measure_start <= 1'b0;
      measure_abort <= 1'b0;
      divide_start  <= 1'b0;
      if (start) start_pending <= 1'b1;
      if (step_timer != 16'hFFFF) step_timer <= step_timer + 16'd1;

      // C1 settling after a large move
      if (code_jump) ready_timer <= READY_CYCLES;
      else if (ready_timer != '0) ready_timer <= ready_timer - 7'd1;

      // software writes, overridden below by the sequencer's own
      if (write_band)    band      <= write_data[3:0];
      if (write_centre)  centre    <= write_data;
      if (write_cp_gain) cp_gain   <= write_data[3:0];

      if (timed_out) begin
        // bring-up step over its time
        measure_abort <= 1'b1;
        case (step)
          STEP_BAND:   band_timeout   <= 1'b1;
          STEP_CENTRE: centre_timeout <= 1'b1;
          default:     offset_timeout <= 1'b1;
        endcase
        state <= FAIL;
      end else if (walk_interrupt) begin
        // A burst pauses the walk and runs on the codes C1 has settled to. The walk
        // resumes with the interrupted count after it. The gain counts sit 32 codes
        // away, so ready is low through them and a burst there is the link layer's fault.
        measure_abort <= 1'b1;
        walk_paused   <= 1'b1;
        if (walk_gain) begin
          centre <= code;
          second <= 1'b0;
        end
        state <= BURST_ARM;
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
              trained        <= 1'b0;
              walking        <= 1'b0;
              walk_pending   <= 1'b0;
              walk_paused    <= 1'b0;
              walk_gain      <= 1'b0;
              wake           <= 1'b1;
              band           <= 4'd0;
              centre         <= 8'd128;
              step           <= STEP_BAND;
              step_timer     <= '0;
              state          <= BAND;
            end else if (burst) begin
              // E0
              wake  <= 1'b1;
              state <= BURST_ARM;
            end else if (walk_paused) begin
              wake <= 1'b1;
              if (walk_gain) state <= GAIN;
              else state <= WALK_COUNT;
            end else if (walk_pending) begin
              wake  <= 1'b1;
              state <= WALK_START;
            end else if (recentre_enable && trained && recentre_timer >= recentre_period) begin
              recentre_timer <= '0;
              wake           <= 1'b1;
              state          <= RECENTRE;
            end
          end

          // burst
          BURST_ARM: begin
            // E1
            preset   <= 1'b0;
            pump_run <= 1'b1;
            state    <= BURST;
          end
          BURST:
            if (!burst && sleep) begin
              preset   <= 1'b1;
              pump_run <= 1'b0;
              state    <= BURST_END;
            end else if (!scan_active && !measure_busy && !measure_start) begin
              // keep the checker's errors flowing
              measure_start  <= 1'b1;
            end

          // A burst sampled during the hand-off or the count after it is E0 with wake
          // already high, so we arm at once and leave the codes as they are.
          BURST_END:
            if (burst) state <= BURST_ARM;
            else if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              state          <= BURST_FETCH;
            end
          BURST_FETCH:
            if (burst) state <= BURST_ARM;
            else if (measure_done) begin
              if (walk_paused || walk_pending) state <= SLEEP;
              else if (trained) state <= POST_COUNT;
              else state <= SLEEP;
            end

          // The loop has left C1 where the data wanted it and the DAC now pulls it back
          // to centre, so a count at centre gives the error that the burst saw.
          POST_COUNT:
            if (burst) state <= BURST_ARM;
            else if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              state          <= POST_WAIT;
            end
          POST_WAIT:
            if (burst) begin
              measure_abort <= 1'b1;
              state         <= BURST_ARM;
            end else if (measure_done) begin
              if (measure_ok) begin
                divide_start <= 1'b1;
                state        <= MOVE_DIVIDE;
              end else state <= SLEEP;
            end

          // centre moves after a burst and from re-centring, both from centre_base
          MOVE_DIVIDE:
            if (burst) state <= BURST_ARM;
            else if (divide_done && !divide_start) state <= MOVE_APPLY;
          MOVE_APPLY:
            if (moved > $signed({3'b000, CODE_HIGH}) || moved < $signed({3'b000, CODE_LOW})) begin
              // out of the window: walk, after the burst if one is due
              walk_up <= moved > $signed({3'b000, CODE_HIGH});
              if (burst) begin
                walk_pending <= 1'b1;
                state        <= BURST_ARM;
              end else state <= WALK_START;
            end else if (burst) state <= BURST_ARM;
            else begin
              centre <= moved[7:0];
              state  <= SLEEP;
            end

          // Band walk. Band and centre move together, centre to the code that training
          // or an earlier walk found in the new band, or else to an estimate from the
          // band-search count at mid-code. Coarse counts then close in and one fine
          // count ends it, and the pump gain is trained again for the new band.
          WALK_START: begin
            walking      <= 1'b1;
            walk_pending <= 1'b0;
            walk_fine    <= 1'b0;
            walk_tries   <= '0;
            if (walk_up ? band == 4'd15 : band == 4'd0) begin
              unreachable <= 1'b1;
              irq_event   <= 1'b1;
              state       <= WALK_ABORT;
            end else begin
              band <= band_next;
              if (band_known[band_next]) begin
                centre <= band_code[band_next];
                state  <= WALK_COUNT;
              end else begin
                divide_start <= 1'b1;
                state        <= WALK_ESTIMATE;
              end
            end
          end
          WALK_ESTIMATE:
            if (divide_done && !divide_start) begin
              centre <= walk_past_low ? CODE_LOW : walk_past_high ? CODE_HIGH : base_moved[7:0];
              state  <= WALK_COUNT;
            end
          WALK_COUNT:
            if (!measure_busy && !measure_start) begin
              walk_paused    <= 1'b0;
              measure_start  <= 1'b1;
              state          <= WALK_WAIT;
            end
          WALK_WAIT:
            if (measure_done) begin
              if (!measure_ok) state <= WALK_ABORT;
              else begin
                divide_start <= 1'b1;
                state        <= WALK_STEP;
              end
            end
          WALK_STEP:
            if (divide_done && !divide_start) begin
              if (walk_past_low || walk_past_high) begin
                // this band cannot reach 4 GHz inside the window
                if (walk_beyond) state <= WALK_START;
                else begin
                  unreachable <= 1'b1;
                  irq_event   <= 1'b1;
                  state       <= WALK_ABORT;
                end
              end else begin
                centre <= base_moved[7:0];
                if (walk_fine) begin
                  walking          <= 1'b0;
                  walk_gain        <= 1'b1;
                  code             <= base_moved[7:0];
                  second           <= 1'b0;
                  state            <= GAIN;
                end else begin
                  // close enough, or out of coarse tries: the fine count is next
                  if ((quotient <= 10'sd2 && quotient >= -10'sd2) || walk_tries == WALK_COARSE_TRIES)
                    walk_fine <= 1'b1;
                  walk_tries <= walk_tries + 2'd1;
                  state      <= WALK_COUNT;
                end
              end
            end

          // the walk gives up on the band whose last count was nearer 4 GHz
          WALK_ABORT: begin
            band         <= walk_best_band;
            centre       <= walk_best_centre;
            walking      <= 1'b0;
            walk_paused  <= 1'b0;
            walk_pending <= 1'b0;
            state        <= SLEEP;
          end

          RECENTRE:
            if (burst) state <= BURST_ARM;
            else if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              state          <= RECENTRE_WAIT;
            end
          RECENTRE_WAIT:
            if (burst) begin
              // a burst aborts the count and leaves the codes
              measure_abort <= 1'b1;
              state         <= BURST_ARM;
            end else if (measure_done) begin
              if (measure_ok) begin
                divide_start <= 1'b1;
                state        <= MOVE_DIVIDE;
              end else state <= SLEEP;
            end

          // band search
          BAND:
            if (!measure_busy && !measure_start) begin
              measure_start  <= 1'b1;
              state          <= BAND_WAIT;
            end
          BAND_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                band_timeout <= 1'b1;
                state        <= FAIL;
              end else begin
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
              state          <= SAR_WAIT;
            end
          SAR_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                centre_timeout <= 1'b1;
                state          <= FAIL;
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
              state          <= FINE_WAIT;
            end
          FINE_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                centre_timeout <= 1'b1;
                state          <= FAIL;
              end else if (!second && code != 8'd255) begin
                second      <= 1'b1;
                state       <= FINE;
              end else begin
                centre           <= fine_pick;
                second           <= 1'b0;
                code             <= fine_pick;
                step_timer       <= '0;
                state            <= GAIN;
              end
            end

          // loop gain: Kvco across 64 codes about the centred code
          GAIN:
            if (!measure_busy && !measure_start) begin
              centre         <= second ? gain_low : gain_low + 8'd64;
              measure_start  <= 1'b1;
              state          <= GAIN_WAIT;
            end
          GAIN_WAIT:
            if (measure_done) begin
              if (!measure_ok) begin
                if (walk_gain) begin
                  // keep the old gain on the new band
                  centre    <= code;
                  walk_gain <= 1'b0;
                  state     <= SLEEP;
                end else begin
                  centre_timeout <= 1'b1;
                  state          <= FAIL;
                end
              end else if (!second) begin
                second <= 1'b1;
                state  <= GAIN;
              end else begin
                centre <= code;
                state  <= GAIN_PICK;
              end
            end
          GAIN_PICK: begin
            if (gain_index == 4'd15 && walk_gain) begin
              cp_gain   <= gain_error < gain_best_error ? gain_index : gain_best;
              walk_gain <= 1'b0;
              state     <= SLEEP;
            end else if (gain_index == 4'd15) begin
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
              first_trim     <= 1'b0;
              measure_start  <= 1'b1;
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
              end else state <= NEXT_SLICER;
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
            irq_event <= 1'b1;
            state     <= SLEEP;
          end

          default: state <= SLEEP;
        endcase
      end
    end

  // Training, move and walk registers change only in their own states, so each group
  // sits behind a clock gate that opens in those states (and in reset, as in the
  // registers block). The assignments below are the state machine's own for these
  // registers, under the same conditions.
  always_comb begin
    case (state)
      POST_WAIT, RECENTRE_WAIT, MOVE_DIVIDE, MOVE_APPLY, WALK_START, WALK_WAIT, WALK_STEP: move_open = 1'b1;
      default:                                                                            move_open = write_centre;
    endcase
    case (state)
      BAND_WAIT, FINE_WAIT, GAIN_WAIT, GAIN_PICK, WALK_STEP: train_open = 1'b1;
      SLEEP:                                                 train_open = start_pending;
      default:                                               train_open = 1'b0;
    endcase
    trim_open = state == OFFSET || state == OFFSET_WAIT || write_trim != '0;
    move_open  = move_open || !rst_n;
    train_open = train_open || !rst_n;
    trim_open  = trim_open || !rst_n;
    ready_open = code_jump || !rst_n;
  end

  // fields of each request to the measurement engine
  always_comb begin
    launch         = 1'b0;
    request_mode   = FREQ;
    request_window = WINDOW_COARSE;
    request_settle = SETTLE_VCO;
    if (stepping && !measure_busy && !measure_start)
      case (state)
        BURST: begin
          launch         = (burst || !sleep) && !scan_active;
          request_mode   = FETCH;
          request_window = WINDOW_FETCH;
          request_settle = '0;
        end
        BURST_END: begin
          launch         = !burst;
          request_mode   = FETCH;
          request_window = WINDOW_FETCH;
          request_settle = '0;
        end
        POST_COUNT: begin
          launch         = !burst;
          request_window = WINDOW_FINE;
          request_settle = SETTLE_POST;
        end
        RECENTRE: launch = !burst;
        WALK_COUNT: begin
          launch         = 1'b1;
          request_window = walk_fine ? WINDOW_FINE : WINDOW_COARSE;
        end
        BAND, SAR: launch = 1'b1;
        FINE: begin
          launch         = 1'b1;
          request_window = WINDOW_FINE;
        end
        GAIN: begin
          launch         = 1'b1;
          request_window = WINDOW_GAIN;
        end
        OFFSET: begin
          launch         = 1'b1;
          request_mode   = ONES;
          request_window = WINDOW_ONES;
          request_settle = first_trim ? SETTLE_VCO : SETTLE_TRIM;
        end
        default: ;
      endcase
  end

  rx_clock_gate u_request_gate (.clk(ref_clk), .enable(launch || !rst_n), .clk_gated(request_clk));

  always_ff @(posedge request_clk or negedge rst_n)
    if (!rst_n) begin
      measure_mode   <= FREQ;
      measure_slicer <= '0;
      measure_window <= WINDOW_COARSE;
      measure_settle <= SETTLE_VCO;
    end else begin
      measure_mode   <= request_mode;
      measure_window <= request_window;
      measure_settle <= request_settle;
      if (state == OFFSET) measure_slicer <= slicer;
    end

  rx_clock_gate u_move_gate  (.clk(ref_clk), .enable(move_open),  .clk_gated(move_clk));
  rx_clock_gate u_train_gate (.clk(ref_clk), .enable(train_open), .clk_gated(train_clk));
  rx_clock_gate u_trim_gate  (.clk(ref_clk), .enable(trim_open),  .clk_gated(trim_clk));
  rx_clock_gate u_ready_gate (.clk(ref_clk), .enable(ready_open), .clk_gated(ready_clk));

  // centre moves and the band walk
  always_ff @(posedge move_clk or negedge rst_n)
    if (!rst_n) begin
      numerator        <= '0;
      centre_base      <= 8'd128;
      moved            <= '0;
      last_error       <= '0;
      walk_best_band   <= '0;
      walk_best_centre <= '0;
      walk_best_error  <= '0;
    end else begin
      if (write_centre) centre_base <= write_data;
      if (stepping)
        case (state)
          POST_WAIT:
            if (!burst && measure_done && measure_ok) begin
              numerator   <= 27'(($signed({11'd0, TARGET_FINE}) - $signed({11'd0, count})) <<< 5);
              centre_base <= centre;
            end
          RECENTRE_WAIT:
            if (!burst && measure_done && measure_ok) begin
              numerator   <= 27'(($signed({11'd0, TARGET_COARSE}) - $signed({11'd0, count})) <<< 7);
              centre_base <= centre;
            end
          MOVE_DIVIDE:
            if (!burst && divide_done && !divide_start) begin
              moved      <= base_moved;
              last_error <= numerator_size;
            end
          MOVE_APPLY:
            if (moved > $signed({3'b000, CODE_HIGH}) || moved < $signed({3'b000, CODE_LOW})) begin
              walk_best_band   <= band;
              walk_best_centre <= centre;
              walk_best_error  <= last_error;
            end
          WALK_START:
            if (!(walk_up ? band == 4'd15 : band == 4'd0) && !band_known[band_next]) begin
              numerator   <= 27'sd0 - (27'(band_error[band_next]) <<< 7);
              centre_base <= 8'd128;
            end
          WALK_WAIT:
            if (measure_done && measure_ok) begin
              numerator   <= walk_fine ? 27'(($signed({11'd0, TARGET_FINE}) - $signed({11'd0, count})) <<< 5)
                                       : 27'(($signed({11'd0, TARGET_COARSE}) - $signed({11'd0, count})) <<< 7);
              centre_base <= centre;
            end
          WALK_STEP:
            if (divide_done && !divide_start && numerator_size < walk_best_error) begin
              walk_best_band   <= band;
              walk_best_centre <= centre;
              walk_best_error  <= numerator_size;
            end
          default: ;
        endcase
    end

  // band search, centring, loop gain and each band's code
  always_ff @(posedge train_clk or negedge rst_n)
    if (!rst_n) begin
      band_known      <= '0;
      for (int b = 0; b < 16; b++) begin
        band_code[b]  <= 8'd128;
        band_error[b] <= '0;
      end
      count_first     <= '0;
      best_error      <= '0;
      best_band       <= '0;
      kvco            <= KVCO_RESET;
      gain_product    <= '0;
      gain_best_error <= '0;
      gain_index      <= '0;
      gain_best       <= '0;
    end else if (stepping)
      case (state)
        SLEEP:
          if (start_pending) begin
            band_known <= '0;
            best_error <= 16'hFFFF;
          end
        BAND_WAIT:
          if (measure_done && measure_ok) begin
            band_error[band] <= search_error[11:0];
            if (count_error_coarse < best_error) begin
              best_error <= count_error_coarse;
              best_band  <= band;
            end
          end
        FINE_WAIT:
          if (measure_done && measure_ok) begin
            if (!second && code != 8'd255) count_first <= count;
            else begin
              band_code[band]  <= fine_pick;
              band_known[band] <= 1'b1;
            end
          end
        GAIN_WAIT:
          if (measure_done && measure_ok) begin
            if (!second) count_first <= count;
            else begin
              kvco            <= delta > 17'sd0 ? delta[15:0] : 16'd1;
              gain_product    <= delta > 17'sd0 ? {2'd0, delta[15:0], 6'd0} + {4'd0, delta[15:0], 4'd0}
                                                  + {5'd0, delta[15:0], 3'd0} : 24'd88;
              gain_best_error <= 24'hFFFFFF;
              gain_index      <= '0;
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
        end
        WALK_STEP:
          if (divide_done && !divide_start && !walk_past_low && !walk_past_high && walk_fine) begin
            band_code[band]  <= base_moved[7:0];
            band_known[band] <= 1'b1;
          end
        default: ;
      endcase

  // slicer trims, from software or the offset search
  always_ff @(posedge trim_clk or negedge rst_n)
    if (!rst_n) begin
      trim_d0   <= '0;
      trim_d180 <= '0;
      trim_e90  <= '0;
      trim_e270 <= '0;
    end else begin
      if (write_trim[0]) trim_d0   <= write_data;
      if (write_trim[1]) trim_d180 <= write_data;
      if (write_trim[2]) trim_e90  <= write_data;
      if (write_trim[3]) trim_e270 <= write_data;
      if (stepping)
        case (state)
          OFFSET:
            if (!measure_busy && !measure_start)
              case (slicer)
                2'd0:    trim_d0   <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                2'd1:    trim_d180 <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                2'd2:    trim_e90  <= (check_end ? 8'd0 : trial) ^ 8'h7F;
                default: trim_e270 <= (check_end ? 8'd0 : trial) ^ 8'h7F;
              endcase
          OFFSET_WAIT:
            if (measure_done && measure_ok && !check_end && bit_index == 3'd0
                && offset_code != 8'd255 && offset_code != 8'd0)
              case (slicer)
                2'd0:    trim_d0   <= squelched;
                2'd1:    trim_d180 <= squelched;
                2'd2:    trim_e90  <= offset_code ^ 8'h7F;
                default: trim_e270 <= offset_code ^ 8'h7F;
              endcase
          default: ;
        endcase
    end

  // codes that C1 last settled to
  always_ff @(posedge ready_clk or negedge rst_n)
    if (!rst_n) begin
      ready_band   <= 4'd8;
      ready_centre <= 8'd128;
    end else begin
      ready_band   <= band;
      ready_centre <= centre;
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
  // a walk runs only in its own states, or pauses for a burst
  a_walk: assert property (@(posedge ref_clk) disable iff (!rst_n)
    walking && !walk_paused |-> state inside {WALK_START, WALK_ESTIMATE, WALK_COUNT, WALK_WAIT, WALK_STEP,
                                              WALK_ABORT, MOVE_APPLY});
  // a walk never leaves centre outside the ctrl window
  a_walk_window: assert property (@(posedge ref_clk) disable iff (!rst_n)
    state == WALK_COUNT |-> centre >= CODE_LOW && centre <= CODE_HIGH);
  // the codes stay put while ready is high and a burst is due
  a_ready: assert property (@(posedge ref_clk) disable iff (!rst_n)
    state == BURST_ARM |=> $stable(band) && $stable(centre));
  // a bring-up step ends within its time-out
  a_step_bounded: assert property (@(posedge ref_clk) disable iff (!rst_n)
    bringup |-> step_timer <= timeout);
`endif
`endif
endmodule
