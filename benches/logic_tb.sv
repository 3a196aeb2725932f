// ============================================================================
// logic_tb.sv  self-checking testbench of edefa_logic
// ============================================================================
`timescale 1ns/1ps

module logic_tb;

  // A member's own residual may end beyond the half step by the ring's share
  // of its two neighbours (0.15 each), which in the search carry their own
  // half step and residual. With every member within 0.75 mV + a, that share
  // is at most 0.3 x (1.5 mV + a), so a = 0.64 mV, rounded to 0.65 mV.
  localparam real HALF_STEP_MV        = 0.75;
  localparam real ALLOWANCE_MV        = 0.65;
  localparam real RING_WEIGHT         = 0.15;
  localparam int  SIGMA_UV            = 6000;
  localparam int  WAKE_CLOCKS         = 20;
  localparam int  START_CLOCKS        = 3;
  localparam int  FIRST_WAIT          = 4;
  localparam int  GROUP_WAIT          = 2;
  localparam int  VALID_HOLD          = 8;
  localparam int  GROUPS              = 5;
  localparam int  STEPS               = 10;
  localparam int  SEARCH_CLOCKS       = FIRST_WAIT + (GROUPS - 1) * GROUP_WAIT
                                        + GROUPS * STEPS * 2;
  localparam int  NOISY_SEARCH_CLOCKS = FIRST_WAIT + (GROUPS - 1) * GROUP_WAIT
                                        + GROUPS * STEPS * 3;
  localparam int  RESET_CLOCKS        = 30;
  localparam int  WATCHDOG_CLOCKS     = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal = 1'b0;
  logic [15:0] fine = '0;
  logic [2:0]  coarse = '0;
  logic [5:0]  code;
  logic        valid;
  logic        busy;
  logic [17:0] member;
  logic [4:0]  park;
  logic [89:0] dac;

  edefa_logic #(
    .FIRST_WAIT (FIRST_WAIT),
    .GROUP_WAIT (GROUP_WAIT),
    .VALID_HOLD (VALID_HOLD)
  ) dut (
    .clk, .rst_n, .pd, .cal, .fine, .coarse, .code, .valid, .busy, .member, .park, .dac
  );

  int failures       = 0;
  int reset_unknowns = 0;
  int search_clocks  = -1;

  // ==========================================================================
  // Clock
  // ==========================================================================
  // Clearing clock_on stops CLK low at its next falling edge.
  logic clock_on = 1'b1;
  int   cycle    = 0;

  always #5 if (clock_on || clk) clk = ~clk;
  always @(posedge clk) cycle++;

  // ==========================================================================
  // Ideal converter
  // ==========================================================================
  int level = 32;
  int held_level;
  int coarse_error [3] = '{0, 0, 0};
  int held_error [3];

  function automatic logic [15:0] fine_of(int value);
    logic [15:0] word;
    for (int n = 0; n < 16; n++)
      word[n] = ((((value - 2 - n) % 32) + 32) % 32) < 16;
    return word;
  endfunction

  function automatic logic [2:0] coarse_of(int value);
    logic [2:0] word;
    for (int m = 1; m <= 3; m++)
      word[m - 1] = value >= 16 * m + held_error[m - 1];
    return word;
  endfunction

  function automatic int clipped(int value);
    return value < 0 ? 0 : value > 63 ? 63 : value;
  endfunction

  always @(posedge clk) begin
    held_level = level;
    foreach (held_error[m]) held_error[m] = coarse_error[m];
  end

  // ==========================================================================
  // Residual model of the search
  // ==========================================================================
  // Index 16 is PL and 17 is PH. Each comparator 4k reads its own folder's
  // member and 0.15 of each ring neighbour's, and the ring closes from F3
  // onto inverted F0.
  real offset_mv [18];
  bit  noisy = 1'b0;
  int  filler_seed = 77;

  function automatic int folder_of(int i);
    return i == 16 ? 3 : i == 17 ? 0 : i % 4;
  endfunction

  function automatic bit polarity_of(int i);
    return i == 16 ? 1'b1 : i == 17 ? 1'b0 : (i / 4) % 2 == 1;
  endfunction

  function automatic int trim_of(int i);
    return int'(dac[5 * i +: 5]);
  endfunction

  function automatic real residual_mv(int i, int b);
    return offset_mv[i] + (2 * b - 31) * HALF_STEP_MV;
  endfunction

  // While BUSY is high every DAC sits half a step low.
  function automatic real search_residual_mv(int i, int b);
    return residual_mv(i, b) - HALF_STEP_MV;
  endfunction

  function automatic int member_in(int folder);
    for (int i = 0; i < 18; i++) if (member[i] && folder_of(i) == folder) return i;
    return -1;
  endfunction

  // The noisy comparator gets the first vote of every step wrong, which it
  // reads from the search's own vote count. The twelve comparators that no
  // member drives return random bits, which the search must ignore.
  real folder_mv [4];
  real ring_mv;
  int  folder_member;
  bit  decision;

  task strobe_members;
    fine = 16'($random(filler_seed));
    for (int k = 0; k < 4; k++) begin
      folder_member = member_in(k);
      if (folder_member < 0)
        folder_mv[k] = 0.0;
      else if (polarity_of(folder_member))
        folder_mv[k] = -search_residual_mv(folder_member, trim_of(folder_member));
      else
        folder_mv[k] = search_residual_mv(folder_member, trim_of(folder_member));
    end
    for (int k = 0; k < 4; k++) begin
      ring_mv  = (k == 0 ? -1.0 : 1.0) * folder_mv[(k + 3) % 4]
               + (k == 3 ? -1.0 : 1.0) * folder_mv[(k + 1) % 4];
      decision = folder_mv[k] + RING_WEIGHT * ring_mv > 0.0;
      if (noisy && dut.search.votes[k] == 2'd0) decision = !decision;
      fine[4 * k] = decision;
    end
  endtask

  always @(negedge clk) begin
    if (busy) begin
      strobe_members;
      coarse = '0;
    end else begin
      fine   = fine_of(held_level);
      coarse = coarse_of(held_level);
    end
  end

  // ==========================================================================
  // Reporting
  // ==========================================================================
  task automatic fail(input string message);
    failures++;
    $display("FAIL  cycle %0d  %s", cycle, message);
  endtask

  task automatic finish;
    if (search_clocks >= 0) $display("search_clocks = %0d", search_clocks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    fail("watchdog expired");
    finish;
  end

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================
  task automatic between_edges;
    @(negedge clk);
    #2;
  endtask

  task automatic after_edge;
    @(posedge clk);
    #1;
  endtask

  task automatic pulse_cal;
    between_edges;
    cal = 1'b1;
    @(posedge clk);
    #2 cal = 1'b0;
  endtask

  // release PD mid-cycle and wait for VALID, checking the count
  task automatic release_and_wake(input string where);
    between_edges;
    pd = 1'b0;
    for (int k = 1; k <= WAKE_CLOCKS + 1; k++) begin
      after_edge;
      if (k <= WAKE_CLOCKS && valid !== 1'b0)
        fail($sformatf("%s: VALID high after edge %0d of release", where, k));
    end
    if (valid !== 1'b1)
      fail($sformatf("%s: VALID not high after edge %0d of release", where, WAKE_CLOCKS + 1));
  endtask

  // normal draws clipped at three sigma
  task automatic set_offsets(input int seed);
    int s = seed;
    for (int i = 0; i < 18; i++) begin
      int draw = $dist_normal(s, 0, SIGMA_UV);
      if (draw > 3 * SIGMA_UV)  draw = 3 * SIGMA_UV;
      if (draw < -3 * SIGMA_UV) draw = -3 * SIGMA_UV;
      offset_mv[i] = draw / 1000.0;
    end
  endtask

  task automatic wait_busy(input int limit, output bit seen);
    seen = 1'b0;
    if (busy !== 1'b0) fail("BUSY already high at CAL");
    for (int k = 0; k < limit && !seen; k++) begin
      after_edge;
      seen = busy === 1'b1;
    end
  endtask

  task automatic expect_idle(input string where, input int first, input int last);
    for (int k = first; k <= last; k++) begin
      after_edge;
      if (busy !== 1'b0) begin
        fail($sformatf("%s: BUSY high after edge %0d", where, k));
        return;
      end
    end
  endtask

  // ==========================================================================
  // Search checks
  // ==========================================================================
  function automatic logic [17:0] group_members(int g);
    logic [17:0] mask = '0;
    case (g)
      0:       mask = 18'h10007;
      4:       mask = 18'h2e000;
      default: for (int i = 4 * g - 1; i <= 4 * g + 2; i++) mask[i] = 1'b1;
    endcase
    return mask;
  endfunction

  function automatic bit finished_before(int i, int g);
    logic [17:0] mask = '0;
    for (int h = 0; h < g; h++) mask |= group_members(h);
    return mask[i];
  endfunction

  // Follow a search already under way, count its clocks, check its groups
  // and that only a group's end writes the codes of the others.
  task automatic follow_search(input string where, input int expected_clocks,
                               output int clocks);
    int group = 0;
    logic [89:0] previous_dac  = dac;
    logic [4:0]  previous_park = park;
    clocks = 1;

    while (busy === 1'b1 && clocks <= NOISY_SEARCH_CLOCKS + 10) begin
      @(negedge clk);
      if (busy === 1'b1) begin
        if (valid !== 1'b0)
          fail($sformatf("%s: VALID high during the search", where));
        if (park !== 5'(1 << group) && park === 5'(2 << group))
          group++;
        if (park !== 5'(1 << group))
          fail($sformatf("%s: park %b in group %0d", where, park, group));
        if (member !== group_members(group))
          fail($sformatf("%s: members %h in group %0d", where, member, group));
        if (park === previous_park)
          for (int i = 0; i < 18; i++)
            if (!member[i] && dac[5 * i +: 5] !== previous_dac[5 * i +: 5])
              fail($sformatf("%s: code %0d changed inside group %0d", where, i, group));
        previous_dac  = dac;
        previous_park = park;
      end
      after_edge;
      if (busy === 1'b1) clocks++;
    end

    if (clocks != expected_clocks)
      fail($sformatf("%s: BUSY lasted %0d clocks, expected %0d", where, clocks, expected_clocks));
    if (group != GROUPS - 1)
      fail($sformatf("%s: search ended in group %0d", where, group));
    if (member !== '0 || park !== '0)
      fail($sformatf("%s: members %h, park %b after the search", where, member, park));

    // VALID low for VALID_HOLD clocks after BUSY falls
    for (int k = 0; k <= VALID_HOLD; k++) begin
      if (k > 0) after_edge;
      if (k < VALID_HOLD && valid !== 1'b0)
        fail($sformatf("%s: VALID high %0d clocks after BUSY fell", where, k));
      if (k == VALID_HOLD && valid !== 1'b1)
        fail($sformatf("%s: VALID not high %0d clocks after BUSY fell", where, k));
    end
  endtask

  task automatic check_trims(input string where);
    for (int i = 0; i < 18; i++) begin
      real residual = residual_mv(i, trim_of(i));
      if (residual > HALF_STEP_MV + ALLOWANCE_MV || residual < -HALF_STEP_MV - ALLOWANCE_MV)
        fail($sformatf("%s: trim %0d = %0d leaves %.2f mV (offset %.2f mV)",
                       where, i, trim_of(i), residual, offset_mv[i]));
    end
  endtask

  task automatic run_search(input string where, input int expected_clocks, output int clocks);
    bit seen;
    clocks = 0;
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) begin
      fail($sformatf("%s: BUSY never rose", where));
      return;
    end
    follow_search(where, expected_clocks, clocks);
    check_trims(where);
  endtask

  // ==========================================================================
  // Reset
  // ==========================================================================
  // Outputs are checked from the first edge after RST_N falls. Registers are
  // left at their power-up X, so one without a reset shows here.
  function automatic int unknown_bits;
    logic [120:0] word;
    int count = 0;
    word = {code, valid, busy, member, park, dac};
    for (int b = 0; b < $bits(word); b++)
      if (word[b] !== 1'b0 && word[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic reset_test;
    level = 40;
    #2 rst_n = 1'b0;
    for (int k = 0; k < 3 + RESET_CLOCKS; k++) begin
      @(posedge clk);
      #1 reset_unknowns += unknown_bits();
      @(negedge clk);
      #1 reset_unknowns += unknown_bits();
      if (k == 2) rst_n = 1'b1;
    end
  endtask

  // ==========================================================================
  // Encoder
  // ==========================================================================
  // Each level is held for one sampling edge and its code is expected two
  // edges later.
  int levels [$];

  task automatic convert(input string where);
    int count = levels.size();
    for (int i = 0; i < count + 2; i++) begin
      between_edges;
      if (i < count) level = levels[i];
      after_edge;
      if (i >= 2 && code !== 6'(clipped(levels[i - 2])))
        fail($sformatf("%s: level %0d gave code %0d, expected %0d",
                       where, levels[i - 2], code, clipped(levels[i - 2])));
    end
  endtask

  task automatic encoder_tests;
    int seed = 11;

    // every code, up and down
    levels = {};
    for (int c = 0; c < 64; c++) levels.push_back(c);
    for (int c = 63; c >= 0; c--) levels.push_back(c);
    convert("ramp");

    // beyond both ends
    levels = {};
    for (int c = -7; c < 0; c++) levels.push_back(c);
    for (int c = 64; c <= 70; c++) levels.push_back(c);
    for (int c = 70; c >= -7; c -= 11) levels.push_back(c);
    convert("clip");

    // code jumps
    levels = {};
    for (int k = 0; k < 128; k++) levels.push_back($dist_uniform(seed, 0, 63));
    convert("jumps");

    // one coarse error on all three comparators
    for (int e = -7; e <= 7; e++) begin
      between_edges;
      coarse_error = '{e, e, e};
      levels = {};
      for (int c = 0; c < 64; c++) levels.push_back(c);
      convert($sformatf("coarse error %0d", e));
    end

    // independent coarse errors
    for (int k = 0; k < 8; k++) begin
      between_edges;
      coarse_error = '{$dist_uniform(seed, -7, 7), $dist_uniform(seed, -7, 7),
                       $dist_uniform(seed, -7, 7)};
      levels = {};
      for (int c = 0; c < 64; c++) levels.push_back(c);
      convert($sformatf("coarse errors %0d %0d %0d", coarse_error[0], coarse_error[1],
                        coarse_error[2]));
    end

    between_edges;
    coarse_error = '{0, 0, 0};
  endtask

  // ==========================================================================
  // Search
  // ==========================================================================
  task automatic search_tests;
    int clocks;

    set_offsets(101);
    run_search("search", SEARCH_CLOCKS, clocks);
    search_clocks = clocks;

    set_offsets(202);
    noisy = 1'b1;
    run_search("noisy search", NOISY_SEARCH_CLOCKS, clocks);
    noisy = 1'b0;

    set_offsets(303);
    run_search("second search", SEARCH_CLOCKS, clocks);

    // three sigma of alternating sign, the largest pull of the ring
    for (int i = 0; i < 18; i++) offset_mv[i] = (i % 2 == 0) ? -18.0 : 18.0;
    run_search("alternating three sigma", SEARCH_CLOCKS, clocks);

    // offsets at both ends of the DAC range
    for (int i = 0; i < 18; i++) offset_mv[i] = (i % 2 == 0) ? -23.0 : 23.0;
    run_search("range ends", SEARCH_CLOCKS, clocks);
  endtask

  // ==========================================================================
  // Calibration request
  // ==========================================================================
  task automatic cal_clock_stopped;
    int clocks;
    bit seen;
    set_offsets(1111);
    between_edges;
    clock_on = 1'b0;
    #20 cal = 1'b1;
    #3 cal = 1'b0;
    #40;
    if (busy !== 1'b0) fail("CAL with CLK stopped: BUSY high before the clock runs");
    clock_on = 1'b1;
    wait_busy(START_CLOCKS, seen);
    if (!seen) begin
      fail("CAL with CLK stopped: no search after the clock restarted");
      return;
    end
    follow_search("CAL with CLK stopped", SEARCH_CLOCKS, clocks);
    check_trims("CAL with CLK stopped");
  endtask

  task automatic short_cal;
    int clocks;
    bit seen;
    set_offsets(1212);
    between_edges;
    cal = 1'b1;
    #2 cal = 1'b0;
    wait_busy(START_CLOCKS, seen);
    if (!seen) begin
      fail("short CAL: no search");
      return;
    end
    follow_search("short CAL", SEARCH_CLOCKS, clocks);
    check_trims("short CAL");
  endtask

  // A CAL edge during the search is dropped.
  task automatic cal_during_search;
    int clocks;
    bit seen;
    set_offsets(1313);
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) begin
      fail("CAL during the search: BUSY never rose");
      return;
    end
    repeat (40) @(posedge clk);
    between_edges;
    cal = 1'b1;
    #2 cal = 1'b0;
    #1;
    follow_search("CAL during the search", SEARCH_CLOCKS - 41, clocks);
    check_trims("CAL during the search");
    expect_idle("after CAL during the search", 1, 40);
  endtask

  // ==========================================================================
  // Interlocks
  // ==========================================================================
  task automatic cal_during_pd;
    int clocks;
    set_offsets(404);
    between_edges;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    pulse_cal;
    expect_idle("CAL during PD", 1, 10);

    between_edges;
    pd = 1'b0;
    expect_idle("CAL during PD, after release", 1, WAKE_CLOCKS + 1);
    after_edge;
    if (busy !== 1'b1) begin
      fail("CAL during PD: no search after the wake count");
      return;
    end
    follow_search("CAL during PD", SEARCH_CLOCKS, clocks);
    check_trims("CAL during PD");
  endtask

  task automatic cal_during_wake;
    int clocks;
    set_offsets(505);
    between_edges;
    pd = 1'b1;
    repeat (3) @(posedge clk);

    between_edges;
    pd = 1'b0;
    repeat (4) @(posedge clk);
    pulse_cal;
    expect_idle("CAL during wake-up, after release", 6, WAKE_CLOCKS + 1);
    after_edge;
    if (busy !== 1'b1) begin
      fail("CAL during wake-up: no search after the wake count");
      return;
    end
    follow_search("CAL during wake-up", SEARCH_CLOCKS, clocks);
    check_trims("CAL during wake-up");
  endtask

  // Stops the search in the middle of group 2, whose codes and those of the
  // later groups must keep the previous search's result.
  localparam int STOP_GROUP = 2;

  task automatic pd_mid_group;
    int complete [18];
    int last_seen [18];
    int clocks;
    bit seen;

    set_offsets(606);
    run_search("before PD", SEARCH_CLOCKS, clocks);
    for (int i = 0; i < 18; i++) complete[i] = trim_of(i);

    set_offsets(707);
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) fail("PD mid-group: BUSY never rose");
    for (int k = 0; k < FIRST_WAIT + 2 * GROUP_WAIT + 5 * STEPS; k++) begin
      @(negedge clk);
      for (int i = 0; i < 18; i++) if (!member[i]) last_seen[i] = trim_of(i);
      @(posedge clk);
    end
    between_edges;
    if (park !== 5'(1 << STOP_GROUP)) fail($sformatf("PD mid-group: park %b", park));
    pd = 1'b1;
    #1;
    if (busy !== 1'b0) fail("PD mid-group: BUSY still high");
    if (member !== '0 || park !== '0) fail("PD mid-group: a member or park switch still on");

    for (int k = 0; k < 12; k++) begin
      for (int i = 0; i < 18; i++) begin
        int expected;
        expected = finished_before(i, STOP_GROUP) ? last_seen[i] : complete[i];
        if (trim_of(i) != expected)
          fail($sformatf("PD mid-group: trim %0d = %0d, expected %0d", i, trim_of(i), expected));
      end
      after_edge;
    end
    for (int i = 0; i < 18; i++)
      if (finished_before(i, STOP_GROUP)) begin
        real residual = residual_mv(i, trim_of(i));
        if (residual > HALF_STEP_MV + ALLOWANCE_MV || residual < -HALF_STEP_MV - ALLOWANCE_MV)
          fail($sformatf("PD mid-group: finished trim %0d leaves %.2f mV", i, residual));
      end

    // the aborted search must not resume on release
    release_and_wake("PD mid-group");
    expect_idle("after PD mid-group", 1, 40);
  endtask

  task automatic reset_mid_group;
    int clocks;
    bit seen;
    set_offsets(808);
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) fail("RST_N mid-group: BUSY never rose");
    repeat (50) @(posedge clk);
    between_edges;
    rst_n = 1'b0;
    #1;
    if (busy !== 1'b0) fail("RST_N mid-group: BUSY still high");
    if (member !== '0 || park !== '0) fail("RST_N mid-group: a member or park switch still on");
    if (valid !== 1'b0) fail("RST_N mid-group: VALID high");
    if (code !== '0) fail("RST_N mid-group: code not cleared");
    for (int i = 0; i < 18; i++)
      if (trim_of(i) != 16) fail($sformatf("RST_N mid-group: trim %0d = %0d", i, trim_of(i)));

    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    for (int k = 1; k <= WAKE_CLOCKS + 1; k++) begin
      after_edge;
      if (busy !== 1'b0 || (k <= WAKE_CLOCKS && valid !== 1'b0))
        fail($sformatf("after RST_N: BUSY or VALID high after edge %0d of release", k));
    end
    if (valid !== 1'b1) fail("after RST_N: VALID not high after the wake count");
    expect_idle("after RST_N", 1, 20);

    set_offsets(909);
    run_search("search after RST_N", SEARCH_CLOCKS, clocks);
  endtask

  // ==========================================================================
  // Wake-up
  // ==========================================================================
  task automatic wake_tests;
    // running clock
    between_edges;
    pd = 1'b1;
    #1 if (valid !== 1'b0) fail("VALID high at once after PD");
    for (int k = 0; k < 10; k++) begin
      after_edge;
      if (valid !== 1'b0) fail("VALID high during PD");
    end
    release_and_wake("wake-up");
    levels = {25, 26, 27};
    convert("after wake-up");

    // stopped clock: PD with CLK low, release, then restart
    between_edges;
    clock_on = 1'b0;
    #20;
    pd = 1'b1;
    #1 if (valid !== 1'b0) fail("VALID high after PD with CLK stopped");
    #40;
    pd = 1'b0;
    #40;
    if (valid !== 1'b0) fail("VALID high after release with CLK stopped");
    clock_on = 1'b1;
    for (int k = 1; k <= WAKE_CLOCKS + 1; k++) begin
      after_edge;
      if (k <= WAKE_CLOCKS && valid !== 1'b0)
        fail($sformatf("VALID high after edge %0d of the restarted CLK", k));
    end
    if (valid !== 1'b1) fail("VALID not high 20 clocks after the first restarted edge");
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    reset_test;
    repeat (WAKE_CLOCKS + 2) @(posedge clk);
    if (valid !== 1'b1) fail("VALID not high after reset");

    encoder_tests;
    wake_tests;
    search_tests;
    cal_clock_stopped;
    short_cal;
    cal_during_search;
    cal_during_pd;
    cal_during_wake;
    pd_mid_group;
    reset_mid_group;
    finish;
  end

endmodule
