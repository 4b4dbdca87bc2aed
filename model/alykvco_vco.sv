`timescale 1ns/1ps

// Real-number model of the VCO's frequency. The map RTL registers the band for the bank and the
// code for the DAC, and the model adds up what the block runs measured at one corner: the held
// core's large-signal capacitance at band 0 against VBIAS - VTUNE and the tank amplitude (the
// varactor table), the bank's added capacitance per band and the buffer's capacitance. The core
// alone oscillating at two reference bands gives the amplitude and the running pair's share
// against Vtune, linear in band. Their sum C sets the lossy tank's frequency,
// w^2 = 1/(L C) - Rs^2/L^2. The switches' series loss is inside the bank's measured
// capacitance; the bank's parallel conductance is left out, because it does not move the
// frequency at which the tank's admittance is real.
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
  localparam int Groups = 4;
  localparam int References = 8;
  real inductance;
  real resistance;
  real buffer_capacitance;
  real bank_capacitance [Bands];
  real dac_voltage [Codes];
  real varactor_amplitude [Groups];
  real varactor_vgs [TableSize];
  real varactor_capacitance [Groups][TableSize];
  int  varactor_count [Groups];
  int  group_count;
  int  reference_band [2];
  real reference_vtune [2][References];
  real reference_amplitude [2][References];
  real reference_pair [2][References];
  int  reference_count [2];
  int  side_count;
  bit  loaded = 1'b0;

  // parameter file
  initial begin : load
    string path;
    int file;
    int status;
    int index;
    int side;
    real first;
    real second;
    real third;
    real fourth;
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
    group_count = 0;
    side_count = 0;
    reference_count = '{0, 0};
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
      end else if (key == "reference") begin
        if ($fscanf(file, "%d %f %f %f", index, first, second, third) != 4)
          $fatal(1, "alykvco_vco: a reference line in %0s needs a band, Vtune, amplitude and pair", path);
        if (index < 0 || index >= Bands)
          $fatal(1, "alykvco_vco: reference band %0d is out of range in %0s", index, path);
        if (side_count > 0 && index == reference_band[side_count - 1]) begin
          side = side_count - 1;
        end else begin
          if (side_count == 2 || (side_count == 1 && index == reference_band[0]))
            $fatal(1, "alykvco_vco: %0s needs its references at exactly two bands, one block each", path);
          side = side_count;
          reference_band[side] = index;
          side_count++;
        end
        if (reference_count[side] == References)
          $fatal(1, "alykvco_vco: more than %0d references at band %0d in %0s", References, index, path);
        if (reference_count[side] > 0 && first <= reference_vtune[side][reference_count[side] - 1])
          $fatal(1, "alykvco_vco: reference Vtune must rise at band %0d in %0s", index, path);
        reference_vtune[side][reference_count[side]] = first;
        reference_amplitude[side][reference_count[side]] = second;
        reference_pair[side][reference_count[side]] = third;
        reference_count[side]++;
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
        if ($fscanf(file, "%f %f %f", first, second, third) != 3)
          $fatal(1, "alykvco_vco: a varactor line in %0s needs an amplitude, Vgs and a capacitance", path);
        // a new amplitude opens the next group, which must repeat the first group's Vgs
        if (group_count == 0 || first != varactor_amplitude[group_count - 1]) begin
          if (group_count == Groups)
            $fatal(1, "alykvco_vco: more than %0d varactor amplitudes in %0s", Groups, path);
          if (group_count > 0 && first <= varactor_amplitude[group_count - 1])
            $fatal(1, "alykvco_vco: varactor amplitudes must rise, %g follows %g in %0s",
                   first, varactor_amplitude[group_count - 1], path);
          if (group_count > 0 && varactor_count[group_count - 1] != varactor_count[0])
            $fatal(1, "alykvco_vco: the varactor table at %g V has %0d points, not %0d, in %0s",
                   varactor_amplitude[group_count - 1], varactor_count[group_count - 1], varactor_count[0], path);
          varactor_amplitude[group_count] = first;
          varactor_count[group_count] = 0;
          group_count++;
        end
        index = varactor_count[group_count - 1];
        if (index == TableSize)
          $fatal(1, "alykvco_vco: more than %0d varactor points in %0s", TableSize, path);
        if (group_count == 1) begin
          if (index > 0 && second <= varactor_vgs[index - 1])
            $fatal(1, "alykvco_vco: varactor Vgs must rise, %g follows %g in %0s",
                   second, varactor_vgs[index - 1], path);
          varactor_vgs[index] = second;
        end else if (index >= varactor_count[0] || second != varactor_vgs[index]) begin
          $fatal(1, "alykvco_vco: the varactor table at %g V leaves the first table's Vgs at %g in %0s",
                 first, second, path);
        end
        varactor_capacitance[group_count - 1][index] = third;
        varactor_count[group_count - 1]++;
      end else begin
        $fatal(1, "alykvco_vco: unknown item \"%0s\" in %0s", key, path);
      end
    end
    $fclose(file);

    if (scalar_seen != 3'b111)
      $fatal(1, "alykvco_vco: %0s lacks inductance, resistance or buffer", path);
    if (side_count != 2)
      $fatal(1, "alykvco_vco: %0s needs its references at exactly two bands", path);
    if (reference_count[0] != reference_count[1])
      $fatal(1, "alykvco_vco: the two reference bands in %0s differ in their Vtune points", path);
    for (index = 0; index < reference_count[0]; index++)
      if (reference_vtune[0][index] != reference_vtune[1][index])
        $fatal(1, "alykvco_vco: the two reference bands in %0s differ in their Vtune points", path);
    if (!(&bank_seen))
      $fatal(1, "alykvco_vco: %0s lacks a bank line (have %b)", path, bank_seen);
    if (!(&dac_seen))
      $fatal(1, "alykvco_vco: %0s lacks a DAC code", path);
    if (group_count == 0 || varactor_count[0] < 2 || varactor_count[group_count - 1] != varactor_count[0])
      $fatal(1, "alykvco_vco: %0s needs varactor tables of two or more points, equal in Vgs", path);
    if (inductance <= 0.0 || resistance < 0.0)
      $fatal(1, "alykvco_vco: L %g H and Rs %g Ohm in %0s", inductance, resistance, path);
    loaded = 1'b1;
  end

  // straight line through two points, read at x
  function automatic real straight(input real x0, input real y0, input real x1, input real y1, input real x);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // one amplitude's table, linear between points
  function automatic real held(input int group, input real vgs);
    int index;
    if (vgs < varactor_vgs[0] || vgs > varactor_vgs[varactor_count[0] - 1])
      $fatal(1, "alykvco_vco: Vgs %g V is outside the varactor table (%g to %g V)",
             vgs, varactor_vgs[0], varactor_vgs[varactor_count[0] - 1]);
    index = 0;
    while (index < varactor_count[0] - 2 && vgs > varactor_vgs[index + 1])
      index++;
    return straight(varactor_vgs[index], varactor_capacitance[group][index],
                    varactor_vgs[index + 1], varactor_capacitance[group][index + 1], vgs);
  endfunction

  // held core at the tank amplitude, linear between the two nearest amplitudes
  function automatic real varactor(input real vgs, input real amplitude);
    int group;
    if (group_count == 1)
      return held(0, vgs);
    group = 0;
    while (group < group_count - 2 && amplitude > varactor_amplitude[group + 1])
      group++;
    return straight(varactor_amplitude[group], held(group, vgs),
                    varactor_amplitude[group + 1], held(group + 1, vgs), amplitude);
  endfunction

  // A reference quantity against Vtune at one reference band, linear between points and
  // beyond the ends. The amplitude and the running pair's share follow Vtune in this way.
  function automatic real along_vtune(input int side, input bit pair, input real vtune);
    int index;
    if (reference_count[side] == 1)
      return pair ? reference_pair[side][0] : reference_amplitude[side][0];
    index = 0;
    while (index < reference_count[side] - 2 && vtune > reference_vtune[side][index + 1])
      index++;
    if (pair)
      return straight(reference_vtune[side][index], reference_pair[side][index],
                      reference_vtune[side][index + 1], reference_pair[side][index + 1], vtune);
    return straight(reference_vtune[side][index], reference_amplitude[side][index],
                    reference_vtune[side][index + 1], reference_amplitude[side][index + 1], vtune);
  endfunction

  // the same, linear in band through the two reference bands
  function automatic real reference(input int band_index, input bit pair, input real vtune);
    return straight(reference_band[0], along_vtune(0, pair, vtune),
                    reference_band[1], along_vtune(1, pair, vtune), band_index);
  endfunction

  // lossy tank
  always @(band_q, code, vtune, loaded) begin : tank
    real omega_squared;
    real amplitude;
    // the map's outputs are unknown until its reset
    if (loaded && !$isunknown({band_q, code})) begin
      vbias = dac_voltage[code];
      amplitude = reference(band_q, 1'b0, vtune);
      capacitance = varactor(vbias - vtune, amplitude) + bank_capacitance[band_q]
                    + reference(band_q, 1'b1, vtune) + buffer_capacitance;
      omega_squared = 1.0 / (inductance * capacitance) - resistance * resistance / (inductance * inductance);
      if (capacitance <= 0.0 || omega_squared <= 0.0)
        $fatal(1, "alykvco_vco: no oscillation with C %g F at band %0d, code %0d", capacitance, band_q, code);
      frequency = $sqrt(omega_squared) / (2.0 * Pi);
    end
  end

endmodule
