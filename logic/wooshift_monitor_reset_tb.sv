// Reset test of the activity monitor, with its inputs unknown and then known.

`timescale 1ns / 1ps

module wooshift_monitor_reset_tb;

  localparam real Period = 100.0;  // ns, 10 MHz
  localparam int MaxCycles = 1000;

  logic clk = 1'b0;
  logic rst_n;
  logic in;
  logic pd;
  logic rch;

  always #(Period / 2) clk = ~clk;

  wooshift_monitor monitor (
      .clk  (clk),
      .rst_n(rst_n),
      .in   (in),
      .pd   (pd),
      .rch  (rch)
  );

  int ticks = 0;

  always @(posedge clk) begin
    ticks++;
    if (ticks > MaxCycles) $fatal(1, "reset test did not end within %0d clock cycles", MaxCycles);
  end

  // SAMPLING
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input string where);
    samples++;
    if (rch !== 1'b0 && rch !== 1'b1) begin
      unknown_outputs++;
      $display("%0.1f ns: rch %b %s (in %b, pd %b)", $realtime, rch, where, in, pd);
    end
  endtask

  task automatic sample_cycles(input int cycles, input string where);
    repeat (cycles) begin
      @(negedge clk);
      sample(where);
    end
  endtask

  // SEQUENCE
  // Reset is asserted at power-up before the clock has run and held while in
  // and pd are unknown. Each known combination is then applied either three
  // cycles before the release or with it.
  initial begin
    in = 1'bx;
    pd = 1'bx;
    #10 rst_n = 1'b0;
    #1 sample("at reset assertion, inputs unknown");
    sample_cycles(8, "in reset, inputs unknown");

    for (int pass = 0; pass < 8; pass++) begin
      if (pass < 4) begin
        {in, pd} = pass[1:0];
        sample_cycles(3, "in reset, inputs known");
        #20 rst_n = 1'b1;
      end else begin
        #20 rst_n = 1'b1;
        {in, pd} = pass[1:0];
      end
      sample_cycles(12, "after release, inputs known");

      #20 rst_n = 1'b0;
      #1 sample("at reset assertion, inputs known");
      in = 1'bx;
      pd = 1'bx;
      sample_cycles(3, "in reset, inputs unknown");
    end

    $display("%0d samples of rch", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
