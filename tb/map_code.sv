`timescale 1ns/1ps

// Band-to-code table of alykvco_map for one trim word
module map_code;

  localparam int Bands = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] band = '0;
  logic [5:0] offset;
  logic [5:0] slope;
  logic [3:0] band_q;
  logic [5:0] code;
  logic [7:0] row;
  logic [7:0] column;

  int offset_value;
  int slope_value;

  alykvco_map map (
    .clk(clk),
    .rst_n(rst_n),
    .band(band),
    .offset(offset),
    .slope(slope),
    .band_q(band_q),
    .code(code),
    .row(row),
    .column(column)
  );

  // The clock is stepped by hand, so the run ends by itself and prints nothing but the table.
  initial begin
    if (!$value$plusargs("offset=%d", offset_value) || !$value$plusargs("slope=%d", slope_value))
      $fatal(1, "map_code needs +offset=N and +slope=N");
    if (offset_value < 0 || offset_value > 63)
      $fatal(1, "offset %0d is outside 0 to 63", offset_value);
    if (slope_value < -32 || slope_value > 31)
      $fatal(1, "slope %0d is outside -32 to 31", slope_value);
    offset = offset_value[5:0];
    slope  = slope_value[5:0];

    #10 rst_n = 1'b1;

    for (int index = 0; index < Bands; index++) begin
      band = 4'(index);
      #5 clk = 1'b1;
      #1 $display("band %0d band_q %0d code %0d row %b column %b", index, band_q, code, row, column);
      #4 clk = 1'b0;
    end
  end

endmodule
