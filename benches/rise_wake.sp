* rise_wake: from_mv from the end of a 1 us supply ramp, then a 20 dB rising step at step_us,
* counted from the start of the ramp, once the output is regulated from power-up (within the
* +/-2 dB of the regulation row), with the acquisition window after power-up open or closed
.include benches/fixture.spice
.param from_mv = 5
.param step_us = 10
.csparam stop = {step_us * 1e-6 + 14e-6}

vsup vdd 0 pwl(0 0 1u {vdd})
venv env 0 pwl(0 0 1u 0 1.02u {from_mv * 1e-3} {step_us * 1e-6} {from_mv * 1e-3} {step_us * 1e-6 + 20e-9} {from_mv * 10e-3} 60u {from_mv * 10e-3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n $&stop 0 2n
wrdata rise_wake.dat v(outp) v(outn)
.endc
.end
