* pfal_fill: rails and n-well only, no devices
.SUBCKT pfal_fill PCK VSS VDC
*.PININFO PCK:B VSS:B VDC:B
.ENDS
