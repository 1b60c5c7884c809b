* pfal_tap: n-well tie to PCK and substrate tie to VSS, no devices
.SUBCKT pfal_tap PCK VSS VDC
*.PININFO PCK:B VSS:B VDC:B
.ENDS
