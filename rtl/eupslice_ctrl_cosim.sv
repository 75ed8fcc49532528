// One-vector wrapper of eupslice_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

module eupslice_ctrl_cosim (
    input  logic [3:0]  in_bits,   // clk, rst_n, pd, d
    output logic [21:0] out_bits   // dout[15:0], valid, ch_next, rst, chop, sl_en, phase_en
);

  eupslice_ctrl ctrl (
      .clk     (in_bits[3]),
      .rst_n   (in_bits[2]),
      .pd      (in_bits[1]),
      .d       (in_bits[0]),
      .dout    (out_bits[21:6]),
      .valid   (out_bits[5]),
      .ch_next (out_bits[4]),
      .rst     (out_bits[3]),
      .chop    (out_bits[2]),
      .sl_en   (out_bits[1]),
      .phase_en(out_bits[0])
  );

endmodule
