// Tester harness that hands the pair model's bits to the trim in words of 32 clocks.
module trim_harness (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  trim,
  input  logic [1:0]  lo_mode,
  output logic [31:0] word_i,      // last complete word, oldest bit in bit 31
  output logic [31:0] word_q,
  output logic        word_ready   // toggles as each word completes
);

  logic        bit_i, bit_q;
  logic [30:0] shift_i, shift_q;
  logic [4:0]  count;

  dawif_model model (.clk, .rst_n, .trim, .lo_mode, .bit_i, .bit_q);

  // Bits are taken at the falling edge, half a clock after the rising edge that decided them.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      count <= '0;
      shift_i <= '0;
      shift_q <= '0;
      word_i <= '0;
      word_q <= '0;
      word_ready <= 1'b0;
    end else begin
      shift_i <= {shift_i[29:0], bit_i};
      shift_q <= {shift_q[29:0], bit_q};
      count <= count + 5'd1;
      if (count == 5'd31) begin
        word_i <= {shift_i, bit_i};
        word_q <= {shift_q, bit_q};
        word_ready <= ~word_ready;
      end
    end
  end

endmodule
