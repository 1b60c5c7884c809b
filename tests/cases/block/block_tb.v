// Drives herecov_block with four power clocks and a dual-rail pattern on D, and prints every
// output pair in the middle of every quarter.
`timescale 1ns / 1ps

module block_tb;
  parameter integer PERIOD = 40;
  parameter integer CYCLES = 8;

  // One letter per cycle, 1 for (1,0) and 0 for (0,1). D is null after the last one.
  parameter DATA = "1100";

  localparam integer BITS = $bits(DATA) / 8;

  reg [4:1] pck = 4'b0000;
  reg d = 1'b0, d_b = 1'b0;

  // inout ports take nets
  wire [4:1] clock = pck;
  wire vss = 1'b0, vdc = 1'b0;

  wire chain, chain_b, xor_y, xor_b, maj, maj_b, dcdb1, dcdb1_b, dcdb2, dcdb2_b;

  herecov_block dut (
    .D(d), .D_b(d_b),
    .CHAIN(chain), .CHAIN_b(chain_b), .XOR(xor_y), .XOR_b(xor_b),
    .MAJ(maj), .MAJ_b(maj_b), .DCDB1(dcdb1), .DCDB1_b(dcdb1_b), .DCDB2(dcdb2), .DCDB2_b(dcdb2_b),
    .PCK1(clock[1]), .PCK2(clock[2]), .PCK3(clock[3]), .PCK4(clock[4]), .VSS(vss), .VDC(vdc)
  );

  // Each trapezoid is replaced by a square wave that switches in the middle of its ramps.
  genvar k;
  for (k = 1; k <= 4; k = k + 1) begin : phase
    initial begin
      #((k - 1) * PERIOD / 4 + 3 * PERIOD / 8);
      forever begin
        pck[k] = 1'b1;
        #(PERIOD / 2) pck[k] = 1'b0;
        #(PERIOD / 2);
      end
    end
  end

  // D switches as a square wave of the phase before PCK1 would.
  integer i;
  initial begin
    for (i = 0; i < BITS; i = i + 1) begin
      #(PERIOD / 8) {d, d_b} = DATA[8 * (BITS - 1 - i) +: 8] == "1" ? 2'b10 : 2'b01;
      #(PERIOD / 2) {d, d_b} = 2'b00;
      #(3 * PERIOD / 8);
    end
  end

  // sample
  initial begin
    #(PERIOD / 8);
    forever #(PERIOD / 4)
      $strobe("sample %0d CHAIN %b%b XOR %b%b MAJ %b%b DCDB1 %b%b DCDB2 %b%b", $time,
              chain, chain_b, xor_y, xor_b, maj, maj_b, dcdb1, dcdb1_b, dcdb2, dcdb2_b);
  end

  initial #(CYCLES * PERIOD) $finish;
endmodule
