.. Written by block/report.py from a run of make block; rerun it instead of editing.

==============================================  ====================
figure                                          value
==============================================  ====================
die                                             29.76 um by 42.00 um
utilisation of PHASE1                           0.64
utilisation of PHASE2                           0.62
utilisation of PHASE3                           0.57
utilisation of PHASE4                           0.55
logic cells                                     14
taps                                            24
fillers                                         136
taps inserted by tapcell                        8 and 16 endcaps
largest device-to-tap distance                  8.88 um (ROW_6)
wire on Metal2                                  59 um
wire on Metal3                                  304 um
wire on Metal4                                  281 um
wire on Metal5                                  0 um
vias                                            201
Metal2 global-route capacity with the VDC rail  76
read step                                       0.0 s
floorplan step                                  0.0 s
power step                                      0.0 s
taps step                                       0.0 s
pins step                                       0.0 s
place step                                      0.4 s
route step                                      8.9 s
write step                                      0.0 s
==============================================  ====================
