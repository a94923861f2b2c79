`timescale 1ps/1fs
// Every crossing between ref_clk and the lane clocks clk_1g and clk_count
//
// Controls enter the clk_1g domain through two-flop synchronisers, and results
// come back on the four-phase handshake of the measurement engine: the lane side
// holds result and errors while ack is high, and the reference side loads them on
// capture. A frequency request goes to clk_count, synchronised once on each of its
// edges, and every other request to clk_1g, so each side sees only its own. The
// checker's lock flag comes back through a synchroniser of its own. Both lane
// domains are held in reset while wake is low, because their clocks stop
// then and a synchroniser would otherwise keep a stale value into the next
// wake. The preamble detector's arm clears at once when preset rises and releases
// on a falling edge, 1.5 cycles after preset falls. The preamble flag comes back to ref_clk and is kept there until the next burst starts,
// because the clk_1g domain is reset when the lane sleeps.
module rx_cdc (
  // reference side
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        wake,
  input  logic        preset,
  input  logic        req,
  input  logic [1:0]  mode,
  input  logic [1:0]  slicer,
  input  logic        capture,
  output logic        ack_ref,
  output logic [19:0] result_ref,
  output logic [15:0] errors_ref,
  output logic        preamble_seen,
  output logic        locked_ref,
  // clk_count side
  input  logic        clk_count,
  output logic        count_rst_n,
  output logic        req_rise,
  output logic        req_fall,
  input  logic        ack_count,
  input  logic [15:0] result_count,
  // clk_1g side
  input  logic        clk_1g,
  output logic        lane_rst_n,
  output logic        preamble_armed,
  output logic        req_1g,
  output logic [1:0]  mode_1g,
  output logic [1:0]  slicer_1g,
  input  logic        preamble_1g,
  input  logic        locked_1g,
  input  logic        ack_1g,
  input  logic [19:0] result_1g,
  input  logic [15:0] errors_1g
);
  logic       lane_hold_n, preamble_hold_n;
  logic [1:0] lane_sync;
  logic       preamble_meta, preamble_ref, preset_q;
  logic       count_mode, ack_1g_ref, ack_count_ref;
  logic [1:0] count_sync, fall_sync;

  // frequency requests go to clk_count; mode holds while req is high
  assign count_mode = (mode == 2'd0);

  // clk_1g reset, held while the lane sleeps
  assign lane_hold_n = rst_n & wake;

  always_ff @(posedge clk_1g or negedge lane_hold_n)
    if (!lane_hold_n) lane_sync <= 2'b00;
    else lane_sync <= {lane_sync[0], 1'b1};

  assign lane_rst_n = lane_sync[1];

  // clk_count reset, held while the lane sleeps
  always_ff @(posedge clk_count or negedge lane_hold_n)
    if (!lane_hold_n) count_sync <= 2'b00;
    else count_sync <= {count_sync[0], 1'b1};

  assign count_rst_n = count_sync[1];

  // request into clk_count, once on each edge
  rx_sync2 #(.WIDTH(1)) u_req_rise (.clk(clk_count), .rst_n(count_rst_n), .d(req & count_mode),
                                    .q(req_rise));

  always_ff @(negedge clk_count or negedge count_rst_n)
    if (!count_rst_n) fall_sync <= 2'b00;
    else fall_sync <= {fall_sync[0], req & count_mode};

  assign req_fall = fall_sync[1];

  // preamble detector's release, second stage on the falling edge
  assign preamble_hold_n = rst_n & ~preset;

  always_ff @(posedge clk_1g or negedge preamble_hold_n)
    if (!preamble_hold_n) preamble_meta <= 1'b0;
    else preamble_meta <= 1'b1;

  always_ff @(negedge clk_1g or negedge preamble_hold_n)
    if (!preamble_hold_n) preamble_armed <= 1'b0;
    else preamble_armed <= preamble_meta;

  // controls into clk_1g
  rx_sync2 #(.WIDTH(1)) u_req  (.clk(clk_1g), .rst_n(lane_rst_n), .d(req & ~count_mode), .q(req_1g));
  rx_sync2 #(.WIDTH(4)) u_mode (.clk(clk_1g), .rst_n(lane_rst_n), .d({mode, slicer}),
                                .q({mode_1g, slicer_1g}));

  // handshake, preamble and lock flags back to ref_clk
  rx_sync2 #(.WIDTH(1)) u_ack (.clk(ref_clk), .rst_n, .d(ack_1g), .q(ack_1g_ref));
  rx_sync2 #(.WIDTH(1)) u_ack_count (.clk(ref_clk), .rst_n, .d(ack_count), .q(ack_count_ref));

  assign ack_ref = count_mode ? ack_count_ref : ack_1g_ref;
  rx_sync2 #(.WIDTH(1)) u_preamble (.clk(ref_clk), .rst_n, .d(preamble_1g), .q(preamble_ref));
  rx_sync2 #(.WIDTH(1)) u_locked (.clk(ref_clk), .rst_n, .d(locked_1g), .q(locked_ref));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      preset_q      <= 1'b1;
      preamble_seen <= 1'b0;
    end else begin
      preset_q <= preset;
      if (preset_q && !preset) preamble_seen <= 1'b0;
      else if (preamble_ref) preamble_seen <= 1'b1;
    end

  // Held data, loaded while ack is high. A frequency count brings no checker
  // errors, so it loads none, to avoid adding the last errors from clk_1g twice.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      result_ref <= '0;
      errors_ref <= '0;
    end else if (capture) begin
      result_ref <= count_mode ? {4'd0, result_count} : result_1g;
      errors_ref <= count_mode ? '0 : errors_1g;
    end
endmodule
