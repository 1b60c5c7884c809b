// pfal_fill: rails and n-well across a gap in a row, with no logic.
`timescale 1ns / 1ps

module pfal_fill (
`ifdef USE_POWER_PINS
  PCK, VSS, VDC
`endif
);
`ifdef USE_POWER_PINS
  inout PCK, VSS, VDC;
`endif
endmodule
