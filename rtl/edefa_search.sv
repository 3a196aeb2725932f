// ============================================================================
// edefa_search.sv  foreground trim search by folder groups
// ============================================================================
module edefa_search #(
  parameter bit FOLD_NEGATIVE = 1'b0,
  parameter int FIRST_WAIT    = 4,
  parameter int GROUP_WAIT    = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic [15:0] fine,
  output logic        busy,
  output logic [17:0] member,
  output logic [4:0]  park,
  output logic [89:0] dac
);

  // --------------------------------------------------------------------------
  // Groups
  // --------------------------------------------------------------------------
  // Index 16 is PL and 17 is PH. Every group holds one preamplifier of each
  // folder, and 13 and 14 are searched again in the last group.
  localparam int PL         = 16;
  localparam int PH         = 17;
  localparam int LAST_GROUP = 4;
  localparam int LAST_STEP  = 9;

  function automatic logic [4:0] member_of(input logic [2:0] group, input int folder);
    if (group == 3'd4)   return (folder == 0) ? 5'(PH) : 5'(12 + folder);
    if (folder == 3)     return (group == 3'd0) ? 5'(PL) : 5'(4 * group - 1);
    return 5'(4 * group + folder);
  endfunction

  function automatic int folder_of(input int index);
    if (index == PL) return 3;
    if (index == PH) return 0;
    return index % 4;
  endfunction

  // PL comes before preamplifier 3 in folder 3, inverted from it, and PH
  // continues the alternation of folder 0 past preamplifier 12.
  function automatic logic polarity_of(input logic [4:0] index);
    if (index == 5'(PL)) return 1'b1;
    if (index == 5'(PH)) return 1'b0;
    return index[2];
  endfunction

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // Steps 0 to 4 are the first approximation over the whole code, steps 5 to
  // 7 the second over a window of eight codes from four below its result.
  // Steps 8 and 9 are one frozen check of one step per member, folders 0 and 2
  // first, then 1 and 3 with their ring neighbours already final. Each check
  // retakes the one side of the final code that the last approximation step
  // did not test itself, with every other member held still.
  typedef enum logic [1:0] {IDLE, WAIT, DECIDE} state_t;

  state_t            state;
  logic [2:0]        group;
  logic [3:0]        step;
  logic [4:0]        wait_count;
  logic [3:0][4:0]   low;
  logic [3:0]        kept;
  logic [3:0][1:0]   votes;
  logic [3:0]        first_vote;
  logic [3:0]        decided;
  logic [3:0]        outcome;
  logic [17:0][4:0]  trim;

  logic [3:0]        deciding;
  logic [4:0]        weight;
  logic [3:0][4:0]   trial;
  logic [3:0]        residual_high;
  logic [3:0]        finished;
  logic [3:0]        result_high;
  logic [3:0][4:0]   result;
  logic              step_done;
  logic              group_done;

  always_comb begin
    case (step)
      4'd8:    deciding = 4'b0101;
      4'd9:    deciding = 4'b1010;
      default: deciding = 4'b1111;
    endcase
    weight = (step < 4'd5) ? 5'(5'd16 >> step) : 5'(5'd4 >> (step - 4'd5));
  end

  // trial codes and member decisions
  always_comb
    for (int k = 0; k < 4; k++) begin
      if (!deciding[k])
        trial[k] = low[k];
      else if (step < 4'd8)
        trial[k] = low[k] + weight;
      else
        trial[k] = (kept[k] && low[k] != 5'd31) ? low[k] + 5'd1 : low[k];

      residual_high[k] = fine[4 * k] ^ polarity_of(member_of(group, k)) ^ FOLD_NEGATIVE;
    end

  // majority of up to three, two that agree end the step
  always_comb
    for (int k = 0; k < 4; k++) begin
      finished[k]    = decided[k] || !deciding[k];
      result_high[k] = outcome[k];
      if (!decided[k] && deciding[k] && state == DECIDE)
        case (votes[k])
          2'd0:    ;
          2'd1:    if (residual_high[k] == first_vote[k]) begin
                     finished[k]    = 1'b1;
                     result_high[k] = residual_high[k];
                   end
          default: begin
                     finished[k]    = 1'b1;
                     result_high[k] = residual_high[k];
                   end
        endcase
    end

  assign step_done  = (state == DECIDE) && (&finished);
  assign group_done = step_done && (step == 4'(LAST_STEP));

  // codes after the step
  always_comb
    for (int k = 0; k < 4; k++) begin
      result[k] = low[k];
      if (deciding[k]) begin
        if (step < 4'd8)
          result[k] = result_high[k] ? low[k] : low[k] + weight;
        else if (kept[k])
          result[k] = (!result_high[k] && low[k] != 5'd31) ? low[k] + 5'd1 : low[k];
        else
          result[k] = (result_high[k] && low[k] != 5'd0) ? low[k] - 5'd1 : low[k];
      end
    end

  // PD or RST_N aborts the search at once and drops the trial codes, so
  // every trim register keeps its last complete result.
  logic abort_n;
  assign abort_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge abort_n)
    if (!abort_n) begin
      state      <= IDLE;
      busy       <= 1'b0;
      group      <= '0;
      step       <= '0;
      wait_count <= '0;
      low        <= '0;
      kept       <= '0;
      votes      <= '0;
      first_vote <= '0;
      decided    <= '0;
      outcome    <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state      <= (FIRST_WAIT == 0) ? DECIDE : WAIT;
            busy       <= 1'b1;
            group      <= '0;
            step       <= '0;
            wait_count <= 5'(FIRST_WAIT - 1);
            low        <= '0;
          end

        // The first strobe of a group falls half a clock after its wait.
        WAIT:
          if (wait_count == 5'd0) state <= DECIDE;
          else                    wait_count <= wait_count - 5'd1;

        DECIDE: begin
          for (int k = 0; k < 4; k++)
            if (deciding[k] && !decided[k])
              case (votes[k])
                2'd0: begin
                  first_vote[k] <= residual_high[k];
                  votes[k]      <= 2'd1;
                end
                2'd1:
                  if (finished[k]) begin
                    decided[k] <= 1'b1;
                    outcome[k] <= result_high[k];
                  end else
                    votes[k] <= 2'd2;
                default: begin
                  decided[k] <= 1'b1;
                  outcome[k] <= result_high[k];
                end
              endcase

          if (step_done) begin
            votes   <= '0;
            decided <= '0;
            for (int k = 0; k < 4; k++) begin
              low[k] <= result[k];
              if (deciding[k] && step < 4'd8) kept[k] <= !result_high[k];
            end

            if (step == 4'd4)
              for (int k = 0; k < 4; k++)
                low[k] <= (result[k] < 5'd4)  ? 5'd0  :
                          (result[k] > 5'd28) ? 5'd24 : result[k] - 5'd4;

            if (!group_done)
              step <= step + 4'd1;
            else if (group == 3'(LAST_GROUP)) begin
              state <= IDLE;
              busy  <= 1'b0;
            end else begin
              state      <= (GROUP_WAIT == 0) ? DECIDE : WAIT;
              group      <= group + 3'd1;
              step       <= '0;
              wait_count <= 5'(GROUP_WAIT - 1);
              low        <= '0;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

  // --------------------------------------------------------------------------
  // Trim registers
  // --------------------------------------------------------------------------
  // Written only at the end of a group, cleared by reset alone.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 18; i++) trim[i] <= 5'd16;
    end else if (group_done && !pd) begin
      for (int k = 0; k < 4; k++) trim[member_of(group, k)] <= result[k];
    end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  always_comb begin
    member = '0;
    park   = '0;
    if (busy) begin
      for (int k = 0; k < 4; k++) member[member_of(group, k)] = 1'b1;
      park[group] = 1'b1;
    end

    for (int i = 0; i < 18; i++)
      dac[5 * i +: 5] = member[i] ? trial[folder_of(i)] : trim[i];
  end

endmodule
