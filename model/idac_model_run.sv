`timescale 1ns / 1ps

// Drives the model at 25 MHz: reset, the rank stream from +stream=FILE, then each code of
// +codes=FILE for one clock, writing OUT's current +sample_ns after the code is taken (58 ns
// unless given) to +samples=FILE. With +trace=FILE it also writes OUT's voltage every 0.1 ns for
// one clock from the falling edge that starts each code's step.
module idac_model_run;

  localparam real PERIOD = 40.0;
  localparam real TRACE_STEP = 0.1;

  logic       clk = 0;
  logic       rst_n = 0;
  logic [7:0] code = 0;
  logic       test_en = 0;
  logic       load = 0;
  logic       sdi = 0;
  logic       sdo;
  logic       order_ok;
  real        i_out;
  real        v_out;
  real        i_test;

  idac_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  string stream;
  int    codes [$];
  int    samples;
  int    trace = 0;
  real   sample_delay = 58.0;

  task automatic read_inputs;
    string path;
    string text;
    int handle;
    int value;
    int number = 0;

    if (!$value$plusargs("stream=%s", path)) $fatal(1, "idac_model_run: give +stream=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "idac_model_run: cannot open %s", path);
    if ($fgets(text, handle) <= 0 || $sscanf(text, "%s", stream) != 1)
      $fatal(1, "idac_model_run: %s holds no stream", path);
    $fclose(handle);
    for (int index = 0; index < stream.len(); index++)
      if (stream[index] != "0" && stream[index] != "1")
        $fatal(1, "idac_model_run: %s: the stream holds characters other than 0 and 1", path);

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "idac_model_run: give +codes=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "idac_model_run: cannot open %s", path);
    while ($fgets(text, handle) > 0) begin
      number++;
      if ($sscanf(text, "%d", value) != 1 || value < 0 || value > 255)
        $fatal(1, "idac_model_run: %s:%0d: not a code", path, number);
      codes.push_back(value);
    end
    $fclose(handle);
    if (codes.size() == 0) $fatal(1, "idac_model_run: %s holds no code", path);

    if (!$value$plusargs("samples=%s", path)) $fatal(1, "idac_model_run: give +samples=FILE");
    samples = $fopen(path, "w");
    if (samples == 0) $fatal(1, "idac_model_run: cannot write %s", path);

    if ($value$plusargs("sample_ns=%f", sample_delay) && (sample_delay <= 0.0 || sample_delay >= 2 * PERIOD))
      $fatal(1, "idac_model_run: +sample_ns must lie between 0 and %.0f ns", 2 * PERIOD);
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "idac_model_run: cannot write %s", path);
    end
  endtask

  task automatic sample(input int taken);
    #(sample_delay);
    // the step equation at the sample time, not the 0.1 ns refresh of i_out
    $fdisplay(samples, "%0d %.9e", taken, dut.level_at($realtime) / dut.r_load);
  endtask

  // index of the code, time since the falling edge in ns, OUT in V
  task automatic trace_step(input int index);
    real start;
    @(negedge clk);
    start = $realtime;
    for (int point = 0; point < PERIOD / TRACE_STEP; point++) begin
      $fdisplay(trace, "%0d %.3f %.9e", index, $realtime - start, dut.level_at($realtime));
      #(TRACE_STEP);
    end
  endtask

  // Inputs change on the falling edge, half a clock ahead of the edge that takes them.
  initial begin
    read_inputs();

    repeat (2) @(negedge clk);
    rst_n = 1;
    // two edges through the decoder's reset synchroniser
    repeat (2) @(negedge clk);

    // order load
    for (int index = 0; index < stream.len(); index++) begin
      load = 1;
      sdi = stream[index] == "1";
      @(negedge clk);
    end
    load = 0;
    sdi = 0;
    repeat (2) @(negedge clk);
    if (order_ok !== 1'b1) $fatal(1, "idac_model_run: ORDER_OK is %b after the load", order_ok);

    foreach (codes[index]) begin
      code = codes[index];
      @(posedge clk);
      fork sample(codes[index]); join_none
      if (trace != 0) fork trace_step(index); join_none
      @(negedge clk);
    end
    #(2 * PERIOD);
    $fclose(samples);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
