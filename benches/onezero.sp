* onezero: VGA stages and CGA at a fixed vst, a one and a zero carrier, no loop
.include spice/wireloads.spice
.include spice/vga.spice

vsup vdd 0 {vdd}
vvcm vcm 0 0.65
vvset vset 0 0.80

* bias cell and control generator as in the vga bench
bibias 0 ibias i = 10u * min(1, v(vdd) / {vdd})
ribias ibias 0 1meg
xbias ibias ib1 ib2 ib4 bpk ib3 bask bcmp iptat vdd 0 bias
xlpk bpk bpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlask bask bask 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlcmp bcmp bcmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlim vcm vset vst vref 0 0 vdd iptat ib3 ictl1a ictl1b ictl2a ictl2b vdd 0 limgm
vstate vst 0 0.6

* source as in the fixture, 500 ohm and 1 pF each side
* v(env) is the peak differential amplitude, and the ac sources are zero in the transient
venv env 0 0.05
bsp spt 0 v = 0.6 + 0.5 * v(env) * sin(2 * pi * 10e6 * time)
bsn snt 0 v = 0.6 - 0.5 * v(env) * sin(2 * pi * 10e6 * time)
vacp spt sp dc 0 ac 0.5
vacn snt sn dc 0 ac 0.5 180
rsp sp inp 500
rsn sn inn 500
cinp inp 0 1p
cinn inn 0 1p

* signal path and loads of the receiver
xvga inp inn a2p a2n ictl1a ictl1b ictl2a ictl2b ib1 ib2 vdd 0 vga
xc23 a2p a2n v3p v3n vb3 0 coupling
xcga v3p v3n outp outn vb3 ib4 loop loop vdd 0 cga
xw1 v3p 0 wire_plate
xw2 v3n 0 wire_plate
xw3 outp 0 wire_signal
xw4 outn 0 wire_signal
coutp outp 0 0.5p
coutn outn 0 0.5p

.control
set num_threads=1
set noaskquit

* persistent results live in the const plot and must exist before any analysis
setplot const
let low = 0
let high = 1.2
let middle = 0.6
let step = 0
let gdown = 0
let slope = 0
let vnow = 0
let pass = 0
let g1_one = 0
let g2_one = 0
let gc_one = 0
let out_one = 0
let g1_zero = 0
let g2_zero = 0
let gc_zero = 0
let out_zero = 0
let failed = 0

* vst for a small-signal gain of 3 from the source to the output
while const.step < 12
  let const.middle = (const.low + const.high) / 2
  alter vstate dc = const.middle
  op
  ac lin 1 10meg 10meg
  let gain = mag(v(outp) - v(outn))
  if gain > 3
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.step = const.step + 1
  destroy all
end
echo "vst_small_signal = $&const.middle"

* gain slope there, dB per volt of vst
alter vstate dc = const.middle - 5m
op
ac lin 1 10meg 10meg
let const.gdown = db(mag(v(outp) - v(outn)))
destroy all
alter vstate dc = const.middle + 5m
op
ac lin 1 10meg 10meg
let gup = db(mag(v(outp) - v(outn)))
let const.slope = (gup - const.gdown) / 0.01
destroy all
echo "k_db_per_v = $&const.slope"

* two steps of vst towards 150 mV out for a 50 mV one
let const.vnow = const.middle
while const.pass < 2
  alter venv dc = 0.05
  alter vstate dc = const.vnow
  tran 1n 5u
  let dout = v(outp) - v(outn)
  let outpp = -1
  meas tran outpp pp dout from=4u to=5u
  if outpp <= 0
    echo "onezero: no output swing in the vst correction"
    let const.failed = 1
    let outpp = 0.3
  end
  let const.vnow = const.vnow + 20 * log10(0.3 / outpp) / const.slope
  let const.pass = const.pass + 1
  destroy all
end
echo "vst_large_signal = $&const.vnow"

* one at 50 mV and zero at 12.5 mV at that vst, peak-to-peak at each node
foreach level 0.05 0.0125
  alter venv dc = $level
  alter vstate dc = const.vnow
  tran 1n 5u
  let d1 = v(xvga.v1p) - v(xvga.v1n)
  let d2 = v(xvga.a1p) - v(xvga.a1n)
  let d3 = v(xvga.v2p) - v(xvga.v2n)
  let d4 = v(a2p) - v(a2n)
  let d5 = v(v3p) - v(v3n)
  let d6 = v(outp) - v(outn)
  let s1in = -1
  let s1out = -1
  let s2in = -1
  let s2out = -1
  let cin = -1
  let cout = -1
  meas tran s1in pp d1 from=4u to=5u
  meas tran s1out pp d2 from=4u to=5u
  meas tran s2in pp d3 from=4u to=5u
  meas tran s2out pp d4 from=4u to=5u
  meas tran cin pp d5 from=4u to=5u
  meas tran cout pp d6 from=4u to=5u
  if s1in <= 0 or s1out <= 0 or s2in <= 0 or s2out <= 0 or cin <= 0 or cout <= 0
    echo "onezero: a swing was not measured at $level V"
    let const.failed = 1
    let s1in = 1
    let s1out = 1
    let s2in = 1
    let s2out = 1
    let cin = 1
    let cout = 1
  end
  echo "pp_$level stage1_in $&s1in stage1_out $&s1out stage2_in $&s2in stage2_out $&s2out cga_in $&cin cga_out $&cout"
  if $level > 0.03
    let const.g1_one = s1out / s1in
    let const.g2_one = s2out / s2in
    let const.gc_one = cout / cin
    let const.out_one = cout
  else
    let const.g1_zero = s1out / s1in
    let const.g2_zero = s2out / s2in
    let const.gc_zero = cout / cin
    let const.out_zero = cout
  end
  destroy all
end
setplot const
if failed = 0
  let ratio = db(out_one / out_zero)
  let stage1 = db(g1_one / g1_zero)
  let stage2 = db(g2_one / g2_zero)
  let cga = db(gc_one / gc_zero)
  echo "one_zero_db = $&ratio"
  echo "compression_db stage1 $&stage1 stage2 $&stage2 cga $&cga"
end
.endc
.end
