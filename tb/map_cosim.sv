`timescale 1ns/1ps

// alykvco_map for ngspice d_cosim, with one input and one output vector
module alykvco_map_cosim (
  input  logic [17:0] map_in,
  output logic [19:0] map_out
);

  // map_in = {clk, rst_n, band, offset, slope}, map_out = {band_q, row, column}, MSB first in the deck
  alykvco_map map (
    .clk(map_in[17]),
    .rst_n(map_in[16]),
    .band(map_in[15:12]),
    .offset(map_in[11:6]),
    .slope(map_in[5:0]),
    .band_q(map_out[19:16]),
    .code(),
    .row(map_out[15:8]),
    .column(map_out[7:0])
  );

endmodule
