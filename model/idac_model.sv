`timescale 1ns / 1ps

// Real-number model of the whole DAC. The selection decoder's own RTL drives 22 branches through
// latches that are transparent while CLK is low, as the drivers are. A branch at OUT carries its
// current read at TEST (held at v_hold) less its output conductance times the distance of OUT
// from v_hold, and OUT moves to each new level as a first-order step into the row load, starting
// a fixed delay after the latches change.
module idac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       test_en,
    input  logic       load,
    input  logic       sdi,
    output logic       sdo,
    output logic       order_ok,
    output real        i_out,
    output real        v_out,
    output real        i_test
);

  localparam int UNITS = 18;
  localparam int BRANCHES = UNITS + 4;
  localparam real STEP = 0.1;

  // part parameters, from +model_parameters=FILE
  real current [BRANCHES];
  real conductance [BRANCHES];
  real i_zero;
  real i_none;
  real r_load;
  real v_hold;
  real tau;
  real delay;
  bit  ready = 0;

  // decoder
  logic [17:0] unary;
  logic [3:0]  bin;
  logic [21:0] tsel;

  idac_decoder decoder (
      .clk, .rst_n, .code, .test_en, .load, .sdi, .sdo, .order_ok, .unary, .bin, .tsel
  );

  // driver latches
  logic [BRANCHES-1:0] at_out;

  always_latch
    if (!clk) at_out <= {bin, unary};

  // Settled OUT level for a set of branches: the load sees
  // v = r_load * (i_zero + sum(current - conductance * (v - v_hold))), solved for v.
  function automatic real settled_level(input logic [BRANCHES-1:0] branches);
    real sum_current = i_zero;
    real sum_conductance = 0.0;
    for (int branch = 0; branch < BRANCHES; branch++)
      if (branches[branch] === 1'b1) begin
        sum_current += current[branch] + conductance[branch] * v_hold;
        sum_conductance += conductance[branch];
      end
    return r_load * sum_current / (1.0 + r_load * sum_conductance);
  endfunction

  // first-order step: the last one started at step_time, from level_before toward level_after
  real step_time = 0.0;
  real level_before = 0.0;
  real level_after = 0.0;

  function automatic real level_at(input real time_ns);
    return level_after + (level_before - level_after) * $exp(-(time_ns - step_time) / tau);
  endfunction

  task automatic step_to(input real level);
    #(delay);
    level_before = level_at($realtime);
    level_after = level;
    step_time = $realtime;
  endtask

  always @(at_out or posedge ready)
    if (ready) fork step_to(settled_level(at_out)); join_none

  always #(STEP) if (ready) begin
    v_out = level_at($realtime);
    i_out = v_out / r_load;
  end

  // TEST: the selected branch over the none reading
  always @(tsel or posedge ready) begin
    i_test = i_none;
    for (int branch = 0; branch < BRANCHES; branch++)
      if (tsel[branch] === 1'b1) i_test += current[branch];
  end

  // parameter file: one "name value" a line, SI units (A, S, Ohm, V, ns), # starts a comment
  localparam int COUNT = 2 * BRANCHES + 6;

  initial begin : parameters
    string names [COUNT];
    real   values [COUNT];
    bit    seen [COUNT];
    string path;
    string text;
    string name;
    real   value;
    int    handle;
    int    number;
    int    found;
    int    index;

    for (int branch = 0; branch < BRANCHES; branch++) begin
      if (branch < UNITS) begin
        names[branch] = $sformatf("i_u%0d", branch);
        names[BRANCHES + branch] = $sformatf("g_u%0d", branch);
      end else begin
        names[branch] = $sformatf("i_b%0d", branch - UNITS);
        names[BRANCHES + branch] = $sformatf("g_b%0d", branch - UNITS);
      end
    end
    names[2 * BRANCHES] = "i_zero";
    names[2 * BRANCHES + 1] = "i_none";
    names[2 * BRANCHES + 2] = "r_load";
    names[2 * BRANCHES + 3] = "v_hold";
    names[2 * BRANCHES + 4] = "tau_ns";
    names[2 * BRANCHES + 5] = "delay_ns";

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "idac_model: no parameter file; give +model_parameters=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "idac_model: cannot open %s", path);

    number = 0;
    while ($fgets(text, handle) > 0) begin
      number++;
      found = $sscanf(text, "%s %f", name, value);
      if (found <= 0 || name.substr(0, 0) == "#") continue;
      if (found != 2) $fatal(1, "idac_model: %s:%0d: expected a name and a number", path, number);
      index = -1;
      for (int candidate = 0; candidate < COUNT; candidate++)
        if (names[candidate] == name) index = candidate;
      if (index < 0) $fatal(1, "idac_model: %s:%0d: unknown parameter %s", path, number, name);
      if (seen[index]) $fatal(1, "idac_model: %s:%0d: %s given twice", path, number, name);
      seen[index] = 1;
      values[index] = value;
    end
    $fclose(handle);

    for (int candidate = 0; candidate < COUNT; candidate++)
      if (!seen[candidate]) $fatal(1, "idac_model: %s gives no %s", path, names[candidate]);

    for (int branch = 0; branch < BRANCHES; branch++) begin
      current[branch] = values[branch];
      conductance[branch] = values[BRANCHES + branch];
    end
    i_zero = values[2 * BRANCHES];
    i_none = values[2 * BRANCHES + 1];
    r_load = values[2 * BRANCHES + 2];
    v_hold = values[2 * BRANCHES + 3];
    tau = values[2 * BRANCHES + 4];
    delay = values[2 * BRANCHES + 5];
    if (r_load <= 0.0 || tau <= 0.0 || delay < 0.0)
      $fatal(1, "idac_model: %s: r_load and tau_ns must be positive and delay_ns not negative", path);

    level_before = settled_level('0);
    level_after = level_before;
    ready = 1;
  end

endmodule
