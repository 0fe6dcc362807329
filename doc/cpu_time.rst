CPU time per testbench
======================

Each figure is the wall time in seconds of the runs that a testbench's rows ask for at one corner, summed, from the clean-clone `.ci/run` of commit ad48c94 (build/signoff/surga), read as the time from each run's deck to its last log. The peak detector and the storage unit were simulated from their extracted layouts, the rest from schematics. About eight runs at a time shared the 8-core host (7.7 cores busy on average), so the wall time is close to the CPU time.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs per corner
     - tt (s)
     - slow_cold (s)
     - slow_hot (s)
     - fast_cold (s)
   * - regulation
     - 8 of 26 us
     - 3483
     - 3145
     - 2677
     - 3172
   * - bits
     - 3 of 86 us
     - 3311
     - 3549
     - 3285
     - 3894
   * - rise
     - 2 of 32 us
     - 1117
     - 1078
     - 965
     - 1135
   * - release
     - 2 of 38 us
     - 822
     - 912
     - 794
     - 1004
   * - startup
     - 1 of 22 us
     - 154
     - 165
     - 130
     - 161
   * - mismatch
     - 30 samples
     - 
     - 3587
     - 
     - 
   * - askdet
     - 1
     - 238
     - 251
     - 222
     - 254
   * - peakdet
     - 1
     - 212
     - 226
     - 253
     - 226
   * - limgm, limgm_carrier
     - 1 each
     - 287
     - 302
     - 264
     - 295
   * - comparator
     - 1
     - 60
     - 68
     - 57
     - 56
   * - vga, vga_stage, cga, bias, stability
     - 1 each
     - 114
     - 105
     - 100
     - 110

The receiver's testbenches took about 43,300 s of the run, and the whole `.ci/run`, with the two planted faults and `signoff/core.toml`, took 100.7 minutes and 43,330 CPU seconds (user time), against a budget of 10,000. The receiver testbenches are about 90% of the run. The previous whole run (commit a00efe0, 99.9 minutes and 45,980 CPU seconds) ran on a faster host: the block testbenches, which did not change, took 30 to 50% longer here (askdet 184 against 238 s at tt, peakdet 148 against 212 s). Against those block runs, the preset cut the regulation runs by roughly 35 to 40%, rise by 20 to 30% and release by 40 to 50%. The figures before the core was extracted (commit b206730, schematic) were about 27,000 CPU seconds: the extracted peak detector and storage unit and the 30 mismatch samples on the extracted detector account for the rise.

What was done to cut it:

- Parallel unit devices on identical nets are merged into one instance with m = count before simulation (``xschem/merge_parallel.py``). The kit scales its mismatch by 1/sqrt(m W L), so the statistics stay those of the units. This took the peak detector from 170 to 71 model instances and LimGm from 164 to 111, and halved the peakdet testbench's time.
- The LimGm testbench was split, so that its carrier run no longer carries the VGA, the CGA and two more LimGm copies. The two parts take 123 s against 266 s before, and the release fault runs only the static part.
- Rise and release runs stop when their figures are measured (40 and 50 us instead of 50 and 60 us), and the mismatch ramp is 24 us instead of 40 us at the same slope.
- Regulation, rise and release no longer acquire from the maximum-gain clamp, which took up to 25 us at 50 mV and slow_cold. Each run first bisects vst in seven small-signal .ac points on the receiver's own gain law at its corner (about 15 s) for a one 9 dB above the setpoint, holds vst there through a switch until 0.1 us, and lets the attack set the level. The runs are now 26, 32 and 38 us long instead of 36, 40 and 50 us. At 0.2 mV and slow_hot no vst reaches 9 dB, so that run still starts from the clamp.
- Reltol 1e-3 with gear was tried again on the shorter runs, in copies of `signoff sim` run folders of commit 3c862a4 at slow_cold and fast_cold. It cut a release run from about 375 to 245 s and a bits run from about 950 to 485 s. The release rate moved by at most 1.0% (0.03692 to 0.03656 dB/us at slow_cold, 50 mV), but the zero drift moved by 1.9% at slow_cold and 0.5 mV (0.3862 to 0.3788 dB) and by 2.8% at slow_cold and 50 mV (0.5917 to 0.5751 dB), over the 2% allowed, so it was not adopted.
- Looser integration was tried on the bits testbench at slow_cold and fast_cold against reltol 1e-4 with gear: reltol 1e-3, and trtol 50 with a 4 ns step, cut the time by 45 to 80%, but the 50 mV runs stopped with a time step too small at the end of the power-up hold, and with trtol 50 the zero drift at 0.5 mV moved by 5.5% (slow_cold) and 2.6% (fast_cold), over the 2% allowed. Neither was adopted.

Where the time goes
-------------------

A receiver run spends its time evaluating devices. A 2 us regulation run at tt with amp_mv 5 (a copy of that run's folder from commit b206730, schematic, cut to 2 us, with ngspice's rusage, reltol 1e-4 and gear) took 21.5 s, of which 19.0 s were the matrix load, 1.4 s the factorisation and 0.4 s the solution, over 3003 time points (792 of them rejected by the truncation error test) and 3.7 Newton iterations each. The same run for 6 us took 56.4 s with the default sparse solver and 53.5 s with KLU, so the solver is not worth changing. The leaf cells hold 341 transistors after parallel units are merged into one device each (the VGA stage and the coupling are placed more than once), and most of the rest are series stacks and mirror units on distinct nets, which cannot be merged.

LimGm from its extracted layout makes every testbench that holds it slower. A regulation run at tt with amp_mv 5 took 694 CPU seconds with limgm extracted against 485 s from its schematic (+43%, reading 0.6799 against 0.6791 dB), the limgm testbench 133 to 340 s against 64 to 103 s, and limgm_carrier 111 to 121 s against 68 to 70 s (`signoff sim` runs of commit 98317ff).
