Surga ASK detector testbench

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm=0.65 vth=0.71 freq=10meg

vdd vdd 0 {vdd}
vref vref 0 {vcm}
vthsource vthsource 0 {vth}
rvth vthsource vth 10k

* one: 150 mV throughout
bsp_one sp_one 0 v = 0.6 + 0.075 * sin(6.283185307 * freq * time)
bsn_one sn_one 0 v = 0.6 - 0.075 * sin(6.283185307 * freq * time)
rsp_one sp_one cp_one 500
rsn_one sn_one cn_one 500
xcouple_one cp_one cn_one inp_one inn_one vcm_one 0 coupling
rvcm_one vref vcm_one 10k
iib_one vdd ib_one 5u
xdet_one inp_one inn_one vcm_one vf_one ib_one vdd 0 askdet
iic_one vdd ic_one 5u
xcmp_one vf_one vth data_one ic_one vdd 0 comparator
xinv_one load_one data_one vdd 0 sg13g2_inv_1

* zero: 37.5 mV, stepping to 150 mV at 20 us
* pwl() in a B source extrapolates past its last point, so the last point holds the amplitude
bsp_step sp_step 0 v = 0.6 + 0.5 * pwl(time, 0, 0.0375, 20u, 0.0375, 20.001u, 0.15, 1, 0.15) * sin(6.283185307 * freq * time)
bsn_step sn_step 0 v = 0.6 - 0.5 * pwl(time, 0, 0.0375, 20u, 0.0375, 20.001u, 0.15, 1, 0.15) * sin(6.283185307 * freq * time)
rsp_step sp_step cp_step 500
rsn_step sn_step cn_step 500
xcouple_step cp_step cn_step inp_step inn_step vcm_step 0 coupling
rvcm_step vref vcm_step 10k
iib_step vdd ib_step 5u
xdet_step inp_step inn_step vcm_step vf_step ib_step vdd 0 askdet
iic_step vdd ic_step 5u
xcmp_step vf_step vth data_step ic_step vdd 0 comparator
xinv_step load_step data_step vdd 0 sg13g2_inv_1

* no carrier, own supply for the idle current
vdd_idle vdd_idle 0 {vdd}
vsp_idle sp_idle 0 0.6
rsp_idle sp_idle cp_idle 500
rsn_idle sp_idle cn_idle 500
xcouple_idle cp_idle cn_idle inp_idle inn_idle vcm_idle 0 coupling
rvcm_idle vref vcm_idle 10k
iib_idle vdd_idle ib_idle 5u
xdet_idle inp_idle inn_idle vcm_idle vf_idle ib_idle vdd_idle 0 askdet
iic_idle vdd ic_idle 5u
xcmp_idle vf_idle vth data_idle ic_idle vdd 0 comparator
xinv_idle load_idle data_idle vdd 0 sg13g2_inv_1

* 10 mV of DC across the inputs, for R1 from its own current
vdd_dc vdd_dc 0 {vdd}
vp_dc inp_dc 0 {vcm + 0.005}
vn_dc inn_dc 0 {vcm - 0.005}
iib_dc vdd_dc ib_dc 5u
xdet_dc inp_dc inn_dc vref vf_dc ib_dc vdd_dc 0 askdet

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* gm R1 of the input pair at its quiescent point
op
let gm = @n.xdet_idle.xmn2.nsg13_lv_nmos[gm]
let r1_current = @n.xdet_dc.xmn2.nsg13_lv_nmos[ids] - @n.xdet_dc.xmn4.nsg13_lv_nmos[ids]
if r1_current > 0
  let r1 = (v(xdet_dc.s1) - v(xdet_dc.s2)) / r1_current
  let gm_r1 = gm * r1
  echo "gm_r1 = $&gm_r1"
end

save v(vf_one) v(vcm_one) v(vf_step) v(vcm_step) v(vf_idle) v(vcm_idle) i(vdd_idle)
tran 1n 30u
wrdata askdet.dat v(vf_one) v(vcm_one) v(vf_step) v(vcm_step)

* settled averages
let out_one = 0
let out_zero = 0
let out_step = 0
let out_idle = 0
let level_one = 0
let level_zero = 0
let level_step = 0
let level_idle = 0
let supply = 0
meas tran out_one avg v(vf_one) from=15u to=20u
meas tran level_one avg v(vcm_one) from=15u to=20u
meas tran out_zero avg v(vf_step) from=15u to=20u
meas tran level_zero avg v(vcm_step) from=15u to=20u
meas tran out_step avg v(vf_step) from=27u to=30u
meas tran level_step avg v(vcm_step) from=27u to=30u
meas tran out_idle avg v(vf_idle) from=15u to=20u
meas tran level_idle avg v(vcm_idle) from=15u to=20u
meas tran supply avg i(vdd_idle) from=15u to=20u

* offset
if out_idle > 0
  if level_idle > 0
    let offset = 1000 * (out_idle - level_idle)
    echo "offset_mv = $&offset"
  end
end

* pole from the amplitude step, 63% point
let levels = level_zero * level_step
if out_step > 0
  if out_zero > 0 and levels > 0
    let start = out_zero - level_zero
    let final = out_step - level_step
    let target = level_step + start + 0.632 * (final - start)
    let crossing = 0
    meas tran crossing when v(vf_step)=target rise=1 from=20u
    if crossing > 20u
      let pole = 1e-3 / (2 * pi * (crossing - 20u))
      echo "pole_khz = $&pole"
    end
  end
end

if supply < 0
  let current = -supply * 1e6
  echo "supply_ua = $&current"
end

* 20 MHz ripple
let ripple = 0
meas tran ripple pp v(vf_one) from=19u to=20u
if ripple > 0
  let ripple_mv = ripple * 1000
  echo "ripple_mv = $&ripple_mv"
end
.endc
.end
