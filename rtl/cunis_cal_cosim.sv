// Co-simulation shell for cunis_cal inside ngspice.

// The shim takes one tick of the design's finest precision as its tolerance when ngspice
// steps back after a rejected timestep, so no file compiled with this one may be finer.
`timescale 1ns / 100ps

// Keep one input and one output vector for d_cosim. The first node of each
// bracket list in the deck is the MSB.
module cunis_cal_cosim (
  input  logic [9:0] din,  // {trim_in[5:0], trim_load, comp_out, rst_n, clk}
  output logic [9:0] dout  // {cal_done, comp_clk, out_rst, cal_en, trim[5:0]}
);

  cunis_cal cal (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .comp_out  (din[2]),
    .trim_load (din[3]),
    .trim_in   (din[9:4]),
    .trim      (dout[5:0]),
    .cal_en    (dout[6]),
    .out_rst   (dout[7]),
    .comp_clk  (dout[8]),
    .cal_done  (dout[9])
  );

endmodule
