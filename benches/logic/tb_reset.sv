// Reset test of eupslice_ctrl: no output may be unknown once rst_n is low.
`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 666.667;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b0, d = 1'bx;
  logic signed [15:0] dout;
  logic valid, ch_next, rst, chop, sl_en, phase_en;
  int unknowns = 0, samples = 0;
  integer seed = 7;

  eupslice_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The comparator's latch is undefined until the first strobe, so d stays
  // unknown through reset and the two reset cycles.
  always @(negedge clk) if (rst_n && !rst) d <= $random(seed) & 1;

  task automatic sample;
    samples++;
    if ((^{dout, valid, ch_next, rst, chop, sl_en, phase_en}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 5)
        $display("unknown output at %0t ns: dout %b valid %b ch_next %b rst %b chop %b sl_en %b phase_en %b",
                 $time, dout, valid, ch_next, rst, chop, sl_en, phase_en);
    end
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #1 sample();
    repeat (3) @(posedge clk) #1 sample();
    rst_n = 1'b1;
    repeat (400) @(posedge clk) #1 sample();
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
