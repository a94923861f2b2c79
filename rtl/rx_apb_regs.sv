`timescale 1ps/1fs
// APB slave and the configuration, status and error registers
//
// Zero wait states: read data and the error response are loaded in the setup
// phase and shown in the access phase. Codes written by bring-up live in the
// sequencer, which takes the write strobes from here. Reading status clears irq.
module rx_apb_regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  // No register is wider than 16 bits.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // control
  output logic        start,
  output logic        sleep,
  output logic        self_test,
  output logic        prbs31,
  output logic        recentre_enable,
  output logic        scan_start,
  output logic [2:0]  gear_at,
  output logic        track_force,
  input  logic        preamble_seen,
  output logic [15:0] recentre_period,
  output logic [15:0] timeout,
  // codes held by the sequencer
  output logic        write_band,
  output logic        write_centre,
  output logic        write_cp_gain,
  output logic [3:0]  write_trim,
  input  logic [3:0]  band,
  input  logic [7:0]  centre,
  input  logic [3:0]  cp_gain,
  input  logic [7:0]  trim_d0,
  input  logic [7:0]  trim_d180,
  input  logic [7:0]  trim_e90,
  input  logic [7:0]  trim_e270,
  // status and results
  input  logic [10:0] status,
  input  logic        irq_event,
  input  logic        errors_add,
  input  logic [15:0] errors_increment,
  input  logic [7:0]  scan_low,
  input  logic [7:0]  scan_high,
  output logic        irq
);
  localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, CENTRE = 4'h2, CP_GAIN = 4'h3, GEAR = 4'h4,
                         RECENTRE_PERIOD = 4'h5, TIMEOUT = 4'h6, TRIM_D0 = 4'h7, TRIM_D180 = 4'h8,
                         TRIM_E90 = 4'h9, TRIM_E270 = 4'hA, STATUS = 4'hB, ERRORS = 4'hC,
                         SCAN_LOW = 4'hD, SCAN_HIGH = 4'hE;

  // reset values
  localparam logic [15:0] RECENTRE_PERIOD_RESET = 16'hFFFF;
  localparam logic [15:0] TIMEOUT_RESET = 16'h8000;
  // Half-rate cycles from the gear timer's start to track. 4 puts track 10 to 13 UI
  // after the first preamble edge on the model, until the timer's own bench gives its code.
  localparam logic [2:0]  GEAR_AT_RESET = 3'd1;

  logic [3:0]  index;
  logic        mapped, setup, write, read_status;
  logic [31:0] read_data, errors;
  logic [32:0] errors_sum;
  logic        error_q;

  assign index  = paddr[5:2];
  assign mapped = (paddr[1:0] == 2'b00) && (index <= SCAN_HIGH);
  assign setup  = psel && !penable;
  assign write  = psel && penable && pwrite && mapped;
  assign pready = 1'b1;

  assign read_status = psel && penable && !pwrite && mapped && index == STATUS;

  // read mux
  always_comb begin
    read_data = '0;
    case (index)
      CTRL:            read_data = {26'd0, 1'b0, recentre_enable, prbs31, self_test, sleep, 1'b0};
      BAND:            read_data = {28'd0, band};
      CENTRE:          read_data = {24'd0, centre};
      CP_GAIN:         read_data = {28'd0, cp_gain};
      GEAR:            read_data = {27'd0, preamble_seen, track_force, gear_at};
      RECENTRE_PERIOD: read_data = {16'd0, recentre_period};
      TIMEOUT:         read_data = {16'd0, timeout};
      TRIM_D0:         read_data = {24'd0, trim_d0};
      TRIM_D180:       read_data = {24'd0, trim_d180};
      TRIM_E90:        read_data = {24'd0, trim_e90};
      TRIM_E270:       read_data = {24'd0, trim_e270};
      STATUS:          read_data = {21'd0, status};
      ERRORS:          read_data = errors;
      SCAN_LOW:        read_data = {24'd0, scan_low};
      SCAN_HIGH:       read_data = {24'd0, scan_high};
      default: ;
    endcase
  end

  // write strobes to the sequencer
  assign write_band    = write && index == BAND;
  assign write_centre  = write && index == CENTRE;
  assign write_cp_gain = write && index == CP_GAIN;
  assign write_trim    = {write && index == TRIM_E270, write && index == TRIM_E90,
                          write && index == TRIM_D180, write && index == TRIM_D0};

  assign errors_sum = {1'b0, errors} + {17'd0, errors_increment};

  // Gated clocks for the registers that hold between accesses, so that a lane in sleep
  // or in a burst clocks only the strobes and irq on ref_clk.
  // The gates also stay open in reset. A simulation that starts with rst_n low sees no
  // falling edge, and the registers then take their reset values on a clock edge.
  logic read_clk, config_clk, errors_clk, read_open, config_open, errors_open;

  assign read_open   = setup || !rst_n;
  assign config_open = write || !rst_n;
  assign errors_open = (write && index == ERRORS) || errors_add || !rst_n;

  rx_clock_gate u_read_gate   (.clk(ref_clk), .enable(read_open),   .clk_gated(read_clk));
  rx_clock_gate u_config_gate (.clk(ref_clk), .enable(config_open), .clk_gated(config_clk));
  rx_clock_gate u_errors_gate (.clk(ref_clk), .enable(errors_open), .clk_gated(errors_clk));

  // setup phase loads the access phase's answer
  always_ff @(posedge read_clk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      error_q <= 1'b0;
    end else begin
      prdata  <= mapped ? read_data : 32'd0;
      error_q <= !mapped;
    end

  // configuration, loaded only by a write
  always_ff @(posedge config_clk or negedge rst_n)
    if (!rst_n) begin
      sleep           <= 1'b1;
      self_test       <= 1'b0;
      prbs31          <= 1'b0;
      recentre_enable <= 1'b0;
      gear_at         <= GEAR_AT_RESET;
      track_force     <= 1'b0;
      recentre_period <= RECENTRE_PERIOD_RESET;
      timeout         <= TIMEOUT_RESET;
    end else begin
      case (index)
        CTRL: begin
          sleep           <= pwdata[1];
          self_test       <= pwdata[2];
          prbs31          <= pwdata[3];
          recentre_enable <= pwdata[4];
        end
        GEAR: begin
          gear_at     <= pwdata[2:0];
          track_force <= pwdata[3];
        end
        RECENTRE_PERIOD: recentre_period <= pwdata[15:0];
        TIMEOUT:         timeout         <= pwdata[15:0];
        default: ;
      endcase
    end

  // Errors saturate and any write clears them. An increment that lands with the
  // clearing write is kept, because it belongs to words after the read.
  always_ff @(posedge errors_clk or negedge rst_n)
    if (!rst_n) errors <= '0;
    else if (write && index == ERRORS) errors <= errors_add ? {16'd0, errors_increment} : '0;
    else if (errors_add) errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];

  // strobes and irq on the free-running clock
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      start      <= 1'b0;
      scan_start <= 1'b0;
      irq        <= 1'b0;
    end else begin
      start      <= write && index == CTRL && pwdata[0];
      scan_start <= write && index == CTRL && pwdata[5];
      if (irq_event) irq <= 1'b1;
      else if (read_status) irq <= 1'b0;
    end

  assign pslverr = psel && penable && error_q;

`ifndef SYNTHESIS
`ifndef __ICARUS__
  // an access phase follows a setup phase with the same address
  a_apb_setup: assert property (@(posedge ref_clk) disable iff (!rst_n)
    psel && penable |-> $past(psel && !penable) && $stable(paddr) && $stable(pwrite));
  // penable is never high without psel
  a_apb_enable: assert property (@(posedge ref_clk) disable iff (!rst_n)
    penable |-> psel);
  // error only in the access phase, and exactly for unmapped addresses
  a_apb_error: assert property (@(posedge ref_clk) disable iff (!rst_n)
    psel && penable |-> pslverr == !mapped);
  a_apb_ready: assert property (@(posedge ref_clk) pready);
`endif
`endif
endmodule
