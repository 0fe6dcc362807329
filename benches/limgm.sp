Surga limgm testbench

.include spice/wireloads.spice
.include spice/vga.spice


* copy 1: clip currents, headroom, clamp leakage, supply and vref impedance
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
vpk1 vpk1 0 0.65
vset1 vset1 0 0.80
rtrim2 vdd1 trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xlim1 vpk1 vset1 vst1 vref1 trim0 trim1 trim2 iptat1 iblim1 c1a c1b c2a c2b vdd1 0 limgm
xstore1 vst1 vref1 storage

* vst1 is held at DC only, so the store hangs off vref1 as in the receiver when vref1 is driven at AC
vst1 vsthold 0 0.55
lhold vsthold vst1 1e6
iref1 0 vref1 dc 0 ac 1

* saturation probes: kit devices sized as MEA, MEB, MT0 and MTC, their terminals copied from
* xlim1's own nodes through unity-gain sources, so they draw nothing from the cell and read
* the same on the schematic and on the extracted layout. The layout draws MEA and MEB as two 4 um
* fingers, which need more gate voltage than one 8 um finger, so their probes err towards less margin.
emea_d mea_d 0 xlim1.fa 0 1
emea_g mea_g 0 vpk1 0 1
emea_s mea_s 0 xlim1.tl 0 1
xprobe_mea mea_d mea_g mea_s 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
emeb_d meb_d 0 xlim1.fb 0 1
emeb_g meb_g 0 vset1 0 1
emeb_s meb_s 0 xlim1.tl 0 1
xprobe_meb meb_d meb_g meb_s 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
emt0_d mt0_d 0 xlim1.tk 0 1
emt0_g mt0_g 0 iptat1 0 1
xprobe_mt0 mt0_d mt0_g 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
emtc_d mtc_d 0 xlim1.tl 0 1
emtc_g mtc_g 0 xlim1.vcn 0 1
emtc_s mtc_s 0 xlim1.tk 0 1
xprobe_mtc mtc_d mtc_g mtc_s 0 sg13_lv_nmos w=16u l=1u ng=4 m=1

* VGA control inputs, as the stages' input diodes
xda1 c1a c1a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb1 c1b c1b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xda2 c2a c2a 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdb2 c2b c2b 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1

* copy 2: both VGA stages and the CGA through the control generator, vst2 stepped by the control block
vbias2 vdd2 0 {vdd}
bibias2 0 ibias2 i = 10u * min(1, v(vdd2) / {vdd})
ribias2 ibias2 0 1meg
xbias2 ibias2 b2v1 b2v2 b2c b2p iblim2 b2a b2m iptat2 vdd2 0 bias
xlb24 b2p b2p 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb26 b2a b2a 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlb27 b2m b2m 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vpk2 vpk2 0 0.65
vst2 vst2 0 0.55
xlim2 vpk2 vset1 vst2 vref2 trim0 trim1 trim2 iptat2 iblim2 ictl1a ictl1b ictl2a ictl2b vdd2 0 limgm
vsp gp 0 dc 0.6 ac 0.5
vsn gn 0 dc 0.6 ac -0.5
rgp gp ginp 500
rgn gn ginn 500
cginp ginp 0 1p
cginn ginn 0 1p
xvga ginp ginn a2p a2n ictl1a ictl1b ictl2a ictl2b b2v1 b2v2 vdd2 0 vga
xc23 a2p a2n v3p v3n vb3 0 coupling
xcga v3p v3n outp outn vb3 b2c cgaloop cgaloop vdd2 0 cga
coutp outp 0 0.5p
coutn outn 0 0.5p

* storage capacitance as drawn, read at 1 kHz
xstore4 st4 0 storage
vst4 st4 0 dc 0 ac 1

.control
set num_threads=1
save i(vst1) i(vdd1) v(vref1) v(xlim1.rt1) i(vst2) v(vref2) v(xlim2.vbot) v(outp) v(outn) i(vst4)
save @n.xprobe_mea.nsg13_lv_nmos[vds] @n.xprobe_mea.nsg13_lv_nmos[vdss]
save @n.xprobe_meb.nsg13_lv_nmos[vds] @n.xprobe_meb.nsg13_lv_nmos[vdss]
save @n.xprobe_mt0.nsg13_lv_nmos[vds] @n.xprobe_mt0.nsg13_lv_nmos[vdss]
save @n.xprobe_mtc.nsg13_lv_nmos[vds] @n.xprobe_mtc.nsg13_lv_nmos[vdss]

* persistent results live in the const plot and must exist before any analysis
setplot const
let failed = 0
let points = 41
let vlow = 0
let vtop = 0
let vstate = vector(41)
let gain = vector(41) - 999
let index = 0
let vcentre = 0.55
let vten = -1
let rel = 0
let att = 0
let atttop = 0
let vrt1 = 0
let supply = 0
let margin = 1
let headroom = 0
let iten = 1
let zref = 0
let cstore = 0

* gain law between the clamps: vbot is the bottom clamp's threshold, vref the top clamp's
op
let const.vlow = v(xlim2.vbot)
let const.vtop = v(vref2)
if const.vtop - const.vlow < 0.05
  echo "limgm: clamp levels $&const.vlow and $&const.vtop leave no range"
  let const.failed = 1
end
let const.index = 0
while const.index < const.points
  let const.vstate[const.index] = const.vlow + (const.vtop - const.vlow) * const.index / (const.points - 1)
  alter vst2 dc = const.vstate[const.index]
  op
  ac lin 1 10meg 10meg
  let const.gain[const.index] = db(v(outp) - v(outn))
  let const.index = const.index + 1
end
setplot const
print vstate gain

* used positions, 9.5 to 49.5 dB through the chain
let glow = 9.5
let ghigh = 49.5
let gtop = gain[points - 1]
let gten = gtop - 10
let vglow = -1
let vghigh = -1
let vten = -1
let kmax = 0
let kmin = 1e9
let falling = 0
let index = 0
while index < points - 1
  let g0 = gain[index]
  let g1 = gain[index + 1]
  let v0 = vstate[index]
  let v1 = vstate[index + 1]
  if g1 <= g0
    let falling = 1
  end
  if g0 <= glow and g1 > glow
    let vglow = v0 + (glow - g0) / (g1 - g0) * (v1 - v0)
  end
  if g0 <= ghigh and g1 > ghigh
    let vghigh = v0 + (ghigh - g0) / (g1 - g0) * (v1 - v0)
  end
  if g0 <= gten and g1 > gten
    let vten = v0 + (gten - g0) / (g1 - g0) * (v1 - v0)
  end
  if g1 > glow and g0 < ghigh
    let slope = (g1 - g0) / (v1 - v0)
    if slope > kmax
      let kmax = slope
    end
    if slope < kmin
      let kmin = slope
    end
  end
  let index = index + 1
end
if falling > 0
  echo "limgm: the gain law is not monotonic between the clamps"
  let failed = 1
end
if vglow < 0 or vghigh < 0 or vten < 0 or kmin <= 0
  echo "limgm: the gain law does not span 9.5 to 49.5 dB and the top less 10 dB"
  let failed = 1
end
let k_db_per_v = 0
if failed = 0
  let k_db_per_v = (ghigh - glow) / (vghigh - vglow)
  let s_gain = kmax / kmin
  let vcentre = (vglow + vghigh) / 2
  echo "k_db_per_v = $&k_db_per_v"
  echo "s_gain = $&s_gain"
  echo "gain_top_db = $&gtop"
end

* clip currents at the centre of the used range: release at vcm, attack at vcm + 300 mV
alter vst1 dc = const.vcentre
alter vpk1 dc = 0.65
op
let const.rel = i(vst1)
let const.supply = -i(vdd1)
alter vpk1 dc = 0.95
op
let const.att = -i(vst1)
let const.vrt1 = v(xlim1.rt1)
setplot const
if rel > 0 and att > 0
  let rel_na = rel * 1e9
  let att_na = att * 1e9
  let att_rel_ratio = att / rel
  let supply_ua = supply * 1e6
  echo "rel_na = $&rel_na"
  echo "att_na = $&att_na"
  echo "att_rel_ratio = $&att_rel_ratio"
  echo "supply_ua = $&supply_ua"
else
  echo "limgm: clip currents have the wrong sign, release $&rel A, attack $&att A"
  let failed = 1
end

* attack at the clip two segments above vmid, where the top-region sink adds to I_att
alter vst1 dc = const.vrt1
alter vpk1 dc = 0.95
op
let const.atttop = -i(vst1)
setplot const
if att > 0 and atttop > 0
  let att_top_ratio = atttop / att
  echo "att_top_ratio = $&att_top_ratio"
else
  echo "limgm: no attack current two segments above vmid"
end
alter vst1 dc = const.vcentre

* input pair and tail headroom, worst of vpk at vcm, vset and vcm + 300 mV
foreach drive 0.65 0.80 0.95
  alter vpk1 dc = $drive
  op
  let each = vector(4) + 10
  let each[0] = @n.xprobe_mea.nsg13_lv_nmos[vds] - @n.xprobe_mea.nsg13_lv_nmos[vdss]
  let each[1] = @n.xprobe_meb.nsg13_lv_nmos[vds] - @n.xprobe_meb.nsg13_lv_nmos[vdss]
  let each[2] = @n.xprobe_mt0.nsg13_lv_nmos[vds] - @n.xprobe_mt0.nsg13_lv_nmos[vdss]
  let each[3] = @n.xprobe_mtc.nsg13_lv_nmos[vds] - @n.xprobe_mtc.nsg13_lv_nmos[vdss]
  if vecmax(each) < 5
    let const.headroom = const.headroom + 1
  end
  if vecmin(each) < const.margin
    let const.margin = vecmin(each)
  end
end
setplot const
if headroom = 3
  let sat_margin_mv = margin * 1000
  echo "sat_margin_mv = $&sat_margin_mv"
else
  echo "limgm: saturation margins were not read at every vpk level"
end

* clamp leakage: vst 10 dB under the top against the centre, both releasing
alter vpk1 dc = 0.65
if failed = 0
  alter vst1 dc = const.vten
  op
  let const.iten = i(vst1)
  setplot const
  if iten < 1
    let clamp_leak_pct = 100 * abs(rel - iten) / rel
    echo "clamp_leak_pct = $&clamp_leak_pct"
  else
    echo "limgm: no current at 10 dB under the top"
  end
end

* vref output impedance at the Rz zero, vst1 held at DC only
alter vst1 dc = const.vcentre
ac lin 1 140k 140k
let const.zref = mag(v(vref1))
setplot const
if zref > 0
  let vref_ohm = zref
  echo "vref_ohm = $&vref_ohm"
else
  echo "limgm: no vref impedance"
end

* C1 + C2 as drawn
ac lin 1 1k 1k
let const.cstore = mag(i(vst4)) / (2 * pi * 1e3)
setplot const
if cstore > 0
  let cstore_pf = cstore * 1e12
  echo "cstore_pf = $&cstore_pf"
else
  echo "limgm: no storage capacitance"
  let failed = 1
end

* slew rates: the gain slope times the clip current on C1 + C2
if failed = 0
  let att_db_per_us = k_db_per_v * att / cstore * 1e-6
  let rel_db_per_us = k_db_per_v * rel / cstore * 1e-6
  let krel_db_pf_per_us = k_db_per_v * rel * 1e6
  echo "att_db_per_us = $&att_db_per_us"
  echo "rel_db_per_us = $&rel_db_per_us"
  echo "krel_db_pf_per_us = $&krel_db_pf_per_us"
end

.endc
.end
