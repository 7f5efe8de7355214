// LISRF model read testbench
`timescale 1ns / 1ps

// The model bench passes every parameter of the model as a macro (-DT_WL=...). Icarus takes
// an undefined macro as empty and keeps the model's default, so the model bench refuses a
// compile that reports one.
module model_tb;

  localparam int READS = 4;
  localparam logic [3:0] WORD = 4'd15;
  localparam logic [15:0] DATA = 16'hffff;

  logic        CLK = 1'b1;
  logic        RE = 1'b0;
  logic [3:0]  RA = '0;
  logic        WE = 1'b0;
  logic [3:0]  WA = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;

  lisrf #(
    .VDD(`VDD), .T_WL(`T_WL), .C_RBL(`C_RBL), .V_TRIP(`V_TRIP), .I_READ(`I_READ),
    .T_RESTORE(`T_RESTORE), .E_READ(`E_READ), .T_QHOLD(`T_QHOLD)
  ) dut (.CLK, .RE, .RA, .WE, .WA, .D, .Q);

  real last_fall = 0.0;
  real worst_access = 0.0;
  int reads_seen = 0;
  int errors = 0;

  // 10 MHz clock, precharge (high) first
  always #50 CLK = ~CLK;

  always @(negedge CLK) last_fall = $realtime;

  // time each read from the falling edge to Q rising
  always @(posedge Q[0]) begin
    #0;
    if (Q !== DATA) begin
      $display("error: Q = %h at %0.3f ns, expected %h", Q, $realtime, DATA);
      errors++;
    end
    if ($realtime - last_fall > worst_access) worst_access = $realtime - last_fall;
    reads_seen++;
    $display("read %0d: Q rose %0.4f ns after CLK fell", reads_seen, $realtime - last_fall);
  end

  initial begin
    // write the word, inputs launched 0.2 ns after the rising edge
    #0.2;
    WE = 1'b1;
    WA = WORD;
    D = DATA;

    // read it in consecutive cycles
    @(posedge CLK) #0.2;
    WE = 1'b0;
    RE = 1'b1;
    RA = WORD;
    repeat (READS) @(posedge CLK);
    #0.2 RE = 1'b0;
    @(posedge CLK);

    if (Q !== '0) begin
      $display("error: Q = %h after the last read, expected 0", Q);
      errors++;
    end
    if (reads_seen != READS) begin
      $display("error: %0d reads seen, expected %0d", reads_seen, READS);
      errors++;
    end
    if (dut.ones_read == 0) begin
      $display("error: the model counted no bit read as 1");
      errors++;
    end else begin
      $display("model_access_ns = %0.6f", worst_access);
      $display("model_energy_fj = %0.6f", dut.energy_fj / dut.ones_read);
    end
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
