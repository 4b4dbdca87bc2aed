`timescale 1ns/1ps

// Band-to-bias map of the VCO. On every rising clock edge it registers the band for the
// capacitor bank and, on the same edge, the code for the varactor-bias DAC, so the bank and
// the bias always move together. The code is offset plus slope times band, where slope is a
// signed trim in eighths of an LSB per band, rounded half up and clamped to the DAC's range.
// The DAC has no decoder of its own, so the map also registers the code as one-hot row and
// column selects (code = 8 x row + column) on that edge.
module alykvco_map (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] band,
  input  logic [5:0] offset,
  input  logic [5:0] slope,
  output logic [3:0] band_q,
  output logic [5:0] code,
  output logic [7:0] row,
  output logic [7:0] column
);

  localparam int CodeMax = 63;

  logic signed [9:0] product;
  logic signed [9:0] rounded;
  logic signed [9:0] sum;
  logic        [5:0] code_next;

  // offset + round(slope * band / 8)
  assign product = $signed(slope) * $signed({1'b0, band});
  assign rounded = (product + 10'sd4) >>> 3;
  assign sum     = rounded + $signed({4'b0000, offset});

  // saturation
  assign code_next = (sum < 0)       ? '0
                   : (sum > CodeMax) ? 6'(CodeMax)
                   :                   sum[5:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_q <= '0;
      code   <= '0;
      row    <= 8'b0000_0001;
      column <= 8'b0000_0001;
    end else begin
      band_q <= band;
      code   <= code_next;
      row    <= 8'b0000_0001 << code_next[5:3];
      column <= 8'b0000_0001 << code_next[2:0];
    end
  end

endmodule
