// Self-checking bench of eupslice_ctrl against codes from the cycle-level model.
`timescale 1ns / 1ps

module tb_eupslice_ctrl;

  localparam real PERIOD = 666.667;
  localparam int DECISIONS = 148;
  localparam int MAX_CASES = 64;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, d = 1'b0;
  logic signed [15:0] dout;
  logic valid, ch_next, rst, chop, sl_en, phase_en;

  eupslice_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CASES
  // One line a case: 148 decisions (cycle 2 first) as 0/1, then the code.
  logic [DECISIONS-1:0] streams[MAX_CASES];
  int signed codes[MAX_CASES];
  int cases, failures;

  initial begin
    int file, count;
    string path;
    logic [DECISIONS-1:0] bits;
    int signed code;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    cases = 0;
    while (!$feof(file) && cases < MAX_CASES) begin
      count = $fscanf(file, "%b %d\n", bits, code);
      if (count == 2) begin
        streams[cases] = bits;
        codes[cases] = code;
        cases++;
      end else if (count != -1) $fatal(1, "case file line %0d not understood", cases + 1);
    end
    if (cases == 0) $fatal(1, "no cases in %s", path);
  end

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // DECISIONS
  // d changes mid-cycle, as the comparator's latch does.
  int case_index = 0, decision_index = 0, cycle_in_conversion = -1;
  bit feeding = 1'b0;

  always @(negedge clk) begin
    if (!rst && feeding) begin
      d <= streams[case_index][DECISIONS-1-decision_index];
      decision_index <= decision_index + 1;
    end
  end

  // CHECKS
  int valids = 0, last_valid_edge = -1, edge_count = 0, slice_off_cycles = 0;
  logic last_chop;

  always @(posedge clk) begin
    edge_count = edge_count + 1;
    #1;
    if (valid) begin
      if (!feeding) fail("valid without a fed conversion");
      else if (dout !== 16'(codes[case_index]))
        fail($sformatf("case %0d: dout %0d, model %0d", case_index, dout, codes[case_index]));
      if (last_valid_edge >= 0 && edge_count - last_valid_edge != 150)
        fail($sformatf("valid %0d edges after the last one", edge_count - last_valid_edge));
      if (slice_off_cycles != 74) fail($sformatf("slices 1 to 3 off for %0d cycles", slice_off_cycles));
      last_valid_edge = edge_count;
      slice_off_cycles = 0;
      valids++;
      case_index = case_index + 1;
      decision_index = 0;
      if (case_index == cases) feeding = 1'b0;
    end
    if (!sl_en) slice_off_cycles++;
    if (!sl_en && rst) fail("slices off during reset");
    if (ch_next && !rst) fail("ch_next high while integrating");
    if (valid && !ch_next) fail("ch_next low in cycle 0");
    if (!rst && chop === last_chop) fail("chop did not toggle");
    if (!rst && !phase_en) fail("phases stopped while integrating");
    if (valid && !phase_en) fail("phases stopped in cycle 0");
    last_chop = chop;
  end

  // SEQUENCE
  int expected_valid_edge;

  initial begin
    failures = 0;
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    feeding = 1'b1;
    @(posedge clk);
    #2;
    expected_valid_edge = edge_count + 167;
    wait (valids == 1);
    if (last_valid_edge != expected_valid_edge)
      fail($sformatf("first valid at edge %0d, expected %0d", last_valid_edge, expected_valid_edge));

    // pd pulse of 0.3 us between edges, 10 cycles into a conversion
    wait (!rst);
    repeat (8) @(posedge clk);
    #100;
    begin : pulse
      int start_valids, release_edge;
      start_valids = valids;
      pd = 1'b1;
      #300;
      pd = 1'b0;
      release_edge = edge_count + 1;
      last_valid_edge = -1;
      if (valid) fail("valid during power-down");
      if (phase_en) fail("phases running during power-down");
      case_index = case_index + 1;      // the aborted case is skipped
      decision_index = 0;
      if (valids != start_valids) fail("valid after a pd pulse");
      wait (valids == start_valids + 1);
      if (last_valid_edge != release_edge + 167)
        fail($sformatf("valid at edge %0d after the pd pulse, expected %0d", last_valid_edge, release_edge + 167));
    end

    wait (!feeding);
    repeat (3) @(posedge clk);
    if (valids != cases - 1) fail($sformatf("%0d codes for %0d cases less the aborted one", valids, cases));
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 160 * 80);
    $display("time limit of 80 conversions reached");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
