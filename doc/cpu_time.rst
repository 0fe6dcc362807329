CPU time per testbench
======================

Each figure is the wall time in seconds of the runs that a testbench's rows ask for at one corner, summed, from the whole ``signoff run signoff/surga.toml -j 6`` of commit b206730 on the schematic (build/signoff/full2), read as the time from each run's deck to its last log. Six runs shared an 8-core host with two other single-thread simulations, so the wall time is at most about 25% above the CPU time. The regulation runs there ended at 26 to 36 us; they all run 36 us now, which adds about 15% to that row.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs per corner
     - tt (s)
     - slow_cold (s)
     - slow_hot (s)
     - fast_cold (s)
   * - regulation
     - 8
     - 2561
     - 2322
     - 1937
     - 2180
   * - bits
     - 3 of 86 us
     - 1858
     - 1799
     - 1592
     - 1849
   * - rise
     - 2 of 40 us
     - 594
     - 612
     - 561
     - 652
   * - release
     - 2 of 50 us
     - 612
     - 669
     - 568
     - 635
   * - startup
     - 1 of 22 us
     - 57
     - 63
     - 51
     - 61
   * - mismatch
     - 30 samples
     - 
     - 2007
     - 
     - 
   * - askdet
     - 1
     - 174
     - 177
     - 158
     - 174
   * - limgm, limgm_carrier
     - 1 each
     - 121
     - 122
     - 89
     - 97
   * - peakdet
     - 1
     - 49
     - 49
     - 49
     - 51
   * - comparator
     - 1
     - 45
     - 44
     - 44
     - 44
   * - vga, vga_stage, cga, bias, stability
     - 1 each
     - 70
     - 78
     - 65
     - 71

The whole run took about 25,000 s, and with the 36 us regulation runs, the two planted faults (the static limgm testbench and the bias testbench at every corner) and ``signoff/core.toml`` it comes to about 27,000 CPU seconds, against a budget of 10,000. The receiver testbenches take 7 to 10 CPU seconds per microsecond of transient, so they alone are about 85% of the run.

What was done to cut it:

- Parallel unit devices on identical nets are merged into one instance with m = count before simulation (``xschem/merge_parallel.py``). The kit scales its mismatch by 1/sqrt(m W L), so the statistics stay those of the units. This took the peak detector from 170 to 71 model instances and LimGm from 164 to 111, and halved the peakdet testbench's time.
- The LimGm testbench was split, so that its carrier run no longer carries the VGA, the CGA and two more LimGm copies. The two parts take 123 s against 266 s before, and the release fault runs only the static part.
- Rise and release runs stop when their figures are measured (40 and 50 us instead of 50 and 60 us), and the mismatch ramp is 24 us instead of 40 us at the same slope.
- Looser integration was tried on the bits testbench at slow_cold and fast_cold against reltol 1e-4 with gear: reltol 1e-3, and trtol 50 with a 4 ns step, cut the time by 45 to 80%, but the 50 mV runs stopped with a time step too small at the end of the power-up hold, and with trtol 50 the zero drift at 0.5 mV moved by 5.5% (slow_cold) and 2.6% (fast_cold), over the 2% allowed. Neither was adopted.
