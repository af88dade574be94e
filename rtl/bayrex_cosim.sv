// ---------------------------------------------------------------------------
// bayrex_cosim.sv  ngspice d_cosim wrapper for the search logic
// ---------------------------------------------------------------------------
// d_cosim with Icarus needs a timescale and copes best with few vectors, so
// the pins are packed as below. A d_cosim instance lists the vectors in the
// order of the ports, each with its most significant bit first.
//
//   din    pin         dout     pin             dout_wide  pin
//   [0]    clk         [2:0]    code[2:0]       [2:0]      park_wide[3:1]
//   [1]    en          [3]      lock            [5:3]      ~park_wide[3:1]
//   [2]    range_hi    [9:4]    sel[6:1]
//   [3]    cmp_lo      [14:10]  park[6:2]
//   [4]    cmp_hi      [15]     dis_lo
//                      [16]     dis_hi
//                      [17]     ena
//                      [23:18]  ~sel[6:1]
//                      [28:24]  ~park[6:2]
//
// The Icarus shim keeps one 32-bit word per port, and a wider port hangs
// ngspice, so the wide-slice lines take a second output vector.
//
// The level shifters of the analog driver take both polarities, as a
// flip-flop's Q and QN would give them.
`timescale 1ns / 1ps

module bayrex_cosim (
    input  [4:0]  din,
    output [28:0] dout,
    output [5:0]  dout_wide
);

  bayrex_search search (
      .clk       (din[0]),
      .en        (din[1]),
      .range_hi  (din[2]),
      .cmp_lo    (din[3]),
      .cmp_hi    (din[4]),
      .code      (dout[2:0]),
      .lock      (dout[3]),
      .sel       (dout[9:4]),
      .park      (dout[14:10]),
      .park_wide (dout_wide[2:0]),
      .dis_lo    (dout[15]),
      .dis_hi    (dout[16]),
      .ena       (dout[17])
  );

  assign dout[23:18] = ~dout[9:4];
  assign dout[28:24] = ~dout[14:10];
  assign dout_wide[5:3] = ~dout_wide[2:0];

  // Trial figures for the ngspice log
  always @(posedge din[0])
    if (search.trial_done) begin
      $display("score%0d = %0d", search.trial_count, search.trial_score);
      if (search.trial_last) $display("timeouts = %0d", search.timeouts);
    end

endmodule
