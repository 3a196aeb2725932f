// ============================================================================
// edefa_encoder.sv  fine and coarse decisions to the output code
// ============================================================================
module edefa_encoder #(
  parameter bit FOLD_NEGATIVE = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] fine,
  input  logic [2:0]  coarse,
  output logic [5:0]  code
);

  logic [15:0] fine_q;
  logic [2:0]  coarse_q;

  // decisions, one edge after the strobe
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_q   <= '0;
      coarse_q <= '0;
    end else begin
      fine_q   <= fine;
      coarse_q <= coarse;
    end

  // cyclic thermometer
  logic [15:0] thermometer;
  logic [4:0]  ones;
  logic [4:0]  fine_state;

  assign thermometer = fine_q ^ {16{FOLD_NEGATIVE}};

  always_comb begin
    ones = '0;
    for (int n = 0; n < 16; n++) ones = ones + 5'(thermometer[n]);
  end

  assign fine_state = thermometer[0] ? 5'(ones - 5'd1) : 5'(5'd31 - ones);

  // coarse correction
  logic [1:0]        coarse_count;
  logic signed [7:0] estimate;
  logic signed [7:0] base;
  logic signed [7:0] candidate;
  logic signed [7:0] distance;

  assign coarse_count = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);
  assign estimate     = 8'sd8 + 8'(coarse_count) * 8'sd16;
  assign base         = 8'(fine_state) + 8'sd2;

  always_comb begin
    candidate = base;
    distance  = estimate - base;
    if (distance > 8'sd16)       candidate = base + 8'sd32;
    else if (distance < -8'sd16) candidate = base - 8'sd32;
    if (distance > 8'sd48)       candidate = base + 8'sd64;
  end

  // clipped output, two edges after the sampling edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                 code <= '0;
    else if (candidate < 8'sd0)  code <= 6'd0;
    else if (candidate > 8'sd63) code <= 6'd63;
    else                         code <= 6'(candidate);

endmodule
