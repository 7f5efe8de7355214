// March C- self-test controller
`timescale 1ns / 1ps

module march_controller (
  input  logic        clk,
  input  logic        rst_n,
  output logic        re,
  output logic [3:0]  ra,
  output logic        we,
  output logic [3:0]  wa,
  output logic [15:0] d,
  input  logic [15:0] q,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_address
);

  // number the march elements in test order
  localparam logic [2:0] WRITE_0 = 3'd0;     // either order (w0)
  localparam logic [2:0] UP_R0_W1 = 3'd1;    // ascending (r0, w1)
  localparam logic [2:0] UP_R1_W0 = 3'd2;    // ascending (r1, w0)
  localparam logic [2:0] DOWN_R0_W1 = 3'd3;  // descending (r0, w1)
  localparam logic [2:0] DOWN_R1_W0 = 3'd4;  // descending (r1, w0)
  localparam logic [2:0] READ_0 = 3'd5;      // either order (r0)
  localparam logic [2:0] FINISHED = 3'd6;
  localparam logic [2:0] IDLE = 3'd7;

  logic [2:0] element;
  logic [3:0] address;
  logic       write_step;
  logic       data;

  logic [2:0] next_element;
  logic [3:0] next_address;
  logic       next_write_step;
  logic       next_re;
  logic       next_we;
  logic       next_data;
  logic       read_wrong;

  function automatic logic descending(input logic [2:0] step_element);
    descending = (step_element == DOWN_R0_W1) || (step_element == DOWN_R1_W0);
  endfunction

  function automatic logic paired(input logic [2:0] step_element);
    paired = (step_element == UP_R0_W1) || (step_element == UP_R1_W0) ||
             (step_element == DOWN_R0_W1) || (step_element == DOWN_R1_W0);
  endfunction

  // give the value that an element reads (its write stores the inverse)
  function automatic logic read_value(input logic [2:0] step_element);
    read_value = (step_element == UP_R1_W0) || (step_element == DOWN_R1_W0);
  endfunction

  // step to the next operation
  always_comb begin
    next_element = element;
    next_address = address;
    next_write_step = 1'b0;

    if (element == IDLE) begin
      next_element = WRITE_0;
      next_address = 4'd0;
    end else if (element == FINISHED) begin
      next_element = FINISHED;
    end else if (paired(element) && !write_step) begin
      next_write_step = 1'b1;
    end else if (descending(element) ? (address == 4'd0) : (address == 4'd15)) begin
      next_element = element + 3'd1;
      next_address = descending(element + 3'd1) ? 4'd15 : 4'd0;
    end else begin
      next_address = descending(element) ? address - 4'd1 : address + 4'd1;
    end
  end

  // decode the operation that the next edge launches
  always_comb begin
    next_re = 1'b0;
    next_we = 1'b0;
    next_data = 1'b0;

    case (next_element)
      WRITE_0: next_we = 1'b1;
      UP_R0_W1, UP_R1_W0, DOWN_R0_W1, DOWN_R1_W0: begin
        next_re = !next_write_step;
        next_we = next_write_step;
        next_data = read_value(next_element) ^ next_write_step;
      end
      READ_0: next_re = 1'b1;
      default: ;
    endcase
  end

  // compare the word read in the cycle that this edge ends
  assign read_wrong = re && (q != {16{data}});

  // launch the operation and keep the first failing word
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      element <= IDLE;
      address <= 4'd0;
      write_step <= 1'b0;
      re <= 1'b0;
      we <= 1'b0;
      data <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      fail_address <= 4'd0;
    end else begin
      element <= next_element;
      address <= next_address;
      write_step <= next_write_step;
      re <= next_re;
      we <= next_we;
      data <= next_data;
      done <= (next_element == FINISHED);
      if (read_wrong && !fail) fail_address <= address;
      if (read_wrong) fail <= 1'b1;
    end
  end

  // drive both ports from one address, because no cycle both reads and writes
  assign ra = address;
  assign wa = address;
  assign d = {16{data}};

endmodule
