// pfal_tap: n-well and substrate tie, with no logic.
`timescale 1ns / 1ps

module pfal_tap (
`ifdef USE_POWER_PINS
  PCK, VSS, VDC
`endif
);
`ifdef USE_POWER_PINS
  inout PCK, VSS, VDC;
`endif
endmodule
