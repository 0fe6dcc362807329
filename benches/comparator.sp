Surga comparator testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vth=0.71 step=0.036

vdd vdd 0 {vdd}
iib vdd ib 5u
vth vth_src 0 {vth}
rth vth_src vth 10k

* slow triangle through both trip points, then steps of 36 mV either side of vth
vin inp 0 pwl(0 {vth - 0.03} 100u {vth + 0.03} 200u {vth - 0.03} 201u {vth - step} 220u {vth - step} 220.001u {vth + step} 230u {vth + step} 230.001u {vth - step} 240u {vth - step})

xcmp inp vth data ib vdd 0 comparator
xload load data vdd 0 sg13g2_inv_1

* a second copy with both inputs at vth, for the headroom of its input pair and tails
vdd_level vdd_level 0 {vdd}
iib_level vdd_level ib_level 5u
vlevel level 0 {vth}
xlevel level level data_level ib_level vdd_level 0 comparator
xload_level load_level data_level vdd_level 0 sg13g2_inv_1

.control
set num_threads=1

* saturation margin at the threshold level
op
let tail_margin = @n.xlevel.xmn2.nsg13_lv_nmos[vds] - @n.xlevel.xmn2.nsg13_lv_nmos[vdss]
let other = @n.xlevel.xmn3.nsg13_lv_nmos[vds] - @n.xlevel.xmn3.nsg13_lv_nmos[vdss]
if other < tail_margin
  let tail_margin = other
end
let tail_margin = 1000 * tail_margin
let input_margin = @n.xlevel.xmn4.nsg13_lv_nmos[vds] - @n.xlevel.xmn4.nsg13_lv_nmos[vdss]
let other = @n.xlevel.xmn5.nsg13_lv_nmos[vds] - @n.xlevel.xmn5.nsg13_lv_nmos[vdss]
if other < input_margin
  let input_margin = other
end
let input_margin = 1000 * input_margin
echo "tail_margin_mv = $&tail_margin"
echo "input_margin_mv = $&input_margin"

save v(inp) v(data) v(vdd) i(vdd)
tran 2n 240u

* trip points on the triangle, delays on the steps
let half = 0.5 * v(vdd)[0]
let upper = 0
let lower = 0
let rise_time = 0
let fall_time = 0
let idle_low = 0
let idle_high = 0
meas tran upper find v(inp) when v(data)=half rise=1 from=1u to=200u
meas tran lower find v(inp) when v(data)=half fall=1 from=100u to=200u
meas tran rise_time when v(data)=half rise=1 from=220u to=230u
meas tran fall_time when v(data)=half fall=1 from=230u to=240u
meas tran idle_low avg i(vdd) from=215u to=219u
meas tran idle_high avg i(vdd) from=225u to=229u

if upper > 0
  if lower > 0
    let hysteresis = 1000 * (upper - lower)
    echo "hyst_mv = $&hysteresis"
    let center = 1000 * (0.5 * (upper + lower) - 0.71)
    echo "center_mv = $&center"
  end
end

* the steps start 0.5 ns into their 1 ns edges
if rise_time > 220u
  if fall_time > 230u
    let delay_rise = (rise_time - 220.0005u) * 1e6
    let delay_fall = (fall_time - 230.0005u) * 1e6
    let delay = delay_rise
    if delay_fall > delay_rise
      let delay = delay_fall
    end
    echo "delay_us = $&delay"
    echo "delay_rise_us = $&delay_rise"
    echo "delay_fall_us = $&delay_fall"
  end
end

if idle_low < 0
  if idle_high < 0
    let supply = -1e6 * idle_low
    if idle_high < idle_low
      let supply = -1e6 * idle_high
    end
    echo "supply_ua = $&supply"
  end
end
.endc
.end
