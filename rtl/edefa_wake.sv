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

  // --------------------------------------------------------------------------
  // Release timer
  // --------------------------------------------------------------------------
  // PD clears the timer at once, release is taken at a clock edge
  logic       clear_n;
  logic       pd_held;
  logic [4:0] count;

  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) pd_held <= 1'b1;
    else          pd_held <= 1'b0;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)                                  count <= '0;
    else if (!pd_held && count != 5'(WAKE_CLOCKS)) count <= count + 5'd1;

  assign awake = (count == 5'(WAKE_CLOCKS));

  // --------------------------------------------------------------------------
  // Calibration request
  // --------------------------------------------------------------------------
  // CAL itself clocks the request flop, so an edge is kept while CLK is
  // stopped or when the pulse is shorter than a clock. BUSY holds the flop
  // and its synchroniser clear, so an edge during the search is dropped and
  // an aborted search never restarts on its own.
  logic       seen_clear_n;
  logic       cal_seen;
  logic [1:0] cal_sync;

  assign seen_clear_n = rst_n & ~busy;

  always_ff @(posedge cal or negedge seen_clear_n)
    if (!seen_clear_n) cal_seen <= 1'b0;
    else               cal_seen <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    cal_sync <= '0;
    else if (busy) cal_sync <= '0;
    else           cal_sync <= {cal_sync[0], cal_seen};

  assign start = cal_sync[1] && awake && !busy && !pd;

endmodule
