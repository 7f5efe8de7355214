// LISRF two-read model testbench
`timescale 1ns / 1ps

// The model bench passes every parameter of the model as a macro (-DT_WL_A=...), so a run
// without one fails to compile rather than falling back to the model's default.
module model2r_tb;

  localparam int READS = 4;
  localparam logic [3:0] ONES_WORD = 4'd15;
  localparam logic [3:0] ZEROS_WORD = 4'd14;
  localparam logic [3:0] WRITTEN_A = 4'd13;
  localparam logic [3:0] WRITTEN_B = 4'd12;
  localparam logic [15:0] ONES = 16'hffff;
  localparam logic [15:0] ZEROS = 16'h0000;
  localparam logic [15:0] PATTERN = 16'h5a3c;
  localparam logic [15:0] UNKNOWN = 16'hxxxx;

  logic        CLK = 1'b1;
  logic        REA = 1'b0;
  logic [3:0]  RAA = '0;
  logic        REB = 1'b0;
  logic [3:0]  RAB = '0;
  logic        WE = 1'b0;
  logic [3:0]  WA = '0;
  logic [15:0] D = '0;
  logic [15:0] QA, QB;

  // Wrap each macro in parentheses, because Icarus takes an undefined macro as empty and an
  // empty override keeps the default. An empty pair of parentheses is a syntax error.
  lisrf2r #(
    .VDD((`VDD)),
    .T_WL_A((`T_WL_A)), .C_RBL_A((`C_RBL_A)), .V_TRIP_A((`V_TRIP_A)), .I_READ_A((`I_READ_A)),
    .T_RESTORE_A((`T_RESTORE_A)),
    .T_WL_B((`T_WL_B)), .C_RBL_B((`C_RBL_B)), .V_TRIP_B((`V_TRIP_B)), .I_READ_B((`I_READ_B)),
    .T_RESTORE_B((`T_RESTORE_B)),
    .E_READ_A((`E_READ_A)), .E_READ_B((`E_READ_B)), .E_READ_BOTH((`E_READ_BOTH)),
    .T_QHOLD((`T_QHOLD)), .T_SETUP((`T_SETUP)), .T_HOLD((`T_HOLD))
  ) dut (.CLK, .REA, .RAA, .REB, .RAB, .WE, .WA, .D, .QA, .QB);

  real last_fall = 0.0;
  real moved_a = -1.0;
  real moved_b = -1.0;
  real worst_a = 0.0;
  real worst_b = 0.0;
  int timed_a = 0;
  int timed_b = 0;
  int errors = 0;

  real energy_start;
  int ones_a_start, ones_b_start;
  real energy_both, energy_a, energy_b;

  // 10 MHz clock, precharge (high) first
  always #50 CLK = ~CLK;

  // check both outputs low when the evaluation starts
  always @(negedge CLK) begin
    last_fall = $realtime;
    moved_a = -1.0;
    moved_b = -1.0;
    if (QA !== '0 || QB !== '0) begin
      $display("error: QA = %h, QB = %h at CLK falling (%0.3f ns), expected 0", QA, QB,
               $realtime);
      errors++;
    end
  end

  // time the first change of each output in the low phase
  always @(QA) if (CLK === 1'b0 && moved_a < 0.0) moved_a = $realtime - last_fall;
  always @(QB) if (CLK === 1'b0 && moved_b < 0.0) moved_b = $realtime - last_fall;

  // check one port's output at the end of the low phase
  task automatic check_port(input int port, input logic [15:0] value, input logic [15:0] expected,
                            input real moved, inout real worst, inout int timed);
    if (value !== expected) begin
      $display("error: Q%s = %h at %0.3f ns, expected %h", port ? "B" : "A", value, $realtime,
               expected);
      errors++;
    end else if (expected !== UNKNOWN && expected != ZEROS) begin
      if (moved < 0.0) begin
        $display("error: Q%s never moved in the read ending at %0.3f ns", port ? "B" : "A",
                 $realtime);
        errors++;
      end else begin
        if (moved > worst) worst = moved;
        timed++;
      end
    end else if (expected === ZEROS && moved >= 0.0) begin
      $display("error: Q%s moved %0.4f ns after CLK fell with nothing to read", port ? "B" : "A",
               moved);
      errors++;
    end
  endtask

  // run one cycle, inputs launched 0.2 ns after the rising edge
  task automatic cycle(input logic rea, input logic [3:0] raa, input logic reb,
                       input logic [3:0] rab, input logic we, input logic [3:0] wa,
                       input logic [15:0] d, input logic [15:0] expected_a,
                       input logic [15:0] expected_b);
    #0.2;
    REA = rea;
    RAA = raa;
    REB = reb;
    RAB = rab;
    WE = we;
    WA = wa;
    D = d;
    @(posedge CLK);
    check_port(0, QA, expected_a, moved_a, worst_a, timed_a);
    check_port(1, QB, expected_b, moved_b, worst_b, timed_b);
  endtask

  task automatic start_count();
    energy_start = dut.energy_fj;
    ones_a_start = dut.ones_read_a;
    ones_b_start = dut.ones_read_b;
  endtask

  // divide the energy since start_count by the bits read as 1 on the given ports
  function automatic real energy_per_one(input bit count_a, input bit count_b);
    int ones;
    ones = (count_a ? dut.ones_read_a - ones_a_start : 0)
         + (count_b ? dut.ones_read_b - ones_b_start : 0);
    if (ones == 0) begin
      $display("error: the model counted no bit read as 1");
      errors++;
      return 0.0;
    end
    return (dut.energy_fj - energy_start) / ones;
  endfunction

  initial begin
    // write a word of ones and a word of zeros
    cycle(0, 0, 0, 0, 1, ONES_WORD, ONES, ZEROS, ZEROS);
    cycle(0, 0, 0, 0, 1, ZEROS_WORD, ZEROS, ZEROS, ZEROS);

    // read the ones on both ports
    start_count();
    repeat (READS) cycle(1, ONES_WORD, 1, ONES_WORD, 0, 0, ZEROS, ONES, ONES);
    energy_both = energy_per_one(1, 1);

    // read the ones on port A and the zeros on port B
    start_count();
    repeat (READS) cycle(1, ONES_WORD, 1, ZEROS_WORD, 0, 0, ZEROS, ONES, ZEROS);
    energy_a = energy_per_one(1, 0);
    if (dut.ones_read_b != ones_b_start) begin
      $display("error: the model counted a 1 on port B reading zeros");
      errors++;
    end

    // swap the ports
    start_count();
    repeat (READS) cycle(1, ZEROS_WORD, 1, ONES_WORD, 0, 0, ZEROS, ZEROS, ONES);
    energy_b = energy_per_one(0, 1);
    if (dut.ones_read_a != ones_a_start) begin
      $display("error: the model counted a 1 on port A reading zeros");
      errors++;
    end

    // read the word being written on one port, which gives X there only
    cycle(1, WRITTEN_A, 1, ONES_WORD, 1, WRITTEN_A, PATTERN, UNKNOWN, ONES);
    cycle(1, ONES_WORD, 1, WRITTEN_B, 1, WRITTEN_B, ~PATTERN, ONES, UNKNOWN);

    // read both written words back, then idle
    cycle(1, WRITTEN_A, 1, WRITTEN_B, 0, 0, ZEROS, PATTERN, ~PATTERN);
    cycle(0, 0, 0, 0, 0, 0, ZEROS, ZEROS, ZEROS);
    @(negedge CLK);

    if (timed_a != 2 * READS + 2 || timed_b != 2 * READS + 2) begin
      $display("error: %0d reads timed on port A and %0d on port B, expected %0d each",
               timed_a, timed_b, 2 * READS + 2);
      errors++;
    end
    $display("model_access_a_ns = %0.6f", worst_a);
    $display("model_access_b_ns = %0.6f", worst_b);
    $display("model_energy_a_fj = %0.6f", energy_a);
    $display("model_energy_b_fj = %0.6f", energy_b);
    $display("model_energy_both_fj = %0.6f", energy_both);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
