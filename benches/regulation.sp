* regulation: ones at amp_mv, from the maximum-gain clamp that the operating point leaves
* 36 us covers the slowest acquisition (50 mV at slow_cold) and the approach to the setpoint after it
.include benches/fixture.spice
.param amp_mv = 5

vsup vdd 0 {vdd}
venv env 0 {amp_mv * 1e-3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 36u 0 2n
wrdata regulation.dat v(outp) v(outn)
.endc
.end
