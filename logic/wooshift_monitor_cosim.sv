// Single-vector wrapper of the activity monitor for the ngspice d_cosim model.

module wooshift_monitor_cosim (
    input  logic [3:0] pins_in,  // {pd, in, rst_n, clk}
    output logic [0:0] pins_out  // {rch}
);

  wooshift_monitor monitor (
      .clk  (pins_in[0]),
      .rst_n(pins_in[1]),
      .in   (pins_in[2]),
      .pd   (pins_in[3]),
      .rch  (pins_out[0])
  );

endmodule
