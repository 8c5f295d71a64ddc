// Reset testbench of the duty generator that starts with every register unknown.
`timescale 1ps / 1ps

module duty_reset_tb;

  localparam int HALF = 3125;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] code  = 4'd9;
  logic       duty;

  duty_gen dut (.clk(clk), .rst_n(rst_n), .code(code), .duty(duty));

  // REGISTER LIST
  // Written for each run from the design's own registers: REGISTERS, the
  // function unknown_registers() and the array register_names.
  `include "duty_reset_registers.svh"

  logic [REGISTERS:0] ever_unknown = '0;   // the top bit is the duty output
  int                 checks = 0;

  task automatic sample();
    logic [REGISTERS:0] now;
    now = {$isunknown(duty), unknown_registers()};
    ever_unknown |= now;
    checks++;
  endtask

  // Toggles the clock, sampling in the middle of every half period.
  task automatic run_clock(input int half_periods, input bit check);
    repeat (half_periods) begin
      clk = ~clk;
      #(HALF / 2);
      if (check)
        sample();
      #(HALF - HALF / 2);
    end
  endtask

  initial begin
    int unknown_at_start;

    // UNKNOWN START
    #1000;
    unknown_at_start = $countones({$isunknown(duty), unknown_registers()});
    $display("unknown at the start: %0d of %0d", unknown_at_start, REGISTERS + 1);
    run_clock(32, 1'b0);

    // RESET WITH THE CLOCK STOPPED
    // An asynchronous reset must clear every register without a clock edge,
    // so the first check comes before the clock runs again.
    #5000;
    rst_n = 1'b0;
    #2000;
    sample();

    // RESET WITH THE CLOCK RUNNING
    run_clock(32, 1'b1);
    #5000;
    rst_n = 1'b1;
    #2000;
    sample();

    // FOUR PERIODS AFTER RESET
    run_clock(128, 1'b1);

    for (int i = 0; i < REGISTERS; i++)
      if (ever_unknown[i])
        $display("unknown after reset: %s", register_names[i]);
    if (ever_unknown[REGISTERS])
      $display("unknown after reset: output duty");
    $display("checked %0d signals at %0d times", REGISTERS + 1, checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
