// LISRF two-read timed model
`timescale 1ns / 1ps

module lisrf2r #(
  // Typical corner (tt, 1.8 V, 27 C), from the variant's model bench on the schematic column in
  // the CI run of commit 2b885c2 (signoff run signoff/lisrf2r.toml). Both ports
  // take the set of the other port holding a precharged 1, the slower case by the equation.
  parameter real VDD = 1.8,             // V
  parameter real T_WL_A = 0.6358,       // ns, CLK falling to RWLA15 at VDD/2
  parameter real C_RBL_A = 16.79,       // fF, VDDBA recharge over the RBLA swing
  parameter real V_TRIP_A = 0.962,      // V, port A restore trip point
  parameter real I_READ_A = 26.50,      // uA, mean net RBLA current until RBLA reaches V_TRIP_A
  parameter real T_RESTORE_A = 0.2919,  // ns, RBLA at V_TRIP_A to QA at VDD/2
  parameter real T_WL_B = 0.6358,       // ns, CLK falling to RWLB15 at VDD/2
  parameter real C_RBL_B = 16.74,       // fF, VDDBB recharge over the RBLB swing
  parameter real V_TRIP_B = 0.962,      // V, port B restore trip point
  parameter real I_READ_B = 26.50,      // uA, mean net RBLB current until RBLB reaches V_TRIP_B
  parameter real T_RESTORE_B = 0.2919,  // ns, RBLB at V_TRIP_B to QB at VDD/2
  parameter real E_READ_A = 83.81,      // fJ per column per read of a 1 on port A, B idle
  parameter real E_READ_B = 84.11,      // fJ per column per read of a 1 on port B, A idle
  parameter real E_READ_BOTH = 74.29,   // fJ per port per column, both ports reading a 1
  parameter real T_QHOLD = 1.632,       // ns, CLK rising to QA and QB falling, access circuit
  parameter real T_SETUP = 2.0,         // ns, inputs stable before CLK falls
  parameter real T_HOLD = 3.0           // ns, inputs stable after CLK falls
) (
  input  logic        CLK,
  input  logic        REA,
  input  logic [3:0]  RAA,
  input  logic        REB,
  input  logic [3:0]  RAB,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] D,
  output logic [15:0] QA,
  output logic [15:0] QB
);

  // access times: fF x V / uA comes out in ns
  localparam real T_ACCESS_A = T_WL_A + C_RBL_A * (VDD - V_TRIP_A) / I_READ_A + T_RESTORE_A;
  localparam real T_ACCESS_B = T_WL_B + C_RBL_B * (VDD - V_TRIP_B) / I_READ_B + T_RESTORE_B;

  logic [15:0] memory [0:15];
  real energy_fj = 0.0;
  integer reads_a = 0;
  integer reads_b = 0;
  integer ones_read_a = 0;
  integer ones_read_b = 0;

  real last_input_change = -1.0e9;
  real last_fall = -1.0e9;
  logic held_rea, held_reb, held_we;
  logic [3:0] held_raa, held_rab, held_wa;
  logic [15:0] held_d;

  initial begin
    QA = '0;
    QB = '0;
  end

  // track input changes for the setup and hold window
  always @(REA or RAA or REB or RAB or WE or WA or D) begin
    last_input_change = $realtime;
    if ($realtime - last_fall < T_HOLD && $realtime > last_fall)
      hold_violation();
  end

  // a late change after the latches close spoils the cycle's reads and write
  // The X is also scheduled at the access time, so that it overrides a read still in flight.
  task automatic hold_violation();
    real since_fall;
    since_fall = $realtime - last_fall;
    if (held_we !== 1'b0) spoil_write(held_wa);
    if (held_rea !== 1'b0) begin
      QA <= 'x;
      if (since_fall < T_ACCESS_A) QA <= #(T_ACCESS_A - since_fall) 'x;
    end
    if (held_reb !== 1'b0) begin
      QB <= 'x;
      if (since_fall < T_ACCESS_B) QB <= #(T_ACCESS_B - since_fall) 'x;
    end
  endtask

  task automatic spoil_write(input logic [3:0] address);
    if ($isunknown(address))
      for (int word = 0; word < 16; word++) memory[word] = 'x;
    else
      memory[address] = 'x;
  endtask

  // read a stored word, X if it is being written
  function automatic logic [15:0] read_word(input logic [3:0] address);
    if (held_we !== 1'b0 && (held_wa === address || $isunknown(held_wa)))
      return 'x;
    if ($isunknown(address))
      return 'x;
    return memory[address];
  endfunction

  // count one cycle's read energy, column by column
  // A column read as 1 on both ports costs E_READ_BOTH on each. A port that reads a 0 in a
  // column leaves the other port's read there at its one-port energy.
  task automatic count_energy(input logic [15:0] word_a, input logic [15:0] word_b);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (word_a[bit_index] === 1'b1) ones_read_a++;
      if (word_b[bit_index] === 1'b1) ones_read_b++;
      if (word_a[bit_index] === 1'b1 && word_b[bit_index] === 1'b1)
        energy_fj += 2.0 * E_READ_BOTH;
      else if (word_a[bit_index] === 1'b1)
        energy_fj += E_READ_A;
      else if (word_b[bit_index] === 1'b1)
        energy_fj += E_READ_B;
    end
  endtask

  // evaluate on the falling edge
  always @(negedge CLK) begin
    logic [15:0] word_a, word_b;
    logic setup_met;

    last_fall = $realtime;
    setup_met = ($realtime - last_input_change >= T_SETUP);
    held_rea = setup_met ? REA : 1'bx;
    held_reb = setup_met ? REB : 1'bx;
    held_we = setup_met ? WE : 1'bx;
    held_raa = RAA;
    held_rab = RAB;
    held_wa = WA;
    held_d = D;

    // read both ports from the stored words
    word_a = '0;
    word_b = '0;
    if (held_rea === 1'b1) begin
      word_a = read_word(held_raa);
      reads_a++;
      QA <= #(T_ACCESS_A) word_a;
    end else if (held_rea !== 1'b0) begin
      QA <= #(T_ACCESS_A) 'x;
    end
    if (held_reb === 1'b1) begin
      word_b = read_word(held_rab);
      reads_b++;
      QB <= #(T_ACCESS_B) word_b;
    end else if (held_reb !== 1'b0) begin
      QB <= #(T_ACCESS_B) 'x;
    end
    count_energy(word_a, word_b);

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

  // precharge returns both outputs low after the rising edge
  always @(posedge CLK) begin
    QA <= #(T_QHOLD) '0;
    QB <= #(T_QHOLD) '0;
  end

endmodule
