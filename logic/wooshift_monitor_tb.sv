// Self-checking testbench of the activity monitor driving the real-number model.

`timescale 1ns / 1ps

module wooshift_monitor_tb;

  // SETTINGS
  localparam real Period = 100.0;      // ns, 10 MHz
  localparam real DelayLimit = 6.0;    // ns
  localparam real WakeLimit = 500.0;   // ns
  localparam real ClampLimit = 10.0;   // ns
  localparam int IdleCycles = 8;
  localparam int ActiveCycles = 64;
  localparam int LongestGap = 100;     // cycles
  localparam int MaxCycles = 50000;
  localparam int Printed = 20;
  localparam real Never = 1.0e18;

  // MONITOR AND MODEL
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic in = 1'b0;
  logic pd = 1'b0;
  logic rch;
  real vddl = 1.8;
  real vddh = 5.0;
  real out;
  real energy_pj;

  always #(Period / 2) clk = ~clk;

  wooshift_monitor monitor (
      .clk  (clk),
      .rst_n(rst_n),
      .in   (in),
      .pd   (pd),
      .rch  (rch)
  );

  wooshift_model model (
      .in       (in),
      .pd       (pd),
      .rch      (rch),
      .vddl     (vddl),
      .vddh     (vddh),
      .out      (out),
      .energy_pj(energy_pj)
  );

  // FAILURES
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= Printed) $display("%0.3f ns: %s", $realtime, message);
  endtask

  int ticks = 0;

  always @(posedge clk) begin
    ticks++;
    if (ticks > MaxCycles) $fatal(1, "bench did not end within %0d clock cycles", MaxCycles);
  end

  // REFERENCE PULSES
  // The synchronised edge of in lands on the third clock edge after the
  // change, and a pd fall gives its wake pulse on the third clock edge after
  // the fall (pd is caught asynchronously, so a pulse between edges counts).
  // Reset release starts the idle and period counts. The rules do not gate
  // the idle and period pulses with pd, so they go on while pd is high.
  int cycle = 0;                       // rising edges since reset release
  logic [3:0] in_history = '0;         // in at the last four rising edges
  int last_edge = 0;
  int last_pulse = 0;
  bit wake_at[0:MaxCycles+3];
  bit wake_now, idle_now, period_now;
  logic expected = 1'b0;               // rch for the cycle that follows
  int wake_pulses = 0, idle_pulses = 0, period_pulses = 0;

  always @(posedge clk) begin
    if (rst_n) begin
      cycle++;
      in_history = {in_history[2:0], in};
      if (in_history[3] != in_history[2]) last_edge = cycle;
      wake_now = wake_at[cycle];
      idle_now = cycle > last_edge && (cycle - last_edge) % IdleCycles == 0;
      period_now = cycle - last_pulse == ActiveCycles;
      expected = wake_now | idle_now | period_now;
      if (expected) last_pulse = cycle;
      wake_pulses += wake_now;
      idle_pulses += idle_now;
      period_pulses += period_now;
    end
  end

  // RCH CHECKS
  realtime clock_rose = 0;

  always @(posedge clk) clock_rose = $realtime;

  always @(negedge clk)
    if (rch !== expected)
      fail($sformatf("cycle %0d: rch %b, expected %b", cycle, rch, expected));

  always @(rch)
    if ($realtime != clock_rose) fail($sformatf("rch moved to %b between clock edges", rch));

  // OUT CHECKS
  // The stimulus updates these times before it moves in, pd or rst_n, so a
  // check in the same time step never sees a new level with an old time.
  realtime in_moved = 0;
  realtime pd_rose = Never;
  realtime awake_from = Never;         // out follows in from here while pd is low

  task automatic check_out(input string where);
    logic level;
    level = out > vddh / 2;
    if (pd === 1'b1 && $realtime >= pd_rose + ClampLimit) begin
      if (level) fail($sformatf("%s: out %0.2f V with pd high", where, out));
    end else if (pd === 1'b0 && $realtime >= awake_from && $realtime >= in_moved + DelayLimit) begin
      if (level !== in) fail($sformatf("%s: out %0.2f V with in %b", where, out, in));
    end
  endtask

  always @(in) #(DelayLimit) check_out("input edge + 6 ns");

  always @(posedge pd) #(ClampLimit) check_out("pd rise + 10 ns");

  always @(negedge pd or posedge rst_n) #(WakeLimit) check_out("pd fall or reset release + 500 ns");

  always @(negedge clk) check_out("clock");

  // COVERAGE
  int met_wake = 0, met_idle = 0, met_period = 0;

  always @(in)
    if (rch === 1'b1) begin
      met_wake += wake_now;
      met_idle += idle_now;
      met_period += period_now;
    end

  // STIMULUS HELPERS
  integer seed = 11;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  function automatic int pick(input int low, input int high);
    pick = low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  // Edges are kept 1 ns clear of both clock edges, which fall on multiples of
  // half a period, to avoid races with the monitor and the checks.
  task automatic wait_until(input real target);
    real phase;
    phase = target - Period / 2 * $floor(target / (Period / 2));
    if (phase < 1.0) target += 1.0;
    if (phase > Period / 2 - 1.0) target -= 1.0;
    #(target - $realtime);
  endtask

  task automatic toggle_in;
    in_moved = $realtime;
    in = ~in;
  endtask

  task automatic set_pd(input logic level);
    if (level) begin
      pd_rose = $realtime;
      awake_from = Never;
    end else begin
      awake_from = $realtime + WakeLimit;
      wake_at[cycle+3] = 1'b1;
    end
    pd = level;
  endtask

  task automatic toggle_after(input int cycles);
    wait_until($realtime + cycles * Period + uniform(10.0, 90.0));
    toggle_in;
  endtask

  task automatic pause(input int cycles);
    wait_until($realtime + cycles * Period + uniform(10.0, 90.0));
  endtask

  // STIMULUS
  int lengths[0:LongestGap];
  int swap, other;

  initial begin
    // Reset
    repeat (4) @(posedge clk);
    wait_until($realtime + uniform(10.0, 90.0));
    awake_from = $realtime + WakeLimit;
    wake_at[3] = 1'b1;
    rst_n = 1'b1;
    pause(20);

    // Idle gaps of every length, shuffled
    foreach (lengths[i]) lengths[i] = i;
    for (int i = LongestGap; i > 0; i--) begin
      other = pick(0, i);
      swap = lengths[i];
      lengths[i] = lengths[other];
      lengths[other] = swap;
    end
    foreach (lengths[i]) toggle_after(lengths[i]);
    repeat (200) toggle_after(pick(0, 12));

    // Active input, so the period pulses appear
    repeat (3) begin
      repeat (150) toggle_after(pick(0, 5));
      toggle_after(pick(8, 20));
    end

    // Long pd pulses with in moving
    repeat (12) begin
      pause(pick(10, 20));
      set_pd(1'b1);
      repeat (pick(0, 6)) toggle_after(pick(0, 10));
      pause(pick(0, 4));
      set_pd(1'b0);
      repeat (pick(2, 8)) toggle_after(pick(0, 12));
    end

    // 30 ns pd pulses between clock edges
    repeat (12) begin
      pause(pick(10, 20));
      @(posedge clk);
      #(pick(0, 1) * Period / 2 + uniform(3.0, 16.0));
      set_pd(1'b1);
      #30 set_pd(1'b0);
      repeat (pick(2, 8)) toggle_after(pick(0, 12));
    end

    // pd rising 0.5 to 4 ns after an input edge
    repeat (12) begin
      pause(pick(10, 20));
      @(posedge clk);
      #(pick(0, 1) * Period / 2 + uniform(2.0, 44.0));
      toggle_in;
      #(uniform(0.5, 4.0));
      set_pd(1'b1);
      pause(pick(0, 10));
      set_pd(1'b0);
      repeat (pick(2, 8)) toggle_after(pick(0, 12));
    end

    // Input edges during idle pulses
    repeat (12) begin
      @(posedge rch);
      #(pick(0, 1) * Period / 2 + uniform(3.0, 46.0));
      toggle_in;
    end

    // Input edges during wake pulses, which start on the third clock edge after pd falls
    repeat (12) begin
      pause(pick(10, 20));
      set_pd(1'b1);
      pause(pick(0, 4));
      set_pd(1'b0);
      repeat (3) @(posedge clk);
      #(pick(0, 1) * Period / 2 + uniform(3.0, 46.0));
      toggle_in;
    end

    // Quiet end
    pause(200);

    $display("pulses expected: %0d wake, %0d idle, %0d period", wake_pulses, idle_pulses, period_pulses);
    $display("input edges during pulses: %0d wake, %0d idle, %0d period", met_wake, met_idle, met_period);
    if (met_wake == 0 || met_idle == 0 || met_period == 0)
      fail("no input edge met a pulse of each kind");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
