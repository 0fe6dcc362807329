* Gain-loop core: peak detector, storage unit and LimGm
.subckt core inp inn vcm vset vpk vst trim0 trim1 trim2 iptat ibpk iblim ictl1a ictl1b ictl2a ictl2b vdd vss
xpeakdet inp inn vcm vpk vpk ibpk vdd vss peakdet
xstorage vst vref storage
xlimgm vpk vset vst vref trim0 trim1 trim2 iptat iblim ictl1a ictl1b ictl2a ictl2b vdd vss limgm
.ends
