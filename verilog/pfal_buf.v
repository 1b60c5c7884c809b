// pfal_buf: dual-rail PFAL buffer, Y = A and Y_b = A_b, evaluated on the rise of its power clock.
// SETUP, HOLD and the specify block are written from lib/herecov_tt.lib and lib/herecov_ss.lib by herecov/sim/verilog_timing.py; run make lib-views.
`timescale 1ns / 1ps

module pfal_buf (A, A_b, PCK, Y, Y_b
`ifdef USE_POWER_PINS
  , VSS, VDC
`endif
);
  input A, A_b, PCK;
  output reg Y, Y_b;
`ifdef USE_POWER_PINS
  inout VSS, VDC;
`endif

  // Least time in ns that an input must be steady before the rise of PCK and after it: of each
  // pin's setup and hold, the largest that lies within its Liberty tables at tt and at ss, and of
  // those the largest over the pins.
  parameter real SETUP = 0.1625;
  parameter real HOLD = 0.1873;

  realtime rise = -1.0e9, change = -1.0e9;
  reg notifier;

  initial {Y, Y_b} = 2'bxx;

  // evaluate
  always @(posedge PCK) begin
    rise = $realtime;
    if ($realtime - change < SETUP)
      {Y, Y_b} = 2'bxx;
    else if (A === 1'b1 && A_b === 1'b0)
      {Y, Y_b} = 2'b10;
    else if (A === 1'b0 && A_b === 1'b1)
      {Y, Y_b} = 2'b01;
    else
      {Y, Y_b} = 2'bxx;
  end

  // recover to null
  always @(negedge PCK) {Y, Y_b} = 2'b00;

  // While PCK is high, an input may only return to null, and not within HOLD of the rise. A gate
  // fed from two phases back sees its input recover just as it evaluates, which this catches.
  always @(A or A_b) begin
    if (PCK === 1'b1 && ($realtime - rise < HOLD ||
        !(A === 1'b0 && A_b === 1'b0) && !(A === Y && A_b === Y_b)))
      {Y, Y_b} = 2'bxx;
    change = $realtime;
  end

  // a setup or hold violation that a simulator with timing checks finds
  always @(notifier) {Y, Y_b} = 2'bxx;

  specify
    (PCK => Y) = (0.1749, 0.0552);
    (PCK => Y_b) = (0.1778, 0.0554);
    $setuphold(posedge PCK, A, 0.1625, 0.1873, notifier);
  endspecify
endmodule
