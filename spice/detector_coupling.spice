* Peak detector coupling: two coupling units in parallel
* By the capacitive divider with the detector's 0.29 pF inputs and the plate wires, one 3 pF unit
* loses about 0.9 dB and two about 0.5 dB. The loop holds the detector's input at the setpoint,
* so this loss lifts the output.

.subckt detector_coupling inp inn outp outn vb vss
xunit1 inp inn outp outn vb vss coupling
xunit2 inp inn outp outn vb vss coupling
.ends detector_coupling
