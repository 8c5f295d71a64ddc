// Real-number model of the saltune core: two switched-2R integrators in a Tow-Thomas loop.
`timescale 1ps / 1fs

// Non-overlapping phases from the duty line. The duty edge that opens a phase
// closes the other one at once, and the opened phase waits out its gap.
module model_phases #(
  parameter real GAP1 = 0.35e-9,       // p1's delay after the duty rises, s
  parameter real GAP2 = 0.35e-9        // p2's delay after the duty falls, s
) (
  input  logic tick,
  input  logic duty,
  output logic p1 = 1'b0,
  output logic p2 = 1'b1
);

  real rise_time = -1.0, fall_time = -1.0;

  always @(posedge duty) rise_time = $realtime * 1e-12;
  always @(negedge duty) fall_time = $realtime * 1e-12;

  // Updated after each step, so that every integrator reads settled phases.
  always @(negedge tick) begin
    real now;
    now = $realtime * 1e-12;
    p1 = duty === 1'b1 && (rise_time < 0 || now - rise_time >= GAP1 - 1e-15);
    p2 = duty !== 1'b1 && (fall_time < 0 || now - fall_time >= GAP2 - 1e-15);
  end

endmodule


// One fully differential integrator with up to three switched-2R branches.
// Voltages are differential. Each branch conductance is G_R1 on p1, G_R2 on
// p2 and open in the dead time. A branch driven through a source resistance
// RS per side sees its pins pulled down by its own current and by its parked
// resistor, which joins the p and n ends across the pins.
module model_integrator #(
  parameter real C   = 14.9e-12,       // integrating capacitance per side
  parameter real CX  = 1e-12,          // rest of the summing node per side
  parameter real A0  = 400,            // op-amp DC gain
  parameter real GBW = 4.7e8,          // op-amp gain-bandwidth, rad/s
  parameter real P2  = 4e8,            // op-amp second pole, rad/s
  parameter real GA_R1 = 0, parameter real GA_R2 = 0, parameter real RS_A = 0,
  parameter real GB_R1 = 0, parameter real GB_R2 = 0, parameter real RS_B = 0,
  parameter real GC_R1 = 0, parameter real GC_R2 = 0, parameter real RS_C = 0,
  parameter real DT  = 5e-12
) (
  input  logic tick,
  input  logic p1,
  input  logic p2,
  input  real  va,                     // far end of each branch (source side)
  input  real  vb,
  input  real  vc,
  output real  vo = 0.0,
  output real  pin_a = 0.0             // branch A's pins, after its source resistance
);

  // vo = -A(s) vx with A(s) = A0 / ((1 + s/p1)(1 + s/P2)); y is the first
  // pole's output and p1 = GBW / A0.
  real y = 0.0, vx = 0.0;
  real dy, dvo, dvx;

  function automatic real pick(input real on_r1, input real on_r2);
    pick = p1 ? on_r1 : (p2 ? on_r2 : 0.0);
  endfunction

  function automatic real at_pins(input real v, input real g, input real parked, input real rs);
    at_pins = (v + rs * g * vx) / (1.0 + rs * (g + parked));
  endfunction

  // DERIVATIVES
  always @(posedge tick) begin
    real ga, gb, gc, current;
    ga = pick(GA_R1, GA_R2);
    gb = pick(GB_R1, GB_R2);
    gc = pick(GC_R1, GC_R2);
    pin_a = at_pins(va, ga, pick(GA_R2, GA_R1), RS_A);
    current = ga * (pin_a - vx)
            + gb * (at_pins(vb, gb, pick(GB_R2, GB_R1), RS_B) - vx)
            + gc * (at_pins(vc, gc, pick(GC_R2, GC_R1), RS_C) - vx);
    dy  = GBW / A0 * (-A0 * vx - y);
    dvo = P2 * (y - vo);
    dvx = (C * dvo + current) / (C + CX);
  end

  // EULER STEP
  always @(negedge tick) begin
    y  = y + DT * dy;
    vo = vo + DT * dvo;
    vx = vx + DT * dvx;
  end

endmodule


module saltune_model #(
  parameter real C1 = 14.9e-12, parameter real CX1 = 1.6e-12,
  parameter real C2 = 14.9e-12, parameter real CX2 = 0.7e-12,
  parameter real A0_1 = 360, parameter real GBW_1 = 4.7e8, parameter real P2_1 = 4.1e8,
  parameter real A0_2 = 530, parameter real GBW_2 = 4.7e8, parameter real P2_2 = 3.5e8,
  parameter real GIN_R1 = 1 / 6.8e3,  parameter real GIN_R2 = 1 / 15.4e3,
  parameter real G3_R1  = 1 / 14.25e3, parameter real G3_R2 = 1 / 32.1e3,
  parameter real GQ_R1  = 1 / 9.9e3,  parameter real GQ_R2  = 1 / 22.3e3,
  parameter real G2_R1  = 1 / 14.25e3, parameter real G2_R2 = 1 / 32.1e3,
  parameter real GAP1 = 0.35e-9, parameter real GAP2 = 0.35e-9,
  parameter real RS = 100,             // source resistance per side
  parameter int  STEP_PS = 5
) (
  input  logic duty,
  input  real  vs,                     // differential source voltage
  output real  vin,                    // differential voltage at the input pins
  output real  vbp,                    // int1's output, bandpass
  output real  vout                    // int2's output, lowpass
);

  localparam real DT = STEP_PS * 1e-12;

  logic tick = 1'b0;
  logic p1, p2;
  real  minus_out;

  always #(STEP_PS / 2.0) tick = ~tick;

  model_phases #(.GAP1(GAP1), .GAP2(GAP2)) phases (.tick(tick), .duty(duty), .p1(p1), .p2(p2));

  // R3 is crossed from int2's outputs, RQ closes int1 on itself.
  assign minus_out = -vout;

  model_integrator #(
    .C(C1), .CX(CX1), .A0(A0_1), .GBW(GBW_1), .P2(P2_1),
    .GA_R1(GIN_R1), .GA_R2(GIN_R2), .RS_A(RS),
    .GB_R1(G3_R1), .GB_R2(G3_R2),
    .GC_R1(GQ_R1), .GC_R2(GQ_R2), .DT(DT)
  ) int1 (.tick(tick), .p1(p1), .p2(p2), .va(vs), .vb(minus_out), .vc(vbp), .vo(vbp), .pin_a(vin));

  model_integrator #(
    .C(C2), .CX(CX2), .A0(A0_2), .GBW(GBW_2), .P2(P2_2),
    .GA_R1(G2_R1), .GA_R2(G2_R2), .DT(DT)
  ) int2 (.tick(tick), .p1(p1), .p2(p2), .va(vbp), .vb(0.0), .vc(0.0), .vo(vout), .pin_a());

endmodule
