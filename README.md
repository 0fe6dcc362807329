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

RESULTS_TABLE

The first cut's peak detector is still in the receiver. At slow_cold it cannot lift vpk far enough above vset at 1.08 V, so LimGm attacks at about 1 dB/us instead of its 3.7 dB/us, the regulation runs are still moving when they end and the bits runs there read every bit as a one. The rebuilt detector is not in the receiver yet.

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
| crossings/ | extra corners for the block testbenches, run outside CI by `make -j2 crossings` |
| doc/ | design review table, design failures, CPU time per bench |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
