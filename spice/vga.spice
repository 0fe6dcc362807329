* Two VGA stages with their couplings

.subckt vga inp inn outp outn ictl1a ictl1b ictl2a ictl2b ib1 ib2 vdd vss
xcin inp inn v1p v1n vb1 vss coupling
xvga1 v1p v1n a1p a1n vb1 ictl1a ictl1b ib1 vdd vss vga_stage
xc12 a1p a1n v2p v2n vb2 vss coupling
xvga2 v2p v2n outp outn vb2 ictl2a ictl2b ib2 vdd vss vga_stage

* wire loads
xw1 v1p vss wire_plate
xw2 v1n vss wire_plate
xw3 a1p vss wire_signal
xw4 a1n vss wire_signal
xw5 v2p vss wire_plate
xw6 v2n vss wire_plate
xw7 outp vss wire_signal
xw8 outn vss wire_signal
xw9 ictl1a vss wire_bias
xw10 ictl1b vss wire_bias
xw11 ictl2a vss wire_bias
xw12 ictl2b vss wire_bias
.ends vga
