// ============================================================================
// edefa_logic.sv  converter logic: encoder, search, wake timer
// ============================================================================
module edefa_logic #(
  parameter bit FOLD_NEGATIVE = 1'b0,
  parameter int FIRST_WAIT    = 4,
  parameter int GROUP_WAIT    = 2,
  parameter int VALID_HOLD    = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        cal,
  input  logic [15:0] fine,
  input  logic [2:0]  coarse,
  output logic [5:0]  code,
  output logic        valid,
  output logic        busy,
  output logic [17:0] member,
  output logic [4:0]  park,
  output logic [89:0] dac
);

  logic awake;
  logic start;

  edefa_encoder #(.FOLD_NEGATIVE(FOLD_NEGATIVE)) encoder (
    .clk, .rst_n, .fine, .coarse, .code
  );

  edefa_search #(
    .FOLD_NEGATIVE (FOLD_NEGATIVE),
    .FIRST_WAIT    (FIRST_WAIT),
    .GROUP_WAIT    (GROUP_WAIT)
  ) search (
    .clk, .rst_n, .pd, .start, .fine, .busy, .member, .park, .dac
  );

  edefa_wake wake (
    .clk, .rst_n, .pd, .cal, .busy, .awake, .start
  );

  // VALID hold after the search
  // The pipeline still holds decisions taken during the search, and the T/H
  // followers need a few clocks to return, so VALID stays low for VALID_HOLD
  // clocks after BUSY falls.
  logic [7:0] hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             hold <= '0;
    else if (busy)          hold <= 8'(VALID_HOLD);
    else if (hold != 8'd0)  hold <= hold - 8'd1;

  assign valid = awake && !busy && hold == 8'd0;

endmodule
