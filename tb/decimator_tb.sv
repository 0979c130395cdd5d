// Self-checking bench of the decimator against a direct convolution of the bitstream.

`timescale 1ns / 1ps

module decimator_tb;

  localparam real PERIOD       = 1000.0 / 21.07;  // ns
  localparam real DRIVE_DELAY  = 0.9;             // comparator output after the rising edge, ns
  localparam int  RATIO        = 16;
  localparam int  TAPS         = 3 * (RATIO - 1) + 1;
  localparam int  SETTLE       = 3;               // words left out at the start
  localparam int  MIN_WORDS    = 64;
  localparam int  RESET_CLOCKS = 4;
  localparam int  REPORT_LIMIT = 20;

  // Word n is registered at the rising edge RESET_CLOCKS + 16 n + 16, and its newest input
  // is line RESET_CLOCKS + 16 n + 12 of the bitstream. The four clocks between are the
  // capture with the first integrator, the second and third integrators, and the output register.
  localparam int LATENCY = 12;
  localparam int STROBE  = 16;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               bit_i = 1'b0;
  logic               bit_q = 1'b0;
  logic signed [13:0] data_i;
  logic signed [13:0] data_q;
  logic               valid;

  dawif_decimator dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_i  (bit_i),
    .bit_q  (bit_q),
    .data_i (data_i),
    .data_q (data_q),
    .valid  (valid)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int level_i[$];                  // +1 or -1 for each line
  int level_q[$];
  integer word_i[$];               // four-state, so that an unknown word stays unknown
  integer word_q[$];
  int response[TAPS];
  int cycle = -1;
  int failures = 0;
  int reported = 0;

  // IMPULSE RESPONSE
  // Three 16-sample boxcars convolved directly, so that no CIC structure is shared with the RTL.
  task automatic build_response();
    int box[RATIO];
    int pair[2 * RATIO - 1];
    foreach (box[k]) box[k] = 1;
    foreach (pair[k]) pair[k] = 0;
    foreach (response[k]) response[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        pair[a + b] += box[a] * box[b];
    for (int a = 0; a < 2 * RATIO - 1; a++)
      for (int b = 0; b < RATIO; b++)
        response[a + b] += pair[a] * box[b];
  endtask

  // BITSTREAM
  task automatic read_bitstream(input string name);
    int handle;
    int count;
    int line_number;
    reg [8*256-1:0] text;
    reg [8*256-1:0] value_i;
    reg [8*256-1:0] value_q;
    reg [8*256-1:0] rest;

    // Bits are read as words, because %d takes x and z as digits.
    handle = $fopen(name, "r");
    if (handle == 0) $fatal(1, "cannot open bitstream file '%0s'", name);
    line_number = 0;
    while ($fgets(text, handle) != 0) begin
      line_number++;
      count = $sscanf(text, "%s %s %s", value_i, value_q, rest);
      if (count != 2 || !(value_i == "0" || value_i == "1") || !(value_q == "0" || value_q == "1"))
        $fatal(1, "%0s:%0d is not a line 'bit_i bit_q' of zeros and ones", name, line_number);
      level_i.push_back(value_i == "1" ? 1 : -1);
      level_q.push_back(value_q == "1" ? 1 : -1);
    end
    $fclose(handle);
  endtask

  // REFERENCE
  // Lines before the reset release count as zero, as the cleared integrators do.
  function automatic int expected(input bit quadrature, input int index);
    int newest = RESET_CLOCKS + RATIO * index + LATENCY;
    int sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (newest - k >= RESET_CLOCKS)
        sum += response[k] * (quadrature ? level_q[newest - k] : level_i[newest - k]);
    return sum;
  endfunction

  task automatic report(input string message);
    failures++;
    if (reported < REPORT_LIMIT) $display("failure: %0s", message);
    reported++;
  endtask

  // CAPTURE
  // Outputs are read at the falling edge, half a clock after the decimator updates them.
  always @(posedge clk) cycle++;

  always @(negedge clk) begin
    if (rst_n && $isunknown(valid))
      report($sformatf("valid unknown at clock %0d", cycle));
    else if (valid === 1'b1) begin
      if (cycle != RESET_CLOCKS + RATIO * word_i.size() + STROBE)
        report($sformatf("word %0d strobed at clock %0d, expected %0d", word_i.size(), cycle,
                         RESET_CLOCKS + RATIO * word_i.size() + STROBE));
      word_i.push_back(data_i);
      word_q.push_back(data_q);
    end
  end

  // STIMULUS AND CHECK
  initial begin
    string name;
    int lines;
    int words;
    int compared_i;
    int compared_q;
    int expect_word;
    int clocks;

    if (!$value$plusargs("bits=%s", name)) $fatal(1, "no bitstream given, use +bits=FILE");
    build_response();
    read_bitstream(name);
    compared_i = 0;
    compared_q = 0;

    lines = level_i.size();
    words = (lines - 1 - RESET_CLOCKS - LATENCY) / RATIO + 1;
    if (lines < RESET_CLOCKS + LATENCY + 1 || words - SETTLE < MIN_WORDS)
      $fatal(1, "'%0s' holds %0d lines, too few for %0d words after %0d of settling", name,
             lines, MIN_WORDS, SETTLE);

    clocks = RESET_CLOCKS + RATIO * (words - 1) + STROBE + 2;
    for (int line = 0; line < clocks; line++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      rst_n = (line >= RESET_CLOCKS);
      if (line < lines) begin
        bit_i = (level_i[line] > 0);
        bit_q = (level_q[line] > 0);
      end
    end
    @(posedge clk);

    for (int n = SETTLE; n < words; n++) begin
      if (n >= word_i.size()) begin
        report($sformatf("word %0d never strobed", n));
      end else begin
        expect_word = expected(1'b0, n);
        compared_i++;
        if (word_i[n] !== expect_word)
          report($sformatf("channel I word %0d expected %0d got %0d", n, expect_word, word_i[n]));

        expect_word = expected(1'b1, n);
        compared_q++;
        if (word_q[n] !== expect_word)
          report($sformatf("channel Q word %0d expected %0d got %0d", n, expect_word, word_q[n]));
      end
    end

    if (reported > REPORT_LIMIT) $display("%0d more failures not listed", reported - REPORT_LIMIT);
    $display("failures = %0d", failures);
    $display("compared_words = %0d", compared_i < compared_q ? compared_i : compared_q);
    $finish(0);
  end

endmodule
