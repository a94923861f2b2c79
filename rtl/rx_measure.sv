`timescale 1ps/1fs
// Reference side of the measurement handshake
//
// A request waits its settle time and for ack high, which shows that the clk_1g
// side has closed the last handshake, then holds req high for window reference
// cycles and until ack has been seen low, drops req and waits for ack. Each wait
// for the other domain is limited to HANDSHAKE_LIMIT cycles because clk_1g stops
// with the VCO, and a request that runs out reports ok low. An abort drops req
// early and still lets the handshake finish, so the next request starts clean.
module rx_measure #(
  parameter int HANDSHAKE_LIMIT = 64
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic [12:0] window,
  input  logic [8:0]  settle,
  input  logic        abort,
  input  logic        ack,
  output logic        req,
  output logic [1:0]  mode_q,
  output logic        capture,
  output logic        busy,
  output logic        done,
  output logic        ok,
  output logic        fresh
);
  typedef enum logic [2:0] {IDLE, SETTLE, READY, OPEN, CLOSE} state_t;

  state_t      state;
  logic [13:0] timer;
  logic [12:0] window_q;
  logic        ack_low_seen, failed, accept_clk;

  assign busy = (state != IDLE);

  // Only a handshake that the clk_1g side took up loads a result. A stalled
  // clk_1g leaves ack high from the last one, which must not count twice.
  assign capture = (state == CLOSE) && ack && ack_low_seen;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      req          <= 1'b0;
      ack_low_seen <= 1'b0;
      failed       <= 1'b0;
      done         <= 1'b0;
      ok           <= 1'b0;
      fresh        <= 1'b0;
    end else begin
      done  <= 1'b0;
      fresh <= capture;
      case (state)
        IDLE:
          if (start) begin
            timer        <= {5'd0, settle};
            ack_low_seen <= 1'b0;
            failed       <= 1'b0;
            state        <= SETTLE;
          end
        SETTLE:
          if (abort) state <= IDLE;
          else if (timer == '0 && ack) begin
            req   <= 1'b1;
            timer <= 14'd1;
            state <= OPEN;
          end else if (timer == '0) state <= READY;
          else timer <= timer - 14'd1;

        // the last handshake must be closed before req rises again
        READY:
          if (abort) state <= IDLE;
          else if (ack) begin
            req   <= 1'b1;
            timer <= 14'd1;
            state <= OPEN;
          end else if (timer == 14'(HANDSHAKE_LIMIT)) begin
            done  <= 1'b1;
            ok    <= 1'b0;
            state <= IDLE;
          end else timer <= timer + 14'd1;

        OPEN: begin
          ack_low_seen <= ack_low_seen | ~ack;
          if (abort || timer >= {1'b0, window_q} + 14'(HANDSHAKE_LIMIT)) begin
            req    <= 1'b0;
            failed <= 1'b1;
            timer  <= '0;
            state  <= CLOSE;
          end else if (timer >= {1'b0, window_q} && (ack_low_seen || !ack)) begin
            req   <= 1'b0;
            timer <= '0;
            state <= CLOSE;
          end else timer <= timer + 14'd1;
        end
        CLOSE: begin
          ack_low_seen <= ack_low_seen | ~ack;
          if ((ack && ack_low_seen) || timer == 14'(HANDSHAKE_LIMIT)) begin
            done  <= 1'b1;
            ok    <= ack && ack_low_seen && !failed && !abort;
            state <= IDLE;
          end else timer <= timer + 14'd1;
        end
        default: state <= IDLE;
      endcase
    end

  // the request's mode and window, clocked only as it is accepted
  rx_clock_gate u_accept_gate (.clk(ref_clk), .enable((state == IDLE && start) || !rst_n), .clk_gated(accept_clk));

  always_ff @(posedge accept_clk or negedge rst_n)
    if (!rst_n) begin
      window_q <= '0;
      mode_q   <= '0;
    end else begin
      window_q <= window;
      mode_q   <= mode;
    end

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // req rises only when the last handshake is closed, and falls only into close
  a_req_rise: assert property (@(posedge ref_clk) disable iff (!rst_n)
    $rose(req) |-> ($past(state) == SETTLE || $past(state) == READY) && $past(ack));
  a_req_fall: assert property (@(posedge ref_clk) disable iff (!rst_n)
    $fell(req) |-> state == CLOSE);
  // a result is loaded only while ack is high
  a_capture: assert property (@(posedge ref_clk) disable iff (!rst_n)
    capture |-> ack && !req);
  // every request ends within its settle, its window and the three limits
  a_bounded: assert property (@(posedge ref_clk) disable iff (!rst_n)
    (state == READY || state == CLOSE) |-> timer <= 14'(HANDSHAKE_LIMIT));
`endif
`endif
endmodule
