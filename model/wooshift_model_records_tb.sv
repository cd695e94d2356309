// Long records of the real-number model with the activity monitor, written as CSV.

`timescale 1ns / 1ps

module wooshift_model_records_tb;

  logic clk = 1'b0, rst_n = 1'b0;
  logic in = 1'b0, pd = 1'b0, rch;
  real vddl = 1.8, vddh = 5.0, out, energy_pj;
  realtime rise_time = -1.0, fall_time = -1.0;
  string record, path;
  int file, seed;

  wooshift_monitor monitor (.clk, .rst_n, .in, .pd, .rch);
  wooshift_model dut (.in, .pd, .rch, .vddl, .vddh, .out, .energy_pj);

  always #50 clk = ~clk;  // 10 MHz

  always @(out) begin
    if (out > 0.5 * vddh) rise_time = $realtime;
    else fall_time = $realtime;
  end

  // WAVEFORM
  // time, in, pd, rch and out at every change, for the plots
  bit tracing = 1'b0;
  always @(in or pd or rch or out) begin
    if (tracing) $fdisplay(file, "%.3f,%0d,%0d,%0d,%.4f", $realtime, in, pd, rch, out);
  end

  task automatic wake_up();
    pd = 1'b0;
    #200 rst_n = 1'b1;
    #1000;
  endtask

  // DELAY AGAINST VDDL
  task automatic delay_sweep();
    realtime edge_time;
    real rise_ns, fall_ns;
    $fdisplay(file, "vddl_v,rise_ns,fall_ns");
    wake_up();
    for (int step = 0; step <= 15; step++) begin
      vddl = 1.2 + 0.05 * step;
      #100 in = 1'b1;
      edge_time = $realtime;
      #50 rise_ns = rise_time - edge_time;
      in = 1'b0;
      edge_time = $realtime;
      #50 fall_ns = fall_time - edge_time;
      $fdisplay(file, "%.2f,%.4f,%.4f", vddl, rise_ns, fall_ns);
    end
  endtask

  // ENERGY AGAINST INPUT RATE
  // VDDH energy per input cycle over whole cycles, recharge pulses and leakage included
  task automatic energy_sweep();
    real rates[8] = '{1.0e4, 3.0e4, 1.0e5, 3.0e5, 1.0e6, 3.0e6, 1.0e7, 2.5e7};
    real start, half_ns;
    int cycles;
    $fdisplay(file, "rate_hz,energy_pj");
    wake_up();
    foreach (rates[i]) begin
      half_ns = 0.5e9 / rates[i];
      cycles = rates[i] < 1.0e5 ? 4 : 20;
      repeat (2) begin
        in = 1'b1;
        #(half_ns) in = 1'b0;
        #(half_ns);
      end
      start = energy_pj;
      repeat (cycles) begin
        in = 1'b1;
        #(half_ns) in = 1'b0;
        #(half_ns);
      end
      $fdisplay(file, "%.4g,%.4f", rates[i], (energy_pj - start) / cycles);
    end
  endtask

  // RANDOM RECORD
  // Random edges and idle gaps with PD pulses. out is checked 6 ns after every edge
  // and at the end of every gap while the macro is awake, outside 500 ns after a wake.
  task automatic random_record(int edges);
    int errors = 0, checks = 0;
    realtime awake_from;
    int gap;
    wake_up();
    awake_from = $realtime;
    for (int i = 0; i < edges; i++) begin
      gap = $urandom_range(100, 0);
      if ($urandom_range(49, 0) == 0) begin
        pd = 1'b1;
        #($urandom_range(2000, 30)) pd = 1'b0;
        awake_from = $realtime + 500.0;
      end
      #(20.0 + 100.0 * gap + $urandom_range(99, 0) * 0.1) in = ~in;
      #6;
      if (!pd && $realtime > awake_from) begin
        checks++;
        if ((out > 0.5 * vddh) != in) begin
          errors++;
          if (errors <= 10) $display("out is %.2f V at %.1f ns with in %0d", out, $realtime, in);
        end
      end
    end
    $fdisplay(file, "edges,checks,errors");
    $fdisplay(file, "%0d,%0d,%0d", edges, checks, errors);
  endtask

  // WAVEFORMS
  task automatic wave_25mhz();
    $fdisplay(file, "time_ns,in,pd,rch,out_v");
    wake_up();
    tracing = 1'b1;
    repeat (5) begin
      in = 1'b1;
      #20 in = 1'b0;
      #20;
    end
  endtask

  task automatic wake_sequence();
    $fdisplay(file, "time_ns,in,pd,rch,out_v");
    wake_up();
    in = 1'b1;
    #500 tracing = 1'b1;
    #100 pd = 1'b1;
    #1000 pd = 1'b0;
    #1500;
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record) || !$value$plusargs("csv=%s", path))
      $fatal(1, "give +record= and +csv=");
    if (!$value$plusargs("vddl=%f", vddl) || !$value$plusargs("vddh=%f", vddh))
      $fatal(1, "give +vddl= and +vddh=");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    // Icarus compares strings in a case statement wrongly, so the records are picked by if
    if (record == "delay") delay_sweep();
    else if (record == "energy") energy_sweep();
    else if (record == "random") random_record(5000);
    else if (record == "wave_25mhz") wave_25mhz();
    else if (record == "wake") wake_sequence();
    else $fatal(1, "unknown record %s", record);
    $fclose(file);
    $display("record %s done", record);
    $finish;
  end

endmodule
