// Real-number model of the DAC around the product's own decoder.

`timescale 1ns / 1ps

module idac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        out
);

  localparam int ELEMENTS = 19;  // 15 segments, then binary 0 to 3
  localparam real STEP_NS = 0.5;

  logic [14:0] therm;
  logic [3:0]  bin;

  idac_decoder decoder (.clk, .rst_n, .code, .therm, .bin);

  // PARAMETERS
  // One plain text file of "name value" lines, named by +parameters=FILE, with # comments.
  real v_zero;             // output at code 0, V
  real r_t;                // output amplifier's measured dout/dI, ohm
  real t_d;                // clock edge to switch, ns
  real slew;               // V/ns
  real tau;                // settling time constant, ns
  real lead;               // share of a step that passes at once, ahead of the slew
  real i_zero[ELEMENTS];   // element currents with the output amplifier idle, A
  real i_full[ELEMENTS];   // element currents with the output amplifier at full scale, A

  function automatic string element_name(input int k);
    if (k < 15) return $sformatf("seg%0d", k);
    return $sformatf("bin%0d", k - 15);
  endfunction

  localparam int SCALARS = 6;
  localparam int COUNT = SCALARS + 2 * ELEMENTS;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "v_zero_v";
      1: return "r_t_ohm";
      2: return "t_d_ns";
      3: return "slew_v_per_us";
      4: return "tau_ns";
      5: return "lead";
      default: ;
    endcase
    if (index < SCALARS + ELEMENTS) return $sformatf("i_zero_%s_a", element_name(index - SCALARS));
    return $sformatf("i_full_%s_a", element_name(index - SCALARS - ELEMENTS));
  endfunction

  task automatic read_parameters();
    string path, line, name;
    real value;
    int file, count, index, number;
    bit seen[COUNT];

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "idac_model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "idac_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if (line.substr(0, 0) == "#" || line == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "idac_model: %s:%0d: unreadable line", path, number);
      index = -1;
      for (int k = 0; k < COUNT; k++) if (name == parameter_name(k)) index = k;
      if (index < 0) $fatal(1, "idac_model: %s: unknown parameter %s", path, name);
      if (seen[index]) $fatal(1, "idac_model: %s: %s given twice", path, name);
      seen[index] = 1'b1;
      case (index)
        0: v_zero = value;
        1: r_t = value;
        2: t_d = value;
        3: slew = value / 1000.0;
        4: tau = value;
        5: lead = value;
        default:
          if (index < SCALARS + ELEMENTS) i_zero[index - SCALARS] = value;
          else i_full[index - SCALARS - ELEMENTS] = value;
      endcase
    end
    $fclose(file);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "idac_model: %s: no %s", path, parameter_name(k));
    if (r_t <= 0.0 || slew <= 0.0 || tau <= 0.0 || t_d < 0.0 || lead < 0.0 || lead >= 1.0)
      $fatal(1, "idac_model: %s: r_t, slew and tau must be positive, t_d not negative and lead within [0, 1)", path);
  endtask

  // SWITCHES
  // Each element turns t_d after the register that drives it, as a transport delay.
  logic [ELEMENTS-1:0] on;
  bit ready = 1'b0;

  initial begin
    read_parameters();
    ready = 1'b1;
  end

  always @({bin, therm}) on <= #(t_d) {bin, therm};

  // TRANSFER
  // The output amplifier's current in the shared return moves every element current in
  // proportion to its own share of full scale.
  function automatic real target(input logic [ELEMENTS-1:0] state);
    real share, total, sum;
    share = 0.0;
    total = 0.0;
    sum = 0.0;
    for (int k = 0; k < ELEMENTS; k++) begin
      total += i_zero[k];
      if (state[k] === 1'b1) share += i_zero[k];
    end
    share /= total;
    for (int k = 0; k < ELEMENTS; k++)
      if (state[k] === 1'b1) sum += i_zero[k] + (i_full[k] - i_zero[k]) * share;
    return v_zero + r_t * sum;
  endfunction

  // OUTPUT STAGE
  // A share lead of each step passes at once, and the rest settles to first order toward the
  // target, limited by the slew rate, stepped every STEP_NS until the output is within
  // SETTLED_V of it. The output is not a number while any switch is unknown, and starts
  // settled once all are known.
  localparam real SETTLED_V = 1e-6;
  real goal = 0.0 / 0.0;
  real previous, change, limit, decay;

  always @(on) begin
    previous = goal;
    if ((^on) === 1'bx) goal = 0.0 / 0.0;
    else goal = target(on);
    if (goal == goal && previous == previous && out == out) out += lead * (goal - previous);
  end

  initial begin
    out = 0.0 / 0.0;
    wait (ready);
    decay = 1.0 - $exp(-STEP_NS / tau);
    limit = slew * STEP_NS;
    forever begin
      if (goal != goal) begin
        out = 0.0 / 0.0;
        @(goal);
      end else if (out != out || (out - goal <= SETTLED_V && goal - out <= SETTLED_V)) begin
        out = goal;
        @(goal);
      end else begin
        #(STEP_NS);
        change = (goal - out) * decay;
        if (change > limit) change = limit;
        if (change < -limit) change = -limit;
        out += change;
      end
    end
  end

endmodule
