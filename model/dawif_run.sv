// Stand-alone run of the pair model, writing one line "bit_i bit_q" per clock.

`timescale 1ns / 1ps

module dawif_run;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd16;
  logic [1:0] lo_mode = 2'd0;
  logic       bit_i, bit_q;

  dawif_model model (.*);

  // The simulator's time only orders the edges. The model keeps its own time.
  always #1 clk = ~clk;

  initial begin
    int clocks, settle, code, mode, handle;
    string file;
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "dawif_run: +clocks=N is required");
    if (!$value$plusargs("bits=%s", file)) $fatal(1, "dawif_run: +bits=FILE is required");
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if ($value$plusargs("trim=%d", code)) trim = 5'(code);
    if ($value$plusargs("lo_mode=%d", mode)) lo_mode = 2'(mode);
    handle = $fopen(file, "w");
    if (handle == 0) $fatal(1, "dawif_run: cannot write %s", file);

    // RESET
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    // RECORD
    // Bits are read at the falling edge, after the rising edge that decided them.
    repeat (settle + 1) @(posedge clk);
    for (int clock = 0; clock < clocks; clock++) begin
      @(negedge clk);
      $fwrite(handle, "%0d %0d\n", bit_i, bit_q);
    end
    $fclose(handle);
    $finish;
  end

endmodule
