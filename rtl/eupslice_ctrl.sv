// Conversion control of eupslice: cycle counter, reset, slice enables, chopping and the two CoI accumulators.
`timescale 1ns / 1ps

module eupslice_ctrl #(
    parameter int CYCLES = 150,
    parameter int RESET_CYCLES = 2,
    parameter int LAST_FOUR_SLICE_CYCLE = 75,
    parameter int WAIT_CYCLES = 16
) (
    input  logic               clk,
    input  logic               rst_n,     // asynchronous, active low
    input  logic               pd,        // asynchronous power-down, active high
    input  logic               d,         // latched comparator decision
    output logic signed [15:0] dout,
    output logic               valid,     // one cycle, with each new dout
    output logic               ch_next,   // input multiplexer may switch
    output logic               rst,       // integrators in reset
    output logic               chop,
    output logic               sl_en,     // slices 1 to 3 on
    output logic               phase_en   // clock phases run
);

  // POWER-DOWN SYNCHRONISER
  // pd sets both flip-flops at once, so a pulse shorter than a clock period
  // still aborts the conversion; release waits for two rising edges.
  logic pd_meta, pd_sync;
  wire  hold_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge hold_n) begin
    if (!hold_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end
  end

  // SEQUENCE
  logic [4:0] wait_count;
  logic [7:0] cycle;
  logic       running;

  always_ff @(posedge clk or negedge hold_n) begin
    if (!hold_n) begin
      wait_count <= 5'(WAIT_CYCLES);
      running    <= 1'b0;
      cycle      <= '0;
    end else if (pd_sync) begin
      wait_count <= 5'(WAIT_CYCLES);
      running    <= 1'b0;
      cycle      <= '0;
    end else if (!running) begin
      if (wait_count == 5'd1) running <= 1'b1;
      wait_count <= wait_count - 5'd1;
    end else if (cycle == 8'(CYCLES - 1)) begin
      cycle <= '0;
    end else begin
      cycle <= cycle + 8'd1;
    end
  end

  wire integrating = running && cycle >= 8'(RESET_CYCLES);

  // PHASE ENABLE
  // The clock phases stop in power-down and while the control waits for the
  // bias, and start with cycle 0. The enable changes on the falling clock, so
  // the gated clock never has a short pulse.
  always_ff @(negedge clk or negedge hold_n) begin
    if (!hold_n) phase_en <= 1'b0;
    else         phase_en <= running || (!pd_sync && wait_count == 5'd1);
  end

  assign rst     = !integrating;
  assign ch_next = rst && !pd_sync;
  assign chop    = running && cycle[0];
  assign sl_en   = !(integrating && cycle > 8'(LAST_FOUR_SLICE_CYCLE));

  // CoI ACCUMULATORS
  // The decision of cycle c enters at the edge that ends cycle c, so its
  // weight is 150 - c and 148 ones give 11026.
  logic signed [8:0]  first;
  logic signed [15:0] second;
  wire  signed [15:0] step = d ? 16'sd1 : -16'sd1;

  always_ff @(posedge clk or negedge hold_n) begin
    if (!hold_n) begin
      first  <= '0;
      second <= '0;
      dout   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (pd_sync || !integrating) begin
        first  <= '0;
        second <= '0;
      end else if (cycle == 8'(CYCLES - 1)) begin
        dout   <= second + 16'(first) + step;
        valid  <= 1'b1;
        first  <= '0;
        second <= '0;
      end else begin
        first  <= first + 9'(step);
        second <= second + 16'(first) + step;
      end
    end
  end

endmodule
