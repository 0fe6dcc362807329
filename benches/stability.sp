* stability: loop gains of the CGA replica loop and of the peak detector, each broken at a pin
.include spice/wireloads.spice
.include benches/limgm_load.spice
* The rectifier is held by a sink on vpk, in addition to its own bleed. At 150 mV a carrier peak
* charges at about 0.3 uA (conduction), and the full charge current is 0.5 to 0.77 uA over the
* corners, so the slew point is 0.45 uA, 90 % of the smallest.
.param conduction = 0.3u

vsup vdd 0 {vdd}
vvcm vcm 0 0.65
iib1 0 ib1 5u
iib2 0 ib2 5u

* CGA, replica loop broken between loopo and loopi
xcga v3p v3n outp outn vb3 ib1 loopo loopi vdd 0 cga
rv3p v3p vb3 200k
rv3n v3n vb3 200k
coutp outp 0 0.6p
coutn outn 0 0.6p
lcga loopo loopi 1g
ccga loopi injcga 1
vinjcga injcga 0 dc 0 ac 1

* peak detector at 150 mV of differential input, its rectifier held by a sink on vpk
vpkp pkp 0 0.725
vpkn pkn 0 0.575
xpk pkp pkn vcm vpk vfb ib2 vdd 0 peakdet
isink vpk 0 {conduction}
xwire vpk 0 wire_signal

* LimGm loads vpk as in the receiver
vvset vset 0 0.80
xload vpk vset limgm_load

* loop broken at vfb: the DC level comes through a 1 Gohm, 1 F low-pass and a unity buffer.
* A 1 GH series inductor here left the matrix so badly scaled that the loop gain above 5 MHz was noise.
rlp vpk mlp 1g
clp mlp 0 1
evfb vfb injpk mlp 0 1
vinjpk injpk 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let cga = -v(loopo) / v(loopi)
let cga_re = real(cga)
let cga_im = imag(cga)
let pk = -v(vpk) / v(vfb)
let pk_re = real(pk)
let pk_im = imag(pk)
wrdata stability_cga.dat cga_re cga_im
wrdata stability_conduction.dat pk_re pk_im
alter isink dc = 0.45u
ac dec 40 1k 10g
let pk = -v(vpk) / v(vfb)
let pk_re = real(pk)
let pk_im = imag(pk)
wrdata stability_slew.dat pk_re pk_im
.endc
.end
