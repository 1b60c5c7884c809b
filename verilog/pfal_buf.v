// pfal_buf: dual-rail PFAL buffer, Y = A and Y_b = A_b, evaluated on the rise of its power clock.
`timescale 1ns / 1ps

module pfal_buf (A, A_b, PCK, Y, Y_b);
  input A, A_b, PCK;
  output reg Y, Y_b;

  initial {Y, Y_b} = 2'bxx;

  // evaluate
  always @(posedge PCK)
    if (A === 1'b1 && A_b === 1'b0)
      {Y, Y_b} = 2'b10;
    else if (A === 1'b0 && A_b === 1'b1)
      {Y, Y_b} = 2'b01;
    else
      {Y, Y_b} = 2'bxx;

  // recover
  always @(negedge PCK) {Y, Y_b} = 2'bxx;

  // An input that leaves null or its sampled value while PCK is high fights the latch, so the
  // output is lost. This also catches a gate fed from two phases back, whose input recovers
  // while this gate evaluates.
  always @(A or A_b)
    if (PCK === 1'b1 && !(A === 1'b0 && A_b === 1'b0) && !(A === Y && A_b === Y_b))
      {Y, Y_b} = 2'bxx;
endmodule
