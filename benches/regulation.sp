* regulation: ones at amp_mv, vst preset 6 dB above the gain it needs
.include benches/fixture.spice
.include benches/preset.spice
.param amp_mv = 5

vsup vdd 0 {vdd}
venv env 0 {amp_mv * 1e-3}
.ic v(xdut.vst) = {vst_for(20 * log10(150 / amp_mv) + 6)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 20u 0 2n
wrdata regulation.dat v(outp) v(outn)
.endc
.end
