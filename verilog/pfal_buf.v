// pfal_buf: dual-rail PFAL buffer, Y = A and Y_b = A_b, evaluated on the rise of its power clock.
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

  // Least time in ns that an input must stay after the rise of PCK. It stands in for the
  // characterised hold time until the specify block carries it.
  parameter real HOLD = 0.1;

  realtime rise = -1.0e9;

  initial {Y, Y_b} = 2'bxx;

  // evaluate
  always @(posedge PCK) begin
    rise = $realtime;
    if (A === 1'b1 && A_b === 1'b0)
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
  always @(A or A_b)
    if (PCK === 1'b1 && ($realtime - rise < HOLD ||
        !(A === 1'b0 && A_b === 1'b0) && !(A === Y && A_b === Y_b)))
      {Y, Y_b} = 2'bxx;
endmodule
