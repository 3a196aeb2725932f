// ============================================================================
// edefa_logic.sv  converter logic: encoder, search, wake timer
// ============================================================================
module edefa_logic #(
  parameter bit FOLD_NEGATIVE = 1'b0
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
  output logic [15:0] select,
  output logic [79:0] dac
);

  logic awake;
  logic start;

  edefa_encoder #(.FOLD_NEGATIVE(FOLD_NEGATIVE)) encoder (
    .clk, .rst_n, .fine, .coarse, .code
  );

  edefa_search #(.FOLD_NEGATIVE(FOLD_NEGATIVE)) search (
    .clk, .rst_n, .pd, .start, .fine, .busy, .select, .dac
  );

  edefa_wake wake (
    .clk, .rst_n, .pd, .cal, .busy, .awake, .start
  );

  assign valid = awake && !busy;

endmodule
