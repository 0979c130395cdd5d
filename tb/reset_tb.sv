// Reset test of the decimator from unknown registers, with known and with unknown inputs.

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD       = 1000.0 / 21.07;  // ns
  localparam real DRIVE_DELAY  = 0.9;             // ns
  localparam int  RESET_CLOCKS = 4;
  localparam int  AFTER_CLOCKS = 80;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bit_i = 1'b0;
  logic bit_q = 1'b1;
  logic bit_i_unknown = 1'bx;
  logic bit_q_unknown = 1'bx;

  logic signed [13:0] data_i [2];
  logic signed [13:0] data_q [2];
  logic               valid  [2];

  // One decimator sees known inputs during reset and the other unknown ones.
  dawif_decimator known (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_i  (bit_i),
    .bit_q  (bit_q),
    .data_i (data_i[0]),
    .data_q (data_q[0]),
    .valid  (valid[0])
  );

  dawif_decimator unknown (
    .clk    (clk),
    .rst_n  (rst_n),
    .bit_i  (bit_i_unknown),
    .bit_q  (bit_q_unknown),
    .data_i (data_i[1]),
    .data_q (data_q[1]),
    .valid  (valid[1])
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int unknowns = 0;
  int checked = 0;
  logic [15:0] pattern = 16'hACE1;

  // CHECK
  // Every clock from the first rising edge with rst_n low is checked at the falling edge.
  always @(negedge clk) begin
    if (checked < RESET_CLOCKS + AFTER_CLOCKS) begin
      for (int unit = 0; unit < 2; unit++)
        if ($isunknown({data_i[unit], data_q[unit], valid[unit]})) begin
          unknowns++;
          if (unknowns <= 10)
            $display("unknown output: %0s at clock %0d (data_i %b, data_q %b, valid %b)",
                     unit ? "unknown inputs" : "known inputs", checked, data_i[unit],
                     data_q[unit], valid[unit]);
        end
      checked++;
    end
  end

  // STIMULUS
  // A 16-bit LFSR supplies the bits once the reset is released.
  initial begin
    for (int line = 0; line < RESET_CLOCKS + AFTER_CLOCKS + 1; line++) begin
      @(posedge clk);
      #(DRIVE_DELAY);
      rst_n = (line >= RESET_CLOCKS);
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      bit_i = pattern[0];
      bit_q = pattern[7];
      if (rst_n) begin
        bit_i_unknown = pattern[0];
        bit_q_unknown = pattern[7];
      end
    end

    if (checked != RESET_CLOCKS + AFTER_CLOCKS) $fatal(1, "only %0d clocks were checked", checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
