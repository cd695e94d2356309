// Activity monitor that times the recharge pulses of the level shifter.

module wooshift_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    input  logic pd,
    output logic rch
);

  localparam int IdleWidth = 3;    // pulse every 8 idle cycles
  localparam int PeriodWidth = 6;  // pulse at least every 64 cycles

  logic [1:0] in_sync;
  logic       in_last;
  logic       in_edge;

  logic [1:0] pd_sync;
  logic       pd_last;
  logic       wake;

  logic [IdleWidth-1:0]   idle_count;
  logic [PeriodWidth-1:0] period_count;
  logic                   idle_done;
  logic                   period_done;
  logic                   pulse;

  // INPUT SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_sync <= '0;
      in_last <= 1'b0;
    end else begin
      in_sync <= {in_sync[0], in};
      in_last <= in_sync[1];
    end
  end

  assign in_edge = in_sync[1] ^ in_last;

  // POWER-DOWN SYNCHRONISER
  // Reset and pd both force the synchroniser to the powered-down state, so
  // the two asynchronous controls never conflict and the release of reset
  // gives the same wake pulse as the release of pd.
  always_ff @(posedge clk or negedge rst_n or posedge pd) begin
    if (!rst_n) begin
      pd_sync <= '1;
    end else if (pd) begin
      pd_sync <= '1;
    end else begin
      pd_sync <= {pd_sync[0], 1'b0};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_last <= 1'b1;
    end else begin
      pd_last <= pd_sync[1];
    end
  end

  assign wake = pd_last & ~pd_sync[1];

  // RECHARGE TIMERS
  assign idle_done = &idle_count & ~in_edge;
  assign period_done = &period_count;
  assign pulse = wake | idle_done | period_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_count <= '0;
    end else if (in_edge) begin
      idle_count <= '0;
    end else begin
      idle_count <= idle_count + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_count <= '0;
    end else if (pulse) begin
      period_count <= '0;
    end else begin
      period_count <= period_count + 1'b1;
    end
  end

  // OUTPUT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rch <= 1'b0;
    end else begin
      rch <= pulse;
    end
  end

endmodule
