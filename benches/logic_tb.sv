// ============================================================================
// logic_tb.sv  self-checking testbench of edefa_logic
// ============================================================================
`timescale 1ns/1ps

module logic_tb;

  localparam real STEP_MV             = 0.75;
  localparam int  WAKE_CLOCKS         = 20;
  localparam int  START_CLOCKS        = 4;
  localparam int  FIRST_WAIT_CLOCKS   = 13;
  localparam int  PASSES              = 24;
  localparam int  SEARCH_CLOCKS       = FIRST_WAIT_CLOCKS + 10 + (PASSES - 1) * 12;
  localparam int  NOISY_SEARCH_CLOCKS = SEARCH_CLOCKS + PASSES * 5;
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
  logic [15:0] select;
  logic [79:0] dac;

  edefa_logic dut (
    .clk, .rst_n, .pd, .cal, .fine, .coarse, .code, .valid, .busy, .select, .dac
  );

  int failures       = 0;
  int reset_unknowns = 0;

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
  real offset_mv [16];
  bit  noisy = 1'b0;

  int          strobe = 0;
  int          flip_at = -1;
  logic [15:0] last_select = '0;
  logic [4:0]  last_trial = '0;

  function automatic int channel_of(logic [15:0] word);
    for (int j = 0; j < 16; j++) if (word[j]) return j;
    return -1;
  endfunction

  function automatic int trim_of(int j);
    return int'(dac[5 * j +: 5]);
  endfunction

  function automatic real residual_mv(int j, int b);
    return offset_mv[j] + (2 * b - 31) * STEP_MV;
  endfunction

  // While BUSY is high every DAC sits half a step low.
  function automatic real search_residual_mv(int j, int b);
    return residual_mv(j, b) - STEP_MV;
  endfunction

  // largest code whose residual in the search is not positive
  function automatic int ideal_trim(int j);
    int b = 0;
    for (int k = 0; k < 32; k++) if (search_residual_mv(j, k) <= 0.0) b = k;
    return b;
  endfunction

  // odd preamplifiers, even ones, odd ones again
  function automatic int pass_channel(int pass);
    return pass < 8 ? 2 * pass + 1 : pass < 16 ? 2 * (pass - 8) : 2 * (pass - 16) + 1;
  endfunction

  // The noisy comparator gets the first decision of every step wrong. A step
  // starts when the trial code changes, or when a new tap pair has settled
  // (FIRST_WAIT_CLOCKS for the first pair, 2 for the others).
  function automatic bit first_of_step(int j, logic [4:0] trial);
    if (select != last_select)
      flip_at = strobe + (last_select == '0 ? FIRST_WAIT_CLOCKS : 2);
    else if (trial != last_trial)
      flip_at = strobe;
    return strobe == flip_at;
  endfunction

  // decisions at the strobe
  always @(negedge clk) begin
    if (busy) begin
      int j;
      logic [4:0] trial;
      bit decision;
      j        = channel_of(select);
      j        = j < 0 ? 0 : j;
      trial    = dac[5 * j +: 5];
      decision = search_residual_mv(j, int'(trial)) > 0.0;
      if (noisy && first_of_step(j, trial)) decision = !decision;
      fine = '0;
      fine[4 * (j % 4)] = decision ^ ((j / 4) % 2 == 1);
      coarse = '0;
      last_select = select;
      last_trial  = trial;
    end else begin
      fine   = fine_of(held_level);
      coarse = coarse_of(held_level);
      last_select = '0;
    end
    strobe++;
  end

  // ==========================================================================
  // Reporting
  // ==========================================================================
  task automatic fail(input string message);
    failures++;
    $display("FAIL  cycle %0d  %s", cycle, message);
  endtask

  task automatic finish;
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

  task automatic set_offsets(input int seed);
    int s = seed;
    for (int j = 0; j < 16; j++)
      offset_mv[j] = ($dist_uniform(s, -2200, 2200)) / 100.0;
  endtask

  task automatic wait_busy(input int limit, output bit seen);
    seen = 1'b0;
    if (busy !== 1'b0) fail("BUSY already high at CAL");
    for (int k = 0; k < limit && !seen; k++) begin
      after_edge;
      seen = busy === 1'b1;
    end
  endtask

  // Count the clocks of a search already under way and check the tap pairs
  // it selects on the way.
  task automatic follow_search(input string where, input int expected_clocks);
    int clocks = 1;
    int pass = 0;
    int previous = pass_channel(0);
    while (busy === 1'b1 && clocks <= NOISY_SEARCH_CLOCKS + 10) begin
      int j;
      @(negedge clk);
      j = channel_of(select);
      if (busy === 1'b1) begin
        if (valid !== 1'b0)
          fail($sformatf("%s: VALID high during the search", where));
        if ($countones(select) != 1)
          fail($sformatf("%s: select %h is not one tap pair", where, select));
        else if (j != previous && (pass + 1 >= PASSES || j != pass_channel(pass + 1)))
          fail($sformatf("%s: tap pair %0d follows %0d in pass %0d", where, j, previous, pass));
        else if (j != previous) begin
          pass++;
          previous = j;
        end
      end
      after_edge;
      if (busy === 1'b1) clocks++;
    end
    if (clocks != expected_clocks)
      fail($sformatf("%s: BUSY lasted %0d clocks, expected %0d", where, clocks, expected_clocks));
    if (pass != PASSES - 1)
      fail($sformatf("%s: search ended after pass %0d of %0d", where, pass + 1, PASSES));
    if (select !== '0)
      fail($sformatf("%s: select %h after the search", where, select));
  endtask

  task automatic check_trims(input string where);
    for (int j = 0; j < 16; j++) begin
      real residual = residual_mv(j, trim_of(j));
      if (!(residual > -STEP_MV && residual <= STEP_MV))
        fail($sformatf("%s: trim %0d = %0d leaves %.2f mV, ideal %0d",
                       where, j, trim_of(j), residual, ideal_trim(j)));
    end
  endtask

  task automatic run_search(input string where, input int expected_clocks);
    bit seen;
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) begin
      fail($sformatf("%s: BUSY never rose", where));
      return;
    end
    follow_search(where, expected_clocks);
    check_trims(where);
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
  // Reset
  // ==========================================================================
  // Outputs are checked from the first edge after RST_N falls. Registers are
  // left at their power-up X, so one without a reset shows here.
  function automatic int unknown_bits;
    logic [104:0] word;
    int count = 0;
    word = {code, valid, busy, select, dac};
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
    set_offsets(101);
    run_search("search", SEARCH_CLOCKS);

    set_offsets(202);
    noisy = 1'b1;
    run_search("noisy search", NOISY_SEARCH_CLOCKS);
    noisy = 1'b0;

    set_offsets(303);
    run_search("second search", SEARCH_CLOCKS);

    // offsets at both ends of the DAC range
    for (int j = 0; j < 16; j++) offset_mv[j] = (j % 2 == 0) ? -23.0 : 23.0;
    run_search("range ends", SEARCH_CLOCKS);
  endtask

  // ==========================================================================
  // Interlocks
  // ==========================================================================
  task automatic cal_during_pd;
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
    follow_search("CAL during PD", SEARCH_CLOCKS);
    check_trims("CAL during PD");
  endtask

  task automatic cal_during_wake;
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
    follow_search("CAL during wake-up", SEARCH_CLOCKS);
    check_trims("CAL during wake-up");
  endtask

  task automatic pd_mid_search;
    int complete [16];
    int partial [16];
    int stopped;
    int stopped_pass;
    bit seen;

    // complete trims from one set of offsets, a part search on another
    set_offsets(606);
    run_search("before PD", SEARCH_CLOCKS);
    for (int j = 0; j < 16; j++) complete[j] = trim_of(j);

    set_offsets(707);
    for (int j = 0; j < 16; j++) partial[j] = ideal_trim(j);
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) fail("PD mid-search: BUSY never rose");
    repeat (13 + 12 * 5 + 4) @(posedge clk);
    between_edges;
    stopped = channel_of(select);
    stopped_pass = -1;
    for (int p = PASSES - 1; p >= 0; p--) if (pass_channel(p) == stopped) stopped_pass = p;
    if (stopped_pass < 1) fail("PD mid-search: no search under way");
    pd = 1'b1;
    #1;
    if (busy !== 1'b0) fail("PD mid-search: BUSY still high");
    if (select !== '0) fail("PD mid-search: a tap pair still selected");

    for (int k = 0; k < 12; k++) begin
      for (int j = 0; j < 16; j++) begin
        bit written = 1'b0;
        int expected;
        for (int p = 0; p < stopped_pass; p++) written |= pass_channel(p) == j;
        expected = written ? partial[j] : complete[j];
        if (trim_of(j) != expected)
          fail($sformatf("PD mid-search: trim %0d = %0d, expected %0d (stopped at %0d)",
                         j, trim_of(j), expected, stopped));
      end
      after_edge;
    end

    // the aborted search must not resume on release
    release_and_wake("PD mid-search");
    expect_idle("after PD mid-search", 1, 40);
  endtask

  task automatic reset_mid_search;
    bit seen;
    set_offsets(808);
    pulse_cal;
    wait_busy(START_CLOCKS, seen);
    if (!seen) fail("RST_N mid-search: BUSY never rose");
    repeat (50) @(posedge clk);
    between_edges;
    rst_n = 1'b0;
    #1;
    if (busy !== 1'b0) fail("RST_N mid-search: BUSY still high");
    if (select !== '0) fail("RST_N mid-search: a tap pair still selected");
    if (valid !== 1'b0) fail("RST_N mid-search: VALID high");
    if (code !== '0) fail("RST_N mid-search: code not cleared");
    for (int j = 0; j < 16; j++)
      if (trim_of(j) != 16) fail($sformatf("RST_N mid-search: trim %0d = %0d", j, trim_of(j)));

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
    run_search("search after RST_N", SEARCH_CLOCKS);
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
    cal_during_pd;
    cal_during_wake;
    pd_mid_search;
    reset_mid_search;
    finish;
  end

endmodule
