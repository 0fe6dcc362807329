* rise_wake: from_mv from the end of a 1 us supply ramp, then a 20 dB rising step at 10 us,
* 9 us after the ramp, while the acquisition window after power-up may still be open
.include benches/fixture.spice
.param from_mv = 5

vsup vdd 0 pwl(0 0 1u {vdd})
venv env 0 pwl(0 0 1u 0 1.02u {from_mv * 1e-3} 10u {from_mv * 1e-3} 10.02u {from_mv * 10e-3} 60u {from_mv * 10e-3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 24u 0 2n
wrdata rise_wake.dat v(outp) v(outn)
.endc
.end
