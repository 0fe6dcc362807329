* rise: acquired at from_mv from a vst preset at least 9 dB above the setpoint, with LimGm's
* acquisition window open as at power-up, then a 20 dB rising step at 14 us
.include benches/fixture.spice
.param from_mv = 5
.param preset_mv = {from_mv}
.include benches/preset.spice

* the window capacitor and the window's arm capacitor are held at vss until 0.1 us, through the
* same gate as vst, so the window opens and acts as at power-up, and the step meets whatever it
* leaves open once the receiver is regulated
swindow xdut.xcore.xlimgm.tmr 0 presetgate 0 presetswitch
swindowarm xdut.xcore.xlimgm.ac 0 presetgate 0 presetswitch

vsup vdd 0 {vdd}
venv env 0 pwl(0 {from_mv * 1e-3} 14u {from_mv * 1e-3} 14.02u {from_mv * 10e-3} 60u {from_mv * 10e-3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn)
tran 2n 28u 0 2n
wrdata rise.dat v(outp) v(outn)
.endc
.end
