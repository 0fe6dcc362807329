* mismatch: setpoint from the zero crossing of LimGm's average current
.include spice/detector_coupling.spice

.param fc=10meg

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.65
rcm vcmsrc vcm 10k
vsetsrc vsetsrc 0 0.80
rset vsetsrc vset 10k
ibpk vdd ibpk dc 5u
iblim vdd iblim dc 5u
iptat vdd iptat dc 1u
rt2 vdd trim2 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* slow amplitude ramp through the setpoint, -1.5 to +2.0 dB
bp sp 0 v = pwl(time, 0, 0.126, 2u, 0.126, 26u, 0.189) * 0.5 * sin(2*pi*{fc}*time)
bn sn 0 v = -v(sp)
rsp sp cp 500
rsn sn cn 500
xcpl cp cn inp inn vcm 0 detector_coupling
xpk inp inn vcm vpk vpk ibpk vdd 0 peakdet
.ic v(vpk)=0.65

* vst held between the clamps, so neither clamp adds to the current read
bmid vstmid 0 v = 0.5 * (v(xlim.vtop) + v(xlim.vbot))
vst vst vstmid 0
xlim vpk vset vst vref trim0 trim1 trim2 iptat iblim la1 lb1 la2 lb2 vdd 0 limgm
xda1 la1 la1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb1 lb1 lb1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xda2 la2 la2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb2 lb2 lb2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* current into vst averaged over the ripple (0.5 us)
fav 0 avg vst 1
rav avg 0 1meg
cav avg 0 0.5p

.control
set num_threads=1
save v(avg) v(vpk)
* 2 ns steps as in the receiver runs; 1 ns put sample 1 0.015 dB lower
* The run ends once 20 nA of attack, about three release currents, show the crossing passed
stop when v(avg) < -0.02
tran 1n 26u 0 2n
let tcross = -1
meas tran tcross when v(avg)=0 fall=last from=3u
if tcross > 3e-6
  let acr = 0.126 + (tcross - 2e-6) * 0.063 / 24e-6
  let error_db = abs(20 * log10(acr / 0.15))
  echo "error_db = $&error_db"
end
.endc
.end
