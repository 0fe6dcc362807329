Surga LimGm testbench on the drawn cell: vref's output resistance at the Rz zero

* bias from the bias cell, as in the receiver
vdd1 vdd1 0 {vdd}
vbias1 vddb1 0 {vdd}
bibias1 0 ibias1 i = 10u * min(1, v(vddb1) / {vdd})
ribias1 ibias1 0 1meg
xbias1 ibias1 b1v1 b1v2 b1c b1p iblim1 b1a b1m iptat1 vddb1 0 bias
xlb11 b1v1 b1v1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb12 b1v2 b1v2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb13 b1c b1c 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb14 b1p b1p 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb16 b1a b1a 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb17 b1m b1m 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* LimGm releasing, with the store on vref and the trim at code 100
vpk1 vpk1 0 0.65
vset1 vset1 0 0.80
rtrim2 vdd1 trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xlim1 vpk1 vset1 vst1 vref1 trim0 trim1 trim2 iptat1 iblim1 c1a c1b c2a c2b vdd1 0 limgm
xstore1 vst1 vref1 storage

* vst1 is held at DC only, in the middle of its range, so vref1 alone is driven at AC
vst1 vsthold 0 0.55
lhold vsthold vst1 1e6
iref1 0 vref1 dc 0 ac 1

* VGA control inputs, as the stages' input diodes
xda1 c1a c1a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb1 c1b c1b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xda2 c2a c2a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb2 c2b c2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1

.control
set num_threads=1
setplot const
let zref = -1
ac lin 1 140k 140k
let const.zref = mag(v(vref1))
setplot const
if zref > 0
  let vref_ohm = zref
  echo "vref_ohm = $&vref_ohm"
else
  echo "limgm: no vref impedance"
end
.endc
.end
