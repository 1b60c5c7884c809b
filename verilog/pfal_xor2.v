// pfal_xor2: dual-rail PFAL exclusive OR, Y = A ^ B and Y_b its complement, evaluated on the rise of its power clock.
// SETUP, HOLD and the specify block are written from lib/herecov_tt.lib and lib/herecov_ss.lib by herecov/sim/verilog_timing.py; run make lib-views.
`timescale 1ns / 1ps

module pfal_xor2 (A, A_b, B, B_b, PCK, Y, Y_b
`ifdef USE_POWER_PINS
  , VSS, VDC
`endif
);
  input A, A_b, B, B_b, PCK;
  output reg Y, Y_b;
`ifdef USE_POWER_PINS
  inout VSS, VDC;
`endif

  // Least time in ns that an input must be steady before the rise of PCK and after it: of each
  // pin's setup and hold, the largest that lies within its Liberty tables at tt and at ss, and of
  // those the largest over the pins.
  parameter real SETUP = 0.1727;
  parameter real HOLD = 0.1757;

  realtime rise = -1.0e9, change = -1.0e9;
  reg notifier;
  reg [1:0] a_seen = 2'bxx, b_seen = 2'bxx;

  initial {Y, Y_b} = 2'bxx;

  // evaluate
  always @(posedge PCK) begin
    rise = $realtime;
    a_seen = {A, A_b};
    b_seen = {B, B_b};
    if ($realtime - change < SETUP)
      {Y, Y_b} = 2'bxx;
    else if ((a_seen === 2'b10 || a_seen === 2'b01) && (b_seen === 2'b10 || b_seen === 2'b01))
      {Y, Y_b} = (A ^ B) ? 2'b10 : 2'b01;
    else
      {Y, Y_b} = 2'bxx;
  end

  // recover to null
  always @(negedge PCK) {Y, Y_b} = 2'b00;

  // While PCK is high, each input pair may only return to null, and not within HOLD of the rise.
  always @(A or A_b or B or B_b) begin
    if (PCK === 1'b1 && ($realtime - rise < HOLD ||
        {A, A_b} !== 2'b00 && {A, A_b} !== a_seen ||
        {B, B_b} !== 2'b00 && {B, B_b} !== b_seen))
      {Y, Y_b} = 2'bxx;
    change = $realtime;
  end

  // a setup or hold violation that a simulator with timing checks finds
  always @(notifier) {Y, Y_b} = 2'bxx;

  specify
    (PCK => Y) = (0.4523, 0.1723);
    (PCK => Y_b) = (0.4436, 0.1692);
    $setuphold(posedge PCK, A, 0.1422, 0.1095, notifier);
    $setuphold(posedge PCK, B, 0.1727, 0.1757, notifier);
  endspecify
endmodule
