// Edge, power-down and wake timing of the real-number model at one supply point.

`timescale 1ns / 1ps

module wooshift_model_delay_tb;

  logic in = 1'b0, pd = 1'b0, rch = 1'b0;
  real vddl, vddh, out, energy_pj;
  realtime rise_time = -1.0, fall_time = -1.0;
  realtime edge_time;
  real energy_start;

  wooshift_model dut (.in, .pd, .rch, .vddl, .vddh, .out, .energy_pj);

  always @(out) begin
    if (out > 0.5 * vddh) rise_time = $realtime;
    else fall_time = $realtime;
  end

  task automatic pulse_rch();
    rch = 1'b1;
    #100 rch = 1'b0;
  endtask

  task automatic report(string name, realtime value);
    if (value < 0.0) $fatal(1, "%s: no output edge", name);
    $display("%s = %.4f", name, value);
  endtask

  initial begin
    if (!$value$plusargs("vddl=%f", vddl) || !$value$plusargs("vddh=%f", vddh))
      $fatal(1, "give +vddl= and +vddh=");

    // WAKE, ONE UNMEASURED PAIR
    #20 pulse_rch();
    #80 in = 1'b1;
    #100 in = 1'b0;

    // EDGE DELAYS
    #100 in = 1'b1;
    edge_time = $realtime;
    rise_time = -1.0;
    #100 report("tpd_rise_ns", rise_time - edge_time);
    in = 1'b0;
    edge_time = $realtime;
    fall_time = -1.0;
    #100 report("tpd_fall_ns", fall_time - edge_time);

    // POWER-DOWN AND WAKE WITH IN HIGH
    in = 1'b1;
    #100 pd = 1'b1;
    edge_time = $realtime;
    fall_time = -1.0;
    #100 report("pd_out_ns", fall_time - edge_time);
    pd = 1'b0;
    #100 rise_time = -1.0;
    edge_time = $realtime;
    pulse_rch();
    #200 report("wake_out_ns", rise_time - edge_time);

    // SHORT PULSE
    in = 1'b0;
    #100 in = 1'b1;
    #0.5 in = 1'b0;
    #100 report("short_pulse_out_ns", fall_time - rise_time);

    // ENERGY AT 25 MHZ
    energy_start = energy_pj;
    repeat (10) begin
      in = 1'b1;
      #20 in = 1'b0;
      #20;
    end
    $display("energy_25mhz_pj = %.4f", (energy_pj - energy_start) / 10.0);
    $finish;
  end

endmodule
