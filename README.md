# Surga

Surga is a 10 MHz ASK IF receiver macro for automotive keyless-entry and tyre-pressure radios on IHP SG13G2 lv devices. It holds its output at 150 mV peak differential over a 40 dB input range (0.5 to 50 mV peak differential) from a single 1.2 V supply, and slices the regulated IF into data bits. A two-stage exponential VGA and a replica-biased CGA carry the signal. A feed-forward differential peak detector reads the CGA output, and the current-limited transconductor LimGm charges the storage unit (C1, Rz, C2) with a clipped current, fast when the output is too large (attack) and about 90 times slower when it is too small (release). A rectifying gm-C ASK detector and a hysteresis comparator recover the bits.

```
            ictl1            ictl2
              |                |
inp --||-- VGA1 --||-- VGA2 --||-- CGA --+----------------------------- outp, outn
inn --||--                               |
                                         +--||-- PEAKDET -- vpk --+
                                         |                        |
                                         |          vset ------ LIMGM ---- ictl1, ictl2
                                         |                        | vst
                                         |                      STORE (C1, Rz, C2)
                                         |
                                         +--||-- ASKDET -- vfout -- COMP -- data -- sg13g2_inv_1
                                                                     |
                                                                    vth
```

## Results at typical

Every figure below comes from the schematic (xschem netlists with estimated wire loads, no layout) at the typical corner (tt, 1.2 V, 27 C), run by `signoff sim signoff/surga.toml BENCH --corner tt`. The slow and fast corners are not closed yet; what misses there is listed in `signoff/pending`.

| row | testbench | figure at tt | limit |
|---|---|---|---|
| function_tt, bits | bits, 0.5, 5 and 50 mV | 0 bit errors of 16 | 0 |
| zero_drift | bits | 0.25 to 0.64 dB | at most 1 dB |
| power | bits | 0.44 to 0.50 mW | at most 1.2 mW (stretch 0.8 mW) |
| regulation | regulation, 0.5 to 50 mV | 0.32 to 0.51 dB | within 2 dB |
| low_input (stretch) | regulation, 0.2 mV | 0.72 dB | within 2 dB |
| rise_settle | rise, from 0.5 and 5 mV | 10.8 and 8.9 us | at most 30 us |
| rise_undershoot | rise | 0 dB | at most 1 dB |
| attack | rise | 2.8 and 3.7 dB/us | at least 1 dB/us |
| release | release, from 5 and 50 mV | 0.036 and 0.046 dB/us | 0.032 to 0.0625 dB/us |
| vga_range | vga | 76.6 dB | at least 50 dB |
| peakdet_stability | stability | 60.2 deg | at least 45 deg |
| cga_stability | stability | 105 deg | at least 45 deg |
| startup | startup | 1.2 us | at most 5 us |

The project's own block figures at tt, from the same kind of run:

| figure | testbench | value |
|---|---|---|
| peak detector hold time constant | peakdet | 0.71 us |
| peak detector error at 150 mV | peakdet | -0.16% |
| vpk overshoot when the carrier starts | peakdet | 2.8% (target 1%, open) |
| first VGA stage input noise at maximum gain | vga_stage | 8.2 nV/rtHz (target 8, open) |
| LimGm attack and release limits | limgm | 547 nA and 5.2 nA |
| LimGm attack-side linear range | limgm | 71 mV |
| clamp leakage 10 dB below maximum gain | limgm | 4.8% of I_rel |
| control slope k | limgm | 447 dB/V |
| ASK detector against (2/pi) A | askdet | +2.1% worst, offset 0.3 mV, pole 530 kHz |
| comparator hysteresis and delay | comparator | 14.7 mV, 0.018 us |
| chain input noise at maximum gain | noise | 9.2 nV/rtHz with the source, 47 MHz noise bandwidth, 63 uV rms |
| idle gain after power-up, 0.02 mV probe | startup | 58.9 dB, about 3 dB under the 62 dB that the noise testbench reads with vst held at the maximum-gain clamp (open) |
| PTAT current after 1 us and 1 ms ramps | bias | 1.00 and 1.00 uA |

## CPU time

The CPU time of every testbench at tt is in `doc/cpu_time.rst`. A whole `.ci/run` on a clean clone (setup, netlists, tests and `signoff run` at all four corners) took 25 to 28 minutes of wall time (two runs) on the 8-core machine and ended with SIGNOFF OPEN, every failing item being on the pending list. The noise testbench is run by `signoff sim` only, because no row reads its figures. In that run the bits and startup testbenches found their operating point only through ngspice's transient fallback, which signoff notes.

## Getting started

On a fresh machine of the project's kind (Debian with xschem, ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff` command), the first command runs the whole receiver at typical and prints its figures, and the second runs the tests that CI runs:

```
bash .ci/setup && make typical
bash .ci/setup && make test
```

`signoff` is a tool the project needs: it runs the testbenches at every corner and judges each figure against the limits of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which `make test` prints.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | core supply |
| inp, inn | input | biased inside | IF input, 0.5 to 50 mV peak differential |
| outp, outn | output | CGA output level | regulated IF, 150 mV peak differential |
| data | output | CMOS | recovered bit, drives one sg13g2_inv_1 |
| vcm | input | 0.65 V | reference level |
| vset | input | vcm + 150 mV (0.80 V) | setpoint |
| vth | input | vcm + 60 mV (0.71 V) | slicing threshold |
| ibias | input | 10 uA into the pin | the only bias reference |
| trim0, trim1, trim2 | input | CMOS, static | setpoint trim, nominal code 100 |

We chose vcm = 0.65 V. The first cut's 0.55 V left the peak detector's tail source 14 mV short of saturation at the negative input peak at slow_cold (ss, 1.08 V, -40 C), and every pair that compares against vcm, vset or vth must keep its tail and input devices saturated there with 50 mV to spare. The cost is at the top. While the CGA clips, vpk reaches vcm + 300 mV = 0.95 V, which LimGm's input stage must take at 1.08 V, and which leaves the peak detector's charging device only about 0.13 V, enough for the full attack because vpk then stands far above vset.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | levels above the leaves (surga.spice, vga.spice, core.spice) and the estimated wire loads |
| benches/ | one ngspice deck per testbench, the shared drive (fixture.spice) and the measurements (measure.py, post.py) |
| signoff/ | the sign-off configuration, the limits copied from the lock, and the pending list |
| crossings/ | extra corners for the block testbenches, run outside CI by `make -j2 crossings` |
| doc/ | design review table, design failures, CPU time per bench |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
