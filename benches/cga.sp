* cga block testbench: gain, bandwidth, linearity and start-up of the replica loop
.include spice/detector_coupling.spice

.param amp=1m tramp=1u

* supply ramps for the start-up run
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
ibias 0 ib dc 5u pwl(0 0 {tramp} 5u)

* differential source, 500 ohm and 1 pF per side
vip gp 0 dc 0 ac 1 sin(0 {amp} 10meg)
ein gn 0 gp 0 -1
rsp gp srcp 500
rsn gn srcn 500
csp srcp 0 1p
csn srcn 0 1p
xcin srcp srcn inp inn vb 0 coupling

* replica loop closed as in the receiver; the stability testbench breaks it for its margin
xdut inp inn outp outn vb ib loop loop vdd 0 cga

* output pin load, wire and both detector couplings per side
cpinp outp 0 0.5p
cpinn outn 0 0.5p
cwp outp 0 30f
cwn outn 0 30f
xpk outp outn pkp pkn vcm 0 detector_coupling
xask outp outn askp askn vcm 0 coupling
vcm vcm 0 0.65
cpkp pkp 0 50f
cpkn pkn 0 50f
caskp askp 0 50f
caskn askn 0 50f

* the replica loop has an off state, so the operating point starts near the one the start-up run reaches
.nodeset v(loop)=0.34 v(xdut.dout)=0.76

* differential probes
edin din 0 inp inn 1
edout dout 0 outp outn 1
edrep drep 0 xdut.or2 xdut.or1 1
edref dref 0 xdut.rh xdut.rl 1
berr err 0 v=abs(v(drep)-v(dref))

.control
set num_threads=1
set noaskquit

* operating point and replica balance
op
let idd_op = -i(vdd)*1e6
let replica_mv = v(drep)*1000
let target_mv = v(dref)*1000
echo "vb_v = $&v(vb)"
echo "out_cm_v = $&v(outp)"
echo "loop_v = $&v(loop)"
echo "replica_step_mv = $&replica_mv"
echo "reference_step_mv = $&target_mv"
echo "idd_op_ua = $&idd_op"

* gain and bandwidth with the loop closed
ac dec 50 100k 1g
let gdb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac g10 find gdb at=10meg
meas ac glow find gdb at=1meg
meas ac gpeak max gdb
let g3 = gpeak - 3
meas ac f3db when gdb=g3 fall=last
let bw_mhz = f3db/1e6
echo "gain_db_1mhz = $&glow"
echo "gain_db_10mhz = $&g10"
echo "bw_mhz = $&bw_mhz"
let gmag10 = 10^(g10/20)
set gsig = "$&gmag10"

* start-up from a supply ramp
tran 5n 6u
meas tran tsettle when v(err)=1m fall=last
meas tran idd avg i(vdd) from=5u to=6u
let idd_ua = -idd*1e6
let settle_us = tsettle*1e6
echo "startup_settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"

* linearity at 150 and 300 mV peak differential out, drive refined once
foreach outpk 0.01 0.15 0.3
  let drive = $outpk/$gsig/2
  set dv = "$&drive"
  alterparam amp=$dv
  alterparam tramp=1n
  reset
  tran 1n 4u
  meas tran outpp pp v(dout) from=3u to=4u
  let drive = $dv*$outpk/(outpp/2)
  set dv = "$&drive"
  alterparam amp=$dv
  reset
  tran 1n 4u
  meas tran inpp pp v(din) from=3u to=4u
  meas tran outpp pp v(dout) from=3u to=4u
  let gl = outpp/inpp
  let gldb = db(gl)
  let opk = outpp/2*1000
  echo "large_gain_db_out$outpk = $&gldb"
  echo "large_out_mvpk_out$outpk = $&opk"
  destroy all
end
.endc
.end
