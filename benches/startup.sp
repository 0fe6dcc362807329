* startup: 1 us supply ramp with no signal, then a 0.02 mV carrier to read the idle gain
.include benches/fixture.spice

vsup vdd 0 pwl(0 0 1u {vdd})
venv env 0 pwl(0 0 16u 0 16.02u 0.02m 30u 0.02m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vsup)
tran 2n 22u 0 2n
wrdata startup.dat v(outp) v(outn) i(vsup)
.endc
.end
