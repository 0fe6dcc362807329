Surga limgm testbench with the 10 MHz carrier: attack-side linear range
.include spice/detector_coupling.spice

.param fc=10meg coarse=1 fine=0 start=0.15

* the peak detector on a 10 MHz carrier whose amplitude steps up by 15 mV every 0.6 us to 225 mV,
* then to 300 mV, where LimGm clips its attack, and in a second run by 5 mV every 0.6 us
* from the last coarse step that still releases
vbias3 vdd3 0 {vdd}
bibias3 0 ibias3 i = 10u * min(1, v(vdd3) / {vdd})
ribias3 ibias3 0 1meg
xbias3 ibias3 b3v1 b3v2 b3c ibpk3 iblim3 b3a b3m iptat3 vdd3 0 bias
xlb31 b3v1 b3v1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb32 b3v2 b3v2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb33 b3c b3c 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb36 b3a b3a 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb37 b3m b3m 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vcm3 vcmsource 0 0.65
rcm3 vcmsource vcm3 10k
venv1 env1 0 pwl(0 {coarse*0.090} 0.8u {coarse*0.090} 0.82u {coarse*0.105} 1.4u {coarse*0.105}
+ 1.42u {coarse*0.120} 2u {coarse*0.120} 2.02u {coarse*0.135} 2.6u {coarse*0.135}
+ 2.62u {coarse*0.150} 3.2u {coarse*0.150} 3.22u {coarse*0.165} 3.8u {coarse*0.165}
+ 3.82u {coarse*0.180} 4.4u {coarse*0.180} 4.42u {coarse*0.195} 5u {coarse*0.195}
+ 5.02u {coarse*0.210} 5.6u {coarse*0.210} 5.62u {coarse*0.225} 6.2u {coarse*0.225}
+ 6.22u {coarse*0.300} 7.4u {coarse*0.300})
venv2 env2 0 pwl(0 {fine*start} 0.8u {fine*start} 0.82u {fine*(start+0.005)}
+ 1.4u {fine*(start+0.005)} 1.42u {fine*(start+0.010)} 2u {fine*(start+0.010)}
+ 2.02u {fine*(start+0.015)} 2.6u {fine*(start+0.015)} 2.62u {fine*(start+0.020)}
+ 3.2u {fine*(start+0.020)} 3.22u {fine*(start+0.025)} 3.8u {fine*(start+0.025)}
+ 3.82u {fine*(start+0.030)} 4.4u {fine*(start+0.030)})
bcp sp3 0 v = 0.5 * (v(env1) + v(env2)) * sin(2 * pi * {fc} * time)
bcn sn3 0 v = -v(sp3)
rsp3 sp3 cp3 500
rsn3 sn3 cn3 500
xcpl3 cp3 cn3 pkp3 pkn3 vcm3 0 detector_coupling
xpk3 pkp3 pkn3 vcm3 vpk3 vpk3 ibpk3 vdd3 0 peakdet
.ic v(vpk3)=0.65
vst3 vst3 0 0.55
xlim3 vpk3 vset1 vst3 vref3 trim0 trim1 trim2 iptat3 iblim3 c3a c3b c4a c4b vdd3 0 limgm
xda3 c3a c3a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb3 c3b c3b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xda4 c4a c4a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb4 c4b c4b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1

vset1 vset1 0 0.80
rtrim2 vdd3 trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

.control
set num_threads=1
save i(vst3) v(vpk3) v(vref3) v(xlim3.vbot)

* persistent results live in the const plot and must exist before any analysis
setplot const
let failed = 0
let vcentre = 0
let att = 0
let level = vector(10)
let current = vector(10)
let fine = vector(6)
let drift = vector(6) + 1
let step = 0
let windowfail = 0

* vst3 halfway between its own clamps
op
let const.vcentre = 0.5 * (v(xlim3.vbot) + v(vref3))
setplot const
if vcentre < 0.2
  echo "limgm_carrier: clamp levels of $&vcentre V at the centre"
  let failed = 1
end

* carrier run: average current into vst3 over the last 0.3 us of each amplitude
alter vst3 dc = const.vcentre
tran 1n 7.4u
while const.step < 10
  let const.level[const.step] = 0.09 + 0.015 * const.step
  let tend = 0.8u + 0.6u * const.step
  let tbegin = tend - 0.3u
  set tbegintext = "$&tbegin"
  set tendtext = "$&tend"
  let iwindow = 1
  meas tran iwindow avg i(vst3) from=$tbegintext to=$tendtext
  if iwindow = 1
    echo "limgm: no average current in the window ending at $tendtext"
    let const.windowfail = 1
  end
  let const.current[const.step] = iwindow
  let const.step = const.step + 1
end

* attack clip with the carrier, at 300 mV. The clip engages only after node e has slewed down,
* which takes most of a microsecond at slow_cold, so two windows must agree on it.
let att = 1
let early = 1
meas tran att avg i(vst3) from=7.2u to=7.4u
meas tran early avg i(vst3) from=7.0u to=7.2u
if att = 1 or early = 1
  echo "limgm_carrier: no average current at 300 mV"
  let const.windowfail = 1
else
  if abs(att - early) > 0.02 * abs(att)
    echo "limgm_carrier: the attack clip moves from $&early to $&att A at 300 mV"
    let const.windowfail = 1
  end
end
let const.att = -att
setplot const
print level current att

* last coarse step that still releases
let crossing = -1
let index = 1
while index < 10
  if crossing < 0 and current[index - 1] > 0 and current[index] <= 0
    let crossing = index
  end
  let index = index + 1
end
let start = -1
if windowfail = 0 and crossing > 0
  let start = level[crossing - 1]
else
  echo "limgm: the carrier run does not cross from release to attack"
end

* fine steps: the crossing to 5 mV, then the slope from 5 to 15 mV above it, clear of the knee
* that the carrier ripple rounds
if start > 0 and att > 0 and failed = 0
  set starttext = "$&start"
  alterparam coarse = 0
  alterparam fine = 1
  alterparam start = $starttext
  reset
  alter vst3 dc = const.vcentre
  tran 1n 4.4u
  let const.step = 0
  while const.step < 6
    let tend = 1.4u + 0.6u * const.step
    let tmiddle = tend - 0.15u
    let tbegin = tend - 0.3u
    set tbegintext = "$&tbegin"
    set tmiddletext = "$&tmiddle"
    set tendtext = "$&tend"
    let ifirst = 1
    let isecond = 1
    meas tran ifirst avg i(vst3) from=$tbegintext to=$tmiddletext
    meas tran isecond avg i(vst3) from=$tmiddletext to=$tendtext
    if ifirst = 1 or isecond = 1
      echo "limgm: no average current in the fine window ending at $tendtext"
      let const.windowfail = 1
    end
    let const.fine[const.step] = (ifirst + isecond) / 2
    let const.drift[const.step] = abs(isecond - ifirst)
    let const.step = const.step + 1
  end
  setplot const
  print fine drift
  let first = -1
  let index = 0
  while index < 6
    if first < 0 and fine[index] <= 0
      let first = index
    end
    let index = index + 1
  end
  if windowfail = 0 and first >= 0 and first <= 2
    let slope = (fine[first + 1] - fine[first + 3]) / 0.01
    let moving = drift[first + 1]
    if drift[first + 3] > moving
      let moving = drift[first + 3]
    end
    if moving > 0.01 * att
      echo "limgm: the current still moves by $&moving A in a window used for the slope"
    else
      if slope > 0
        let vlin_mv = att / slope * 1000
        echo "vlin_mv = $&vlin_mv"
      else
        echo "limgm: the attack current does not grow above the crossing"
      end
    end
  else
    echo "limgm: the fine steps do not find the crossing within 15 mV"
  end
end
.endc
.end
