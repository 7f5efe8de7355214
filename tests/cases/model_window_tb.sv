// Input window of the model
`timescale 1ns / 1ps

module model_window_tb;

  logic        CLK = 1'b1;
  logic        RE = 1'b0;
  logic [3:0]  RA = '0;
  logic        WE = 1'b0;
  logic [3:0]  WA = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  int errors = 0;

  lisrf dut (.CLK, .RE, .RA, .WE, .WA, .D, .Q);

  always #50 CLK = ~CLK;

  task automatic expect_output(input logic [15:0] expected);
    @(posedge CLK);
    if (Q !== expected) begin
      $display("error: Q = %h at %0.3f ns, expected %h", Q, $realtime, expected);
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

    // read cleanly
    @(posedge CLK) #0.2;
    WE = 1'b0;
    RE = 1'b1;
    RA = 4'd15;
    expect_output(16'hffff);

    // break the hold before the access time
    @(negedge CLK) #0.5 RA = 4'd14;
    expect_output(16'hxxxx);

    // break the hold after the access time
    #0.2 RA = 4'd15;
    @(negedge CLK) #2.5 RA = 4'd14;
    expect_output(16'hxxxx);

    // break the setup, which leaves the enables unknown
    #0.2 RA = 4'd15;
    #48.8 RA = 4'd14;
    expect_output(16'hxxxx);

    // read cleanly again
    #0.2 RA = 4'd15;
    expect_output(16'hffff);

    $display("errors = %0d", errors);
    $finish;
  end

endmodule
