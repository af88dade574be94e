// ---------------------------------------------------------------------------
// bayrex_search.sv  Stage-count search with half-clock timing
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module bayrex_search (
    input  logic       clk,
    input  logic       en,
    input  logic       range_hi,
    input  logic       cmp_lo,
    input  logic       cmp_hi,
    output logic [2:0] code,
    output logic       lock,
    output logic [6:1] sel,
    output logic [6:2] park,
    output logic [3:1] park_wide,
    output logic       dis_lo,
    output logic       dis_hi,
    output logic       ena
);

  // ---------------------------------------------------------------------------
  // Limits
  // ---------------------------------------------------------------------------
  localparam logic [7:0] RANGE_FILL_CLOCKS = 8'd2;
  localparam logic [7:0] SETTLE_CLOCKS     = 8'd64;
  localparam logic [7:0] DISCHARGE_CLOCKS  = 8'd64;
  localparam logic [7:0] RECHARGE_CLOCKS   = 8'd128;
  localparam logic [7:0] WINDOW_CLOCKS     = 8'd64;
  localparam logic [7:0] WORST             = 8'd128;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    DISCHARGE,
    RECHARGE,
    WINDOW,
    SCORE,
    DONE
  } state_t;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  // Every other flip-flop is cleared by en_sync, which falls at once with en
  // and rises two clocks after it.
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // ---------------------------------------------------------------------------
  // Input synchronisers
  // ---------------------------------------------------------------------------
  logic range_meta, range_sync;
  logic lo_pos_meta, lo_pos, hi_pos_meta, hi_pos;
  logic lo_neg_meta, lo_neg, hi_neg_meta, hi_neg;

  always_ff @(posedge clk or negedge en_sync)
    if (!en_sync) begin
      range_meta   <= 1'b0;
      range_sync   <= 1'b0;
      lo_pos_meta <= 1'b0;
      lo_pos      <= 1'b0;
      hi_pos_meta <= 1'b0;
      hi_pos      <= 1'b0;
    end else begin
      range_meta   <= range_hi;
      range_sync   <= range_meta;
      lo_pos_meta <= cmp_lo;
      lo_pos      <= lo_pos_meta;
      hi_pos_meta <= cmp_hi;
      hi_pos      <= hi_pos_meta;
    end

  // Comparators are also sampled on the falling edge, so each rising clock
  // edge sees two samples half a clock apart: *_pos (older) and *_neg (newer).
  always_ff @(negedge clk or negedge en_sync)
    if (!en_sync) begin
      lo_neg_meta <= 1'b0;
      lo_neg      <= 1'b0;
      hi_neg_meta <= 1'b0;
      hi_neg      <= 1'b0;
    end else begin
      lo_neg_meta <= cmp_lo;
      lo_neg      <= lo_neg_meta;
      hi_neg_meta <= cmp_hi;
      hi_neg      <= hi_neg_meta;
    end

  // Sample pair decode
  wire lo_low  = !lo_pos && !lo_neg;
  wire lo_seen =  lo_pos ||  lo_neg;
  wire lo_late = !lo_pos;
  wire hi_seen =  hi_pos ||  hi_neg;
  wire hi_late = !hi_pos;

  // ---------------------------------------------------------------------------
  // Search state
  // ---------------------------------------------------------------------------
  state_t     state;
  logic [7:0] timer;
  logic       range_used;
  logic [2:0] code_q;
  logic [2:0] best_code;
  logic [7:0] best_score;
  logic [7:0] trial_score;
  logic [1:0] timeouts;
  logic       lo_late_q;
  logic       discharge_request;
  logic       lock_q;

  wire [2:0] largest  = range_used ? 3'd3 : 3'd6;
  wire [2:0] smallest = range_used ? 3'd1 : 3'd4;
  wire       restart  = state != START && range_sync != range_used;

  // Window length in half-clocks, clamped to WORST. A late flag marks a
  // crossing that only the newer sample of its pair saw.
  function automatic logic [7:0] window_score(input logic [7:0] clocks,
                                              input logic lo_half,
                                              input logic hi_half);
    logic [8:0] sum;
    sum = {clocks, 1'b0} + {8'd0, hi_half};
    if (sum <= {8'd0, lo_half}) return 8'd0;
    sum = sum - {8'd0, lo_half};
    return (sum >= {1'b0, WORST}) ? WORST : sum[7:0];
  endfunction

  wire [7:0] same_edge_score = window_score(8'd0, lo_late, hi_late);
  wire [7:0] window_end      = window_score(timer, lo_late_q, hi_late);
  wire       trial_better    = trial_score < best_score;

  always_ff @(posedge clk or negedge en_sync)
    if (!en_sync) begin
      state             <= START;
      timer             <= '0;
      range_used        <= 1'b0;
      code_q            <= '0;
      best_code         <= '0;
      best_score        <= WORST;
      trial_score       <= WORST;
      timeouts          <= '0;
      lo_late_q         <= 1'b0;
      discharge_request <= 1'b0;
      lock_q            <= 1'b0;
    end else if (restart) begin
      state             <= SETTLE;
      timer             <= '0;
      range_used        <= range_sync;
      code_q            <= '0;
      discharge_request <= 1'b0;
      lock_q            <= 1'b0;
    end else begin
      case (state)

        // wait for the range synchroniser to fill
        START: begin
          range_used <= range_sync;
          if (timer == RANGE_FILL_CLOCKS) begin
            timer <= '0;
            state <= SETTLE;
          end else
            timer <= timer + 8'd1;
        end

        // analog blocks settle
        SETTLE:
          if (timer == SETTLE_CLOCKS - 8'd1) begin
            code_q            <= largest;
            best_code         <= largest;
            best_score        <= WORST;
            timeouts          <= '0;
            discharge_request <= 1'b1;
            timer             <= '0;
            state             <= DISCHARGE;
          end else
            timer <= timer + 8'd1;

        // pull the storage node below the lower threshold
        DISCHARGE:
          if (lo_low) begin
            discharge_request <= 1'b0;
            timer             <= '0;
            state             <= RECHARGE;
          end else if (timer == DISCHARGE_CLOCKS - 8'd1) begin
            discharge_request <= 1'b0;
            trial_score       <= WORST;
            timeouts          <= timeouts + 2'd1;
            state             <= SCORE;
          end else
            timer <= timer + 8'd1;

        // wait for cmp_lo to rise
        RECHARGE:
          if (lo_seen && hi_seen) begin
            trial_score <= same_edge_score;
            state       <= SCORE;
          end else if (lo_seen) begin
            lo_late_q <= lo_late;
            timer     <= 8'd1;
            state     <= WINDOW;
          end else if (timer == RECHARGE_CLOCKS - 8'd1) begin
            trial_score <= WORST;
            timeouts    <= timeouts + 2'd1;
            state       <= SCORE;
          end else
            timer <= timer + 8'd1;

        // time the window up to cmp_hi
        WINDOW:
          if (hi_seen || timer == WINDOW_CLOCKS) begin
            trial_score <= hi_seen ? window_end : WORST;
            if (!hi_seen || window_end == WORST) timeouts <= timeouts + 2'd1;
            state <= SCORE;
          end else
            timer <= timer + 8'd1;

        // keep the best, then the next count or lock
        SCORE: begin
          if (trial_better) begin
            best_score <= trial_score;
            best_code  <= code_q;
          end
          if (code_q == smallest) begin
            if (!trial_better) code_q <= best_code;
            lock_q <= 1'b1;
            state  <= DONE;
          end else begin
            code_q            <= code_q - 3'd1;
            discharge_request <= 1'b1;
            timer             <= '0;
            state             <= DISCHARGE;
          end
        end

        default: ;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Trial report
  // ---------------------------------------------------------------------------
  // Read hierarchically by the cosimulation wrapper and the testbench.
  /* verilator lint_off UNUSEDSIGNAL */
  wire       trial_done  = state == SCORE && !restart;
  wire [2:0] trial_count = code_q;
  wire       trial_last  = code_q == smallest;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // With en low every output is decoded from en and the raw range_hi alone, so
  // nothing depends on a clock edge or on flip-flop state.
  function automatic logic [2:0] count_of(input logic [2:0] value, input logic high);
    if (high) return (value >= 3'd1 && value <= 3'd3) ? value : 3'd3;
    else      return (value >= 3'd4 && value <= 3'd6) ? value : 3'd6;
  endfunction

  // The raw pin also sets the range while the synchroniser fills
  wire range_out = (en && state != START) ? range_used : range_hi;

  assign code = count_of(en ? code_q : 3'd0, range_out);

  always_comb begin
    for (int k = 1; k <= 6; k++) sel[k] = code == 3'(k);
    for (int k = 2; k <= 6; k++) park[k] = 3'(k) > code;
    for (int k = 1; k <= 3; k++) park_wide[k] = !(range_out && 3'(k) <= code);
  end

  assign lock   = en & lock_q;
  assign ena    = en & !lock_q;
  assign dis_lo = en & discharge_request & cmp_lo & !range_used;
  assign dis_hi = en & discharge_request & cmp_lo &  range_used;

endmodule
