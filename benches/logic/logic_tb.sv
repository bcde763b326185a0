// Self-checking testbench of the decoder and the real-number model with ideal parameters.

`timescale 1ns / 1ps

module logic_tb;

  localparam real LSB_V = 2.75e-3;
  localparam real ZERO_V = 0.6;  // v_zero of model/ideal.txt
  localparam int RANDOM_CODES = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] code = 8'd0;
  real        out;

  idac_model dut (.clk, .rst_n, .code, .out);

  int   failures = 0;
  int   checks = 0;
  int   expected = 0;    // code that the registers must hold
  int   seed = 1;
  int   value;
  real  last_rise = -1.0;
  real  last_reset = -1.0;

  always #500 clk = ~clk;

  // REFERENCE
  function automatic logic [14:0] reference_therm(input int value);
    logic [14:0] result = '0;
    for (int i = 0; i < 15; i++) if (value >= 16 * (i + 1)) result[i] = 1'b1;
    return result;
  endfunction

  function automatic logic [3:0] reference_bin(input int value);
    return 4'(value % 16);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %.1f ns: %s", $realtime, message);
  endtask

  // EDGES
  // Outputs may move only on a rising clock edge or as reset is asserted.
  always @(posedge clk) begin
    last_rise = $realtime;
    if (rst_n === 1'b1) expected <= code;
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    expected = 0;
  end

  always @(dut.therm or dut.bin) begin
    if ($realtime != last_rise && $realtime != last_reset)
      fail($sformatf("outputs moved to therm=%b bin=%b away from a rising edge", dut.therm, dut.bin));
    else if (rst_n !== 1'b1 && $realtime != last_reset)
      fail("outputs moved on a clock edge while reset was asserted");
  end

  // CHECKS
  // Registers are compared with the reference, and the model's output with the ideal line,
  // just before each rising edge, when a full-scale step has long settled.
  task automatic check(input string step);
    checks++;
    if (dut.therm !== reference_therm(expected) || dut.bin !== reference_bin(expected))
      fail($sformatf("%s: therm=%b bin=%b, expected code %0d", step, dut.therm, dut.bin, expected));
    if (!(out - (ZERO_V + expected * LSB_V) <= 0.5 * LSB_V &&
          (ZERO_V + expected * LSB_V) - out <= 0.5 * LSB_V))
      fail($sformatf("%s: out=%.6f V, expected %.6f V within half an LSB", step, out,
                     ZERO_V + expected * LSB_V));
  endtask

  task automatic apply(input int value, input string step);
    @(negedge clk) code = 8'(value);
    @(posedge clk);
    #490 check(step);
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // RESET WITH THE CLOCK RUNNING
    #10 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #490 check("reset held through clock edges");
    @(negedge clk) rst_n = 1'b1;

    // EVERY CODE RISING AND FALLING
    for (value = 0; value < 256; value++) apply(value, $sformatf("rising to code %0d", value));
    for (value = 255; value >= 0; value--) apply(value, $sformatf("falling to code %0d", value));

    // SEEDED RANDOM CODES
    for (int index = 0; index < RANDOM_CODES; index++) begin
      value = $unsigned($random(seed)) % 256;
      apply(value, $sformatf("random code %0d", value));
    end

    // RESET IN THE MIDDLE OF A RAMP
    // Asserted while the clock is high, a quarter period after the edge that loaded code 140.
    for (value = 100; value <= 140; value++) apply(value, $sformatf("ramp code %0d", value));
    @(posedge clk) #250 rst_n = 1'b0;
    #1 if (dut.therm !== '0 || dut.bin !== '0) fail("reset did not clear the registers at once");
    repeat (2) @(posedge clk);
    #490 check("reset held in the ramp");
    @(negedge clk) rst_n = 1'b1;
    for (value = 141; value <= 160; value++) apply(value, $sformatf("ramp code %0d after reset", value));

    $display("logic_checks = %0d", checks);
    $display("logic_failures = %0d", failures);
    $finish;
  end

endmodule
