// Drives one dual-rail gate through every input vector in four-phase order and prints its
// outputs in hold and in wait. ERROR names one fault to plant in vector 1.
`timescale 1ns / 1ps

module gate_tb;
  parameter ERROR = "none";
  parameter INPUTS = 2;

  reg pck = 0;
  reg [2:0] rail = 0, rail_b = 0;
  wire y, y_b;
  integer vector;

`ifdef MAJ3
  pfal_maj3 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .C(rail[2]), .C_b(rail_b[2]),
                 .PCK(pck), .Y(y), .Y_b(y_b));
`elsif DCDB_XOR2
  dcdb_xor2 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .PCK(pck), .Y(y), .Y_b(y_b));
`else
  pfal_xor2 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .PCK(pck), .Y(y), .Y_b(y_b));
`endif

  initial begin
    for (vector = 0; vector < (1 << INPUTS); vector = vector + 1) begin
      // inputs while PCK is low
      rail = vector;
      rail_b = ~vector & ((1 << INPUTS) - 1);
      if (vector == 1 && ERROR == "both") rail_b[0] = 1;
      #5 pck = 1;

      // hold
      if (vector == 1 && ERROR == "early") #0.09 {rail, rail_b} = 0;
      if (vector == 1 && ERROR == "late") #0.11 {rail, rail_b} = 0;
      if (vector == 1 && ERROR == "flip") #1 {rail[0], rail_b[0]} = {rail_b[0], rail[0]};
      #2 $display("hold %0d %b %b", vector, y, y_b);
      {rail, rail_b} = 0;
      #3 $display("held %0d %b %b", vector, y, y_b);

      // recover and wait
      pck = 0;
      #1 $display("wait %0d %b %b", vector, y, y_b);
    end
    $finish;
  end
endmodule
