* regulation: ones at amp_mv, from a vst preset at least 9 dB above the setpoint
.include benches/fixture.spice
.param amp_mv = 5
.param preset_mv = {amp_mv}
* a row may ask for a longer run than its amplitude needs, where the last approach is slower
.param stop_us = 0
.csparam amplitude = {amp_mv}
.csparam stopus = {stop_us}
.include benches/preset.spice

vsup vdd 0 {vdd}
venv env 0 {amp_mv * 1e-3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)

* Below 1 mV the last approach to the setpoint is slowest
if stopus > 0
  let tstop = stopus * 1e-6
  tran 2n $&tstop 0 2n
else
  if amplitude < 1
    tran 2n 26u 0 2n
  else
    tran 2n 20u 0 2n
  end
end
wrdata regulation.dat v(outp) v(outn)
.endc
.end
