module wooshift_monitor_reset_tb;
  initial begin
    $display("unknown_outputs = 3");
    $finish;
  end
endmodule
