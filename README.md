# Surga

Surga is a 10 MHz ASK IF receiver macro for automotive keyless-entry and tyre-pressure radios on IHP SG13G2 lv devices. It holds its output at 150 mV peak differential over a 40 dB input range (0.5 to 50 mV peak differential) from a single 1.2 V supply, and slices the regulated IF into data bits. A two-stage exponential VGA and a replica-biased CGA carry the signal. A feed-forward differential peak detector reads the CGA output, and the current-limited transconductor LimGm charges the storage unit (C1, Rz, C2) with a clipped current, fast when the output is too large (attack) and about 100 times slower when it is too small (release). Near maximum gain, where the gain law flattens, a second sink multiplies the clipped attack, and from power-up an output more than 5 to 6 dB above the setpoint adds one more I_att, so a strong preamble is acquired well inside its 20 us; this acquisition window ends once the output has come down under that level, by the time it first comes within 2 dB of the setpoint, or, with no signal, on its timer (see Acquisition window and the notes after it in `doc/failures.rst`). A rectifying gm-C ASK detector and a hysteresis comparator recover the bits.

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

The figures below come from one whole `.ci/run` on a clean clone of commit ecdf76c (`signoff run signoff/surga.toml` at tt, slow_cold, slow_hot and fast_cold, and for the rows marked ff, 105 C with fast_cold's sections at 105 C and 1.08 and 1.32 V). The peak detector (its parallel devices merged) and the storage unit are simulated from their extracted layouts (capacitance only), LimGm and the other cells from their schematics with estimated wire loads (see Layout). Each row shows the worst figure over the four corners. What misses, and why, is listed in `signoff/pending`. The bits, startup and rise_wake testbenches start from a supply ramp, so they see LimGm's acquisition window, which every testbench that starts from its operating point finds closed, except rise, which empties the window's capacitor and its arm capacitor at its start; the window has no block-level row of its own. The bits testbench sends 0x0A6B, a word that begins with its four zeros, at 0.5 and 50 mV, and 0xB0B9 at 5 mV. Regulation, rise and release first bisect vst on the receiver's small-signal gain at their own corner for a one 9 dB above the setpoint, hold vst there until 0.1 us, and let the attack set the level.

| row | testbench | worst over the four corners | limit | met |
|---|---|---|---|---|
| regulation | regulation, 0.5 to 50 mV | 0.75 dB at slow_cold, 0.5 mV (0.32 to 0.75 dB) | within 2 dB | yes |
| regulation_hot (own) | regulation at ff, 105 C, 1.08 and 1.32 V, 0.5 and 50 mV, 40 us runs | 0.32 dB at 1.08 V, 0.5 mV (0.19 to 0.32 dB) | within 2 dB | yes |
| low_input (stretch) | regulation, 0.2 mV | 0.42 to 0.76 dB at tt, slow_cold and fast_cold; no figure at slow_hot, where no vst gives 9 dB, the run starts from the maximum-gain clamp 2.2 dB above its final level and still falls by 0.0166 dB/us at 26 us, so the testbench refuses it | within 2 dB | not measured |
| function_tt, function | bits, 5 mV | 0 errors | 0 | yes |
| bits | bits, 0.5 and 50 mV | 0 errors in 0x0A6B from power-up | 0 | yes |
| zero_drift | bits, 0.5 and 50 mV | 0.79 dB at fast_cold, 50 mV, across the leading zeros of 0x0A6B (0.35 to 0.79 dB) | at most 1 dB | yes |
| power, power_low | bits; startup for no input | 0.73 mW at tt over the data word; 0.90 mW with no input (vst at the top clamp, startup run at tt, supply current over 13 to 16 us with the 10 uA into ibias) | at most 1.2 mW (0.8 mW) | power yes; power_low yes over the data word, not with no input |
| rise_settle | rise, window capacitor emptied at the start | 9.1 us at slow_hot, 0.5 mV | at most 30 us | yes |
| rise_undershoot | rise | 0.88 dB at fast_cold, 0.5 mV | at most 1 dB | yes |
| rise_wake_settle, rise_wake_undershoot (own) | rise_wake at fast_cold, step 9 us after the supply ramp | 4.0 us, 0.92 dB, from 0.5 mV | at most 30 us, 1 dB | yes |
| rise_early_settle, rise_early_undershoot (own) | rise_wake at fast_cold, step 4.5 us after the supply ramp | 4.7 us, 0.97 dB, from 0.5 mV | at most 30 us, 1 dB | yes |
| attack | rise | 2.84 dB/us at slow_cold | at least 1 dB/us | yes |
| release | release, from 5 and 50 mV | 0.0344 to 0.0600 dB/us | 0.032 to 0.0625 dB/us | yes |
| mismatch | mismatch, 30 samples at slow_cold | 1.49 dB, 10 of 30 outside (0.0063 to 1.49 dB) | at most 1 dB | no |
| startup, idle_gain (own) | startup | supply current and CGA replica settled 4.29 us after a 1 us ramp (no signal); idle gap 0.45 dB, both at slow_cold | at most 5 us, within 1 dB | yes |
| vga_range | vga | 60.0 dB at slow_hot | at least 50 dB | yes |
| peakdet_stability, cga_stability | stability | 48.9 deg (peak detector) and 88.3 deg (CGA) at fast_cold | at least 45 deg | yes |
| peak_error (own) | peakdet | -4.38% at slow_cold (-0.18% at fast_cold) | within 3% | no |
| peak_ringing, hold_time_constant (own) | peakdet | 0.06% at fast_cold, 0.94 us at slow_hot | at most 1%, at most 1 us | yes |
| one_zero_ratio (own) | bits, 50 mV | 9.55 dB at slow_cold (10.1 to 11.0 dB at the other corners), preamble to the first zero of 0x0A6B | 11 to 13 dB | no |
| preamble_level (own) | bits | +0.76 dB at slow_cold, 0.5 mV (+0.32 to +0.76 dB; +0.32 to +0.62 dB at 50 mV) | within 1 dB | yes |
| limgm_attack (own) | limgm | 3.58 to 5.68 dB/us | 3.5 to 6 dB/us | yes |
| limgm_top_attack (own) | limgm | 3.55 times I_att at slow_cold (up to 5.61) | at least 3 | yes |
| limgm_release (own) | limgm | 0.0354 to 0.0561 dB/us | 0.032 to 0.0625 dB/us | yes |
| limgm_release_hot (own) | limgm at ff, 105 C, 1.08 and 1.32 V | 0.0396 to 0.0452 dB/us | 0.032 to 0.0625 dB/us | yes |
| limgm_spread (own) | limgm | 1.49 at slow_hot | at most 1.5 | yes |
| limgm_headroom (own) | limgm | 97.8 mV at slow_cold | at least 50 mV | yes |
| limgm_linear_range (own) | limgm_carrier | 47.8 to 89.8 mV | 40 to 110 mV | yes |
| vref_resistance, clamp_leakage (own) | limgm | 870 ohm, 0.40% at slow_hot | at most 2800 ohm, 5% | yes |
| detector_law, detector_pole, detector_offset (own) | askdet | -1.98%, 324 to 540 kHz, 0.12 mV | 5%, 300 to 600 kHz, 5 mV | yes |
| hysteresis, comparator_delay (own) | comparator | 13.7 to 17.4 mV, 0.045 us | 10 to 20 mV, 0.3 us | yes |
| ptat_fast_ramp, ptat_slow_ramp (own) | bias, 1 us and 1 ms ramps | 0.55 uA at slow_cold (up to 0.95 uA) | 0.5 to 1.5 uA | yes |
| cga_gain (own) | cga | 12.03 to 12.15 dB | 11 to 13 dB | yes |
| vga_bandwidth (own) | vga_stage | 37.0 MHz at slow_hot | at least 30 MHz | yes |
| vga_noise (own) | vga_stage | 9.48 nV/rtHz at slow_hot | at most 8 nV/rtHz | no |

The rows judged on the receiver model (fall_overshoot, fall_settle, yield, agc_stability, agreement) have no testbench yet.

## Layout

The core (peak detector, storage unit and LimGm) is drawn by one Magic script, `layout/core.tcl`, with the input pairs in common centroid between dummies, the attack and release units interdigitated, and C1 and C2 as MIM units. The peak detector's load, follower and gain-stage nets keep a free track and a free spine column on either side, and every device with an even finger count has its drain on the shared inner strips. All three cells have zero DRC errors in the kit's KLayout deck and match LVS. The receiver's testbenches simulate the peak detector and the storage unit from their extracted layouts (capacitance only); the peak detector's netlist is Magic's extraction with its parallel fingers and units merged into one device each (`make extracted`), which signoff matches against the schematic. LimGm met every one of its block rows from its extracted layout at commit 98317ff (`signoff sim` of the limgm and limgm_carrier testbenches at the four corners), before its top-region sink and its acquisition window were added; the layout with them passes DRC and LVS, but its block rows have not been read from it since. Every gate on vpk sits in the input pair's row, and the acquisition window's other devices in three rows of their own, so vpk carries 15 fF of wiring and the window sense's mirror nodes 19 to 43 fF (`signoff extract` at commit 60e8e74). The receiver's configuration still simulates LimGm from its schematic: Magic's extracted netlist of it made every receiver run 43% slower, and the merged extraction has not been tried on it (see `signoff/pending`). `signoff/core.toml` runs the whole receiver with the drawn core (LimGm too) for two rows: a 20 dB rising step from 0.5 mV 4.5 and 9 us after the supply ramp at fast_cold dips 0.941 and 0.935 dB, against at most 1 dB, and 0x0A6B from power-up at slow_hot and 50 mV drifts 0.641 dB across its zeros, against under 1 dB (`signoff sim` at commit 60e8e74). From its extracted layout the peak detector reads -1.51% peak error at tt, -4.38% at slow_cold, -1.67% at slow_hot and -0.16% at fast_cold (`signoff sim` of the peakdet testbench with `signoff/core.toml` at commit 0c0c702), against -1.25% at slow_cold on the schematic, because its rectifier's load nets sit behind 40 kohm and the wiring adds 30 to 45 fF to them.

![Core layout](doc/plots/core_layout.png)

## CPU time

The CPU time of each testbench at each corner is in `doc/cpu_time.rst`. The receiver's testbench runs took about 23,000 CPU seconds, and a clean-clone `.ci/run` of commit ecdf76c took 53 minutes on 8 cores, with `signoff/core.toml` (560 s, mostly serial steps) run beside the receiver's configuration; that of commit fe10c2a took 66 minutes, with about 29,000 CPU seconds of testbench runs, on a day when the host ran the testbenches that hold no LimGm about 1.3 times slower than for commits f54b5da (60 minutes) and 7410e09 (51 minutes). The budget is 10,000 CPU seconds, CI aims at 30 minutes and stops at 120 (see `signoff/pending`).

## Getting started

On a fresh machine of the project's kind (Debian with xschem, ngspice 45, the IHP SG13G2 PDK under `PDK_ROOT` and the `signoff` command), the first command runs the whole receiver at typical and prints its figures, and the second runs the tests that CI runs:

```
bash .ci/setup && make typical
bash .ci/setup && make test
```

`signoff` is a tool the project needs: it runs the testbenches at every corner and judges each figure against the limits of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `make test` draws the core (`make layout`), extracts the peak detector (`make extracted`), and runs `signoff/surga.toml` for the receiver and, beside it, `signoff/core.toml` for the drawn core (DRC, LVS, one row on each drawn cell, and two receiver rows with the whole drawn core). Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which `make test` prints.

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
