Surga bias testbench

* fast ramp: the core's PMOS gates ride up with vdd and MN7 holds ng, so at 27 C the core stays in its
* zero-current state until the start-up device pulls pg down (at 105 C leakage alone can start it)
vfast vdd_f 0 pwl(0 0 1u {vdd})
* ibias and its 1 Mohm return to ground and ramp with the supply, as in the receiver fixture
bibias_f 0 ibias_f i = 10u * min(1, v(vdd_f) / {vdd})
ribias_f ibias_f 0 1meg
xfast ibias_f o1_f o2_f o3_f o4_f o5_f o6_f o7_f ptat_f vdd_f 0 bias
* iptat into a copy of LimGm's four-unit input diode
vptat_f ptat_f ptat_fl 0
xlptat_f ptat_fl ptat_fl 0 0 sg13_lv_nmos w=8u l=4u ng=4 m=1
vib_f o6_f o6_fl 0
xlib_f o6_fl o6_fl 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl1_f o1_f o1_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl2_f o2_f o2_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl3_f o3_f o3_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl4_f o4_f o4_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl5_f o5_f o5_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl7_f o7_f o7_f 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* slow ramp: the gates start at vss, so the core leaves the zero-current state as vdd passes threshold
vslow vdd_s 0 pwl(0 0 1m {vdd})
bibias_s 0 ibias_s i = 10u * min(1, v(vdd_s) / {vdd})
ribias_s ibias_s 0 1meg
xslow ibias_s o1_s o2_s o3_s o4_s o5_s o6_s o7_s ptat_s vdd_s 0 bias
vptat_s ptat_s ptat_sl 0
xlptat_s ptat_sl ptat_sl 0 0 sg13_lv_nmos w=8u l=4u ng=4 m=1
xl1_s o1_s o1_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl2_s o2_s o2_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl3_s o3_s o3_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl4_s o4_s o4_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl5_s o5_s o5_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl6_s o6_s o6_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl7_s o7_s o7_s 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* The core's start-up is a regenerative event of a few ns. With the receiver testbenches' charge
* floor (chgtol 1e-13, 1e-17 C with reltol 1e-4) the fast ramp at slow_cold stopped there with a
* time step too small, so this short testbench keeps ngspice's default chgtol, a floor of 1e-18 C
.option chgtol=1e-14

.control
set num_threads=1
save i(vfast) i(vptat_f) i(vib_f) i(vptat_s)

* fast ramp
tran 5n 60u
let iptat_fast = -1
let ib = -1
let supply_final = 0
let crossing = -1
let error_end = 1
meas tran iptat_fast find i(vptat_f) at=10u
meas tran ib find i(vib_f) at=50u
meas tran supply_final avg i(vfast) from=50u to=60u
if iptat_fast > 0
  let value = iptat_fast * 1e6
  echo "iptat_fast_ua = $&value"
end
if ib > 0
  let value = ib * 1e6
  echo "ib_ua = $&value"
end
if supply_final < 0
  let value = -supply_final * 1e6
  echo "supply_ua = $&value"
  let error = abs(i(vfast) / supply_final - 1)
  meas tran crossing when error=0.02 cross=last
  meas tran error_end find error at=60u
  if crossing > 1u
    if error_end < 0.02
      let value = (crossing - 1u) * 1e6
      echo "settle_us = $&value"
    end
  end
end

* slow ramp
tran 100n 1.1m
let iptat_slow = -1
meas tran iptat_slow find i(vptat_s) at=1.1m
if iptat_slow > 0
  let value = iptat_slow * 1e6
  echo "iptat_slow_ua = $&value"
end
.endc
.end
