// March C- controller bench around the LISRF model
`timescale 1ns / 1ps

module march_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real LAUNCH_NS = 1.0;
  localparam int WORDS = 16;
  localparam int OPERATIONS = 160;
  localparam int RESET_EDGES = 3;
  localparam int EXTRA_EDGES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic re, we;
  logic [3:0] ra, wa;
  logic [15:0] d, model_q, q;
  logic done, fail;
  logic [3:0] fail_address;

  march_controller controller (
    .clk, .rst_n, .re, .ra, .we, .wa, .d, .q, .done, .fail, .fail_address
  );

  lisrf macro (
    .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .D(d), .Q(model_q)
  );

  march_fault injector (
    .clk, .re, .ra, .we, .wa, .d, .model_q, .q
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // expected operations
  bit expected_read [0:OPERATIONS-1];
  int expected_address [0:OPERATIONS-1];
  bit expected_value [0:OPERATIONS-1];
  int operation_count = 0;

  // case settings
  string expectation;
  int expected_fail_address = -1;

  // results
  int sequence_errors = 0;
  int unknown_errors = 0;
  int done_edge = -1;
  int fail_edge = -1;
  int run_errors = 0;
  int detection_errors = 0;

  // append one march element, each operation written as r0, r1, w0 or w1
  task automatic add_element(input bit descending, input string operations);
    for (int step = 0; step < WORDS; step++) begin
      int address = descending ? WORDS - 1 - step : step;
      for (int index = 0; index + 1 < operations.len(); index += 2) begin
        expected_read[operation_count] = operations[index] == "r";
        expected_address[operation_count] = address;
        expected_value[operation_count] = operations[index + 1] == "1";
        operation_count++;
      end
    end
  endtask

  // check the operation launched by the last edge
  task automatic check_operation(input int edge_index);
    bit idle = edge_index >= OPERATIONS;
    bit read = !idle && expected_read[edge_index];
    bit write = !idle && !expected_read[edge_index];

    if ($isunknown({re, ra, we, wa, d, done, fail, fail_address})) begin
      unknown_errors++;
      $display("march_tb: unknown output after edge %0d", edge_index);
      return;
    end
    if (re !== read || we !== write) begin
      sequence_errors++;
      $display("march_tb: edge %0d has re %b we %b, expected re %b we %b",
               edge_index, re, we, read, write);
    end
    if (read && ra !== expected_address[edge_index]) begin
      sequence_errors++;
      $display("march_tb: edge %0d reads word %0d, expected word %0d",
               edge_index, ra, expected_address[edge_index]);
    end
    if (write && (wa !== expected_address[edge_index] ||
                  d !== {16{expected_value[edge_index]}})) begin
      sequence_errors++;
      $display("march_tb: edge %0d writes %h to word %0d, expected %h to word %0d",
               edge_index, d, wa, {16{expected_value[edge_index]}}, expected_address[edge_index]);
    end
    if (re === 1'b1 && we === 1'b1 && ra === wa) begin
      sequence_errors++;
      $display("march_tb: edge %0d reads and writes word %0d", edge_index, ra);
    end
    if (done === 1'b1 && done_edge < 0) done_edge = edge_index;
    if (done === 1'b0 && done_edge >= 0) begin
      sequence_errors++;
      $display("march_tb: done fell after edge %0d", edge_index);
    end
    if (fail === 1'b1 && fail_edge < 0) fail_edge = edge_index;
  endtask

  // report every read that the injector changed
  always @(posedge clk) begin
    if (rst_n && re === 1'b1 && q !== model_q)
      $display("march_tb: word %0d read as %h, stored %h", ra, q, model_q);
  end

  initial begin
    if (!$value$plusargs("expect=%s", expectation)) expectation = "pass";
    void'($value$plusargs("fail_address=%d", expected_fail_address));
    if (expectation != "pass" && expectation != "detect" && expectation != "miss") begin
      $display("march_tb: unknown expectation %s", expectation);
      $fatal(1);
    end
    if (expectation == "detect" && (expected_fail_address < 0 || expected_fail_address >= WORDS)) begin
      $display("march_tb: a detected case needs its failing address");
      $fatal(1);
    end

    injector.access_ns = macro.T_ACCESS;
    injector.qhold_ns = macro.T_QHOLD;

    // build the March C- sequence, taking either-order elements ascending
    add_element(0, "w0");
    add_element(0, "r0w1");
    add_element(0, "r1w0");
    add_element(1, "r0w1");
    add_element(1, "r1w0");
    add_element(0, "r0");
    if (operation_count != OPERATIONS) $fatal(1, "march_tb: %0d operations built", operation_count);

    // hold reset, then release it just after a rising edge
    repeat (RESET_EDGES) @(posedge clk);
    #(LAUNCH_NS) rst_n = 1'b1;

    // check every launched operation, then a few idle cycles
    for (int edge_index = 0; edge_index <= OPERATIONS + EXTRA_EDGES; edge_index++) begin
      @(posedge clk);
      #(LAUNCH_NS);
      check_operation(edge_index);
    end

    // judge the run, then the case
    run_errors = sequence_errors + unknown_errors;
    if (done_edge != OPERATIONS) begin
      run_errors++;
      $display("march_tb: done after edge %0d, expected %0d", done_edge, OPERATIONS);
    end
    if (expectation == "detect") begin
      if (fail !== 1'b1 || fail_address !== expected_fail_address) begin
        detection_errors++;
        $display("march_tb: fail %b at word %0d, expected fail at word %0d",
                 fail, fail_address, expected_fail_address);
      end
    end else if (fail !== 1'b0) begin
      detection_errors++;
      $display("march_tb: fail asserted at word %0d", fail_address);
    end

    $display("sequence_errors = %0d", sequence_errors);
    $display("unknown_errors = %0d", unknown_errors);
    $display("done_edge = %0d", done_edge);
    $display("fail_edge = %0d", fail_edge);
    $display("detected = %0d", fail === 1'b1);
    $display("fail_address = %0d", fail_address);
    $display("run_errors = %0d", run_errors);
    $display("detection_errors = %0d", detection_errors);
    $display("march_tb: end");
    $finish;
  end

endmodule
