// ---------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of bayrex_search after EN low
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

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

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  // en is low from power-up with no edge, so only the running clock clears
  // the flip-flops in the first phase.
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
  // Storage node
  // ---------------------------------------------------------------------------
  // One unit a nanosecond up and four down while discharging, so trials
  // cross the window in 40 clocks. Below the window the node rises at half
  // that rate, so cmp_lo stays low for several samples after the release.
  localparam int LOWER = 300;
  localparam int UPPER = LOWER + 1250;
  localparam int TOP   = 2000;

  int level = TOP;
  bit slow_step;

  always #1 begin
    slow_step = !slow_step;
    if (dis_lo === 1'b1 || dis_hi === 1'b1) level = (level > 4) ? level - 4 : 0;
    else if (level < TOP && (level >= LOWER || slow_step)) level = level + 1;
  end

  assign #10 cmp_lo = level >= LOWER;
  assign #10 cmp_hi = level >= UPPER;

  // ---------------------------------------------------------------------------
  // Unknown output count
  // ---------------------------------------------------------------------------
  // Sampled every 5 ns, off the clock edges, from time zero on, since en is
  // low from the start. Paused only while flip-flops are made unknown with
  // en high.
  bit watching = 1'b1;
  int samples;
  int unknown_bits;
  int first_unknown_ns = -1;

  wire [20:0] outputs = {code, lock, sel, park, park_wide, dis_lo, dis_hi, ena};

  initial begin
    #0.3;
    forever begin
      if (watching) begin
        samples = samples + 1;
        for (int b = 0; b < 21; b++)
          if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
            unknown_bits = unknown_bits + 1;
            if (first_unknown_ns < 0) first_unknown_ns = int'($realtime);
          end
      end
      #5;
    end
  end

  // ---------------------------------------------------------------------------
  // Flip-flops made unknown
  // ---------------------------------------------------------------------------
  // A forced value stays in a variable after release until the next
  // assignment, which leaves the flip-flops at X. Icarus will not force an
  // enum variable to X, so the state register keeps its value here; it starts
  // at X in the first phase.
  task automatic scramble();
    force dut.en_meta           = 1'bx;
    force dut.en_sync           = 1'bx;
    force dut.range_meta        = 1'bx;
    force dut.range_sync        = 1'bx;
    force dut.lo_pos_meta       = 1'bx;
    force dut.lo_pos            = 1'bx;
    force dut.hi_pos_meta       = 1'bx;
    force dut.hi_pos            = 1'bx;
    force dut.lo_neg_meta       = 1'bx;
    force dut.lo_neg            = 1'bx;
    force dut.hi_neg_meta       = 1'bx;
    force dut.hi_neg            = 1'bx;
    force dut.timer             = 8'bx;
    force dut.range_used        = 1'bx;
    force dut.code_q            = 3'bxxx;
    force dut.best_code         = 3'bxxx;
    force dut.best_score        = 8'bx;
    force dut.trial_score       = 8'bx;
    force dut.timeouts          = 2'bxx;
    force dut.lo_late_q         = 1'bx;
    force dut.discharge_request = 1'bx;
    force dut.lock_q            = 1'bx;
    #0.01;
    release dut.en_meta;
    release dut.en_sync;
    release dut.range_meta;
    release dut.range_sync;
    release dut.lo_pos_meta;
    release dut.lo_pos;
    release dut.hi_pos_meta;
    release dut.hi_pos;
    release dut.lo_neg_meta;
    release dut.lo_neg;
    release dut.hi_neg_meta;
    release dut.hi_neg;
    release dut.timer;
    release dut.range_used;
    release dut.code_q;
    release dut.best_code;
    release dut.best_score;
    release dut.trial_score;
    release dut.timeouts;
    release dut.lo_late_q;
    release dut.discharge_request;
    release dut.lock_q;
  endtask

  // A few flip-flops of every block must hold X for the test to mean anything
  function automatic bit flip_flops_unknown(input bit with_state);
    return dut.en_sync === 1'bx && dut.lo_neg === 1'bx && dut.code_q === 3'bxxx
           && dut.lock_q === 1'bx && dut.discharge_request === 1'bx
           && (!with_state || dut.state === 3'bxxx);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence helpers
  // ---------------------------------------------------------------------------
  int setup_errors;
  int locks;

  task automatic setup_check(input bit ok, input string name);
    if (!ok) begin
      setup_errors = setup_errors + 1;
      $display("setup failed: %s", name);
    end
  endtask

  task automatic raise_en_and_lock(input bit high);
    range_hi = high;
    #7;
    en = 1'b1;
    for (int i = 0; i < 2000 && lock !== 1'b1; i++) @(posedge clk);
    #2;
    setup_check(lock === 1'b1, $sformatf("search locks, range %0d", high));
    if (lock === 1'b1) locks = locks + 1;
  endtask

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------
  initial begin
    setup_errors = 0;
    locks        = 0;

    // power-up: every flip-flop unknown, en low, clock running
    #0.1;
    setup_check(flip_flops_unknown(1'b1), "flip-flops unknown at time zero");
    repeat (10) @(posedge clk);
    range_hi = 1'b1;
    repeat (10) @(posedge clk);
    raise_en_and_lock(1'b0);

    // en low, flip-flops made unknown, clock running
    #11;
    en = 1'b0;
    #20;
    scramble();
    setup_check(flip_flops_unknown(1'b0), "flip-flops unknown with en low");
    repeat (10) @(posedge clk);
    raise_en_and_lock(1'b1);

    // flip-flops made unknown with en high, then en low with the clock stopped
    @(negedge clk);
    clock_running = 1'b0;
    #20;
    watching = 1'b0;
    scramble();
    setup_check(flip_flops_unknown(1'b0), "flip-flops unknown before en falls");
    #5;
    en = 1'b0;
    #0.1;
    watching = 1'b1;
    #500;
    range_hi = 1'b0;
    #500;
    clock_running = 1'b1;
    repeat (5) @(posedge clk);
    raise_en_and_lock(1'b0);

    // en falls during a discharge, clock running
    en = 1'b0;
    #100;
    range_hi = 1'b1;
    #7;
    en = 1'b1;
    @(posedge dis_hi);
    #40;
    en = 1'b0;
    repeat (10) @(posedge clk);
    raise_en_and_lock(1'b1);

    // en falls in a window, then the clock stops at once
    en = 1'b0;
    #100;
    en = 1'b1;
    @(posedge dis_hi);
    @(negedge dis_hi);
    @(posedge cmp_lo);
    #200;
    setup_check(dut.state == 3'd4, "en falls inside a window");
    @(negedge clk);
    #3;
    en = 1'b0;
    @(posedge clk);
    clock_running = 1'b0;
    #1000;
    clock_running = 1'b1;
    repeat (5) @(posedge clk);
    raise_en_and_lock(1'b0);

    // en low for good, clock stopped
    en = 1'b0;
    @(negedge clk);
    clock_running = 1'b0;
    #1000;

    $display("reset_tb: %0d samples, %0d locks, %0d setup errors, first unknown at %0d ns",
             samples, locks, setup_errors, first_unknown_ns);
    if (setup_errors == 0) $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

  // Watchdog
  initial begin
    #500_000;
    $display("reset_tb: watchdog, simulation did not finish");
    $finish;
  end

endmodule
