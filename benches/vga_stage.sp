* vga_stage block testbench: gain against x, bandwidth, noise, compression, supply current

.param x=0 amp=1m


* supply, dut and load stage on separate sources
vdut vdd_dut 0 {vdd}
vload vdd_load 0 {vdd}

* differential source, 500 ohm and 1 pF per side
vip gp 0 dc 0 ac 1 sin(0 {amp} 10meg)
ein gn 0 gp 0 -1
rsp gp srcp 500
rsn gn srcn 500
csp srcp 0 1p
csn srcn 0 1p

* stage under test
xcin srcp srcn inp inn vb 0 coupling
xdut inp inn outp outn vb ictla ictlb ib vdd_dut 0 vga_stage
ia 0 ictla dc {5u*(1+x)}
ib 0 ictlb dc {5u*(1-x)}
ibias 0 ib dc 5u

* differential probes
edin din 0 inp inn 1
edout dout 0 outp outn 1

* next stage as the load, with wire
cwp outp 0 20f
cwn outn 0 20f
xcout outp outn inp2 inn2 vb2 0 coupling
xload inp2 inn2 outp2 outn2 vb2 ictla2 ictlb2 ib2 vdd_load 0 vga_stage
ia2 0 ictla2 dc {5u*(1+x)}
ib2 0 ictlb2 dc {5u*(1-x)}
ibias2 0 ib2 dc 5u
xc2 outp2 outn2 inp3 inn3 vcm3 0 coupling
vcm3 vcm3 0 0.6
cin3p inp3 0 40f
cin3n inn3 0 40f

.control
set num_threads=1
set noaskquit

* gain at 10 MHz against x
echo "x_list = -0.97 -0.9 -0.6 -0.3 0 0.3 0.6 0.9 0.97"
foreach xv -0.97 -0.9 -0.6 -0.3 0 0.3 0.6 0.9 0.97
  alterparam x=$xv
  reset
  ac lin 1 10meg 10meg
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let chain = db((v(outp)-v(outn))/(v(gp)-v(gn)))
  echo "gain_db_x$xv = $&gain"
  echo "source_gain_db_x$xv = $&chain"
  op
  let ocm = (v(outp)+v(outn))/2
  echo "out_cm_x$xv = $&ocm"
  destroy all
end

* bandwidth and noise at full gain
alterparam x=0.97
reset
ac dec 50 100k 1g
let gstage = (v(outp)-v(outn))/(v(inp)-v(inn))
let gdb = db(mag(gstage))
meas ac gpeak max gdb
let g3 = gpeak - 3
meas ac f3db when gdb=g3 fall=last
let f3mhz = f3db/1e6
echo "bw_mhz_xmax = $&f3mhz"
meas ac g10 find gdb at=10meg
let gmag10 = 10^(g10/20)
set gmag = "$&gmag10"

noise v(outp,outn) vip lin 2 10meg 10.01meg
setplot noise1
let en_total = onoise_spectrum[0]/$gmag
let en_nv = en_total*1e9
echo "noise_nv_rthz_xmax_total = $&en_nv"
setplot ac1
alter rsp noisy=0
alter rsn noisy=0
noise v(outp,outn) vip lin 2 10meg 10.01meg
setplot noise3
let en_stage = onoise_spectrum[0]/$gmag
let en_nv2 = en_stage*1e9
echo "noise_nv_rthz_xmax_stage = $&en_nv2"

* supply current from a transient, both ends of x
foreach xv -0.97 0.97
  alterparam x=$xv
  alterparam amp=1m
  reset
  tran 2n 3u
  meas tran idd avg i(vdut) from=2u to=3u
  let idd_ua = -idd*1e6
  echo "idd_ua_x$xv = $&idd_ua"
  destroy all
end

* compression, first stage at minimum gain with 50 mV peak in
* and second stage output at 75 mV peak, at x=0 and x=0.97
foreach xv -0.97 0 0.97
  alterparam x=$xv
  alterparam amp=0.5m
  reset
  tran 1n 4u
  meas tran inpp pp v(din) from=3u to=4u
  meas tran outpp pp v(dout) from=3u to=4u
  let gsmall = outpp/inpp
  set gs = "$&gsmall"
  if $xv < 0
    let ampin = 0.05
  else
    let ampin = 0.075/gsmall
  end
  * coupling loss is small, refine the drive once from the measured input
  let drive = 0.5e-3*ampin/(inpp/2)
  set dv = "$&drive"
  alterparam amp=$dv
  reset
  tran 1n 4u
  meas tran inpp2 pp v(din) from=3u to=4u
  meas tran outpp2 pp v(dout) from=3u to=4u
  let glarge = outpp2/inpp2
  let comp = db(glarge/$gs)
  let inpk = inpp2/2*1000
  let outpk = outpp2/2*1000
  echo "comp_db_x$xv = $&comp"
  echo "comp_in_mvpk_x$xv = $&inpk"
  echo "comp_out_mvpk_x$xv = $&outpk"
  destroy all
end
.endc
.end
