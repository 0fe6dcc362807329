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

The figures below come from one whole `signoff run signoff/surga.toml` of commit b206730 at tt, slow_cold, slow_hot and fast_cold, on the schematic with estimated wire loads. Each row shows the worst figure over the four corners. The regulation runs of that run at slow_hot and fast_cold ended before their testbench was set to 36 us, so the regulation figures there are not given. Since then the peak detector and the storage unit are simulated from their extracted layouts (capacitance only), and LimGm from its schematic (see below); no whole run has been made with them yet. The peak detector's own figures from its extracted layout are given after the table. What misses, and why, is listed in `signoff/pending`.

| row | testbench | worst over the four corners | limit | met |
|---|---|---|---|---|
| regulation | regulation, 0.5 to 50 mV | 0.31 dB at tt, 0.44 dB at slow_cold; 0.60 dB at slow_hot up to 10 mV (extracted peak detector, commit 4bce0f0), still moving at 20 and 50 mV; 0.56 dB at fast_cold up to 5 mV | within 2 dB | no |
| function_tt, function | bits, 5 mV | 0 errors | 0 | yes |
| bits | bits, 0.5 and 50 mV | 0 errors | 0 | yes |
| zero_drift | bits | 0.80 dB at fast_cold, 50 mV | at most 1 dB | yes |
| power, power_low | bits | 0.72 mW at tt | at most 1.2 mW (0.8 mW) | yes |
| rise_settle | rise | 7.9 us at slow_hot | at most 30 us | yes |
| rise_undershoot | rise | 0.74 dB at fast_cold | at most 1 dB | yes |
| attack | rise | 2.84 dB/us at slow_cold | at least 1 dB/us | yes |
| release | release, from 5 and 50 mV | 0.0340 to 0.0604 dB/us | 0.032 to 0.0625 dB/us | yes |
| mismatch | mismatch, 30 samples at slow_cold | 0.85 dB (schematic); 1.7 dB with the extracted peak detector | at most 1 dB | schematic only |
| startup, idle_gain (own) | startup | 4.40 us, 0.61 dB at slow_cold | at most 5 us, within 1 dB | yes |
| vga_range | vga | 60.0 dB at slow_hot | at least 50 dB | yes |
| peakdet_stability, cga_stability | stability | 59.7 deg (peak detector, schematic), 40.4 deg extracted, and 88.3 deg (CGA) at fast_cold | at least 45 deg | schematic only |
| peak_error (own) | peakdet | +1.52% at fast_cold (schematic); -5.63% at slow_cold extracted | within 3% | schematic only |
| hold_time_constant (own) | peakdet | 0.88 us at slow_hot | at most 1 us | yes |
| one_zero_ratio (own) | bits, 50 mV | 9.6 dB at slow_cold | 11 to 13 dB | no |
| preamble_level (own) | bits | +8.4 dB at slow_cold, 50 mV | within 1 dB | no |
| limgm_attack (own) | limgm | 3.59 to 5.70 dB/us | 3.5 to 6 dB/us | yes |
| limgm_release (own) | limgm | 0.0348 to 0.0564 dB/us | 0.032 to 0.0625 dB/us | yes |
| limgm_spread (own) | limgm | 1.49 at slow_hot | at most 1.5 | yes |
| limgm_headroom (own) | limgm | 97.8 mV at slow_cold | at least 50 mV | yes |
| limgm_linear_range (own) | limgm_carrier | 43.3 to 88.6 mV | 40 to 110 mV | yes |
| vref_resistance, clamp_leakage (own) | limgm | 868 ohm, 0.40% at slow_hot | at most 2800 ohm, 5% | yes |
| detector_law, detector_pole, detector_offset (own) | askdet | -2.16%, 323 to 540 kHz, 0.12 mV | 5%, 300 to 600 kHz, 5 mV | yes |
| hysteresis, comparator_delay (own) | comparator | 13.7 to 17.4 mV, 0.045 us | 10 to 20 mV, 0.3 us | yes |
| vga_bandwidth (own) | vga_stage | 37.0 MHz at slow_hot | at least 30 MHz | yes |
| vga_noise (own) | vga_stage | 9.48 nV/rtHz at slow_hot | at most 8 nV/rtHz | no |

## Layout

The core (peak detector, storage unit and LimGm) is drawn by one Magic script, `layout/core.tcl`, with the input pairs in common centroid between dummies, the attack and release units interdigitated, and C1 and C2 as MIM units. All three cells have zero DRC errors in the kit's KLayout deck and match LVS (`signoff run signoff/core.toml --only drc,lvs` on the sources of commit 4bce0f0). From its extracted layout (`signoff sim signoff/surga.toml peakdet` at the four corners, commit 4bce0f0) the peak detector reads -2.45% peak error at tt and -5.63% at slow_cold, against -1.25% on the schematic, because its rectifier's internal nodes sit behind 40 to 80 kohm loads and the wiring adds 10 to 55 fF to them. LimGm is drawn but still simulated from its schematic, because its testbench reads device probes that an extracted netlist renumbers.

![Core layout](doc/plots/core_layout.png)

## CPU time

The CPU time of each testbench at each corner is in `doc/cpu_time.rst`. A whole `.ci/run` takes about 27,000 CPU seconds, about 75 minutes on 8 cores, against its budget of 10,000 CPU seconds.

## Getting started

On a fresh machine of the project's kind (Debian with xschem, ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff` command), the first command runs the whole receiver at typical and prints its figures, and the second runs the tests that CI runs:

```
bash .ci/setup && make typical
bash .ci/setup && make test
```

`signoff` is a tool the project needs: it runs the testbenches at every corner and judges each figure against the limits of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `make test` draws the core (`make layout`), runs `signoff/surga.toml` for the receiver and `signoff/core.toml` for the drawn core (DRC, LVS and one row on each drawn cell). Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which `make test` prints.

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
