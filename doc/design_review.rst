Design review
=============

The plan was reviewed before any design work, by hand arithmetic on kit model
parameters, and fixed as below. Rows 12 to 19 come from the review of the plan's layout,
model and logic sections, and a second reading of the plan and the
specification added the start-up case at the end. Each row names the test or
run that covers it. Figures quoted here are from the schematic at tt unless a
row says otherwise, and the README's table names the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A disconnected resistor end floats to its source voltage and dumps
       C(Vs - vcm) into the summing node at each reconnection, about 2 to 3%
       of G(code 0) at the switching codes only, so code 0 to 1 steps over 8%.
     - blocks code_step
     - Each disconnected pair is parked: a gate on the other phase joins its
       p and n free ends (circuits/sw2r.spice, XK1 and XK2).
     - sw2r_ratio bench (G(n)/G(0) at n = 0, 1, 2, 31, 32 against the ideal
       ratio); code_range row. No row judges sw2r_ratio, so `signoff run`
       leaves it out, and `make crossings` and a run by hand cover it.
       `signoff sim signoff/saltune.toml sw2r_ratio --corner
       tt,ss_cold,ff_hot -j 3` at commit b4a7481 gave a worst error of
       2.26, 1.93 and 2.98%, all from R3 and RQ at 31 and 32 half slots,
       where the dead time takes its share; n = 1 and 2 stay within 0.75%.
   * - 2
     - Parking alone with 32 half slots leaves the best 16-code table at a
       6.96% step.
     - blocks code_step
     - 65 levels, odd levels alternating n and n+1 half slots. The code table
       lives in rtl/duty_gen.sv and saltune/levels.py can derive it from
       measured cutoffs.
     - tests/test_levels.py rejects a table with a step over 6.5%;
       rtl/duty_gen_tb.sv checks every level 0 to 64 (n = 1 included);
       code_range at every corner.
   * - 3
     - With gate bodies at ground and vdd, body effect leaves the lvt gates
       near threshold at ss_cold, so Ron below 1% of R1 cannot be reached.
     - blocks cutoff rows at ss_cold
     - Gate bodies at vcm; gates sized by saltune/sizing.py for 0.8% of R1 at
       ss_cold.
     - sw2r bench prints Ron of each branch's gate pair at vcm +- 50 mV
       against its R1; the project row gate_ron holds it to 1% at every
       corner.
   * - 4
     - A CMFB on the second-stage sinks alone leaves the first-stage common
       mode to mismatch, which drives it to a rail at ss_cold.
     - blocks startup, pm rows
     - The CMFB drives three of the eight first-stage load fingers; one long
       tail device with VDSAT below 80 mV.
     - loop bench prints tail VDS - VDSAT, first-stage common mode and
       second-stage current at every corner; startup row.
   * - 5
     - Ramp slopes read op-amp offset as conductance (6.6% for 1.5 mV and a
       0.1 V step), which the trim follows and the mismatch row hides.
     - hides a miss in cutoff_trimmed_mismatch
     - Each slope is taken with +dV and -dV and half the difference is used
       (saltune/ramp.py).
     - tests/test_ramp.py with offset ramps in both step orders. A run
       outside CI at tt, code 8, with XM1 of both op-amps 4% wider (about
       3 mV of offset at gm/ID 15) gave R3, RQ and R2 within 0.03% of the
       balanced pair.
   * - 6
     - Ramp slopes see the op-amp's gain loss but not its excess phase, so at
       40 MHz GBW the slope cutoff and a model built on it are off.
     - degrades model_gain and range margins
     - GBW of at least 100 MHz (161 MHz in the op-amp bench, 180 to 240 MHz
       in the filter's loops).
     - filter_sine prints its 500 kHz gain against the biquad from the same
       corner's ramp slopes: 0.073 dB apart at tt, against 0.05 dB in the
       plan. An ideal op-amp of about 2 GHz read 0.098 dB, so gain-bandwidth
       does not close it. The cause is the ramp bench's source: each driven
       branch sees its pins pulled down by its own current and its parked
       resistor through 100 Ohm, so a ramp reads G / (1 + Rs (G + G_parked)),
       about 1% low, and the ramp biquad's f0 with it. In the filter, R3, RQ
       and R2 are driven by op-amps. By hand this gives 0.08, 0.15 and
       0.03 dB at codes 8, 0 and 15, against 0.073, 0.133 and 0.010 dB
       measured. With its integrating capacitor and branches as load, each
       op-amp's open-loop unity-gain frequency is 54 to 57 MHz at tt (model
       bench). The model's calibration carries the
       source (tests/test_model.py, source-resistance case), and the model
       bench gives the model within 0.035 dB of the transistors at mid code
       (model_gain). The model's finite-GBW test (loop against its own
       transfer function within 0.01 dB) is in tests/test_model.py.
   * - 7
     - Trim residue and temperature drift are fixed at a corner, so they add
       linearly, not as an RSS.
     - degrades cutoff_trimmed
     - Linear budget; dead time held near 0.4 ns.
     - cutoff bench prints the trimmed code, the 27 C residue and the drift
       apart; tests/test_trim.py with the target exactly mid-step; the
       outside-CI run at tt_midstep of benches/records.toml, recorded in
       doc/corners.md.
   * - 8
     - Duty-weighting each phase's input-referred PSD averages resistance,
       not conductance (+17%), and the plan's noise sum was wrong.
     - wrong figure, stretch row
     - Noise combined as currents through each phase's input resistance and
       referred back through the duty-averaged one (saltune/noise.py).
     - tests/test_noise.py returns 4kT x 21.0 kOhm in both orders and fails
       on a garbled input; noise row.
   * - 9
     - Poly CD follows the FET corner, so at the crossings (ss FETs with low
       passives, ff with high) narrow units need a wider span.
     - degrades range at the crossings
     - Units 2.85 um wide.
     - code_range at both crossings, outside CI (doc/crossings.md, make
       crossings at commit b81a419, int2 extracted): code 0 at 432.6 kHz
       (ss_passives_low) and code 15 at 570.3 kHz (ff_passives_high), both
       rows met, with the span from code 0 to 15 between 2.232 and 2.239.
   * - 10
     - RQ built from the R3 unit cannot keep R2/R1 = 9/4, so Q moves across
       codes.
     - minor
     - Each branch has a unit of its own length, R1 four units and R2 nine.
     - filter_sine at codes 0, 8 and 15 at tt, outside CI (benches of
       benches/records.toml, recorded in doc/corners.md): Q from the ramp
       slopes moves 0.66% across the codes.
   * - 11
     - The locked rows imply about 170 ramp evaluations and 90 us of
       whole-filter transients, so 30 minutes on 8 cores needs each
       evaluation within 30 s.
     - degrades the CI budget
     - Four half windows of four periods per evaluation (1.9 us); each
       bench's CPU time recorded.
     - README results table gives each bench's CPU time and the CI run's
       time.
   * - 12
     - sw2r held four 15 fF wire capacitors, so int2, which contains an
       sw2r, would meet ideal elements in LVS, and deleting them from sw2r
       would strip int1's twelve end loads.
     - blocks int2's LVS
     - The resistor-end nets are ports of sw2r (e1p, e1n, e2p, e2n); int1
       carries the twelve 15 fF estimates, int2 none.
     - signoff/int2.toml lvs (99 devices and 14 ports match); every row of
       the models configuration with int1's loads in place.
   * - 13
     - The loop bench inserted its probes by rewriting the op-amp's line and
       read headroom by device name, which a flat, renumbered extraction
       does not allow.
     - blocks pm_int2
     - The op-amp outputs leave int2 as ports aop and aon, joined to outp and
       outn in saltune_core. The loop benches put their probes between them
       and read headroom from node voltages (x2.xa_tail on the extraction).
     - pm_int2 on the extracted int2 (int2_loop); pm_opamp and pm_cmfb in the
       models configuration with int2 extracted.
   * - 14
     - Magic forms the p-well inside a deep n-well only near tap or
       diffusion, so an NMOS far from its vcm tap gets an unnamed body.
     - blocks int2's LVS
     - A vcm p+ tap beside every NMOS of the gates, 0.34 um from the sides
       of its diffusion and 0.70 um from its ends (layout/passives.py).
     - signoff/int2.toml lvs.
   * - 15
     - The kit's MIM generator clamps a side to 30 um, 3.9% below the 30.6 um
       unit.
     - degrades LVS and range_low
     - layout/passives.py calls the generator's draw procedure directly,
       past the parameter check that clamps. The unit is now 30.46 um, which
       centres the code range between range_low and range_high with int2
       extracted, and is still beyond the clamp.
     - signoff/int2.toml lvs (units matched at 30.46 um); code_range with
       int2 extracted.
   * - 16
     - The logic bench has no corner and benches share no results, so a
       cutoff check there would run on parameters no simulation made.
     - minor
     - The logic bench checks levels only; the cutoff against the code
       belongs to the model bench at tt.
     - duty_bench checks levels only. The model bench runs the model at
       every code at tt, with the parameters that its own block benches made,
       and counts the codes whose cutoff does not rise
       (model.cutoff_order_errors, 0 in its run at tt).
   * - 17
     - int2's 150 fF output estimate held about 500 um of wire outside int2,
       which its extraction drops.
     - minor
     - saltune_core carries 50 fF a side (CWOP, CWON); int2's interim
       estimate was removed when its extraction went into every bench.
     - Every bench of the models configuration with int2 extracted.
   * - 18
     - In one row of 26 units R2P and R2N (nine units each) cannot share the
       array's centroid.
     - minor
     - 29 places: a dummy at each end and one in the centre, with every
       chain's centroid on the centre bar.
     - tests/test_layout.py computes the four centroids from the row that
       layout/passives.py places; signoff/int2.toml lvs.
   * - 19
     - A pm_int2 bench that holds R3's far end with an ideal source puts an
       ideal element between the IP's blocks.
     - minor
     - int2 is loaded by int1 as schematic, as in the filter's loop bench.
     - int2_loop (saltune/benches.py) builds the core from circuits/ with
       int2 extracted.
   * - 20
     - With the preceding stage switched off, the inputs fall to 0 V, the
       input pairs turn off, the fixed loads pull the first stages up and the
       outputs latch at 0 V, and int2 follows int1. Found at ss_cold, 1.7 V.
     - blocks recovery
     - A start-up pull-down on each first-stage output, driven by two detects
       in cmfb, one against vcm and one against an absolute threshold,
       because the latched outputs also pull vcm down through the gate
       bodies (doc/failures/latched-outputs-and-vcm.md).
     - restart bench (inputs at 0 V for 2 us, then released) and its project
       row, at every corner. With 4 mismatch samples a corner, outside CI
       (doc/mismatch.md), every sample recovers, but in one sample the
       vcm-relative detect sits at its trip point in normal operation, and
       two ss_cold samples find no operating point without the transient
       fallback. That margin is open in signoff/pending.
