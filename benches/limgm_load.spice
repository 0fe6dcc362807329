* LimGm as the load on vpk, as in the receiver, with its own supply and ideal bias, vst held mid-range

.subckt limgm_load vpk vset
vddl vddl 0 {vdd}
iblim vddl iblim dc 5u
iptat vddl iptat dc 1u
rt2 vddl trim2 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vst vst 0 0.70
xlim vpk vset vst vref trim0 trim1 trim2 iptat iblim la1 lb1 la2 lb2 vddl 0 limgm
xda1 la1 la1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb1 lb1 lb1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xda2 la2 la2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xdb2 lb2 lb2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends limgm_load
