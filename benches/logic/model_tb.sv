// Stimulus for the real-number model, timed like the whole-circuit decks.

`timescale 1ns / 1ps

module model_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] code = 8'd0;
  real        out;

  idac_model dut (.clk, .rst_n, .code, .out);

  string codes_path, waveform_path, ramp_path;
  int    codes[$];

  // CODE LIST
  task automatic read_codes();
    int file, value;
    file = $fopen(codes_path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", codes_path);
    while ($fscanf(file, "%d\n", value) == 1) codes.push_back(value);
    $fclose(file);
    if (codes.size() == 0) $fatal(1, "model_tb: %s holds no code", codes_path);
  endtask

  // MAJOR-CARRY CODES
  // As in model_codes.sp: reset released at 0.25 us, code j applied at 3j+0.5 us and clocked
  // in at 3j+1.01 us, with out written every nanosecond.
  task automatic run_codes();
    int file;
    read_codes();
    file = $fopen(waveform_path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", waveform_path);
    fork
      begin
        #251 rst_n = 1'b1;
      end
      begin
        code = 8'(codes[0]);
        for (int j = 1; j < codes.size(); j++) begin
          #(3000.0 * j + 500.0 - $realtime) code = 8'(codes[j]);
        end
      end
      begin
        for (int j = 0; j < codes.size(); j++) begin
          #(3000.0 * j + 1010.5 - $realtime) clk = 1'b1;
          #500 clk = 1'b0;
        end
      end
      begin
        while ($realtime <= 3000.0 * codes.size() + 1050.0) begin
          $fdisplay(file, "%.9e %.9e", $realtime * 1e-9, out);
          #1;
        end
      end
    join
    $fclose(file);
  endtask

  // EVERY CODE
  // A 1 MHz ramp from 0 to 255. Code v is applied at v+0.6 us and clocked in at v+1.01 us,
  // and out is written 10 ns before the next edge.
  task automatic sample(input int file, input int value);
    if (out != out) $fatal(1, "model_tb: output not a number at code %0d", value);
    $fdisplay(file, "%0d %.9e", value, out);
  endtask

  task automatic run_ramp();
    int file;
    file = $fopen(ramp_path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", ramp_path);
    #251 rst_n = 1'b1;
    for (int value = 0; value < 256; value++) begin
      #(1000.0 * value + 600.0 - $realtime) code = 8'(value);
      #(1000.0 * value + 1000.5 - $realtime);
      if (value > 0) sample(file, value - 1);
      #10 clk = 1'b1;
      #500 clk = 1'b0;
    end
    #(256.0 * 1000.0 + 1000.5 - $realtime);
    sample(file, 255);
    $fclose(file);
  endtask

  initial begin
    if ($value$plusargs("codes=%s", codes_path) && $value$plusargs("waveform=%s", waveform_path))
      run_codes();
    else if ($value$plusargs("ramp=%s", ramp_path))
      run_ramp();
    else
      $fatal(1, "model_tb: give +codes=FILE +waveform=FILE or +ramp=FILE");
    $finish;
  end

endmodule
