// pfal_fill: rails and n-well across a gap in a row, with no logic.
`timescale 1ns / 1ps

module pfal_fill (
`ifdef USE_POWER_PINS
    inout PCK,
    inout VSS,
    inout VDC
`endif
);
endmodule
