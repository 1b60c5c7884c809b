`timescale 1ns / 1ps

module pfal_chain_tb;
  parameter integer PERIOD = 40;
  parameter PHASES = "1234";

  // The driver of stage 1 takes one letter of RISE per cycle at the rise of PCK1 and one of HOLD
  // from the start of its hold quarter. 1 is (1,0), 0 is (0,1), n is null and b is both rails high.
  parameter RISE = "110010";
  parameter HOLD = "nnnnnn";

  localparam integer STAGES = $bits(PHASES) / 8;
  localparam integer CYCLES = $bits(RISE) / 8;

  reg [4:1] pck = 4'b0000;
  reg a = 1'b0, a_b = 1'b0;
  wire [STAGES:0] y, y_b;

  assign y[0] = a;
  assign y_b[0] = a_b;

  // Each trapezoid is replaced by a square wave that switches in the middle of its ramps.
  genvar k;
  for (k = 1; k <= 4; k = k + 1) begin : clock
    initial begin
      #((k - 1) * PERIOD / 4 + 3 * PERIOD / 8);
      forever begin
        pck[k] = 1'b1;
        #(PERIOD / 2) pck[k] = 1'b0;
        #(PERIOD / 2);
      end
    end
  end

  genvar j;
  for (j = 1; j <= STAGES; j = j + 1) begin : stage
    localparam integer PHASE = PHASES[8 * (STAGES - j) +: 8] - "0";

    pfal_buf gate (.A(y[j - 1]), .A_b(y_b[j - 1]), .PCK(pck[PHASE]), .Y(y[j]), .Y_b(y_b[j]));

    // sample mid-hold and mid-wait
    always @(posedge pck[PHASE])
      #(PERIOD / 4) $strobe("hold %0d %0d %b %b", $time, j, y[j], y_b[j]);
    always @(negedge pck[PHASE])
      #(PERIOD / 4) $strobe("wait %0d %0d %b %b", $time, j, y[j], y_b[j]);
  end

  function [1:0] rails(input [7:0] code);
    case (code)
      "1": rails = 2'b10;
      "0": rails = 2'b01;
      "n": rails = 2'b00;
      "b": rails = 2'b11;
      default: rails = 2'bxx;
    endcase
  endfunction

  // drive stage 1
  integer i;
  initial begin
    for (i = 0; i < CYCLES; i = i + 1) begin
      #(PERIOD / 8) {a, a_b} = rails(RISE[8 * (CYCLES - 1 - i) +: 8]);
      #(3 * PERIOD / 8) {a, a_b} = rails(HOLD[8 * (CYCLES - 1 - i) +: 8]);
      #(PERIOD / 2);
    end

    // Stop before PCK1 evaluates the null that follows the last value.
    #(PERIOD / 2) $finish;
  end
endmodule
