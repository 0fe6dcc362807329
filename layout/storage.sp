Surga storage unit testbench: C1, C2 and Rz read from the admittance between vst and vref

* At 100 Hz the unit is C1 + C2. At 100 MHz, where Rz C2 is 10^5 times the period, its
* admittance is j w C1 in parallel with 1 / Rz.
vst vst 0 dc 0 ac 1
xstore vst 0 storage

.control
set num_threads=1
* each analysis opens a plot of its own, so the readings are kept in const
setplot const
let ctot = -1
let c1 = -1
let gz = -1
ac lin 1 100 100
let const.ctot = -imag(i(vst)) / (2 * pi * 100)
ac lin 1 100meg 100meg
let const.c1 = -imag(i(vst)) / (2 * pi * 100e6)
let const.gz = -real(i(vst))
setplot const

* a plate that is not connected, or an open Rz, reads as a ratio or a time constant
* out of every window, so each figure is printed only from values of the right sign
if ctot > 0 and c1 > 0 and ctot > c1 and gz > 0
  let c2 = ctot - c1
  let ctot_pf = ctot * 1e12
  let c2_c1 = c2 / c1
  let rz_kohm = 1e-3 / gz
  let tk_us = c2 * c2 / (gz * ctot) * 1e6
  echo "ctot_pf = $&ctot_pf"
  echo "c2_c1 = $&c2_c1"
  echo "rz_kohm = $&rz_kohm"
  echo "tk_us = $&tk_us"
else
  echo "storage: admittance does not resolve into C1, Rz and C2"
end
.endc
.end
