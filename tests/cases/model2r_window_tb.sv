// Input window of the two-read model
`timescale 1ns / 1ps

module model2r_window_tb;

  logic        CLK = 1'b1;
  logic        REA = 1'b0;
  logic [3:0]  RAA = '0;
  logic        REB = 1'b0;
  logic [3:0]  RAB = '0;
  logic        WE = 1'b0;
  logic [3:0]  WA = '0;
  logic [15:0] D = '0;
  logic [15:0] QA, QB;
  int errors = 0;

  lisrf2r dut (.CLK, .REA, .RAA, .REB, .RAB, .WE, .WA, .D, .QA, .QB);

  always #50 CLK = ~CLK;

  task automatic expect_outputs(input logic [15:0] expected_a, input logic [15:0] expected_b);
    @(posedge CLK);
    if (QA !== expected_a || QB !== expected_b) begin
      $display("error: QA = %h, QB = %h at %0.3f ns, expected %h and %h", QA, QB, $realtime,
               expected_a, expected_b);
      errors++;
    end
  endtask

  initial begin
    // write ones into word 15 and zeros into word 14
    #0.2 WE = 1'b1;
    WA = 4'd15;
    D = 16'hffff;
    @(posedge CLK) #0.2;
    WA = 4'd14;
    D = 16'h0000;

    // read port A cleanly, port B idle
    @(posedge CLK) #0.2;
    WE = 1'b0;
    REA = 1'b1;
    RAA = 4'd15;
    expect_outputs(16'hffff, 16'h0000);

    // break the hold before the access time
    @(negedge CLK) #0.5 RAA = 4'd14;
    expect_outputs(16'hxxxx, 16'h0000);

    // break the hold after the access time
    #0.2 RAA = 4'd15;
    @(negedge CLK) #2.5 RAA = 4'd14;
    expect_outputs(16'hxxxx, 16'h0000);

    // break the setup, which leaves every enable unknown, so the idle port gives X too
    #0.2 RAA = 4'd15;
    #48.8 RAA = 4'd14;
    expect_outputs(16'hxxxx, 16'hxxxx);

    // read cleanly again
    #0.2 RAA = 4'd15;
    expect_outputs(16'hffff, 16'h0000);

    $display("errors = %0d", errors);
    $finish;
  end

endmodule
