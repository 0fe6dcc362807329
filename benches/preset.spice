* Preset of the storage node for a wanted receiver gain
* Points are vst against the two stages' gain at 10 MHz, from the vga testbench at tt (schematic),
* plus 12.1 dB for the last coupling and the CGA. Only the start of a run depends on them.
.func vst_for(g) = {
+ g < 29.57 ? 0.5516 + (g - 8.66) * 0.0498 / 20.91 :
+ g < 45.09 ? 0.6014 + (g - 29.57) * 0.0499 / 15.52 :
+ g < 54.79 ? 0.6513 + (g - 45.09) * 0.0499 / 9.70 :
+ g < 59.74 ? 0.7012 + (g - 54.79) * 0.0498 / 4.95 :
+ g < 61.54 ? 0.7510 + (g - 59.74) * 0.0483 / 1.80 : 0.80 }
