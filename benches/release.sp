* release: acquired at from_mv from the maximum-gain clamp, then a 20 dB falling step at 26 us
.include benches/fixture.spice
.param from_mv = 50

vsup vdd 0 {vdd}
venv env 0 pwl(0 {from_mv * 1e-3} 26u {from_mv * 1e-3} 26.02u {from_mv * 0.1e-3} 60u {from_mv * 0.1e-3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 50u 0 2n
wrdata release.dat v(outp) v(outn)
.endc
.end
