// Output of the model with in held high and no recharge, then one recharge pulse.

`timescale 1ns / 1ps

module droop_tb;

  logic in = 1'b0, pd = 1'b0, rch = 1'b0;
  real vddl = 1.5, vddh = 5.0, out, energy_pj;
  realtime edge_time;

  wooshift_model dut (.in, .pd, .rch, .vddl, .vddh, .out, .energy_pj);

  initial begin
    #20 rch = 1'b1;
    #100 rch = 1'b0;
    #100 in = 1'b1;
    edge_time = $realtime;
    #10 $display("high_after_edge = %0d", out > 2.5);
    #(edge_time + 4900 - $realtime) $display("high_before_droop = %0d", out > 2.5);
    #200 $display("high_after_droop = %0d", out > 2.5);
    rch = 1'b1;
    #100 rch = 1'b0;
    #10 $display("high_after_recharge = %0d", out > 2.5);
    $finish;
  end

endmodule
