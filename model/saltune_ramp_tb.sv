// Ramp-slope test of the model's integrators with the phases held, as the ramp bench runs the transistors.
`timescale 1ps / 1fs

module saltune_ramp_tb;

  `include "saltune_params.svh"

  parameter logic DUTY    = 1'b0;      // held duty: 0 keeps R2 on, 1 keeps R1 on
  parameter real  STEP_V  = 0.1;       // differential step
  parameter int   PERIOD_PS = 100000;
  parameter int   SETTLE  = 3;         // periods before the first window
  parameter int   WINDOW  = 5;         // periods per half window
  parameter int   SAMPLE_PS = 1000;

  // int1's windows drive Rin, R3 and RQ in turn, + then -; int2's drive R2
  localparam int INT1_WINDOWS = 6;

  logic tick = 1'b0;
  logic duty = DUTY;
  logic p1, p2;
  real  v_in = 0, v_f = 0, v_q = 0, v_a = 0;
  real  vo1, vo2;
  integer file;
  string  path;

  always #(STEP_PS / 2.0) tick = ~tick;

  model_phases #(.GAP1(GAP1), .GAP2(GAP2)) phases (.tick(tick), .duty(duty), .p1(p1), .p2(p2));

  // Every branch is driven through the source resistance, as in the ramp bench
  model_integrator #(
    .C(C1), .CX(CX1), .A0(A0_1), .GBW(GBW_1), .P2(P2_1),
    .GA_R1(GIN_R1), .GA_R2(GIN_R2), .RS_A(RS),
    .GB_R1(G3_R1), .GB_R2(G3_R2), .RS_B(RS),
    .GC_R1(GQ_R1), .GC_R2(GQ_R2), .RS_C(RS), .DT(STEP_PS * 1e-12)
  ) int1 (.tick(tick), .p1(p1), .p2(p2), .va(v_in), .vb(v_f), .vc(v_q), .vo(vo1), .pin_a());

  model_integrator #(
    .C(C2), .CX(CX2), .A0(A0_2), .GBW(GBW_2), .P2(P2_2),
    .GA_R1(G2_R1), .GA_R2(G2_R2), .RS_A(RS), .DT(STEP_PS * 1e-12)
  ) int2 (.tick(tick), .p1(p1), .p2(p2), .va(v_a), .vb(0.0), .vc(0.0), .vo(vo2), .pin_a());

  // STEP SCHEDULE
  initial begin
    for (int window = 0; window < INT1_WINDOWS; window++) begin
      real level;
      #(window == 0 ? SETTLE * PERIOD_PS : WINDOW * PERIOD_PS);
      level = (window % 2 == 0) ? STEP_V : -STEP_V;
      v_in = (window / 2 == 0) ? level : 0.0;
      v_f  = (window / 2 == 1) ? level : 0.0;
      v_q  = (window / 2 == 2) ? level : 0.0;
      v_a  = (window < 2) ? level : 0.0;
    end
    #(WINDOW * PERIOD_PS);
    v_in = 0.0;
    v_q  = 0.0;
    #(SAMPLE_PS);
    $fclose(file);
    $finish;
  end

  // RECORD
  initial begin
    if (!$value$plusargs("out=%s", path))
      path = "ramp.txt";
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    $fdisplay(file, "time d1 d2");
  end

  always #(SAMPLE_PS)
    $fdisplay(file, "%.6e %.9e %.9e", $realtime * 1e-12, vo1, vo2);

endmodule
