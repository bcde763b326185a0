// Reset of the decoder and the real-number model with the clock idle and the code unknown.

`timescale 1ns / 1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] code = 8'bx;
  real        out;

  idac_model dut (.clk, .rst_n, .code, .out);

  int unknown = 0;

  initial begin
    #100 rst_n = 1'b0;

    // The model's switches follow the registers after t_d, so the count waits 1 us.
    #1000;
    for (int k = 0; k < 15; k++) if (dut.therm[k] !== 1'b0 && dut.therm[k] !== 1'b1) unknown++;
    for (int k = 0; k < 4; k++) if (dut.bin[k] !== 1'b0 && dut.bin[k] !== 1'b1) unknown++;
    if (out != out) unknown++;

    $display("therm=%b bin=%b out=%f", dut.therm, dut.bin, out);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
