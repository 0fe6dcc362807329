* noise: input-referred noise and noise bandwidth of the chain at maximum gain
.include spice/detector_coupling.spice
.include spice/wireloads.spice
.include spice/vga.spice

vsup vdd 0 {vdd}
vvcm vcm 0 0.65
vvset vset 0 0.80
iptat 0 iptat 1u
iib1 0 ib1 5u
iib2 0 ib2 5u
iib3 0 ib3 5u
iib4 0 ib4 5u

* vpk held at vcm, so LimGm's release current holds vst at the maximum-gain clamp as in the receiver
xlim vcm vset vst vref 0 0 vdd iptat ib3 ictl1a ictl1b ictl2a ictl2b vdd 0 limgm

* source with its 500 ohm per side, chain, CGA and its loads
vin sp sn dc 0 ac 1
vincm sn 0 0.6
rsp sp inp 500
rsn sn inn 500
cinp inp 0 1p
cinn inn 0 1p
xvga inp inn a2p a2n ictl1a ictl1b ictl2a ictl2b ib1 ib2 vdd 0 vga
xc23 a2p a2n v3p v3n vb3 0 coupling
xcga v3p v3n outp outn vb3 ib4 loop loop vdd 0 cga
coutp outp 0 0.5p
coutn outn 0 0.5p
xcpk outp outn pkp pkn vcm 0 detector_coupling
cpkp pkp 0 50f
cpkn pkn 0 50f

.control
set num_threads=1
ac lin 1 10meg 10meg
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
noise v(outp, outn) vin lin 1 10meg 10meg
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv_rthz = $&input_nv"
let density = input_nv * 1e-9
noise v(outp, outn) vin dec 20 10k 3g
setplot noise3
let input_uv = onoise_total / ac1.gain * 1e6
let nbw = (input_uv * 1e-6 / noise1.density)^2 / 1e6
echo "nbw_mhz = $&nbw"
echo "input_uv_rms = $&input_uv"
.endc
.end
