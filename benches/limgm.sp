* limgm: current into the store against carrier amplitude, clamp leakage

.param fc=10meg amp=0.145

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc vcm 10k
vsetsrc vsetsrc 0 0.70
rset vsetsrc vset 10k
ibpk vdd ibpk dc 5u
iblim vdd iblim dc 5u
iptat vdd iptat dc 1u
rt2 vdd trim2 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* carrier (peak differential) through a 500 ohm source
bp sp 0 v = {amp} * 0.5 * sin(2*pi*{fc}*time)
bn sn 0 v = -v(sp)
rsp sp cp 500
rsn sn cn 500
xcpl cp cn inp inn vcm 0 coupling
xpk inp inn vcm vpk vpk ibpk vdd 0 peakdet
.ic v(vpk)=0.55

* vst held near mid-range
vst vst 0 0.66
xlim vpk vset vst vref trim0 trim1 trim2 iptat iblim la1 lb1 la2 lb2 vdd 0 limgm
xda1 la1 la1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb1 lb1 lb1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xda2 la2 la2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb2 lb2 lb2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* second copy at no signal, control pins held at a VGA diode level
vpk2 vpk2 0 0.55
vst2 vst2 0 0.66
vma1 ma1 0 0.45
vmb1 mb1 0 0.45
vma2 ma2 0 0.45
vmb2 mb2 0 0.45
iptat2 vdd iptat2 dc 1u
iblim2 vdd iblim2 dc 5u
xlim2 vpk2 vset vst2 vref2 trim0 trim1 trim2 iptat2 iblim2 ma1 mb1 ma2 mb2 vdd 0 limgm

.control
set num_threads=1

* clip currents with vpk held below and far above vset
op
let rel_na = i(vst2) * 1e9
set reltext = "$&rel_na"
alter vpk2 dc = 1.0
op
let att_na = -i(vst2) * 1e9
let rel_na = $reltext
if rel_na > 0 and att_na > 0
  let ratio = att_na / rel_na
  echo "att_na = $&att_na"
  echo "rel_na = $&rel_na"
  echo "att_rel_ratio = $&ratio"
end
set atttext = "$&att_na"
alter vpk2 dc = 0.55

* generator law, k and clamp leakage
op
let vrefv = v(vref2)
set vrefs = $&vrefv
dc vst2 0.4 1.1 0.001
let gain = 40 * log10(i(vma1) / i(vmb1))
let k = -1
let gtop = -1
meas dc gtop find gain at=$vrefs
meas dc g1 find gain at=0.64
meas dc g2 find gain at=0.68
let k = (g2 - g1) / 0.04
if gtop > 0 and k > 0
  echo "k_db_per_v = $&k"
  let gten = gtop - 10
  let vten = -1
  meas dc vten when gain=gten
  if vten > 0
    set vtens = $&vten
    meas dc iten find i(vst2) at=$vtens
    meas dc imid find i(vst2) at=0.66
    let clamp_leak_pct = 100 * (imid - iten) / imid
    echo "clamp_leak_pct = $&clamp_leak_pct"
  end
end

* one run per amplitude around the setpoint
tran 0.5n 3u
meas tran ilow avg i(vst) from=2u to=3u
set lowtext = "$&ilow"
alterparam amp = 0.155
reset
tran 0.5n 3u
meas tran imid avg i(vst) from=2u to=3u
set midtext = "$&imid"
alterparam amp = 0.165
reset
tran 0.5n 3u
meas tran ihigh avg i(vst) from=2u to=3u
let ilow = $lowtext
let imid = $midtext
if ihigh < imid and imid < ilow
  let slope = (imid - ihigh) / (20 * log10(165 / 155))
  let gm_na_per_db = slope * 1e9
  echo "gm_na_per_db = $&gm_na_per_db"
  let att_na = $atttext
  if att_na > 0
    let vlin_mv = att_na * 1e-9 / ((imid - ihigh) / 10e-3) * 1e3
    echo "vlin_mv = $&vlin_mv"
  end
end
.endc
.end
