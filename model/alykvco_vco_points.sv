`timescale 1ns/1ps

// Frequency of alykvco_vco at each band and Vtune of a point file, for the model benches
module alykvco_vco_points;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] band = '0;
  logic [5:0] offset;
  logic [5:0] slope;
  real        vtune = 0.55;
  logic [3:0] band_q;
  logic [5:0] code;
  real        vbias;
  real        capacitance;
  real        frequency;

  alykvco_vco vco (
    .clk(clk),
    .rst_n(rst_n),
    .band(band),
    .offset(offset),
    .slope(slope),
    .vtune(vtune),
    .band_q(band_q),
    .code(code),
    .vbias(vbias),
    .capacitance(capacitance),
    .frequency(frequency)
  );

  initial begin
    string path;
    int file;
    int offset_value;
    int slope_value;
    int band_value;
    real vtune_value;

    if (!$value$plusargs("points=%s", path))
      $fatal(1, "alykvco_vco_points needs +points=FILE");
    if (!$value$plusargs("offset=%d", offset_value) || !$value$plusargs("slope=%d", slope_value))
      $fatal(1, "alykvco_vco_points needs +offset=N and +slope=N");
    if (offset_value < 0 || offset_value > 63 || slope_value < -32 || slope_value > 31)
      $fatal(1, "trim word %0d/%0d is out of range", offset_value, slope_value);
    offset = offset_value[5:0];
    slope  = slope_value[5:0];
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "can't open the point file %0s", path);

    #10 rst_n = 1'b1;

    // one clock edge a point, so band_q and code follow the band
    while ($fscanf(file, "%d %f", band_value, vtune_value) == 2) begin
      if (band_value < 0 || band_value > 15)
        $fatal(1, "band %0d is out of range", band_value);
      band = 4'(band_value);
      vtune = vtune_value;
      #5 clk = 1'b1;
      #1 $display("point band %0d vtune %.6f code %0d vbias %.9e capacitance %.9e f_hz %.9e",
                  band_q, vtune, code, vbias, capacitance, frequency);
      #4 clk = 1'b0;
    end
    if (!$feof(file))
      $fatal(1, "unreadable line in the point file %0s", path);
    $fclose(file);
  end

endmodule
