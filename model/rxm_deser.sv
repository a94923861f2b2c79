`timescale 1ps/1fs
// 1:4 deserialisers, the divide-by-four clk_1g and the divide-by-sixteen clk_count
module rxm_deser (
  output logic [7:0] data,
  output logic [7:0] edges,
  output logic       clk_1g,
  output logic       clk_count
);
  import narvo_model_pkg::*;

  localparam int DUE = 8;
  localparam real NEVER = 1.0;
  localparam real WORD_DELAY_S = 60e-12;
  localparam int RISE = 0, FALL = 1, WORD = 2, COUNT_RISE = 3, COUNT_FALL = 4;

  logic [7:0] data_next = '0, edge_next = '0;
  int cycle = -1;

  real due_time[DUE];
  int  due_kind[DUE];
  logic [7:0] due_data[DUE], due_edge[DUE];
  int  head = 0, count = 0;

  initial begin
    data = '0;
    edges = '0;
    clk_1g = 1'b0;
    clk_count = 1'b0;
  end

  function automatic void restart();
    cycle = -1;
    count = 0;
    clk_1g = 1'b0;
    clk_count = 1'b0;
  endfunction

  function automatic void queue(int kind, real t);
    int slot;
    if (count == DUE) $fatal(1, "rxm_deser: output queue full");
    slot = (head + count) % DUE;
    due_time[slot] = t;
    due_kind[slot] = kind;
    due_data[slot] = data_next;
    due_edge[slot] = edge_next;
    count++;
  endfunction

  // kind 0..3 is D0, E90, D180, E270. A word holds the four VCO cycles before
  // the clk0 edge that raises clk_1g, and changes WORD_DELAY_S after clk_1g.
  function automatic void take(int kind, bit value, real t);
    int slot;
    if (kind == 0) begin
      cycle++;
      // clk_count toggles on every other clk_1g rise, after the same delay
      if (cycle % 16 == 0) queue(COUNT_RISE, t + divider_delay_s);
      else if (cycle % 16 == 8) queue(COUNT_FALL, t + divider_delay_s);
      if (cycle % 4 == 0) begin
        queue(RISE, t + divider_delay_s);
        if (cycle > 0) queue(WORD, t + divider_delay_s + WORD_DELAY_S);
      end else if (cycle % 4 == 2) begin
        queue(FALL, t + divider_delay_s);
      end
    end
    if (cycle < 0) return;
    slot = cycle % 4;
    case (kind)
      0: data_next[slot] = value;
      1: edge_next[slot] = value;
      2: data_next[4 + slot] = value;
      default: edge_next[4 + slot] = value;
    endcase
  endfunction

  function automatic real next_time();
    return count > 0 ? due_time[head] : NEVER;
  endfunction

  function automatic void fire(real now);
    while (count > 0 && due_time[head] <= now) begin
      case (due_kind[head])
        RISE: clk_1g = 1'b1;
        FALL: clk_1g = 1'b0;
        COUNT_RISE: clk_count = 1'b1;
        COUNT_FALL: clk_count = 1'b0;
        default: begin
          data = due_data[head];
          edges = due_edge[head];
        end
      endcase
      head = (head + 1) % DUE;
      count--;
    end
  endfunction

endmodule
