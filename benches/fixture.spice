* Common drive and loads of the receiver testbenches

.include spice/surga.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut inp inn outp outn data vcm vset vth ibias trim0 trim1 trim2 vdd 0 surga

* IF source, 500 ohm and 1 pF each side; v(env) is the peak differential amplitude
bsp spt 0 v = 0.6 + 0.5 * v(env) * sin(2 * pi * 10e6 * time)
bsn snt 0 v = 0.6 - 0.5 * v(env) * sin(2 * pi * 10e6 * time)

* 1 V differential for .ac only, zero in the transient
vacp spt sp dc 0 ac 0.5
vacn snt sn dc 0 ac 0.5 180
rsp sp inp 500
rsn sn inn 500
cinp inp 0 1p
cinn inn 0 1p

* references, ibias, the trim level and the load supply follow the supply, ramped or not
bvcm vcmsource 0 v = 0.65 * v(vdd) / {vdd}
rvcm vcmsource vcm 10k
bvset vsetsource 0 v = 0.80 * v(vdd) / {vdd}
rvset vsetsource vset 10k
bvth vthsource 0 v = 0.71 * v(vdd) / {vdd}
rvth vthsource vth 10k
bibias 0 ibias i = 10u * v(vdd) / {vdd}
ribias ibias 0 1meg

* trim code 100, from a source of its own so that it stays out of the power figure
btrim vtrimhigh 0 v = v(vdd)
rtrim2 vtrimhigh trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* loads
coutp outp 0 0.5p
coutn outn 0 0.5p
bload vddload 0 v = v(vdd)
xload datab data vddload 0 sg13g2_inv_1
