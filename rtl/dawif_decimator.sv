// Sinc3 decimator by 16 for the I and Q bitstreams of the DAWIF pair.

module dawif_decimator (
  input  logic               clk,      // modulator clock, 21.07 MHz
  input  logic               rst_n,    // synchronous, active low
  input  logic               bit_i,    // I comparator output, settled at the falling edge
  input  logic               bit_q,    // Q comparator output, settled at the falling edge
  output logic signed [13:0] data_i,   // I word, two's complement, full scale +-4096
  output logic signed [13:0] data_q,   // Q word
  output logic               valid     // one-clock strobe at clk/16
);

  localparam int WIDTH = 14;          // 2 input bits + 3 x log2(16) growth
  localparam int RATIO = 16;

  typedef logic signed [WIDTH-1:0] word_t;

  // CAPTURE
  // The comparator changes its outputs within a few ns after the rising edge, so the
  // bits are taken on the falling edge, half a clock later.
  logic bit_i_fall, bit_q_fall;

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      bit_i_fall <= 1'b0;
      bit_q_fall <= 1'b0;
    end else begin
      bit_i_fall <= bit_i;
      bit_q_fall <= bit_q;
    end
  end

  // Bit 1 is +1 and bit 0 is -1.
  function automatic word_t level(input logic value);
    return value ? word_t'(1) : word_t'(-1);
  endfunction

  // INTEGRATORS
  // Two's complement wrap is intended. The combs take it out again, because the
  // output range fits the register width.
  word_t integ_i [3];
  word_t integ_q [3];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int stage = 0; stage < 3; stage++) begin
        integ_i[stage] <= '0;
        integ_q[stage] <= '0;
      end
    end else begin
      integ_i[0] <= integ_i[0] + level(bit_i_fall);
      integ_i[1] <= integ_i[1] + integ_i[0];
      integ_i[2] <= integ_i[2] + integ_i[1];
      integ_q[0] <= integ_q[0] + level(bit_q_fall);
      integ_q[1] <= integ_q[1] + integ_q[0];
      integ_q[2] <= integ_q[2] + integ_q[1];
    end
  end

  // DECIMATION COUNTER
  logic [3:0] phase;
  logic       take;

  assign take = (phase == 4'(RATIO - 1));

  always_ff @(posedge clk) begin
    if (!rst_n) phase <= '0;
    else        phase <= phase + 4'd1;
  end

  // COMBS
  // One stage a decimated sample, each with a differential delay of one word.
  word_t delay_i [3];
  word_t delay_q [3];
  word_t comb_i  [3];
  word_t comb_q  [3];

  always_comb begin
    comb_i[0] = integ_i[2] - delay_i[0];
    comb_i[1] = comb_i[0]  - delay_i[1];
    comb_i[2] = comb_i[1]  - delay_i[2];
    comb_q[0] = integ_q[2] - delay_q[0];
    comb_q[1] = comb_q[0]  - delay_q[1];
    comb_q[2] = comb_q[1]  - delay_q[2];
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int stage = 0; stage < 3; stage++) begin
        delay_i[stage] <= '0;
        delay_q[stage] <= '0;
      end
      data_i  <= '0;
      data_q  <= '0;
      valid   <= 1'b0;
    end else begin
      valid <= take;
      if (take) begin
        delay_i[0] <= integ_i[2];
        delay_i[1] <= comb_i[0];
        delay_i[2] <= comb_i[1];
        delay_q[0] <= integ_q[2];
        delay_q[1] <= comb_q[0];
        delay_q[2] <= comb_q[1];
        data_i  <= comb_i[2];
        data_q  <= comb_q[2];
      end
    end
  end

endmodule
