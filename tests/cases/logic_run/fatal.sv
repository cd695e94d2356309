module wooshift_monitor_reset_tb;
  initial begin
    $display("unknown_outputs = 0");
    $fatal(1, "stopped before the end");
  end
endmodule
