* vga: both stages through LimGm's control generator, vst pushed against each clamp in turn
.include spice/wireloads.spice
.include spice/vga.spice

vsup vdd 0 {vdd}
vvcm vcm 0 0.65
vvset vset 0 0.80

* bias from the bias cell, so that iptat and the clamp span are the receiver's
bibias 0 ibias i = 10u * min(1, v(vdd) / {vdd})
ribias ibias 0 1meg
xbias ibias ib1 ib2 ib4 bpk ib3 bask bcmp iptat vdd 0 bias
xlpk bpk bpk 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlask bask bask 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlcmp bcmp bcmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* control generator, vst driven through 10 Mohm so that the clamps bound it
xlim vcm vset vst vref 0 0 vdd iptat ib3 ictl1a ictl1b ictl2a ictl2b vdd 0 limgm
vsweep sweep 0 0.6
rsweep sweep vst 10meg
cvst vst 0 10p

* source, stages, and the CGA as their load
vsp sp 0 dc 0.6 ac 0.5
vsn sn 0 dc 0.6 ac -0.5
rsp sp inp 500
rsn sn inn 500
cinp inp 0 1p
cinn inn 0 1p
xvga inp inn a2p a2n ictl1a ictl1b ictl2a ictl2b ib1 ib2 vdd 0 vga
xc23 a2p a2n v3p v3n vb3 0 coupling
xcga v3p v3n outp outn vb3 ib4 loop loop vdd 0 cga
coutp outp 0 0.5p
coutn outn 0 0.5p

.control
set num_threads=1
setplot const
let drive = vector(25) * 0.05
let gain = vector(25)
let vstate = vector(25)
let index = 0
while const.index < 25
  alter vsweep dc = const.drive[const.index]
  op
  let const.vstate[index] = v(vst)
  ac lin 1 10meg 10meg
  let const.gain[index] = db(v(a2p) - v(a2n))
  let const.index = const.index + 1
end
setplot const
set wr_vecnames
let index = vector(25)
setscale index
wrdata vga.dat vstate gain
let top = vecmax(gain)
echo "max_gain_db = $&top"
.endc
.end
