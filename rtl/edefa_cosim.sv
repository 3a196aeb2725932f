// ============================================================================
// edefa_cosim.sv  d_cosim boundary of the converter logic
// ============================================================================
// Ports of 32 bits or fewer only, because the ngspice shim tests bits with
// an int shift. The Makefile checks that vlnggen keeps this port order.
module edefa_cosim (
  input  logic [22:0] in_vec,
  output logic [30:0] out_main,
  output logic [29:0] out_dac_a,
  output logic [29:0] out_dac_b,
  output logic [29:0] out_dac_c
);

  logic [5:0]  code;
  logic        valid;
  logic        busy;
  logic [17:0] member;
  logic [4:0]  park;
  logic [89:0] dac;

  edefa_logic logic_core (
    .clk    (in_vec[0]),
    .rst_n  (in_vec[1]),
    .pd     (in_vec[2]),
    .cal    (in_vec[3]),
    .fine   (in_vec[19:4]),
    .coarse (in_vec[22:20]),
    .code, .valid, .busy, .member, .park, .dac
  );

  assign out_main  = {code, valid, busy, park, member};

  // trim bits leave inverted, each drives one kit inverter
  assign out_dac_a = ~dac[29:0];
  assign out_dac_b = ~dac[59:30];
  assign out_dac_c = ~dac[89:60];

endmodule
