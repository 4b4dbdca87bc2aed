`timescale 1ns/1ps

// Real-number model of the VCO's frequency. The map RTL registers the band for the bank and the
// code for the DAC, and the model looks up what the block runs measured at one corner: the core's
// large-signal capacitance at band 0 against VBIAS - VTUNE (the varactor table), the bank's added
// capacitance per band, VBIAS per code, the running pair's share at two bands (linear in band
// between and beyond them) and the buffer's capacitance. Their sum C sets the lossy tank's
// frequency, w^2 = 1/(L C) - Rs^2/L^2.
module alykvco_vco #(
  parameter string PARAMETERS = "alykvco_vco_parameters.txt"
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] band,
  input  logic [5:0] offset,
  input  logic [5:0] slope,
  input  real        vtune,
  output logic [3:0] band_q,
  output logic [5:0] code,
  output real        vbias,
  output real        capacitance,
  output real        frequency
);

  localparam int Bands = 16;
  localparam int Codes = 64;
  localparam int TableSize = 256;
  localparam real Pi = 3.14159265358979323846;

  logic [7:0] row;
  logic [7:0] column;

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

  // parameters of the corner
  real inductance;
  real resistance;
  real active_capacitance [2];
  int  active_band [2];
  int  active_count;
  real buffer_capacitance;
  real bank_capacitance [Bands];
  real dac_voltage [Codes];
  real varactor_vgs [TableSize];
  real varactor_capacitance [TableSize];
  int  varactor_count;
  bit  loaded = 1'b0;

  // parameter file
  initial begin : load
    string path;
    int file;
    int status;
    int index;
    real first;
    real second;
    reg [8*64-1:0] key;
    reg [8*256-1:0] rest;
    bit [Bands-1:0] bank_seen;
    bit [Codes-1:0] dac_seen;
    bit [2:0] scalar_seen;

    if (!$value$plusargs("parameters=%s", path))
      path = PARAMETERS;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "alykvco_vco: can't open the parameter file %0s", path);

    bank_seen = '0;
    dac_seen = '0;
    scalar_seen = '0;
    active_count = 0;
    varactor_count = 0;
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "#") begin
        status = $fgets(rest, file);
      end else if (key == "inductance" || key == "resistance" || key == "buffer") begin
        if ($fscanf(file, "%f", first) != 1)
          $fatal(1, "alykvco_vco: %0s has no value in %0s", key, path);
        case (key)
          "inductance": begin inductance = first;         scalar_seen[0] = 1'b1; end
          "resistance": begin resistance = first;         scalar_seen[1] = 1'b1; end
          default:      begin buffer_capacitance = first; scalar_seen[2] = 1'b1; end
        endcase
      end else if (key == "active") begin
        if ($fscanf(file, "%d %f", index, first) != 2)
          $fatal(1, "alykvco_vco: an active line in %0s needs a band and a value", path);
        if (active_count == 2 || index < 0 || index >= Bands || (active_count == 1 && index == active_band[0]))
          $fatal(1, "alykvco_vco: %0s needs the running pair at exactly two bands", path);
        active_band[active_count] = index;
        active_capacitance[active_count] = first;
        active_count++;
      end else if (key == "bank" || key == "dac") begin
        if ($fscanf(file, "%d %f", index, first) != 2)
          $fatal(1, "alykvco_vco: a %0s line in %0s needs an index and a value", key, path);
        if (key == "bank") begin
          if (index < 0 || index >= Bands)
            $fatal(1, "alykvco_vco: bank %0d is out of range in %0s", index, path);
          bank_capacitance[index] = first;
          bank_seen[index] = 1'b1;
        end else begin
          if (index < 0 || index >= Codes)
            $fatal(1, "alykvco_vco: DAC code %0d is out of range in %0s", index, path);
          dac_voltage[index] = first;
          dac_seen[index] = 1'b1;
        end
      end else if (key == "varactor") begin
        if ($fscanf(file, "%f %f", first, second) != 2)
          $fatal(1, "alykvco_vco: a varactor line in %0s needs Vgs and a capacitance", path);
        if (varactor_count == TableSize)
          $fatal(1, "alykvco_vco: more than %0d varactor points in %0s", TableSize, path);
        if (varactor_count > 0 && first <= varactor_vgs[varactor_count - 1])
          $fatal(1, "alykvco_vco: varactor Vgs must rise, %g follows %g in %0s",
                 first, varactor_vgs[varactor_count - 1], path);
        varactor_vgs[varactor_count] = first;
        varactor_capacitance[varactor_count] = second;
        varactor_count++;
      end else begin
        $fatal(1, "alykvco_vco: unknown item \"%0s\" in %0s", key, path);
      end
    end
    $fclose(file);

    if (scalar_seen != 3'b111)
      $fatal(1, "alykvco_vco: %0s lacks inductance, resistance or buffer", path);
    if (active_count != 2)
      $fatal(1, "alykvco_vco: %0s needs the running pair at exactly two bands", path);
    if (!(&bank_seen))
      $fatal(1, "alykvco_vco: %0s lacks a bank line (have %b)", path, bank_seen);
    if (!(&dac_seen))
      $fatal(1, "alykvco_vco: %0s lacks a DAC code", path);
    if (varactor_count < 2)
      $fatal(1, "alykvco_vco: %0s has fewer than two varactor points", path);
    if (inductance <= 0.0 || resistance < 0.0)
      $fatal(1, "alykvco_vco: L %g H and Rs %g Ohm in %0s", inductance, resistance, path);
    loaded = 1'b1;
  end

  // varactor table, linear between points
  function automatic real varactor(input real vgs);
    int index;
    real share;
    if (vgs < varactor_vgs[0] || vgs > varactor_vgs[varactor_count - 1])
      $fatal(1, "alykvco_vco: Vgs %g V is outside the varactor table (%g to %g V)",
             vgs, varactor_vgs[0], varactor_vgs[varactor_count - 1]);
    index = 0;
    while (index < varactor_count - 2 && vgs > varactor_vgs[index + 1])
      index++;
    share = (vgs - varactor_vgs[index]) / (varactor_vgs[index + 1] - varactor_vgs[index]);
    return varactor_capacitance[index] + share * (varactor_capacitance[index + 1] - varactor_capacitance[index]);
  endfunction

  // running pair, linear in band
  function automatic real active(input int band_index);
    return active_capacitance[0] + (active_capacitance[1] - active_capacitance[0])
           * (band_index - active_band[0]) / real'(active_band[1] - active_band[0]);
  endfunction

  // lossy tank
  always @(band_q, code, vtune, loaded) begin : tank
    real omega_squared;
    // the map's outputs are unknown until its reset
    if (loaded && !$isunknown({band_q, code})) begin
      vbias = dac_voltage[code];
      capacitance = varactor(vbias - vtune) + bank_capacitance[band_q] + active(band_q) + buffer_capacitance;
      omega_squared = 1.0 / (inductance * capacitance) - resistance * resistance / (inductance * inductance);
      if (capacitance <= 0.0 || omega_squared <= 0.0)
        $fatal(1, "alykvco_vco: no oscillation with C %g F at band %0d, code %0d", capacitance, band_q, code);
      frequency = $sqrt(omega_squared) / (2.0 * Pi);
    end
  end

endmodule
