* bits: supply ramp, 20 us preamble of ones, word 0xB0B9 with zeros at A/4
.include benches/fixture.spice
.param amp_mv = 5
.param one = {amp_mv * 1e-3}
.param zero = {amp_mv * 0.25e-3}

vsup vdd 0 pwl(0 0 1u {vdd})

* preamble from 1 us, word from 21 us, bits of 4 us, 20 ns edges
venv env 0 pwl(0 0 1u 0 1.02u {one} 25u {one} 25.02u {zero} 29u {zero} 29.02u {one}
+ 37u {one} 37.02u {zero} 53u {zero} 53.02u {one} 57u {one} 57.02u {zero} 61u {zero}
+ 61.02u {one} 73u {one} 73.02u {zero} 81u {zero} 81.02u {one} 90u {one})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(data) i(vsup)
tran 2n 86u 0 2n
wrdata bits.dat v(outp) v(outn) v(data) i(vsup)
.endc
.end
