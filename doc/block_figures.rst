.. Written by block/report.py from a run of make block; rerun it instead of editing.

==============================================  ====================
figure                                          value
==============================================  ====================
die                                             27.84 um by 42.00 um
utilisation of PHASE1                           0.61
utilisation of PHASE2                           0.58
utilisation of PHASE3                           0.55
utilisation of PHASE4                           0.51
logic cells                                     14
taps                                            16
fillers                                         133
taps inserted by tapcell                        0 and 16 endcaps
largest device-to-tap distance                  8.64 um (ROW_6)
wire on Metal2                                  95 um
wire on Metal3                                  279 um
wire on Metal4                                  218 um
wire on Metal5                                  0 um
vias                                            195
Metal2 global-route capacity with the VDC rail  87
read step                                       0.0 s
floorplan step                                  0.0 s
power step                                      0.0 s
taps step                                       0.0 s
pins step                                       0.0 s
place step                                      0.3 s
route step                                      5.3 s
write step                                      0.0 s
==============================================  ====================
