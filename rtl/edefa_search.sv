// ============================================================================
// edefa_search.sv  foreground trim search and trim registers
// ============================================================================
module edefa_search #(
  parameter bit       FOLD_NEGATIVE = 1'b0,
  parameter bit [3:0] FIRST_WAIT    = 4'd12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic [15:0] fine,
  output logic        busy,
  output logic [15:0] select,
  output logic [79:0] dac
);

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

  state_t      state;
  logic [4:0]  pass;
  logic [3:0]  channel;
  logic [3:0]  wait_count;
  logic [2:0]  bit_index;
  logic [4:0]  trial;
  logic [1:0]  votes;
  logic        first_vote;
  logic [4:0]  trim [16];

  // pass order: odd preamplifiers, even ones, odd ones again
  // The ring couples each folder into its neighbours' taps, so every code
  // is set again once both neighbours hold their final trim.
  localparam bit [4:0] LAST_PASS = 5'd23;
  assign channel = {pass[2:0], pass[4:3] != 2'b01};

  // residual sign of the channel under trim
  logic residual_high;
  assign residual_high = fine[{channel[1:0], 2'b00}] ^ channel[2] ^ FOLD_NEGATIVE;

  logic last_bit;
  assign last_bit = (bit_index == 3'd0);

  // Power-down aborts the search at once and drops the trial code,
  // so every trim register keeps its last complete result.
  logic abort_n;
  assign abort_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge abort_n)
    if (!abort_n) begin
      state      <= IDLE;
      pass       <= '0;
      wait_count <= '0;
      bit_index  <= '0;
      trial      <= 5'd16;
      votes      <= '0;
      first_vote <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state      <= SETTLE;
            pass       <= '0;
            wait_count <= FIRST_WAIT;
            bit_index  <= 3'd4;
            trial      <= 5'd16;
            votes      <= '0;
          end

        SETTLE:
          if (wait_count == 4'd0) state <= DECIDE;
          else                    wait_count <= wait_count - 4'd1;

        DECIDE: begin
          // majority of up to three, two that agree end the step
          logic decided, clear_bit;
          decided   = 1'b0;
          clear_bit = 1'b0;
          case (votes)
            2'd0: begin first_vote <= residual_high; votes <= 2'd1; end
            2'd1:
              if (residual_high == first_vote) begin
                decided = 1'b1;  clear_bit = residual_high;
              end else votes <= 2'd2;
            default: begin
              decided = 1'b1;  clear_bit = residual_high;
            end
          endcase

          if (decided) begin
            logic [4:0] result;
            result = clear_bit ? (trial & ~(5'd1 << bit_index)) : trial;
            votes <= '0;
            if (!last_bit) begin
              trial     <= result | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (pass == LAST_PASS) begin
              state <= IDLE;
              trial <= 5'd16;
            end else begin
              state      <= SETTLE;
              pass       <= pass + 5'd1;
              wait_count <= 4'd1;
              bit_index  <= 3'd4;
              trial      <= 5'd16;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

  // trim registers, cleared by reset alone
  logic write_trim;
  assign write_trim = (state == DECIDE) && last_bit &&
                      ((votes == 2'd1 && residual_high == first_vote) || votes == 2'd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int j = 0; j < 16; j++) trim[j] <= 5'd16;
    end else if (write_trim && !pd) begin
      trim[channel] <= residual_high ? (trial & ~5'd1) : trial;
    end

  assign busy   = (state != IDLE);
  assign select = busy ? (16'd1 << channel) : 16'd0;

  always_comb
    for (int j = 0; j < 16; j++)
      dac[5*j +: 5] = (busy && channel == 4'(j)) ? trial : trim[j];

endmodule
