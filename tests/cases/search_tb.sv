// ---------------------------------------------------------------------------
// search_tb.sv  Self-checking Icarus testbench for bayrex_search
// ---------------------------------------------------------------------------
`timescale 1ns / 1fs

module search_tb;

  // ---------------------------------------------------------------------------
  // Clock, 32 MHz, can be stopped
  // ---------------------------------------------------------------------------
  localparam real HALF_PERIOD = 15.625;

  logic clk = 1'b0;
  bit   clock_running = 1'b1;

  always begin
    #HALF_PERIOD;
    if (clock_running) clk = !clk;
  end

  // Counted on the falling edge so rising-edge monitors read it race-free
  int clock_count;

  always @(negedge clk) clock_count = clock_count + 1;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  logic       en       = 1'b0;
  logic       range_hi = 1'b0;
  logic       cmp_lo;
  logic       cmp_hi;
  logic [2:0] code;
  logic       lock;
  logic [6:1] sel;
  logic [6:2] park;
  logic [3:1] park_wide;
  logic       dis_lo;
  logic       dis_hi;
  logic       ena;

  bayrex_search dut (.*);

  // ---------------------------------------------------------------------------
  // Storage node model
  // ---------------------------------------------------------------------------
  // The node level rises by one unit every rate[count] model steps and falls
  // by DROP units a step while the discharge output is high. A step is
  // 1/125 of a half-clock and the window is 125 units, so a count's window
  // lasts exactly rate[count] half-clocks. Steps sit half a step off the clock
  // edges so a crossing never races a sampling edge. A rate of 0 stalls.
  // Below the window the node may be given its own rate (below_rate), so a
  // short window still follows a cmp_lo low pulse of several clocks.
  localparam real STEP       = HALF_PERIOD / 125.0;
  localparam int  LOWER      = 250;
  localparam int  UPPER      = LOWER + 125;
  localparam int  TOP        = 1000;
  localparam int  DROP       = 2;
  localparam real COMP_DELAY = 3.0;

  int level;
  int prescale;
  int rate[1:6];
  int below_rate;
  bit discharge_broken;
  int step_rate;

  initial begin
    #(STEP / 2.0);
    forever begin
      if ((dis_lo || dis_hi) && !discharge_broken)
        level = (level > DROP) ? level - DROP : 0;
      else begin
        step_rate = (below_rate != 0 && level < LOWER) ? below_rate : rate[code];
        prescale  = prescale + 1;
        if (step_rate != 0 && prescale >= step_rate) begin
          prescale = 0;
          if (level < TOP) level = level + 1;
        end
      end
      #STEP;
    end
  end

  // Both comparators get the same delay, as the real pair does
  assign #COMP_DELAY cmp_lo = level >= LOWER;
  assign #COMP_DELAY cmp_hi = level >= UPPER;

  // ---------------------------------------------------------------------------
  // Trial monitor
  // ---------------------------------------------------------------------------
  int score[1:6];
  int order[0:2];
  int trials;
  int discharges[1:6];

  int lo_rise_clocks;
  int window_clocks[1:6];

  int release_clocks;
  int since_release[1:6];

  always @(posedge cmp_lo) lo_rise_clocks = clock_count;
  always @(negedge dut.discharge_request) release_clocks = clock_count;

  always @(posedge clk)
    if (dut.trial_done) begin
      score[dut.trial_count]         = dut.trial_score;
      window_clocks[dut.trial_count] = clock_count - lo_rise_clocks;
      since_release[dut.trial_count] = clock_count - release_clocks;
      if (trials < 3) order[trials] = dut.trial_count;
      trials = trials + 1;
      $display("  score%0d = %0d", dut.trial_count, dut.trial_score);
    end

  always @(posedge dis_lo or posedge dis_hi)
    discharges[code] = discharges[code] + 1;

  // The discharge must follow cmp_lo down without waiting for a clock
  int late_releases;

  always @(negedge cmp_lo) begin
    #0.01;
    if (dis_lo || dis_hi) late_releases = late_releases + 1;
  end

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------
  int checks;
  int failures;

  task automatic check(input bit ok, input string name, input string detail);
    checks = checks + 1;
    if (ok) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic bit between(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  function automatic int largest_of(input bit high);
    return high ? 3 : 6;
  endfunction

  // Reduction XOR is X when any bit is X or Z. Used instead of $isunknown,
  // which gave wrong answers inside a function in this Icarus version.
  function automatic bit outputs_known();
    return (^{code, lock, sel, park, park_wide, dis_lo, dis_hi, ena}) !== 1'bx;
  endfunction

  // sel, park and park_wide must always match code. Codes 1 to 3 belong to the
  // high range only, so the code alone tells which range is in use.
  function automatic bit decode_consistent();
    logic [6:1] sel_expected;
    logic [6:2] park_expected;
    logic [3:1] wide_expected;
    for (int k = 1; k <= 6; k++) sel_expected[k] = code == k;
    for (int k = 2; k <= 6; k++) park_expected[k] = k > code;
    for (int k = 1; k <= 3; k++) wide_expected[k] = !(code <= 3 && k <= code);
    return sel === sel_expected && park === park_expected && park_wide === wide_expected;
  endfunction

  // Wide slices parked, by code: only the high range runs them, up to the code
  function automatic logic [3:1] wide_parked(input int count);
    case (count)
      1:       return 3'b110;
      2:       return 3'b100;
      3:       return 3'b000;
      default: return 3'b111;
    endcase
  endfunction

  int decode_errors;
  int code_seen[1:6];

  always @(negedge clk) begin
    if (!decode_consistent()) decode_errors = decode_errors + 1;
    if (code >= 1 && code <= 6) code_seen[code] = code_seen[code] + 1;
  end

  // ---------------------------------------------------------------------------
  // Search helpers
  // ---------------------------------------------------------------------------
  int en_rise_clocks;
  int first_discharge_clocks;
  int lock_clocks;

  always @(posedge dut.discharge_request)
    if (first_discharge_clocks < 0) first_discharge_clocks = clock_count - en_rise_clocks;

  task automatic set_rates(input int r1, input int r2, input int r3,
                           input int r4, input int r5, input int r6);
    rate[1] = r1; rate[2] = r2; rate[3] = r3;
    rate[4] = r4; rate[5] = r5; rate[6] = r6;
  endtask

  task automatic clear_records();
    for (int k = 1; k <= 6; k++) begin
      score[k]      = -1;
      discharges[k] = 0;
    end
    for (int k = 0; k < 3; k++) order[k] = 0;
    trials                 = 0;
    first_discharge_clocks = -1;
    lock_clocks            = -1;
  endtask

  // Reset, then raise en a few ns after a falling edge
  task automatic start_search(input bit high, input int start_level);
    en = 1'b0;
    repeat (3) @(posedge clk);
    range_hi         = high;
    level            = start_level;
    prescale         = 0;
    discharge_broken = 1'b0;
    repeat (3) @(posedge clk);
    clear_records();
    @(negedge clk);
    #3;
    en_rise_clocks = clock_count;
    en = 1'b1;
  endtask

  task automatic wait_lock(input int limit);
    for (int i = 0; i < limit && !lock; i++) @(posedge clk);
    #1;
    if (lock) lock_clocks = clock_count - en_rise_clocks;
  endtask

  // One whole search and its checks; expected scores are given largest count first
  task automatic run_search(input string name, input bit high,
                            input int expect_code, input int expect_timeouts,
                            input int score_a, input int score_b, input int score_c);
    int big;
    string detail;
    big = largest_of(high);
    start_search(high, TOP);
    wait_lock(1500);
    detail = $sformatf("code %0d lock %b timeouts %0d scores %0d %0d %0d order %0d %0d %0d",
                       code, lock, dut.timeouts, score[big], score[big-1], score[big-2],
                       order[0], order[1], order[2]);
    check(lock === 1'b1 && code == expect_code, {name, " locks"}, detail);
    check(score[big] == score_a && score[big-1] == score_b && score[big-2] == score_c,
          {name, " scores"}, detail);
    check(order[0] == big && order[1] == big - 1 && order[2] == big - 2 && trials == 3,
          {name, " trial order"}, detail);
    check(dut.timeouts == expect_timeouts, {name, " timeouts"}, detail);
    check(ena === 1'b0 && dis_lo === 1'b0 && dis_hi === 1'b0, {name, " analog off"},
          $sformatf("ena %b dis %b%b", ena, dis_hi, dis_lo));
    check(park_wide === wide_parked(expect_code), {name, " wide slices"},
          $sformatf("code %0d park_wide %b", code, park_wide));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    checks        = 0;
    failures      = 0;
    decode_errors = 0;
    late_releases = 0;
    clock_count   = 0;
    level         = TOP;
    below_rate    = 0;
    set_rates(40, 40, 40, 40, 40, 40);
    clear_records();

    // outputs at time zero, clock stopped
    clock_running = 1'b0;
    #1;
    check(outputs_known() && code == 6 && sel == 6'b100000 && park == 5'b00000
          && park_wide == 3'b111 && !lock && !ena && !dis_lo && !dis_hi,
          "reset before any clock, low range",
          $sformatf("code %b lock %b sel %b park %b park_wide %b dis %b%b ena %b",
                    code, lock, sel, park, park_wide, dis_hi, dis_lo, ena));
    range_hi = 1'b1;
    #1;
    check(outputs_known() && code == 3 && sel == 6'b000100 && park == 5'b11100
          && park_wide == 3'b000,
          "reset before any clock, high range",
          $sformatf("code %b sel %b park %b park_wide %b", code, sel, park, park_wide));
    clock_running = 1'b1;

    // fastest count in each range
    set_rates(0, 0, 0, 70, 48, 80);
    run_search("low range fastest", 1'b0, 5, 0, 80, 48, 70);
    check(between(first_discharge_clocks, 64, 72), "settle time",
          $sformatf("first discharge %0d clocks after en", first_discharge_clocks));
    set_rates(40, 70, 90, 0, 0, 0);
    run_search("high range fastest", 1'b1, 1, 0, 90, 70, 40);

    // ties keep the larger count
    set_rates(0, 0, 0, 55, 50, 50);
    run_search("tie, low range", 1'b0, 6, 0, 50, 50, 55);
    set_rates(45, 45, 70, 0, 0, 0);
    run_search("tie, high range", 1'b1, 2, 0, 70, 45, 45);

    // half a clock apart, both orders
    set_rates(0, 0, 0, 70, 61, 60);
    run_search("half clock, larger faster", 1'b0, 6, 0, 60, 61, 70);
    set_rates(0, 0, 0, 70, 60, 61);
    run_search("half clock, smaller faster", 1'b0, 5, 0, 61, 60, 70);
    set_rates(90, 40, 41, 0, 0, 0);
    run_search("half clock, high range", 1'b1, 2, 0, 41, 40, 90);

    // windows shorter than a clock, where both crossings can share a sample pair
    set_rates(2, 1, 3, 0, 0, 0);
    below_rate = 40;
    run_search("short windows", 1'b1, 2, 0, 3, 1, 2);
    below_rate = 0;

    // limits
    set_rates(0, 0, 0, 90, 60, 140);
    run_search("window limit", 1'b0, 5, 1, 128, 60, 90);
    set_rates(0, 0, 0, 130, 129, 127);
    run_search("window at the limit", 1'b0, 6, 2, 127, 128, 128);
    set_rates(0, 0, 0, 200, 200, 200);
    run_search("every window timed out, low range", 1'b0, 6, 3, 128, 128, 128);
    // 64 clocks, plus two of synchroniser and one of scoring at this model's phase
    check(window_clocks[6] == 67 && window_clocks[5] == 67 && window_clocks[4] == 67,
          "window limit duration",
          $sformatf("trials end %0d %0d %0d clocks after cmp_lo rises",
                    window_clocks[6], window_clocks[5], window_clocks[4]));
    set_rates(200, 200, 200, 0, 0, 0);
    run_search("every window timed out, high range", 1'b1, 3, 3, 128, 128, 128);

    // count 6 never recharges, so count 5 starts below the window
    set_rates(0, 0, 0, 70, 50, 0);
    run_search("recharge limit", 1'b0, 5, 1, 128, 50, 70);
    check(discharges[6] == 1 && discharges[5] == 0,
          "no discharge when already below the window",
          $sformatf("discharges at 6: %0d, at 5: %0d", discharges[6], discharges[5]));
    // 128 clocks plus one for scoring
    check(since_release[6] == 129, "recharge limit duration",
          $sformatf("trial ends %0d clocks after the release", since_release[6]));

    // discharge switch does nothing
    set_rates(40, 40, 40, 0, 0, 0);
    start_search(1'b1, TOP);
    discharge_broken = 1'b1;
    wait_lock(1500);
    check(lock === 1'b1 && code == 3 && dut.timeouts == 3
          && score[3] == 128 && score[2] == 128 && score[1] == 128,
          "discharge limit",
          $sformatf("code %0d lock %b timeouts %0d", code, lock, dut.timeouts));
    check(between(lock_clocks, 64 + 3 * 64, 64 + 3 * 68),
          "discharge limit duration", $sformatf("lock after %0d clocks", lock_clocks));
    discharge_broken = 1'b0;

    // range change during the trials restarts in the new range
    set_rates(40, 70, 90, 70, 48, 80);
    start_search(1'b0, TOP);
    repeat (200) @(posedge clk);
    #2;
    range_hi = 1'b1;
    clear_records();
    begin
      int change_clocks;
      change_clocks = clock_count;
      wait_lock(1500);
      check(lock === 1'b1 && code == 1 && order[0] == 3 && order[1] == 2 && order[2] == 1
            && trials == 3 && score[1] == 40,
            "range change restarts",
            $sformatf("code %0d lock %b trials %0d order %0d %0d %0d", code, lock, trials,
                      order[0], order[1], order[2]));
      check(clock_count - change_clocks >= 64, "range change settles again",
            $sformatf("lock %0d clocks after the change", clock_count - change_clocks));
    end

    // range change after lock
    #2;
    range_hi = 1'b0;
    clear_records();
    repeat (4) @(posedge clk);
    #1;
    check(!lock && ena && code == 6, "range change after lock drops lock",
          $sformatf("lock %b ena %b code %0d", lock, ena, code));
    wait_lock(1500);
    check(lock === 1'b1 && code == 5, "range change after lock searches again",
          $sformatf("code %0d lock %b", code, lock));

    // invalid internal codes, written straight into the code register
    begin
      logic [2:0] bad_low[5];
      logic [2:0] bad_high[5];
      logic [2:0] saved;
      bit ok;
      bad_low  = '{3'd0, 3'd1, 3'd2, 3'd3, 3'd7};
      bad_high = '{3'd0, 3'd4, 3'd5, 3'd6, 3'd7};
      ok = 1'b1;
      saved = dut.code_q;
      for (int i = 0; i < 5; i++) begin
        dut.code_q = bad_low[i];
        #1;
        if (code != 6 || !decode_consistent()) ok = 1'b0;
      end
      check(ok, "invalid codes, low range", $sformatf("code %0d", code));

      ok = 1'b1;
      for (int k = 4; k <= 6; k++) begin
        dut.code_q = 3'(k);
        #1;
        if (code != k || park_wide !== wide_parked(k)) ok = 1'b0;
      end
      check(ok, "every low-range code parks every wide slice",
            $sformatf("code %0d park_wide %b", code, park_wide));
      dut.code_q = saved;
      #1;
      check(code == 5, "low-range code restored", $sformatf("code %0d", code));

      set_rates(40, 70, 90, 0, 0, 0);
      start_search(1'b1, TOP);
      wait_lock(1500);
      ok = 1'b1;
      saved = dut.code_q;
      for (int i = 0; i < 5; i++) begin
        dut.code_q = bad_high[i];
        #1;
        if (code != 3 || !decode_consistent()) ok = 1'b0;
      end
      check(ok, "invalid codes, high range", $sformatf("code %0d", code));

      ok = 1'b1;
      for (int k = 1; k <= 3; k++) begin
        dut.code_q = 3'(k);
        #1;
        if (code != k || park_wide !== wide_parked(k)) ok = 1'b0;
      end
      check(ok, "every high-range code runs wide slices up to the code",
            $sformatf("code %0d park_wide %b", code, park_wide));
      dut.code_q = saved;
      #1;
      check(code == 1, "high-range code restored", $sformatf("code %0d", code));
    end

    // en low with the clock stopped, in the middle of a discharge
    set_rates(0, 0, 0, 70, 48, 80);
    start_search(1'b0, TOP);
    @(posedge dis_lo);
    #5;
    clock_running = 1'b0;
    #40;
    check(dis_lo === 1'b1 && ena === 1'b1, "discharge held before en falls",
          $sformatf("dis_lo %b ena %b", dis_lo, ena));
    level = TOP;
    en = 1'b0;
    #0.5;
    check(outputs_known() && !lock && !ena && !dis_lo && !dis_hi && code == 6
          && park_wide == 3'b111,
          "en low with clock stopped",
          $sformatf("code %b lock %b dis %b%b ena %b park_wide %b",
                    code, lock, dis_hi, dis_lo, ena, park_wide));
    check(dut.en_sync === 1'b0 && dut.discharge_request === 1'b0 && dut.lock_q === 1'b0
          && dut.code_q === 3'd0 && dut.timer === 8'd0,
          "en low clears the flip-flops", "state left behind");
    range_hi = 1'b1;
    #0.5;
    check(outputs_known() && code == 3 && sel == 6'b000100 && park_wide == 3'b000,
          "raw range with en low", $sformatf("code %0d park_wide %b", code, park_wide));
    range_hi = 1'b0;
    #0.5;
    check(outputs_known() && code == 6 && park_wide == 3'b111,
          "raw range back to low with en low",
          $sformatf("code %0d park_wide %b", code, park_wide));
    clock_running = 1'b1;

    // en low after lock, clock stopped
    set_rates(40, 70, 90, 0, 0, 0);
    start_search(1'b1, TOP);
    wait_lock(1500);
    @(negedge clk);
    clock_running = 1'b0;
    #10;
    check(code == 1 && park_wide == 3'b110, "wide slices before en falls",
          $sformatf("code %0d park_wide %b", code, park_wide));
    en = 1'b0;
    #0.5;
    check(outputs_known() && !lock && !ena && code == 3 && park_wide == 3'b000,
          "en low after lock",
          $sformatf("code %0d lock %b ena %b park_wide %b", code, lock, ena, park_wide));
    clock_running = 1'b1;

    check(late_releases == 0, "discharge released by cmp_lo at once",
          $sformatf("%0d late releases", late_releases));
    check(decode_errors == 0, "sel, park and park_wide match code",
          $sformatf("%0d mismatches", decode_errors));
    check(code_seen[1] > 0 && code_seen[2] > 0 && code_seen[3] > 0
          && code_seen[4] > 0 && code_seen[5] > 0 && code_seen[6] > 0,
          "every code decoded while running",
          $sformatf("clocks at codes 1 to 6: %0d %0d %0d %0d %0d %0d", code_seen[1],
                    code_seen[2], code_seen[3], code_seen[4], code_seen[5], code_seen[6]));

    $display("search_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // Watchdog
  initial begin
    #2_000_000;
    $display("FAIL watchdog: simulation did not finish");
    $display("search_tb: %0d checks, %0d failures", checks, failures + 1);
    $finish;
  end

endmodule
