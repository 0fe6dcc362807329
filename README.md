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

## Results

The figures below come from the schematic (xschem netlists with estimated wire loads, no layout), from `signoff sim signoff/surga.toml BENCH --corner CORNER` runs of the sources at commit 2c43a4b at tt, slow_cold, slow_hot and fast_cold. Each row shows the worst figure over the corners that were run. The core is not drawn yet, so no figure comes from an extracted layout, and there is no layout picture. What misses, and why, is listed in `signoff/pending`.

| row | testbench | worst over the corners run | corners run | limit | met |
|---|---|---|---|---|---|
| regulation | regulation, 0.5 to 50 mV | 0.44 dB at tt and fast_cold; still moving at 26 us at slow_cold and slow_hot | all four | within 2 dB | no |
| low_input | regulation, 0.2 mV | 0.44 dB at fast_cold; refused at tt, still moving at slow_hot | all four | within 2 dB | no |
| function_tt | bits, 5 mV | 0 errors | tt | 0 | yes |
| function | bits, 5 mV | 8 errors at slow_cold | all four | 0 | no |
| bits | bits, 0.5 and 50 mV | 8 errors at slow_cold | all four | 0 | no |
| zero_drift | bits | 0.78 dB at fast_cold | all four | at most 1 dB | yes |
| power, power_low | bits | 0.69 mW (0.82 mW at fast_cold, where they are not judged) | tt | at most 1.2 mW (0.8 mW) | yes |
| rise_settle, rise_undershoot, attack | rise | refused at slow_cold: the output is 1.05 dB from the setpoint at the step | slow_cold | 30 us, 1 dB, 1 dB/us | no |
| release | release, from 5 and 50 mV | refused at slow_cold: the output is 1.40 dB from the setpoint at the step | slow_cold | 0.032 to 0.0625 dB/us | no |
| peak_error (own) | peakdet | +1.64% at fast_cold | all four | within 3% | yes |
| peak_ringing (own) | peakdet | 0.11% at fast_cold | all four | at most 1% | yes |
| hold_time_constant (own) | peakdet | 0.85 us at slow_hot | all four | at most 1 us | yes |
| peakdet_stability | stability | 59.7 deg at fast_cold | all four | at least 45 deg | yes |
| cga_stability | stability | 88.3 deg at fast_cold | all four | at least 45 deg | yes |
| startup, idle_gain (own) | startup | 3.76 us, -0.06 dB at slow_hot | slow_hot | at most 5 us, within 1 dB | yes |
| vga_range | vga | 59.8 dB at slow_hot | all four | at least 50 dB | yes |
| one_zero_ratio (own) | bits, 0.5 and 50 mV | 10.1 dB at fast_cold, 0.2 dB at slow_cold | all four | 11 to 13 dB | no |
| preamble_level (own) | bits | +14.7 dB at slow_hot, 50 mV | all four | within 1 dB | no |
| limgm_attack (own) | limgm | 3.54 to 5.63 dB/us | all four | 3.5 to 6 dB/us | yes |
| limgm_release (own) | limgm | 0.0345 to 0.0557 dB/us | all four | 0.032 to 0.0625 dB/us | yes |
| limgm_spread (own) | limgm | 1.47 | all four | at most 1.5 | yes |
| limgm_headroom (own) | limgm | 107 mV at slow_cold (21 mV at slow_hot, where it is not judged) | slow_cold | at least 50 mV | yes |
| vref_resistance (own) | limgm | 882 ohm | all four | at most 2800 ohm | yes |
| limgm_linear_range (own) | limgm | 51.6 to 90.8 mV | all four | 40 to 110 mV | yes |
| clamp_leakage (own) | limgm | 0.43% | all four | at most 5% | yes |
| ptat_fast_ramp, ptat_slow_ramp (own) | bias | 0.55 to 0.95 uA | all four | 0.5 to 1.5 uA | yes |
| detector_law (own) | askdet | -2.16% | all four | within 5% | yes |
| detector_pole (own) | askdet | 324 to 540 kHz | all four | 300 to 600 kHz | yes |
| detector_offset (own) | askdet | 0.12 mV | all four | within 5 mV | yes |
| hysteresis, comparator_delay (own) | comparator | 13.7 to 17.4 mV, 0.045 us | all four | 10 to 20 mV, at most 0.3 us | yes |
| vga_bandwidth (own) | vga_stage | 37.0 MHz at slow_hot | all four | at least 30 MHz | yes |
| vga_noise (own) | vga_stage | 9.48 nV/rtHz at slow_hot | all four | at most 8 nV/rtHz | no |

The limgm and bias figures come from runs of commit 1343560 (the same LimGm, bias and VGA sources), the vga figures from runs of the vga testbench fed by the bias cell (commit dbd7353), the vga_stage figures from runs of the VGA stage of commit 866358b, the askdet and comparator figures at tt and slow_hot from runs of commit 482cc6b and at slow_cold and fast_cold from the runs that closed those blocks on the same sources, and the peakdet and stability figures from runs of commit d140208. The rise and release runs at tt, slow_hot and fast_cold and the mismatch run had not finished when the rest of this table was written.

The receiver rows (regulation to preamble_level above) come from runs with the first cut's peak detector. At slow_cold and slow_hot it could not lift vpk far enough above vset at 1.08 V, so LimGm attacked at about 1 dB/us instead of its 3.5 to 3.9 dB/us, the regulation runs there were still moving when they ended and the bits runs at slow_cold read every bit as a one. The rebuilt peak detector was merged after those runs (commit d140208), and its own rows below come from its block runs in the receiver's sources. The receiver rows have not been re-run with it, except startup at slow_hot (3.76 us, idle gain 0.06 dB from the clamp) and regulation at tt, which reads +0.67 dB at 5 mV and is still moving at 26 us at 50 mV.

## CPU time

The CPU time of each testbench at each corner is in `doc/cpu_time.rst`. The receiver testbenches now take 7 to 9 CPU seconds per microsecond of transient, about twice the first cut's, so a whole `.ci/run` is well over its budget of 10,000 CPU seconds. The whole `.ci/run` was not repeated on a clean clone after the block changes listed in `doc/failures.rst`, so the last clean-clone run (SIGNOFF OPEN, 25 to 28 minutes) belongs to the first cut.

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
| crossings/ | extra corners for the block testbenches, run outside CI by `make -j2 crossings`, and the script that writes doc/crossings.rst from their logs |
| doc/ | design review table, design failures, CPU time per bench |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
