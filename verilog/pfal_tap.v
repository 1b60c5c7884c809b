// pfal_tap: n-well and substrate tie, with no logic.
`timescale 1ns / 1ps

module pfal_tap ();
endmodule
