* release: regulated at from_mv, then a 20 dB falling step at 15 us
.include benches/fixture.spice
.include benches/preset.spice
.param from_mv = 50

vsup vdd 0 {vdd}
venv env 0 pwl(0 {from_mv * 1e-3} 15u {from_mv * 1e-3} 15.02u {from_mv * 0.1e-3} 60u {from_mv * 0.1e-3})
.ic v(xdut.vst) = {vst_for(20 * log10(150 / from_mv) + 6)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 55u 0 2n
wrdata release.dat v(outp) v(outn)
.endc
.end
