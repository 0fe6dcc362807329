* regulation: ones at amp_mv, from the maximum-gain clamp that the operating point leaves
.include benches/fixture.spice
.param amp_mv = 5

vsup vdd 0 {vdd}
venv env 0 {amp_mv * 1e-3}

* The approach to the setpoint has a time constant of 2 to 2.5 us, and a larger input first sheds
* more gain from the clamp, so larger inputs run longer. The stop is rounded to 0.1 us, which ngspice echoes
* exactly (post.py uses the same stop time)
.csparam stop_time = {1e-7 * floor((26e-6 + 10e-6 * log10(amp_mv / 0.2) / log10(250)) / 1e-7 + 0.5)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n $&stop_time 0 2n
wrdata regulation.dat v(outp) v(outn)
.endc
.end
