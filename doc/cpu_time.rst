CPU time per testbench
======================

Each figure is the user CPU time of one ``signoff sim signoff/surga.toml BENCH --corner tt`` on the schematic, with one ngspice thread per run, summed over the runs that the bench's rows ask for at tt (for example three input amplitudes for bits). It was read with ``/usr/bin/time`` on this machine, an 8-core x86-64 host, while other runs shared it, which does not change user time.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs at tt
     - Transient per run (us)
     - CPU (s)
     - CPU per us of receiver transient (s)
   * - bits
     - 3
     - 86
     - 890
     - 3.4
   * - regulation
     - 8
     - 20
     - 671
     - 4.2
   * - rise
     - 2
     - 50
     - 326
     - 3.3
   * - release
     - 2
     - 55
     - 279
     - 2.5
   * - startup
     - 1
     - 22
     - 39
     - 1.8
   * - askdet
     - 1
     - block
     - 130
     -
   * - limgm
     - 1
     - block
     - 55
     -
   * - comparator
     - 1
     - block
     - 24
     -
   * - vga_stage
     - 1
     - block
     - 20
     -
   * - bias
     - 1
     - block
     - 12
     -
   * - vga
     - 1
     - .ac sweep
     - 12
     -
   * - cga
     - 1
     - block
     - 10
     -
   * - peakdet
     - 1
     - block
     - 6
     -
   * - noise
     - 1
     - .noise
     - 2
     -
   * - stability
     - 1
     - .ac
     - 1
     -

The tt corner costs about 2480 CPU seconds (41 minutes), of which the whole-receiver transients take 2200. The four corners cost about four times that, plus the mismatch testbench's 30 samples at slow_cold, so a whole ``signoff run`` needs a little under three CPU hours, inside the plan's 150 CPU minutes only once the runs overlap on the 8 cores. Receiver transients run at 2.5 to 4.2 CPU seconds per microsecond, above the plan's estimate of 2, mostly because the 10 MHz carrier and the 20 ns ASK edges hold the time step near 2 ns.

A whole ``.ci/run`` on a clean clone took 25.4 and 28.3 minutes of wall time in two runs on the 8-core machine, nearly all of it in ``signoff run``.
