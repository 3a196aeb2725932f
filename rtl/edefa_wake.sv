// ============================================================================
// edefa_wake.sv  power-down release timer and calibration request
// ============================================================================
module edefa_wake #(
  parameter int WAKE_CLOCKS = 20
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic cal,
  input  logic busy,
  output logic awake,
  output logic start
);

  // PD clears the timer at once, release is taken at a clock edge
  logic clear_n;
  logic pd_held;
  logic [4:0] count;

  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) pd_held <= 1'b1;
    else          pd_held <= 1'b0;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                        count <= '0;
    else if (!pd_held && count != 5'(WAKE_CLOCKS)) count <= count + 5'd1;

  assign awake = (count == 5'(WAKE_CLOCKS));

  // calibration request: rising CAL, kept through power-down
  logic [1:0] cal_sync;
  logic       cal_request;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_sync <= '0;
    else        cal_sync <= {cal_sync[0], cal};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                           cal_request <= 1'b0;
    else if (cal_sync == 2'b01)           cal_request <= 1'b1;
    else if (start)                       cal_request <= 1'b0;

  assign start = cal_request && awake && !busy && !pd;

endmodule
