* Surga receiver top level

.include wireloads.spice
.include vga.spice
.include core.spice
.include detector_coupling.spice

.subckt surga inp inn outp outn data vcm vset vth ibias trim0 trim1 trim2 vdd vss
xbias ibias ib_vga1 ib_vga2 ib_cga ib_pk ib_lim ib_ask ib_cmp iptat vdd vss bias

* signal path
xvga inp inn a2p a2n ictl1a ictl1b ictl2a ictl2b ib_vga1 ib_vga2 vdd vss vga
xc23 a2p a2n v3p v3n vb3 vss coupling
xcga v3p v3n outp outn vb3 ib_cga cgaloop cgaloop vdd vss cga

* gain loop
xcpk outp outn pkp pkn vcm vss detector_coupling
xcore pkp pkn vcm vset vpk vst trim0 trim1 trim2 iptat ib_pk ib_lim ictl1a ictl1b ictl2a ictl2b vdd vss core

* data path
xcask outp outn akp akn vcm vss coupling
xask akp akn vcm vfout ib_ask vdd vss askdet
xcmp vfout vth data ib_cmp vdd vss comparator

* wire loads
xw1 v3p vss wire_plate
xw2 v3n vss wire_plate
xw3 outp vss wire_signal
xw4 outn vss wire_signal
xw5 pkp vss wire_plate
xw6 pkn vss wire_plate
xw7 akp vss wire_plate
xw8 akn vss wire_plate
xw10 vfout vss wire_signal
xw12 data vss wire_signal
xw13 cgaloop vss wire_signal
xw14 ib_vga1 vss wire_bias
xw15 ib_vga2 vss wire_bias
xw16 ib_cga vss wire_bias
xw17 ib_pk vss wire_bias
xw18 ib_lim vss wire_bias
xw19 ib_ask vss wire_bias
xw20 ib_cmp vss wire_bias
xw21 iptat vss wire_bias
.ends surga
