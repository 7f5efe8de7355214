// Cell faults on the LISRF model's data output
`timescale 1ns / 1ps

module march_fault (
  input  logic        clk,
  input  logic        re,
  input  logic [3:0]  ra,
  input  logic        we,
  input  logic [3:0]  wa,
  input  logic [15:0] d,
  input  logic [15:0] model_q,
  output logic [15:0] q
);

  // the bench copies these from the model, so a flipped bit moves with its output
  real access_ns = -1.0;
  real qhold_ns = -1.0;

  // fault kinds
  localparam int NONE = 0;
  localparam int STUCK_AT_0 = 1;
  localparam int STUCK_AT_1 = 2;
  localparam int TRANSITION_UP = 3;
  localparam int TRANSITION_DOWN = 4;
  localparam int INVERSION_UP = 5;
  localparam int INVERSION_DOWN = 6;
  localparam int IDEMPOTENT_UP_0 = 7;
  localparam int IDEMPOTENT_UP_1 = 8;
  localparam int IDEMPOTENT_DOWN_0 = 9;
  localparam int IDEMPOTENT_DOWN_1 = 10;

  string name;
  int kind;
  integer victim_word = 0;
  integer victim_bit = 0;
  integer aggressor_word = 0;
  integer aggressor_bit = 0;

  // stored words, fault-free and faulty
  logic [15:0] good [0:15];
  logic [15:0] faulty [0:15];
  logic [15:0] flip;

  assign q = model_q ^ flip;

  initial begin
    flip = '0;
    if (!$value$plusargs("fault=%s", name)) name = "none";
    void'($value$plusargs("victim_word=%d", victim_word));
    void'($value$plusargs("victim_bit=%d", victim_bit));
    void'($value$plusargs("aggressor_word=%d", aggressor_word));
    void'($value$plusargs("aggressor_bit=%d", aggressor_bit));
    kind = kind_code(name);
    if (kind < 0) begin
      $display("march_fault: unknown fault kind %s", name);
      $fatal(1);
    end
    apply_stuck();
  end

  // Icarus 13 mis-evaluates a case statement on a string, so the kind becomes a number here
  function automatic int kind_code(input string text);
    if (text == "none") return NONE;
    if (text == "stuck_at_0") return STUCK_AT_0;
    if (text == "stuck_at_1") return STUCK_AT_1;
    if (text == "transition_up") return TRANSITION_UP;
    if (text == "transition_down") return TRANSITION_DOWN;
    if (text == "inversion_up") return INVERSION_UP;
    if (text == "inversion_down") return INVERSION_DOWN;
    if (text == "idempotent_up_0") return IDEMPOTENT_UP_0;
    if (text == "idempotent_up_1") return IDEMPOTENT_UP_1;
    if (text == "idempotent_down_0") return IDEMPOTENT_DOWN_0;
    if (text == "idempotent_down_1") return IDEMPOTENT_DOWN_1;
    return -1;
  endfunction

  task automatic apply_stuck();
    if (kind == STUCK_AT_0) faulty[victim_word][victim_bit] = 1'b0;
    if (kind == STUCK_AT_1) faulty[victim_word][victim_bit] = 1'b1;
  endtask

  // write both records on the edge where the model takes its inputs
  always @(negedge clk) begin
    logic victim_before;
    logic aggressor_before;
    logic rose;
    logic fell;

    if (access_ns < 0.0 || qhold_ns < 0.0) begin
      $display("march_fault: the bench did not set the model's access and hold times");
      $fatal(1);
    end
    if (re === 1'b1)
      flip <= #(access_ns) good[ra] ^ faulty[ra];

    if (we === 1'b1) begin
      victim_before = faulty[victim_word][victim_bit];
      aggressor_before = faulty[aggressor_word][aggressor_bit];
      good[wa] = d;
      faulty[wa] = d;
      apply_stuck();

      // a transition fault keeps the old value
      if (wa == victim_word) begin
        if (kind == TRANSITION_UP && victim_before === 1'b0 && d[victim_bit] === 1'b1)
          faulty[victim_word][victim_bit] = 1'b0;
        if (kind == TRANSITION_DOWN && victim_before === 1'b1 && d[victim_bit] === 1'b0)
          faulty[victim_word][victim_bit] = 1'b1;
      end

      // a coupling fault acts after the aggressor's write
      if (wa == aggressor_word) begin
        rose = aggressor_before === 1'b0 && d[aggressor_bit] === 1'b1;
        fell = aggressor_before === 1'b1 && d[aggressor_bit] === 1'b0;
        case (kind)
          INVERSION_UP: if (rose) faulty[victim_word][victim_bit] = ~faulty[victim_word][victim_bit];
          INVERSION_DOWN: if (fell) faulty[victim_word][victim_bit] = ~faulty[victim_word][victim_bit];
          IDEMPOTENT_UP_0: if (rose) faulty[victim_word][victim_bit] = 1'b0;
          IDEMPOTENT_UP_1: if (rose) faulty[victim_word][victim_bit] = 1'b1;
          IDEMPOTENT_DOWN_0: if (fell) faulty[victim_word][victim_bit] = 1'b0;
          IDEMPOTENT_DOWN_1: if (fell) faulty[victim_word][victim_bit] = 1'b1;
          default: ;
        endcase
      end
    end
  end

  // clear the flipped bits when the model's output falls
  always @(posedge clk)
    flip <= #(qhold_ns) '0;

endmodule
