* vst preset from the receiver's own gain law at the run's corner

* vst is held through a switch until 0.1 us, then the loop has it
.csparam presetamp = {preset_mv * 1e-3}
vpreset presetsource 0 0.7
spreset xdut.vst presetsource presetgate 0 presetswitch
vpresetgate presetgate 0 pwl(0 1 0.1u 1 0.11u 0)
.model presetswitch sw vt=0.5 vh=0.2 ron=1 roff=1e15

.control
* Bisect vst between 0.36 and 0.7 V in seven steps, to 2.7 mV, for the lowest small-signal
* gain that puts the one 9 dB or more above 150 mV, so the attack sets the final level. Where
* even 0.7 V falls short, the switch stays open and the run starts from the maximum-gain clamp.
setplot const
let presettarget = 0.150 * 10 ^ (9 / 20)
let presetlow = 0.36
let presethigh = 0.7
let presetmiddle = 0
let presetlevel = 0
ac lin 1 10meg 10meg
let const.presetlevel = mag(v(outp) - v(outn)) * const.presetamp
setplot const
if presetlevel < presettarget
  alter @vpresetgate[pwl] = [ 0 0 1u 0 ]
  echo "preset: no vst up to 0.7 V reaches 9 dB above 150 mV, so the run starts from the clamp"
else
  let presetfound = presetlevel
  repeat 7
    let const.presetmiddle = (const.presetlow + const.presethigh) / 2
    alter vpreset dc = const.presetmiddle
    ac lin 1 10meg 10meg
    let const.presetlevel = mag(v(outp) - v(outn)) * const.presetamp
    setplot const
    if presetlevel < presettarget
      let presetlow = presetmiddle
    else
      let presethigh = presetmiddle
      let presetfound = presetlevel
    end
  end
  alter vpreset dc = const.presethigh
  let presetdb = 20 * log10(presetfound / 0.150)
  echo "preset: vst $&presethigh V, a small-signal one $&presetdb dB above 150 mV"
end
.endc
