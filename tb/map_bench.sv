`timescale 1ns/1ps

// Self-checking bench and reset test of alykvco_map

// The one instance of the design, shared by both benches
module map_dut (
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

endmodule

// Every band, offset and slope word, one a clock, against a reference model
module map_bench;

  localparam int ShownFailures = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       running = 1'b1;
  logic [3:0] band;
  logic [5:0] offset;
  logic [5:0] slope;
  logic [3:0] band_q;
  logic [5:0] code;
  logic [7:0] row;
  logic [7:0] column;

  // word clocked in at the last edge, and what it must give
  int         word_band;
  int         word_offset;
  int         word_slope;
  int         unclamped;
  logic [3:0] expected_band;
  logic [5:0] expected_code;
  logic [7:0] expected_row;
  logic [7:0] expected_column;

  // slope x band / 8, rounded, indexed by slope + 32 and band
  int rounded [0:63][0:15];

  int failures = 0;
  int words = 0;
  int saturated_low = 0;
  int saturated_high = 0;

  map_dut dut (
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

  // 100 MHz, rising edges at 5, 15, 25 ns
  initial while (running) #5 clk = ~clk;

  // Rounding is done by counting up to the nearest multiple of 8 (halves go up) rather than
  // by an arithmetic shift, so the reference shares no expression with the RTL.
  function automatic int eighths_rounded(int product);
    int quotient = -64;
    while (8 * quotient + 4 <= product)
      quotient++;
    return quotient;
  endfunction

  function automatic logic [5:0] slope_bits(int value);
    return (value < 0) ? 6'(value + 64) : 6'(value);
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= ShownFailures)
      $display("failure: %s", message);
  endtask

  task automatic expect_reset;
    expected_band   = 4'd0;
    expected_code   = 6'd0;
    expected_row    = 8'b0000_0001;
    expected_column = 8'b0000_0001;
  endtask

  task automatic expect_word(int band_value, int offset_value, int slope_value);
    int tap;
    word_band   = band_value;
    word_offset = offset_value;
    word_slope  = slope_value;
    unclamped   = offset_value + rounded[slope_value + 32][band_value];
    tap         = (unclamped < 0) ? 0 : (unclamped > 63) ? 63 : unclamped;
    expected_band = 4'(band_value);
    expected_code = 6'(tap);
    for (int index = 0; index < 8; index++) begin
      expected_row[index]    = (tap >= 8 * index) && (tap < 8 * index + 8);
      expected_column[index] = (tap % 8 == index);
    end
  endtask

  task automatic check(string when);
    if (band_q !== expected_band || code !== expected_code
        || row !== expected_row || column !== expected_column)
      fail($sformatf({"%s at %0.1f ns, band %0d offset %0d slope %0d: band_q %b (%b) code %b (%b) ",
                      "row %b (%b) column %b (%b)"},
                     when, $realtime, word_band, word_offset, word_slope, band_q, expected_band,
                     code, expected_code, row, expected_row, column, expected_column));
  endtask

  initial begin
    for (int slope_value = -32; slope_value < 32; slope_value++)
      for (int band_value = 0; band_value < 16; band_value++)
        rounded[slope_value + 32][band_value] = eighths_rounded(slope_value * band_value);

    // A word far from zero is held through reset, so an edge that got past the reset shows.
    band   = 4'd9;
    offset = 6'd40;
    slope  = slope_bits(7);
    word_band   = 9;
    word_offset = 40;
    word_slope  = 7;

    // reset
    #1 rst_n = 1'b0;
    #1 expect_reset;
    check("reset held");
    @(posedge clk) #1 check("reset held over an edge");
    #2 rst_n = 1'b1;
    @(posedge clk) #1 expect_word(9, 40, 7);
    check("first edge after reset");

    // Each word is driven 1 ns after an edge. The outputs are checked 1 ns before the next
    // edge (still the last word) and 1 ns after it (the new word on every output at once).
    for (int offset_value = 0; offset_value < 64; offset_value++)
      for (int slope_value = -32; slope_value < 32; slope_value++)
        for (int band_value = 0; band_value < 16; band_value++) begin
          band   = 4'(band_value);
          offset = 6'(offset_value);
          slope  = slope_bits(slope_value);
          #8 check("before edge");
          @(posedge clk) #1 expect_word(band_value, offset_value, slope_value);
          check("after edge");
          words++;
          if (unclamped < 0)
            saturated_low++;
          if (unclamped > 63)
            saturated_high++;
        end

    // summary
    if (saturated_low == 0)
      fail("no word saturated at 0");
    if (saturated_high == 0)
      fail("no word saturated at 63");
    if (failures > ShownFailures)
      $display("failures not shown: %0d", failures - ShownFailures);
    $display("saturated words: %0d at 0, %0d at 63", saturated_low, saturated_high);
    $display("map_bench: %0d words, %0d failures", words, failures);
    running = 1'b0;
  end

endmodule

// Outputs must be known while reset is held, with the inputs unknown or known, and after it
// is released with known inputs.
module map_reset;

  localparam int ShownSamples = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       running = 1'b1;
  logic [3:0] band = 'x;
  logic [5:0] offset = 'x;
  logic [5:0] slope = 'x;
  logic [3:0] band_q;
  logic [5:0] code;
  logic [7:0] row;
  logic [7:0] column;

  int samples = 0;
  int flagged = 0;
  int unknowns = 0;

  map_dut dut (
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

  initial while (running) #5 clk = ~clk;

  task automatic sample(string when);
    int bits;
    bits = $countbits({band_q, code, row, column}, 1'bx, 1'bz);
    samples++;
    if (bits > 0) begin
      unknowns += bits;
      flagged++;
      if (flagged <= ShownSamples)
        $display("unknown: %0d bits %s at %0.1f ns: band_q %b code %b row %b column %b",
                 bits, when, $realtime, band_q, code, row, column);
    end
  endtask

  // just after each edge and just before the next
  task automatic sample_cycles(int cycles, string when);
    repeat (cycles) begin
      @(posedge clk) #1 sample(when);
      #8 sample(when);
    end
  endtask

  task automatic drive(int band_value, int offset_value, int slope_value);
    band   = 4'(band_value);
    offset = 6'(offset_value);
    slope  = 6'(slope_value);
  endtask

  initial begin
    // from power-up, rst_n and every input unknown
    #12 rst_n = 1'b0;
    #1 sample("asserted, inputs x");
    sample_cycles(3, "held, inputs x");
    @(negedge clk) drive(5, 33, 3);
    sample_cycles(2, "held, inputs known");
    @(negedge clk) rst_n = 1'b1;
    #1 sample("released");
    sample_cycles(4, "running");

    // in operation, between edges
    @(negedge clk) drive(14, 60, 31);
    #3 rst_n = 1'b0;
    #1 sample("asserted, inputs known");
    sample_cycles(2, "held, inputs known");

    // inputs lost while held, back before release
    @(negedge clk) {band, offset, slope} = 'x;
    sample_cycles(2, "held, inputs x");
    @(negedge clk) drive(2, 1, -32);
    sample_cycles(1, "held, inputs known");
    @(negedge clk) rst_n = 1'b1;
    #1 sample("released");
    sample_cycles(4, "running");

    // summary
    if (flagged > ShownSamples)
      $display("samples with unknowns not shown: %0d", flagged - ShownSamples);
    $display("map_reset: %0d samples, %0d with unknowns, %0d unknown bits", samples, flagged, unknowns);
    running = 1'b0;
  end

endmodule
