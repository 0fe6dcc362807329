* bits: supply ramp, 20 us preamble of ones, a 16-bit word with zeros at A/4; 0x0A6B at the range ends, 0xB0B9 between them
.include benches/fixture.spice
.param amp_mv = 5
.param one = {amp_mv * 1e-3}
.param zero = {amp_mv * 0.25e-3}
.csparam amplitude = {amp_mv}

vsup vdd 0 pwl(0 0 1u {vdd})

* preamble from 1 us, word from 21 us, bits of 4 us, 20 ns edges
venvb0b9 envb0b9 0 pwl(0 0 1u 0 1.02u {one} 25u {one} 25.02u {zero} 29u {zero} 29.02u {one}
+ 37u {one} 37.02u {zero} 53u {zero} 53.02u {one} 57u {one} 57.02u {zero} 61u {zero}
+ 61.02u {one} 73u {one} 73.02u {zero} 81u {zero} 81.02u {one} 90u {one})
venv0a6b env0a6b 0 pwl(0 0 1u 0 1.02u {one} 21u {one} 21.02u {zero} 37u {zero} 37.02u {one}
+ 41u {one} 41.02u {zero} 45u {zero} 45.02u {one} 49u {one} 49.02u {zero} 57u {zero} 57.02u {one}
+ 65u {one} 65.02u {zero} 69u {zero} 69.02u {one} 73u {one} 73.02u {zero} 77u {zero} 77.02u {one} 90u {one})

* word select, 0 for 0xB0B9 and 1 for 0x0A6B
vword word 0 dc 0
benv env 0 v = v(envb0b9) * (1 - v(word)) + v(env0a6b) * v(word)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* At the ends of the input range the word begins with its four zeros, where the acquisition
* from power-up is longest; mid-range the first zero follows four bits of the word
if amplitude <= 0.5 or amplitude >= 50
  alter vword dc = 1
end
save v(outp) v(outn) v(data) i(vsup)
tran 2n 86u 0 2n
wrdata bits.dat v(outp) v(outn) v(data) i(vsup)
.endc
.end
