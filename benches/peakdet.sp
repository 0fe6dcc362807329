* peakdet: no carrier, then 150 mV at 10 MHz, then the hold decay; a second detector on a ramped supply for the power-up hold
.include spice/detector_coupling.spice
.include spice/wireloads.spice
.include benches/limgm_load.spice

.param amp=0.15 fc=10meg tstart=1u tstop=6.025u

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.65
rcm vcmsrc vcm 10k
ib vdd ib dc 5u

* carrier through a 500 ohm source
* It starts at a crest. Started from a zero crossing it leaves a net charge on the 3 pF couplings,
* and the first peaks of one sign come out 2 to 3 % larger than the settled ones. It stops at the
* zero crossing after the crest at 6 us.
bp sp 0 v = {amp/2} * cos(2*pi*{fc}*(time-{tstart})) * (time > {tstart} && time < {tstop} ? 1 : 0)
bn sn 0 v = -v(sp)
rsp sp cp 500
rsn sn cn 500
xcpl cp cn inp inn vcm 0 detector_coupling

xpk inp inn vcm vpk vpk ib vdd 0 peakdet
xwire vpk 0 wire_signal

* LimGm loads vpk as in the receiver; its supply is kept out of idd
vsetsrc vsetsrc 0 0.80
rset vsetsrc vset 10k
xload vpk vset limgm_load

* power-up copy: supply, vcm and ib ramp from zero in 1 us, no carrier
vddr vddr 0 pwl(0 0 1u {vdd})
vcmrsrc vcmrsrc 0 pwl(0 0 1u 0.65)
rcmr vcmrsrc vcmr 10k
bibr vddr ibr i = 5u * v(vddr) / {vdd}
rspr cpr 0 500
rsnr cnr 0 500
xcplr cpr cnr inpr innr vcmr 0 detector_coupling
xpkr inpr innr vcmr vpkr vpkr ibr vddr 0 peakdet
xwirer vpkr 0 wire_signal

.control
set num_threads=1
save v(vpk) v(vcm) v(inp) v(inn) v(vdd) i(vdd) v(xpkr.hold)
tran 0.5n 8u
let vp = v(vpk) - v(vcm)
let vin = v(inp) - v(inn)

* sentinels: a failed meas keeps its old value
let offset = -1
let idd = 1
let vpmean = -1
let vpfirst = -1
let vplast = -1
let inpk = -1
let vpmax_start = -1
let vpmax_end = -1
meas tran offset avg vp from=0.5u to=1u
meas tran idd avg i(vdd) from=0.5u to=1u
meas tran vpmean avg vp from=5u to=6u
meas tran vpfirst avg vp from=5u to=5.5u
meas tran vplast avg vp from=5.5u to=6u
meas tran inpk max vin from=5u to=6u
meas tran vpmax_start max vp from=1u to=5u
meas tran vpmax_end max vp from=5u to=6u

if offset > -1
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
end
if idd < 0
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end

* a level still moving in the last microsecond is not settled, so it gets no figures
if vpmean > 0 and inpk > 0 and vpfirst > 0 and vplast > 0
  let drift_pct = 100 * (vplast - vpfirst) / inpk
  if abs(drift_pct) < 0.2
    let peak_error_pct = 100 * (vpmean / inpk - 1)
    echo "peak_error_pct = $&peak_error_pct"
    if vpmax_start > 0 and vpmax_end > 0
      let ring_pct = 100 * (vpmax_start - vpmax_end) / inpk
      echo "ring_pct = $&ring_pct"
    end
  else
    echo "vpk still moving by $&drift_pct % in the last microsecond"
  end
end

* local time constant from the first 20 % of the fall
if vpmean > 0
  let t100 = -1
  let t80 = -1
  let lvl100 = vpmean
  let lvl80 = 0.8 * vpmean
  meas tran t100 when vp=lvl100 fall=1 from=6u
  meas tran t80 when vp=lvl80 fall=1 from=6u
  if t100 > 0 and t80 > t100
    let hold_tau_us = (t80 - t100) / ln(1.25) * 1e6
    echo "hold_tau_us = $&hold_tau_us"
  end
end

* power-up hold: it must be seen asserted first, then its release is timed from the end of the ramp
let hold_set = -1
let hold_off = -1
let half = 0.5 * v(vdd)[0]
meas tran hold_set when v(xpkr.hold)=half rise=1
meas tran hold_off when v(xpkr.hold)=half fall=1 from=1u
if hold_set > 0 and hold_off > hold_set
  let hold_release_us = (hold_off - 1e-6) * 1e6
  echo "hold_release_us = $&hold_release_us"
else
  echo "power-up hold never seen asserted and released"
end
.endc
.end
