// Self-checking testbench of the duty generator over every level and every code.
`timescale 1ps / 1ps

module duty_monitor #(
  parameter int TOLERANCE = 0   // allowed edge offset in ps, nonzero for gate-level runs
) (
  input logic clk,
  input logic rst_n,
  input logic duty
);

  localparam int HALF        = 3125;
  localparam int PERIOD      = 100000;
  localparam int MAX_PERIODS = 1024;

  logic        started = 1'b0;
  time         t_ref = 0;
  time         last_edge = 0;
  int          short_pulses = 0;
  int          unknown = 0;
  logic [31:0] pattern     [MAX_PERIODS];
  int          rises       [MAX_PERIODS];
  int          falls       [MAX_PERIODS];
  time         rise_offset [MAX_PERIODS];
  time         fall_offset [MAX_PERIODS];
  real         high_time   [MAX_PERIODS];   // ps high in each period, as the model integrates duty
  time         last_event = 0;
  logic        last_value = 1'b0;

  // PERIOD ORIGIN
  task automatic clear();
    started = 1'b0;
    for (int p = 0; p < MAX_PERIODS; p++) begin
      pattern[p]   = '0;
      rises[p]     = 0;
      falls[p]     = 0;
      high_time[p] = 0.0;
    end
  endtask

  initial clear();
  always @(negedge rst_n) clear();

  always @(posedge clk)
    if (rst_n === 1'b1 && !started) begin
      started   = 1'b1;
      t_ref     = $time;
      last_edge = $time - PERIOD;
      last_event = $time;
      last_value = duty;
    end

  // HIGH TIME
  // Every clock edge closes a slice, so no slice crosses a period start.
  always @(clk or duty) begin
    if (started && $time > last_event) begin
      int p;
      p = (last_event - t_ref) / PERIOD;
      if (last_value === 1'b1 && p < MAX_PERIODS)
        high_time[p] += $time - last_event;
      last_event = $time;
    end
    last_value = duty;
  end

  // EDGES
  always @(duty) begin
    if (duty !== 1'b0 && duty !== 1'b1) begin
      unknown++;
      $display("ERROR %m: output unknown at %0t", $time);
    end else if (started) begin
      time since;
      int  p;
      since = $time - t_ref;
      p     = since / PERIOD;
      if ($time - last_edge < HALF - TOLERANCE) begin
        short_pulses++;
        $display("ERROR %m: pulse of %0t ps at %0t", $time - last_edge, $time);
      end
      last_edge = $time;
      if (p < MAX_PERIODS) begin
        if (duty) begin
          rises[p]++;
          rise_offset[p] = since % PERIOD;
        end else begin
          falls[p]++;
          fall_offset[p] = since % PERIOD;
        end
      end
    end
  end

  // SAMPLES AT EVERY HALF SLOT CENTRE
  always @(clk) begin
    #(HALF / 2);
    if (started) begin
      time since;
      int  p;
      since = $time - t_ref;
      p     = since / PERIOD;
      if (duty !== 1'b0 && duty !== 1'b1)
        unknown++;
      else if (p < MAX_PERIODS && duty)
        pattern[p][(since % PERIOD) / HALF] = 1'b1;
    end
  end

  function automatic logic [31:0] mask(input int k);
    mask = (k >= 32) ? 32'hffff_ffff : (32'h1 << k) - 32'h1;
  endfunction

  function automatic int abs_diff(input time a, input time b);
    abs_diff = (a > b) ? a - b : b - a;
  endfunction

  // Checks periods first..first+periods-1 against a level and returns the
  // number of faults found.
  task automatic check(input int level, input int first, input int periods,
                       input string label, output int bad);
    int n, k, previous, expect_rises, expect_falls;
    logic ended_high;
    n        = (level >= 64) ? 32 : level / 2;
    previous = -1;
    bad      = 0;
    for (int p = first; p < first + periods; p++) begin
      k = -1;
      for (int j = 0; j <= 32; j++)
        if (pattern[p] === mask(j))
          k = j;

      if (k < 0) begin
        bad++;
        $display("ERROR %s level %0d period %0d: pattern %b is not one pulse from the period start",
                 label, level, p, pattern[p]);
      end else if (!(k == n || (level % 2 == 1 && level < 64 && k == n + 1))) begin
        bad++;
        $display("ERROR %s level %0d period %0d: %0d half slots high", label, level, p, k);
      end else if (level % 2 == 1 && level < 64 && previous >= 0 && k == previous) begin
        bad++;
        $display("ERROR %s level %0d period %0d: %0d half slots twice in a row", label, level, p, k);
      end

      // A period opens with a rise unless the previous one ended high, and
      // closes with a fall after k half slots unless it is high throughout.
      if (k >= 0) begin
        ended_high   = (p > 0) && pattern[p - 1][31];
        expect_rises = (k > 0 && !ended_high);
        expect_falls = (k == 0 && ended_high) + (k > 0 && k < 32);
        if (rises[p] != expect_rises || falls[p] != expect_falls) begin
          bad++;
          $display("ERROR %s level %0d period %0d: %0d rising and %0d falling edges, expected %0d and %0d",
                   label, level, p, rises[p], falls[p], expect_rises, expect_falls);
        end else if (k > 0 && k < 32) begin
          if (abs_diff(rise_offset[p], 0) > TOLERANCE) begin
            bad++;
            $display("ERROR %s level %0d period %0d: rise %0t ps after the period start",
                     label, level, p, rise_offset[p]);
          end
          if (abs_diff(fall_offset[p] - rise_offset[p], k * HALF) > TOLERANCE) begin
            bad++;
            $display("ERROR %s level %0d period %0d: high for %0t ps, expected %0d",
                     label, level, p, fall_offset[p] - rise_offset[p], k * HALF);
          end
          if (p > first && previous > 0 && previous < 32
              && abs_diff(PERIOD + rise_offset[p] - rise_offset[p - 1], PERIOD) > TOLERANCE) begin
            bad++;
            $display("ERROR %s level %0d period %0d: period of %0t ps",
                     label, level, p, PERIOD + rise_offset[p] - rise_offset[p - 1]);
          end
        end
      end
      previous = k;
    end

    // The model sees the mean of duty over two periods, level/64 at every level.
    for (int p = first; p + 1 < first + periods; p++) begin
      real seen;
      seen = mean_duty(p, 2);
      if (seen - level / 64.0 > 2.0 * TOLERANCE / (2.0 * PERIOD) + 1e-9
          || level / 64.0 - seen > 2.0 * TOLERANCE / (2.0 * PERIOD) + 1e-9) begin
        bad++;
        $display("ERROR %s level %0d periods %0d and %0d: mean duty %.5f, expected %.5f",
                 label, level, p, p + 1, seen, level / 64.0);
      end
    end
  endtask

  function automatic real mean_duty(input int first, input int periods);
    real sum;
    sum = 0.0;
    for (int p = first; p < first + periods; p++)
      sum += high_time[p];
    mean_duty = sum / (periods * PERIOD);
  endfunction

endmodule


module duty_gen_tb;

  localparam int HALF   = 3125;
  localparam int PERIOD = 100000;
`ifdef GATE_LEVEL
  localparam int TOLERANCE = 1000;
`else
  localparam int TOLERANCE = 0;
`endif

  // LEVEL TABLE
  int table_level [16] = '{0, 3, 6, 9, 12, 15, 19, 23, 27, 31, 36, 41, 46, 52, 58, 64};
  // END LEVEL TABLE

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] level = 7'd0;
  logic [3:0] code  = 4'd0;
  logic       core_duty;
  logic       gen_duty;
  int         passed = 0;
  int         failed = 0;
  int         seed   = 11;
  real        seen_level [16];   // 64 times the mean duty seen at each code

  always #(HALF) clk = ~clk;

  // DEVICES UNDER TEST
`ifndef GATE_LEVEL
  duty_core core_dut (.clk(clk), .rst_n(rst_n), .level(level), .duty(core_duty));
  duty_monitor #(.TOLERANCE(TOLERANCE)) core_mon (.clk(clk), .rst_n(rst_n), .duty(core_duty));
`endif
  duty_gen gen_dut (.clk(clk), .rst_n(rst_n), .code(code), .duty(gen_duty));
  duty_monitor #(.TOLERANCE(TOLERANCE)) gen_mon (.clk(clk), .rst_n(rst_n), .duty(gen_duty));

  task automatic tally(input int bad, input string what);
    if (bad == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (%0d faults)", what, bad);
    end
  endtask

  // Waits for a period start, then for offset ps, and returns the period index.
  task automatic enter_period(input int offset, output int p);
    @(posedge clk);
    while ((($time - gen_mon.t_ref) % PERIOD) != 0)
      @(posedge clk);
    p = ($time - gen_mon.t_ref) / PERIOD;
    #(offset);
  endtask

  task automatic wait_until_period(input int p);
    while ($time < gen_mon.t_ref + p * PERIOD + HALF)
      @(posedge clk);
  endtask

`ifndef GATE_LEVEL
  task automatic level_step(input int new_level, input int offset);
    int p, old_level, bad;
    old_level = level;
    enter_period(offset, p);
    level = new_level;
    wait_until_period(p + 6);
    core_mon.check(old_level, p, 1, "core", bad);
    tally(bad, $sformatf("core level %0d kept to the end of its period", old_level));
    core_mon.check(new_level, p + 1, 5, "core", bad);
    tally(bad, $sformatf("core level %0d", new_level));
  endtask
`endif

  task automatic code_step(input int new_code, input int offset);
    int p, old_code, bad;
    old_code = code;
    enter_period(offset, p);
    code = new_code;
    wait_until_period(p + 6);
    gen_mon.check(table_level[old_code], p, 1, "gen", bad);
    tally(bad, $sformatf("code %0d kept to the end of its period", old_code));
    gen_mon.check(table_level[new_code], p + 1, 5, "gen", bad);
    tally(bad, $sformatf("code %0d (level %0d)", new_code, table_level[new_code]));
    seen_level[new_code] = 64.0 * gen_mon.mean_duty(p + 2, 4);
  endtask

  initial begin
    int p, bad;

    // RESET
    #(20000);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);

`ifndef GATE_LEVEL
    // EVERY LEVEL OF THE CORE
    for (int l = 0; l <= 64; l++)
      level_step(l, ((l * 7) % 32) * HALF + 1000);
    for (int i = 0; i < 30; i++)
      level_step($unsigned($random(seed)) % 65, ($unsigned($random(seed)) % 32) * HALF + 500);
    level_step(64, 99000);
    level_step(0, 99000);
    level_step(1, 2000);
    level_step(63, 2000);
`endif

    // EVERY CODE
    for (int c = 0; c <= 15; c++)
      code_step(c, ((c * 5) % 32) * HALF + 1500);
    bad = 0;
    for (int c = 1; c <= 15; c++)
      if (seen_level[c] <= seen_level[c - 1]) begin
        bad++;
        $display("ERROR gen code %0d: level %.2f seen, not above %.2f of code %0d",
                 c, seen_level[c], seen_level[c - 1], c - 1);
      end
    tally(bad, "levels rise with the code");
    code_step(0, 99000);
    code_step(15, 99000);
    code_step(8, 50000);

    // ASYNCHRONOUS RESET WITH THE OUTPUT HIGH
    level = 7'd40;
    enter_period(30000, p);
    bad = (gen_duty !== 1'b1);
`ifndef GATE_LEVEL
    bad += (core_duty !== 1'b1);
`endif
    tally(bad, "outputs high before reset");
    rst_n = 1'b0;
    #(TOLERANCE + 1);
    bad = (gen_duty !== 1'b0);
`ifndef GATE_LEVEL
    bad += (core_duty !== 1'b0);
`endif
    tally(bad, "reset clears the outputs at once");
    bad = 0;
    repeat (40) begin
      @(clk);
      #(HALF / 2);
      bad += (gen_duty !== 1'b0);
`ifndef GATE_LEVEL
      bad += (core_duty !== 1'b0);
`endif
    end
    tally(bad, "outputs held low in reset");
    #(1700);
    rst_n = 1'b1;
    @(posedge clk);
    wait_until_period(5);
    gen_mon.check(table_level[8], 0, 4, "gen after reset", bad);
    tally(bad, "code 8 from the first period after reset");
`ifndef GATE_LEVEL
    core_mon.check(40, 0, 4, "core after reset", bad);
    tally(bad, "level 40 from the first period after reset");
`endif

    // RESULT
    bad = gen_mon.short_pulses;
`ifndef GATE_LEVEL
    bad += core_mon.short_pulses;
`endif
    tally(bad, "no pulse shorter than a half slot");
    bad = gen_mon.unknown;
`ifndef GATE_LEVEL
    bad += core_mon.unknown;
`endif
    $display("unknown outputs after reset: %0d", bad);
    tally(bad, "no unknown output after reset");
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
