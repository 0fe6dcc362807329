* startup: 1 us supply ramp with no signal, a 0.02 mV carrier to read the idle gain, and the gain at the clamp
.include benches/fixture.spice

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
venv env 0 pwl(0 0 16u 0 16.02u 0.02m 30u 0.02m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vsup) v(xdut.xcga.or1) v(xdut.xcga.or2) v(xdut.xcga.rh) v(xdut.xcga.rl)
tran 2n 22u 0 2n
let replica_error = v(xdut.xcga.or2) - v(xdut.xcga.or1) - v(xdut.xcga.rh) + v(xdut.xcga.rl)
wrdata startup.dat v(outp) v(outn) i(vsup) replica_error

* gain at the maximum-gain clamp, where the operating point with no signal leaves vst; the
* dc value of vsup serves this op only, the transient starts from the ramp
op
ac lin 3 10meg 10.2meg
let clamp = v(outp) - v(outn)
let clamp_re = real(clamp)
let clamp_im = imag(clamp)
wrdata startup_ac.dat clamp_re clamp_im
.endc
.end
