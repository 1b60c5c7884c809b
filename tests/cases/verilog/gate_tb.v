// Drives one dual-rail gate through every input vector in four-phase order and prints its
// outputs in hold and in wait. ERROR names one fault to plant in vector 1 on input pair PAIR
// (0 is A, 1 is B, 2 is C).
`timescale 1ns / 1ps

module gate_tb;
  parameter ERROR = "none";
  parameter INPUTS = 2;
  parameter PAIR = 0;

  reg pck = 0;
  reg [2:0] rail = 0, rail_b = 0;
  wire y, y_b;
  integer vector;

`ifdef MAJ3
  pfal_maj3 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .C(rail[2]), .C_b(rail_b[2]),
                 .PCK(pck), .Y(y), .Y_b(y_b));
`elsif DCDB_XOR2
  dcdb_xor2 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .PCK(pck), .Y(y), .Y_b(y_b));
`elsif BUF
  pfal_buf dut (.A(rail[0]), .A_b(rail_b[0]), .PCK(pck), .Y(y), .Y_b(y_b));
`else
  pfal_xor2 dut (.A(rail[0]), .A_b(rail_b[0]), .B(rail[1]), .B_b(rail_b[1]), .PCK(pck), .Y(y), .Y_b(y_b));
`endif

  initial begin
    // Stop on a fault we do not know or a pair the gate lacks, which would otherwise plant nothing.
    if (ERROR != "none" && ERROR != "flip" && ERROR != "early" && ERROR != "late" && ERROR != "both" &&
        ERROR != "null" && ERROR != "setup" && ERROR != "ready" || PAIR < 0 || PAIR >= INPUTS)
      $fatal(1, "no error %0s on pair %0d of %0d", ERROR, PAIR, INPUTS);

    for (vector = 0; vector < (1 << INPUTS); vector = vector + 1) begin
      // inputs while PCK is low
      rail = vector;
      rail_b = ~vector & ((1 << INPUTS) - 1);
      if (vector == 1 && ERROR == "both") {rail[PAIR], rail_b[PAIR]} = 2'b11;
      if (vector == 1 && ERROR == "null") {rail[PAIR], rail_b[PAIR]} = 2'b00;

      // the pair takes its value just inside or just outside the model's setup window
      if (vector == 1 && (ERROR == "setup" || ERROR == "ready")) begin
        {rail[PAIR], rail_b[PAIR]} = {rail_b[PAIR], rail[PAIR]};
        #(5 - dut.SETUP + (ERROR == "setup" ? 0.01 : -0.01)) {rail[PAIR], rail_b[PAIR]} = {rail_b[PAIR], rail[PAIR]};
        #(dut.SETUP + (ERROR == "setup" ? -0.01 : 0.01)) pck = 1;
      end else
        #5 pck = 1;

      // hold
      // just inside and just outside the model's hold window
      if (vector == 1 && ERROR == "early") #(dut.HOLD - 0.01) {rail[PAIR], rail_b[PAIR]} = 2'b00;
      if (vector == 1 && ERROR == "late") #(dut.HOLD + 0.01) {rail[PAIR], rail_b[PAIR]} = 2'b00;
      if (vector == 1 && ERROR == "flip") #1 {rail[PAIR], rail_b[PAIR]} = {rail_b[PAIR], rail[PAIR]};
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
