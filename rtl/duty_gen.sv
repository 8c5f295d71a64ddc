// Duty generator that sets the p1 duty of the 10 MHz period from the trim code.
`timescale 1ps / 1ps

module duty_core (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] level,     // 0..64, taken at the period start
  output logic       duty
);

  logic [3:0] slot;             // clock cycle within the period
  logic       toggle;           // flips every period, picks n or n+1 for odd levels
  logic [5:0] count;            // half slots high in this period
  logic       rise_half;        // posedge half of the output
  logic       odd_want;         // output wanted in the second half of this slot
  logic       fall_half;        // negedge half of the output

  logic [3:0] slot_next;
  logic       period_start;
  logic       toggle_next;
  logic [5:0] count_next;
  logic       even_want;
  logic       odd_want_next;

  function automatic logic [5:0] half_slots(input logic [6:0] value, input logic extra);
    if (value >= 7'd64)
      half_slots = 6'd32;
    else
      half_slots = {1'b0, value[5:1]} + {5'd0, value[0] & extra};
  endfunction

  // NEXT SLOT
  assign slot_next     = slot + 4'd1;
  assign period_start  = (slot == 4'd15);
  assign toggle_next   = toggle ^ period_start;
  assign count_next    = period_start ? half_slots(level, toggle_next) : count;
  assign even_want     = {1'b0, slot_next, 1'b0} < count_next;
  assign odd_want_next = {1'b0, slot_next, 1'b1} < count_next;

  // RISING EDGE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot      <= 4'd15;
      toggle    <= 1'b0;
      count     <= 6'd0;
      rise_half <= 1'b0;
      odd_want  <= 1'b0;
    end else begin
      slot      <= slot_next;
      toggle    <= toggle_next;
      count     <= count_next;
      rise_half <= even_want ^ fall_half;
      odd_want  <= odd_want_next;
    end
  end

  // FALLING EDGE REGISTER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      fall_half <= 1'b0;
    else
      fall_half <= odd_want ^ rise_half;
  end

  // The output is the XOR of one register from each clock edge. Only one of
  // them moves at a time, half a clock apart, so the XOR cannot glitch.
  assign duty = rise_half ^ fall_half;

endmodule


module duty_gen (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] code,
  output logic       duty
);

  // LEVEL TABLE
  function automatic logic [6:0] code_level(input logic [3:0] value);
    case (value)
      4'd0:    code_level = 7'd0;
      4'd1:    code_level = 7'd3;
      4'd2:    code_level = 7'd6;
      4'd3:    code_level = 7'd9;
      4'd4:    code_level = 7'd12;
      4'd5:    code_level = 7'd15;
      4'd6:    code_level = 7'd19;
      4'd7:    code_level = 7'd23;
      4'd8:    code_level = 7'd27;
      4'd9:    code_level = 7'd31;
      4'd10:   code_level = 7'd36;
      4'd11:   code_level = 7'd41;
      4'd12:   code_level = 7'd46;
      4'd13:   code_level = 7'd52;
      4'd14:   code_level = 7'd58;
      default: code_level = 7'd64;
    endcase
  endfunction
  // END LEVEL TABLE

  // The code pins reach the core registers only at the period start, so
  // they are sampled there and need no register of their own.
  duty_core core (
    .clk   (clk),
    .rst_n (rst_n),
    .level (code_level(code)),
    .duty  (duty)
  );

endmodule
