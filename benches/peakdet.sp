* peakdet: 150 mV carrier at 10 MHz, hold decay after it stops

.param amp=0.15 fc=10meg tstop=5u

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc vcm 10k
ib vdd ib dc 5u

* carrier through a 500 ohm source, stopped at a zero crossing
bp sp 0 v = {amp/2} * sin(2*pi*{fc}*time) * (time < {tstop} ? 1 : 0)
bn sn 0 v = {-amp/2} * sin(2*pi*{fc}*time) * (time < {tstop} ? 1 : 0)
rsp sp cp 500
rsn sn cn 500
xcpl cp cn inp inn vcm 0 coupling

xpk inp inn vcm vpk vpk ib vdd 0 peakdet
.ic v(vpk)=0.55

.control
set num_threads=1
save v(vpk) v(vcm) v(inp) v(inn) i(vdd)
tran 0.5n 7u
let vp = v(vpk) - v(vcm)
let vin = v(inp) - v(inn)

let vpmean = -1
let inpk = -1
let vpmax_start = -1
let vpmax_end = -1
meas tran vpmean avg vp from=4u to=5u
meas tran inpk max vin from=4u to=5u
meas tran vpmax_start max vp from=0 to=4u
meas tran vpmax_end max vp from=4u to=5u
meas tran idd avg i(vdd) from=4u to=5u

if vpmean > 0 and inpk > 0
  let peak_error_pct = 100 * (vpmean / inpk - 1)
  echo "peak_error_pct = $&peak_error_pct"
end
if vpmax_start > 0 and vpmax_end > 0 and inpk > 0
  * printed raw, so a vpk still rising at the end reads negative
  let ring_pct = 100 * (vpmax_start - vpmax_end) / inpk
  echo "ring_pct = $&ring_pct"
end

* local time constant from the first 20 % of the fall
let t100 = -1
let t80 = -1
if vpmean > 0
  let lvl100 = vpmean
  let lvl80 = 0.8 * vpmean
  meas tran t100 when vp=lvl100 fall=last from=5u
  meas tran t80 when vp=lvl80 fall=last from=5u
  if t100 > 0 and t80 > t100
    let hold_tau_us = (t80 - t100) / ln(1.25) * 1e6
    echo "hold_tau_us = $&hold_tau_us"
  end
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
