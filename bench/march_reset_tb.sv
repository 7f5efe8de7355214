// March C- controller reset test
`timescale 1ns / 1ps

module march_reset_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real LAUNCH_NS = 1.0;
  localparam real TOGGLE_NS = 7.0;
  localparam int OPERATIONS = 160;
  localparam int FIRST_RESET_EDGES = 4;
  localparam int RUN_EDGES = 75;
  localparam int SECOND_RESET_EDGES = 2;
  localparam int EXTRA_EDGES = 4;
  localparam int SEED = 20261224;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic toggling = 1'b1;
  logic re, we;
  logic [3:0] ra, wa;
  logic [15:0] d, model_q, noise_q, q;
  logic done, fail;
  logic [3:0] fail_address;

  march_controller controller (
    .clk, .rst_n, .re, .ra, .we, .wa, .d, .q, .done, .fail, .fail_address
  );

  lisrf macro (
    .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .D(d), .Q(model_q)
  );

  assign q = toggling ? noise_q : model_q;

  always #(PERIOD_NS / 2) clk = ~clk;

  int unknown_outputs = 0;
  int sampled_edges = 0;
  int restart_errors = 0;
  int seed = SEED;

  // toggle q through 0, 1, X and Z while reset is held
  initial begin
    noise_q = 'x;
    forever begin
      #(TOGGLE_NS);
      for (int bit_index = 0; bit_index < 16; bit_index++)
        case ($unsigned($random(seed)) % 4)
          0: noise_q[bit_index] = 1'b0;
          1: noise_q[bit_index] = 1'b1;
          2: noise_q[bit_index] = 1'bx;
          default: noise_q[bit_index] = 1'bz;
        endcase
    end
  end

  // count unknown output bits after every edge from the first
  always @(posedge clk) begin
    logic [30:0] outputs;
    #(LAUNCH_NS);
    outputs = {re, ra, we, wa, d, done, fail, fail_address};
    sampled_edges++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_outputs++;
  end

  // every edge in reset, after the first, must leave the macro idle
  task automatic check_idle(input string phase);
    if (re !== 1'b0 || we !== 1'b0 || done !== 1'b0 || fail !== 1'b0) begin
      restart_errors++;
      $display("march_reset_tb: %s leaves re %b we %b done %b fail %b", phase, re, we, done, fail);
    end
  endtask

  // hold reset for some edges, checking the outputs after each
  task automatic hold_reset(input int edges, input string phase);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      @(posedge clk);
      #(LAUNCH_NS);
      check_idle(phase);
    end
  endtask

  // run one test from release and check that it ends on time and passes
  task automatic run_to_done(input string phase);
    int done_edge = -1;
    for (int edge_index = 0; edge_index <= OPERATIONS + EXTRA_EDGES; edge_index++) begin
      @(posedge clk);
      #(LAUNCH_NS);
      if (done === 1'b1 && done_edge < 0) done_edge = edge_index;
    end
    if (done_edge != OPERATIONS || fail !== 1'b0) begin
      restart_errors++;
      $display("march_reset_tb: %s ends with done after edge %0d, fail %b", phase, done_edge, fail);
    end
  endtask

  initial begin
    // hold reset from power-up with q toggling
    hold_reset(FIRST_RESET_EDGES, "power-up reset");

    // release and run part of the test
    toggling = 1'b0;
    rst_n = 1'b1;
    repeat (RUN_EDGES) @(posedge clk);

    // reset in the middle of an element, with q toggling again
    #(LAUNCH_NS);
    toggling = 1'b1;
    rst_n = 1'b0;
    hold_reset(SECOND_RESET_EDGES, "reset during the test");

    // release and run the whole test
    toggling = 1'b0;
    rst_n = 1'b1;
    run_to_done("restarted test");

    $display("sampled_edges = %0d", sampled_edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("restart_errors = %0d", restart_errors);
    $display("march_reset_tb: end");
    $finish;
  end

endmodule
