// ---------------------------------------------------------------------------
// cosim_tb.sv  Bit order of the d_cosim wrapper's output vector
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cosim_tb;

  logic [4:0]  din = '0;
  logic [28:0] dout;
  logic [5:0]  dout_wide;

  bayrex_cosim cosim (.din, .dout, .dout_wide);

  int checks;
  int failures;

  // Expected vectors, packed field by field from the code alone
  function automatic logic [34:0] expected(input int count, input bit en);
    logic [6:1] sel;
    logic [6:2] park;
    logic [3:1] park_wide;
    for (int k = 1; k <= 6; k++) sel[k] = count == k;
    for (int k = 2; k <= 6; k++) park[k] = k > count;
    for (int k = 1; k <= 3; k++) park_wide[k] = !(count <= 3 && k <= count);
    return {~park_wide, park_wide, ~park, ~sel, en, 1'b0, 1'b0, park, sel, 1'b0, 3'(count)};
  endfunction

  task automatic check_vector(input string name, input int count, input bit en);
    logic [34:0] want;
    want = expected(count, en);
    checks = checks + 1;
    if ({dout_wide, dout} === want) $display("PASS %s", name);
    else begin
      failures = failures + 1;
      $display("FAIL %s: dout_wide %b dout %b, expected %b %b", name, dout_wide, dout,
               want[34:29], want[28:0]);
    end
  endtask

  task automatic pulse_clock();
    din[0] = 1'b1;
    #15;
    din[0] = 1'b0;
    #15;
  endtask

  initial begin
    checks   = 0;
    failures = 0;

    // en low, both ranges
    repeat (3) pulse_clock();
    #1;
    check_vector("en low, low range", 6, 1'b0);
    din[2] = 1'b1;
    #1;
    check_vector("en low, high range", 3, 1'b0);

    // en high with the clock stopped, so the code register can be written
    // directly and nothing overwrites it
    din[1] = 1'b1;
    #1;
    for (int k = 1; k <= 3; k++) begin
      cosim.search.code_q = 3'(k);
      #1;
      check_vector($sformatf("high range, code %0d", k), k, 1'b1);
    end
    din[2] = 1'b0;
    for (int k = 4; k <= 6; k++) begin
      cosim.search.code_q = 3'(k);
      #1;
      check_vector($sformatf("low range, code %0d", k), k, 1'b1);
    end

    $display("cosim_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
