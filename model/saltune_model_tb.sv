// Tone test of the saltune model with the duty generator driving its phases.
`timescale 1ps / 1fs

module saltune_model_tb;

  `include "saltune_params.svh"

  parameter int  CODE      = 8;
  parameter real AMPLITUDE = 0.05;     // peak, differential, each tone
  parameter real F1        = 500e3;
  parameter real F2        = 0;        // second tone, none when 0
  parameter int  TONES     = 0;        // or a comb of tones at F1, 2 F1 ... TONES F1
  parameter real OFFSET    = 0;        // DC input
  parameter int  CODE2     = -1;       // code taken at CODE_TIME, none when negative
  parameter real CODE_TIME = 0;
  parameter real CLOCK_DUTY = 0.5;     // high share of the 160 MHz clock
  parameter real STOP      = 7e-6;
  parameter int  SAMPLE_PS = 1000;

  localparam int  CLOCK_PS  = 6250;
  localparam int  HIGH_PS   = CLOCK_PS * CLOCK_DUTY;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code  = CODE;
  logic       duty;
  real        vs = 0;
  real        vin, vbp, vout;
  integer     file;
  string      path;

  always begin
    #(CLOCK_PS - HIGH_PS) clk = 1'b1;
    #(HIGH_PS) clk = 1'b0;
  end

  initial
    if (CODE2 >= 0) begin
      #(CODE_TIME * 1e12);
      code = CODE2;
    end

  duty_gen generator (.clk(clk), .rst_n(rst_n), .code(code), .duty(duty));

  saltune_model #(
    .C1(C1), .CX1(CX1), .C2(C2), .CX2(CX2),
    .A0_1(A0_1), .GBW_1(GBW_1), .P2_1(P2_1), .A0_2(A0_2), .GBW_2(GBW_2), .P2_2(P2_2),
    .GIN_R1(GIN_R1), .GIN_R2(GIN_R2), .G3_R1(G3_R1), .G3_R2(G3_R2),
    .GQ_R1(GQ_R1), .GQ_R2(GQ_R2), .G2_R1(G2_R1), .G2_R2(G2_R2),
    .GAP1(GAP1), .GAP2(GAP2), .RS(RS), .STEP_PS(STEP_PS)
  ) core (.duty(duty), .vs(vs), .vin(vin), .vbp(vbp), .vout(vout));

  // SOURCE
  // Held for 100 ps between updates: far below the tones' periods, and the
  // gain is read against the pins, which see the same held source.
  always #(100) begin
    real t;
    t  = $realtime * 1e-12;
    vs = OFFSET;
    if (TONES > 0)
      // Schroeder phases keep the comb's crest factor low
      for (int k = 1; k <= TONES; k++)
        vs = vs + AMPLITUDE * $sin(TWO_PI * k * F1 * t + 3.14159265358979 * k * (k - 1) / TONES);
    else
      vs = vs + AMPLITUDE * $sin(TWO_PI * F1 * t);
    if (F2 > 0)
      vs = vs + AMPLITUDE * $sin(TWO_PI * F2 * t);
  end

  // RECORD
  initial begin
    if (!$value$plusargs("out=%s", path))
      path = "model.txt";
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    $fdisplay(file, "time vin vbp vout duty");
    #(20000) rst_n = 1'b1;
  end

  always #(SAMPLE_PS)
    $fdisplay(file, "%.6e %.9e %.9e %.9e %0d", $realtime * 1e-12, vin, vbp, vout, duty === 1'b1);

  initial begin
    #(STOP * 1e12 + SAMPLE_PS);
    $fclose(file);
    $finish;
  end

endmodule
