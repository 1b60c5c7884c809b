.. Written by block/report.py from a run of make block; rerun it instead of editing.

==============================================  ====================
figure                                          value
==============================================  ====================
die                                             80.16 um by 42.00 um
utilisation of PHASE1                           0.57
utilisation of PHASE2                           0.37
utilisation of PHASE3                           0.24
utilisation of PHASE4                           0.23
logic cells                                     39
taps                                            36
fillers                                         759
taps inserted by tapcell                        20 and 16 endcaps
largest device-to-tap distance                  17.76 um (ROW_4)
wire on Metal2                                  154 um
wire on Metal3                                  637 um
wire on Metal4                                  56 um
wire on Metal5                                  0 um
vias                                            370
Metal2 global-route capacity with the VDC rail  75
read step                                       0.0 s
floorplan step                                  0.1 s
power step                                      0.0 s
taps step                                       0.0 s
pins step                                       0.0 s
place step                                      0.0 s
route step                                      6.9 s
write step                                      0.0 s
==============================================  ====================
