`timescale 1ns / 1ps

// Self-checking bench of the selection decoder inside the real-number model. The stream and the
// ranks come from the tester's selection, and every line and OUT are checked against those ranks,
// never against the decoder's own register. After each reset it counts the decoder's output bits
// that are unknown on each of the following clocks.
module idac_decoder_tb;

  localparam real PERIOD = 40.0;
  localparam int UNITS = 18;
  localparam int BRANCHES = UNITS + 4;
  localparam int FRAME = 4 * UNITS;
  localparam int RESET_CLOCKS = 16;
  localparam int SHOWN_FAILURES = 40;
  // OUT is read 38 ns after the latches open, 13 time constants: 1 nA is 0.004 LSB.
  localparam real SAMPLE_DELAY = 38.0;
  localparam real TOLERANCE = 1e-9;
  localparam real TIME_LIMIT = 1e6;
  // inside the recovery and removal window of the kit's flops at every corner
  localparam real NEAR_EDGE = 0.05;

  logic       clk = 0;
  logic       rst_n = 1;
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

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %t: %s", $time, what);
    end
  endtask

  // inputs
  string stream;
  string reset_stream;
  string repeated_stream;
  string missing_stream;
  string short_stream;
  // rank of unit u at [4u +: 4]
  logic [FRAME-1:0] ranks;
  logic [FRAME-1:0] reset_ranks;

  task automatic read_label(input int handle, input string path, input string expected);
    string label;
    if ($fscanf(handle, "%s", label) != 1 || label != expected)
      $fatal(1, "idac_decoder_tb: %s: expected %s", path, expected);
  endtask

  task automatic read_bits(input int handle, input string path, input string label,
                           output string bits);
    read_label(handle, path, label);
    if ($fscanf(handle, "%s", bits) != 1 || bits.len() != FRAME)
      $fatal(1, "idac_decoder_tb: %s: %s is not %0d bits", path, label, FRAME);
    for (int index = 0; index < bits.len(); index++)
      if (bits[index] != "0" && bits[index] != "1")
        $fatal(1, "idac_decoder_tb: %s: %s holds characters other than 0 and 1", path, label);
  endtask

  task automatic read_ranks(input int handle, input string path, input string label,
                            output logic [FRAME-1:0] order);
    int rank;
    read_label(handle, path, label);
    for (int unit = 0; unit < UNITS; unit++) begin
      if ($fscanf(handle, "%d", rank) != 1 || rank < 0 || rank > 15)
        $fatal(1, "idac_decoder_tb: %s: %s of unit %0d is not a rank", path, label, unit);
      order[4*unit +: 4] = 4'(rank);
    end
  endtask

  task automatic read_inputs;
    string path;
    int    handle;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "idac_decoder_tb: give +inputs=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "idac_decoder_tb: cannot open %s", path);
    read_bits(handle, path, "stream", stream);
    read_ranks(handle, path, "ranks", ranks);
    read_bits(handle, path, "reset_stream", reset_stream);
    read_ranks(handle, path, "reset_ranks", reset_ranks);
    read_bits(handle, path, "repeated_stream", repeated_stream);
    read_bits(handle, path, "missing_stream", missing_stream);
    read_bits(handle, path, "short_stream", short_stream);
    $fclose(handle);
  endtask

  // expected levels
  function automatic logic [BRANCHES-1:0] branches_on(input logic [FRAME-1:0] order,
                                                      input int value);
    logic [BRANCHES-1:0] on;
    for (int unit = 0; unit < UNITS; unit++) on[unit] = order[4*unit +: 4] < value[7:4];
    for (int bit_index = 0; bit_index < 4; bit_index++) on[UNITS + bit_index] = value[bit_index];
    return on;
  endfunction

  function automatic real expected_out(input logic [BRANCHES-1:0] on);
    real sum_current = dut.i_zero;
    real sum_conductance = 0.0;
    for (int branch = 0; branch < BRANCHES; branch++)
      if (on[branch]) begin
        sum_current += dut.current[branch] + dut.conductance[branch] * dut.v_hold;
        sum_conductance += dut.conductance[branch];
      end
    return sum_current / (1.0 + dut.r_load * sum_conductance);
  endfunction

  function automatic bit near(input real value, input real expected);
    return value - expected <= TOLERANCE && expected - value <= TOLERANCE;
  endfunction

  // Lines are read on the falling edge after the rising edge that takes the code, and OUT
  // SAMPLE_DELAY later, before the next falling edge.
  task automatic check_code(input logic [FRAME-1:0] order, input int value, input string what);
    logic [BRANCHES-1:0] on = branches_on(order, value);
    real expected;
    @(negedge clk);
    code = value;
    test_en = 0;
    @(negedge clk);
    for (int unit = 0; unit < UNITS; unit++)
      check(dut.decoder.unary[unit] === on[unit],
            $sformatf("%s, code %0d: unit %0d line %b, expected %b", what, value, unit,
                      dut.decoder.unary[unit], on[unit]));
    for (int bit_index = 0; bit_index < 4; bit_index++)
      check(dut.decoder.bin[bit_index] === on[UNITS + bit_index],
            $sformatf("%s, code %0d: bit %0d line %b, expected %b", what, value, bit_index,
                      dut.decoder.bin[bit_index], on[UNITS + bit_index]));
    check(dut.decoder.tsel === '0,
          $sformatf("%s, code %0d: test select %b in normal mode", what, value, dut.decoder.tsel));
    #(SAMPLE_DELAY);
    expected = expected_out(on);
    check(near(i_out, expected),
          $sformatf("%s, code %0d: OUT %.6e A, expected %.6e A", what, value, i_out, expected));
  endtask

  // every code
  task automatic check_all_codes(input logic [FRAME-1:0] order, input string what);
    for (int value = 0; value < 256; value++) check_code(order, value, what);
  endtask

  // each thermometer level, with the bits varied
  task automatic check_order(input logic [FRAME-1:0] order, input string what);
    for (int level = 0; level < 16; level++)
      check_code(order, 16 * level + (5 * level + 3) % 16, what);
  endtask

  // Sends bits with LOAD high, one a clock, with CODE at full scale so that a branch not
  // steered to dump shows. Returns what SDO gave before each shift.
  task automatic shift(input string bits, input string what, output string readback);
    logic held_ok;
    @(negedge clk);
    held_ok = order_ok;
    code = 8'd255;
    test_en = 0;
    readback = "";
    for (int index = 0; index < bits.len(); index++) begin
      if (index > 0) begin
        check(dut.decoder.unary === '0 && dut.decoder.bin === '0,
              $sformatf("%s, bit %0d: lines %b %b with LOAD high", what, index,
                        dut.decoder.unary, dut.decoder.bin));
        check(order_ok === held_ok,
              $sformatf("%s, bit %0d: ORDER_OK %b with LOAD high, was %b", what, index, order_ok,
                        held_ok));
      end
      readback = {readback, sdo === 1'b1 ? "1" : sdo === 1'b0 ? "0" : "x"};
      load = 1;
      sdi = bits[index] == "1";
      @(negedge clk);
    end
    check(dut.decoder.unary === '0 && dut.decoder.bin === '0,
          $sformatf("%s, end: lines %b %b with LOAD high", what, dut.decoder.unary,
                    dut.decoder.bin));
    check(near(i_out, expected_out('0)),
          $sformatf("%s, end: OUT %.6e A with every branch at dump", what, i_out));
    load = 0;
    sdi = 0;
  endtask

  // ORDER_OK after the rising edge that sees LOAD low
  task automatic check_order_ok(input logic expected, input string what);
    @(negedge clk);
    check(order_ok === expected,
          $sformatf("%s: ORDER_OK %b, expected %b", what, order_ok, expected));
  endtask

  task automatic check_readback(input string readback, input string expected, input string what);
    check(readback == expected,
          $sformatf("%s: read back %s, expected %s", what, readback, expected));
  endtask

  // The stream loaded again, reading back the order that the register held.
  task automatic reload(input string held, input string what);
    string readback;
    shift(stream, {what, ", reload"}, readback);
    check_readback(readback, held, {what, ", reload"});
    check_order_ok(1'b1, {what, ", reload"});
    check_order(ranks, {what, ", reload"});
  endtask

  // A load that must fail the check: ORDER_OK clears and the reset order is back, which the
  // reload reads back in full.
  task automatic bad_load(input string bits, input string what);
    string readback;
    int length = bits.len() < FRAME ? bits.len() : FRAME;
    check(order_ok === 1'b1, $sformatf("%s: ORDER_OK %b before the load", what, order_ok));
    shift(bits, what, readback);
    check_readback(readback.substr(0, length - 1), stream.substr(0, length - 1), what);
    check_order_ok(1'b0, what);
    check_order(reset_ranks, {what, ", reset order"});
    reload(reset_stream, what);
  endtask

  // reset test
  function automatic logic [45:0] decoder_outputs();
    return {dut.decoder.sdo, dut.decoder.order_ok, dut.decoder.unary, dut.decoder.bin,
            dut.decoder.tsel};
  endfunction

  // output bits unknown in either sample
  function automatic int unknown_bits(input logic [45:0] first, input logic [45:0] second);
    int count = 0;
    for (int index = 0; index < 46; index++)
      if ($isunknown(first[index]) || $isunknown(second[index])) count++;
    return count;
  endfunction

  // Counts, on each clock from the first rising edge after RST_N rises, the output bits that
  // are unknown just after the rising edge or on the falling edge, with legal inputs that
  // change on the falling edges.
  task automatic count_unknowns(input string what);
    logic [45:0] after_rise;
    int unknown;
    for (int clock = 0; clock < RESET_CLOCKS; clock++) begin
      @(posedge clk);
      #1;
      after_rise = decoder_outputs();
      @(negedge clk);
      unknown = unknown_bits(after_rise, decoder_outputs());
      if (unknown > 0 && failures + reset_unknowns < SHOWN_FAILURES)
        $display("UNKNOWN at %t: %s, clock %0d after reset: %0d output bits", $time, what,
                 clock, unknown);
      reset_unknowns += unknown;
      code = 8'((37 * clock + 11) % 256);
      test_en = clock >= 8 && clock < 11;
      load = 0;
      sdi = clock % 2;
    end
    @(negedge clk);
    code = 0;
    test_en = 0;
    sdi = 0;
  endtask

  // RST_N falls now, away from the clock edges, and rises on a falling edge two clocks on.
  task automatic reset_pulse(input string what);
    rst_n = 0;
    #1;
    check(order_ok === 1'b0, $sformatf("%s: ORDER_OK %b during reset", what, order_ok));
    check(dut.decoder.unary === '0 && dut.decoder.bin === '0 && dut.decoder.tsel === '0,
          $sformatf("%s: lines %b %b %b during reset", what, dut.decoder.unary, dut.decoder.bin,
                    dut.decoder.tsel));
    repeat (2) @(negedge clk);
    rst_n = 1;
    count_unknowns(what);
    check(order_ok === 1'b0, $sformatf("%s: ORDER_OK %b after reset", what, order_ok));
  endtask

  // RST_N rises offset ns from a rising edge (negative before it) with CODE at full scale and
  // LOAD low, and the outputs are read just after that edge and the four that follow. In RTL
  // the synchroniser takes a release on the first edge after it, so the decoder acts on the
  // third edge after RST_N rises: two edges after this one for a release just before it, three
  // for a release just after. A flop inside its window in silicon can make either of the two.
  task automatic reset_near_edge(input real offset, input string what);
    logic [BRANCHES-1:0] full = branches_on(reset_ranks, 255);
    int first = offset < 0.0 ? 2 : 3;
    int unknown;
    logic active;
    @(negedge clk);
    code = 8'd255;
    test_en = 0;
    load = 0;
    sdi = 0;
    #5;
    rst_n = 0;
    repeat (2) @(negedge clk);
    #(PERIOD / 2 + offset);
    rst_n = 1;
    for (int edge_index = offset < 0.0 ? 0 : 1; edge_index <= 4; edge_index++) begin
      @(posedge clk);
      #1;
      active = edge_index >= first;
      unknown = unknown_bits(decoder_outputs(), decoder_outputs());
      if (unknown > 0 && failures + reset_unknowns < SHOWN_FAILURES)
        $display("UNKNOWN at %t: %s, edge %0d: %0d output bits", $time, what, edge_index,
                 unknown);
      reset_unknowns += unknown;
      check({dut.decoder.bin, dut.decoder.unary} === (active ? full : '0),
            $sformatf("%s, edge %0d: lines %b %b, expected %s", what, edge_index,
                      dut.decoder.unary, dut.decoder.bin,
                      active ? "the reset order at full scale" : "all at dump"));
      check(dut.decoder.tsel === '0,
            $sformatf("%s, edge %0d: test select %b", what, edge_index, dut.decoder.tsel));
      check(order_ok === 1'b0,
            $sformatf("%s, edge %0d: ORDER_OK %b", what, edge_index, order_ok));
      check(sdo === (reset_stream[0] == "1"),
            $sformatf("%s, edge %0d: SDO %b, expected the reset order's first bit", what,
                      edge_index, sdo));
    end
    check_order(reset_ranks, {what, ", reset order"});
    reload(reset_stream, what);
  endtask

  // test select
  task automatic check_test_select(input string what);
    real expected;
    for (int selected = 0; selected < 24; selected++) begin
      expected = dut.i_none + (selected < BRANCHES ? dut.current[selected] : 0.0);
      @(negedge clk);
      code = {3'b111, 5'(selected)};
      test_en = 1;
      @(negedge clk);
      for (int branch = 0; branch < BRANCHES; branch++)
        check(dut.decoder.tsel[branch] === (branch == selected),
              $sformatf("%s %0d: test select line %0d is %b", what, selected, branch,
                        dut.decoder.tsel[branch]));
      check(dut.decoder.unary === '0 && dut.decoder.bin === '0,
            $sformatf("%s %0d: lines %b %b in test mode", what, selected, dut.decoder.unary,
                      dut.decoder.bin));
      check(near(i_test, expected),
            $sformatf("%s %0d: TEST %.6e A, expected %.6e A", what, selected, i_test, expected));
      #(SAMPLE_DELAY);
      check(near(i_out, expected_out('0)),
            $sformatf("%s %0d: OUT %.6e A with every branch at dump", what, selected, i_out));
    end
    @(negedge clk);
    code = 0;
    test_en = 0;
  endtask

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "idac_decoder_tb: not finished after %0.0f ns", TIME_LIMIT);
  end

  initial begin : cases
    string readback;
    string zeros;
    $timeformat(-9, 1, " ns", 0);
    read_inputs();
    zeros = "";
    for (int index = 0; index < FRAME; index++) zeros = {zeros, "0"};
    // model parameters loaded
    wait (dut.ready);

    // Reset at power-up, before the first rising edge, so no edge helps the state out of x.
    #5;
    reset_pulse("power-up reset");
    check_order(reset_ranks, "after power-up reset");

    // valid load of the selected order
    shift(stream, "valid load", readback);
    check_readback(readback, reset_stream, "valid load");
    check_order_ok(1'b1, "valid load");
    check_all_codes(ranks, "valid load");

    // read-back with the same stream
    shift(stream, "read-back", readback);
    check_readback(readback, stream, "read-back");
    check_order_ok(1'b1, "read-back");
    check_order(ranks, "read-back");

    // read-back with SDI low
    bad_load(zeros, "read-back with SDI low");

    // bad frames
    bad_load(repeated_stream, "repeated rank");
    bad_load(missing_stream, "missing rank");
    // Each of these frames holds every rank once, so only their length fails them.
    bad_load(short_stream.substr(0, FRAME - 2), "one bit short");
    bad_load({stream, "0"}, "one bit long");
    bad_load(stream.substr(0, FRAME / 2 - 1), "LOAD falling mid-frame");

    // test select with every branch at dump
    check_test_select("test select");
    check_order_ok(1'b1, "after test mode");
    check_order(ranks, "after test mode");

    // reset in the middle of operation
    @(negedge clk);
    code = 8'd255;
    repeat (2) @(negedge clk);
    @(posedge clk);
    #7;
    reset_pulse("reset in operation");
    check_order(reset_ranks, "after reset in operation");
    reload(reset_stream, "after reset in operation");
    check_all_codes(ranks, "reload after reset");

    // reset released near a rising edge
    reset_near_edge(-NEAR_EDGE, "release just before an edge");
    reset_near_edge(NEAR_EDGE, "release just after an edge");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
