CPU time per testbench
======================

Each figure is the wall time in seconds of the runs that a testbench's rows ask for at one corner, summed, from the clean-clone `.ci/run` of commit fe10c2a (build/signoff/surga), read as the time from each run's deck to its last log. The peak detector (its parallel devices merged) and the storage unit were simulated from their extracted layouts, the rest from schematics. About eight runs at a time shared the 8-core host (7.9 on average over the 3647 s of the receiver's testbench runs), and `signoff/core.toml` ran beside them for its first 706 s, so the wall time is a little above the CPU time. The runs at ff, 105 C (fast_cold's sections at 105 C, 1.08 and 1.32 V) stand in rows of their own.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs per corner
     - tt (s)
     - slow_cold (s)
     - slow_hot (s)
     - fast_cold (s)
   * - regulation
     - 6 of 20 us and 2 of 26 us
     - 2542
     - 2569
     - 1706
     - 1808
   * - bits
     - 3 of 86 us
     - 2060
     - 2154
     - 1906
     - 2177
   * - rise
     - 2 of 28 us
     - 507
     - 532
     - 501
     - 571
   * - rise_wake
     - 2 of 24 us at fast_cold
     - 
     - 
     - 
     - 446
   * - release
     - 2 of 38 us
     - 595
     - 598
     - 533
     - 619
   * - startup
     - 1 of 22 us
     - 118
     - 120
     - 112
     - 112
   * - mismatch
     - 30 samples, each up to 26 us
     - 
     - 1750
     - 
     - 
   * - askdet
     - 1
     - 199
     - 209
     - 186
     - 195
   * - peakdet
     - 1
     - 126
     - 129
     - 123
     - 126
   * - limgm, limgm_carrier
     - 1 each
     - 343
     - 307
     - 202
     - 327
   * - comparator
     - 1
     - 69
     - 72
     - 70
     - 62
   * - vga, vga_stage, cga, bias, stability
     - 1 each
     - 151
     - 162
     - 117
     - 147
   * - regulation at ff, 105 C
     - 4 of 40 us
     - 
     - 
     - 
     - 1198 (at fast_cold's sections)
   * - limgm at ff, 105 C
     - 2
     - 
     - 
     - 
     - 311 (at fast_cold's sections)

The receiver's testbench runs summed to 28,869 s, and the `.ci/run` of commit fe10c2a took 3938 s (66 minutes) with set-up, layout and tests: in `signoff/surga.toml` the testbench rows took 3647 s and its planted faults 240 s after them, and `signoff/core.toml` (DRC and LVS of the three cells, their extraction, and the peak detector, LimGm reference and storage unit testbenches at four corners) took 706 s beside it. The rise_wake runs add 446 s and the rows at ff, 105 C 1509 s. That day the host ran the testbenches that hold no LimGm (askdet, peakdet, comparator) about 1.3 times slower than for commit f54b5da (3605 s, with 23,978 s of receiver testbench runs, 1525 s of them in a rise_window testbench since folded into rise) and for commit 7410e09 (3061 s, with 22,500 s). The run of commit f5118e0 took 5621 s with 40,700 s of receiver testbench runs, on a host 1.7 to 2.2 times slower than for commit 7410e09, so that run says little about these. The clean-clone run of commit 265746d, before the shorter regulation, rise and mismatch runs, took 5299 s, and that of commit 767af08, with two more bits transients per corner and the core's configuration after the receiver's, reached the end of `signoff/surga.toml` after 5894 s. CI's own host has been both faster and slower than the one of these runs: commit 0bd8dfd took 105.2 minutes in a clean clone here and 5509 s in CI, while commit 50e31eb ran past CI's 7200 s, in the receiver's planted faults, which end its configuration.

The clean-clone `.ci/run` of commit ecdf76c took 3161 s (53 minutes): the testbench rows of `signoff/surga.toml` 2884 s and its planted faults 238 s, with `signoff/core.toml` (560 s) beside them. Its testbench runs summed to 22,566 s, read the same way; rise_wake, now three runs at fast_cold (steps 4.5 and 9 us after the ramp), took 494 s. The table above is from commit fe10c2a and was not redone.

What was done to cut it:

- The bits testbench runs one 86 us transient per amplitude: 0x0A6B, which begins with its four zeros, at 0.5 and 50 mV, and 0xB0B9 at 5 mV. Before, 0.5 and 50 mV sent both words, each from its own supply ramp, so a corner took five transients instead of three. Every figure of a run is read from the word it sends.
- The mismatch testbench's largest step is 2 ns, as in the receiver runs, instead of the 1 ns that its tstep gave. Sample 1 took 126 s against 239 s and read 1.1350 against 1.1204 dB (1.1162 dB with 0.5 ns), in copies of a `signoff sim` run folder of commit 50e31eb (peak detector extracted, LimGm from its schematic).
- Regulation runs from 1 mV up stop at 20 us instead of 26 us, and rise runs at 28 us instead of 32 us. In the clean-clone run of commit 265746d every regulation run from 1 mV up moved by less than 0.0025 dB/us over 14 to 20 us against the 0.005 dB/us that the testbench accepts, and its level at 20 us differed from that at 26 us by at most 0.004 dB; at 0.5 mV and slow_hot the level still moved 0.0116 dB/us there, so runs below 1 mV keep 26 us. Every rise figure read the same at 28 us as at 32 us.
- A mismatch run stops once LimGm's averaged current is 20 nA into attack, about three release currents past the crossing that it measures. Sample 1 stopped at 19.3 us of 26 us and read the same 1.1350 dB (a copy of the same run folder), and `signoff sim` of the testbench gave the same 30 figures as the clean-clone run of commit 265746d.
- With chgtol 1e-13 the receiver runs' 2 ns largest step sets nearly every step: the regulation run at tt and 5 mV wrote 14,078 time points with reltol 1e-4 and with 1e-5, and 13,844 with 1e-3, so reltol no longer saves time. A larger step was not adopted, because the figures move with it. That run read 0.5377, 0.5405, 0.5815 and 0.6289 dB with 1, 2, 4 and 5 ns, and the rise run at fast_cold from 0.5 mV read an undershoot of 0.744, 0.861 and 1.232 dB with 1, 2 and 3 ns (3 ns saved 10% of its time), and stopped with a time step too small with 4 ns (copies of `signoff sim` run folders of commit 50e31eb, peak detector and storage unit extracted, the other cells from their schematics, eight runs at a time).
- The receiver's testbenches simulate the peak detector from Magic's extraction of its layout with parallel devices merged (``make extracted``: ``layout/extract.tcl`` and ``layout/extracted.py``). Magic writes one MOS instance for each finger and unit, 216 in the peak detector, and 8 shorted dummies; merged they are 71 instances with m = count, their junction areas and perimeters summed, with the same 1096 capacitors (2143.5 fF) as signoff's own extraction, which signoff matches against the schematic. A regulation run at tt and 5 mV (copies of a `signoff sim` run folder of commit 92b4360, both with chgtol 1e-13, run side by side) took 272 s against 386 s, with the same figure to 1e-7 dB and 15,162 against 15,163 time points. The nets that only capacitors touch get 1e15 ohm to ground as in signoff's extraction, and the receiver's testbenches run with rshunt 1e12, without which one operating point of the vst preset's bisection failed at slow_cold and 50 mV.
- The truncation test's charge floor is reltol x chgtol. With reltol 1e-4 and the default chgtol of 1e-14 C it was 1e-18 C, ten times below SPICE's default; chgtol 1e-13 puts it back at 1e-17 C, while reltol stays 1e-4 for the Newton iterations and for every charge above 1e-13 C. In copies of the same run folder the regulation run at tt and 5 mV wrote 14,078 time points against 21,949 and read 0.5405 against 0.5465 dB. `signoff sim` runs of commit 92b4360 with and without it gave, for bits at slow_cold, zero drift 0.3846 against 0.3851 dB at 0.5 mV and 0.5608 against 0.5751 dB at 50 mV (2.5% of the figure, 1.4% of its 1 dB limit), one_zero 9.564 against 9.557 dB and the preamble level 1.564 dB in both, and for rise at fast_cold from 0.5 mV an undershoot of 0.861 against 0.859 dB. The zero drift at 50 mV moved by more than the 2% that reltol 1e-3 was judged by (below); chgtol was kept because it leaves the Newton tolerance, which sets how closely vpk is compared with vset, where it was. trtol 14, maxord 3, abstol 1e-11, chgtol 1e-12 and a 3 or 4 ns largest step on top of it saved at most another 17% of the Newton iterations (61,264 with chgtol 1e-13 alone) and were not adopted.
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
