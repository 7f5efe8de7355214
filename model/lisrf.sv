// LISRF timed model
`timescale 1ns / 1ps

module lisrf #(
  // Typical corner (tt, 1.8 V, 27 C), from the model bench on the extracted column and
  // periphery in the CI run of commit 2b885c2 (signoff run signoff/lisrf.toml)
  parameter real VDD = 1.8,          // V
  parameter real T_WL = 0.623,       // ns, CLK falling to RWL15 at VDD/2
  parameter real C_RBL = 14.34,      // fF, precharge charge over the RBL swing
  parameter real V_TRIP = 0.964,     // V, sense-restore trip point
  parameter real I_READ = 30.92,     // uA, mean net RBL current from VDD down to V_TRIP
  parameter real T_RESTORE = 0.320,  // ns, RBL at V_TRIP to Q at VDD/2
  parameter real E_READ = 78.35,     // fJ per column per read of a 1
  parameter real T_QHOLD = 1.73,     // ns, CLK rising to Q falling, from the access circuit
  parameter real T_SETUP = 2.0,      // ns, inputs stable before CLK falls
  parameter real T_HOLD = 3.0        // ns, inputs stable after CLK falls
) (
  input  logic        CLK,
  input  logic        RE,
  input  logic [3:0]  RA,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  // access time: fF x V / uA comes out in ns
  localparam real T_EVALUATE = C_RBL * (VDD - V_TRIP) / I_READ;
  localparam real T_ACCESS = T_WL + T_EVALUATE + T_RESTORE;

  logic [15:0] memory [0:15];
  real energy_fj = 0.0;
  integer reads = 0;
  integer ones_read = 0;

  real last_input_change = -1.0e9;
  real last_fall = -1.0e9;
  logic held_re, held_we;
  logic [3:0] held_ra, held_wa;
  logic [15:0] held_d;

  initial Q = '0;

  // track input changes for the setup and hold window
  always @(RE or RA or WE or WA or D) begin
    last_input_change = $realtime;
    if ($realtime - last_fall < T_HOLD && $realtime > last_fall)
      hold_violation();
  end

  // a late change after the latches close spoils the cycle's read and write
  // The X is also scheduled at the access time, so that it overrides a read still in flight.
  task automatic hold_violation();
    real since_fall;
    since_fall = $realtime - last_fall;
    if (held_we !== 1'b0) spoil_write(held_wa);
    if (held_re !== 1'b0) begin
      Q <= 'x;
      if (since_fall < T_ACCESS) Q <= #(T_ACCESS - since_fall) 'x;
    end
  endtask

  task automatic spoil_write(input logic [3:0] address);
    if ($isunknown(address))
      for (int word = 0; word < 16; word++) memory[word] = 'x;
    else
      memory[address] = 'x;
  endtask

  function automatic logic [15:0] popcount_word(input logic [15:0] word);
    popcount_word = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (word[bit_index] === 1'b1) popcount_word++;
  endfunction

  // evaluate on the falling edge
  always @(negedge CLK) begin
    logic [15:0] word;
    logic setup_met;

    last_fall = $realtime;
    setup_met = ($realtime - last_input_change >= T_SETUP);
    held_re = setup_met ? RE : 1'bx;
    held_we = setup_met ? WE : 1'bx;
    held_ra = RA;
    held_wa = WA;
    held_d = D;

    // read, with the same word being written giving X
    if (held_re === 1'b1) begin
      if (held_we !== 1'b0 && (held_wa === held_ra || $isunknown(held_wa)))
        word = 'x;
      else if ($isunknown(held_ra))
        word = 'x;
      else
        word = memory[held_ra];
      reads++;
      ones_read += popcount_word(word);
      energy_fj += E_READ * popcount_word(word);
      Q <= #(T_ACCESS) word;
    end else if (held_re !== 1'b0) begin
      Q <= #(T_ACCESS) 'x;
    end

    // write
    if (held_we === 1'b1) begin
      if ($isunknown(held_wa))
        spoil_write(held_wa);
      else
        memory[held_wa] = held_d;
    end else if (held_we !== 1'b0) begin
      spoil_write(held_wa);
    end
  end

  // precharge returns Q low after the rising edge
  always @(posedge CLK) begin
    Q <= #(T_QHOLD) '0;
  end

endmodule
