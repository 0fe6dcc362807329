CPU time per testbench
======================

Each figure is the user plus system CPU time of one ``signoff sim signoff/surga.toml BENCH --corner CORNER`` on the schematic, summed over the runs that the bench's rows ask for at that corner (for example eight input amplitudes for regulation). It was read with ``/usr/bin/time`` on this machine, an 8-core x86-64 host, with one ngspice thread per run and other runs sharing the host, which does not change CPU time. The sources are those of commit 2c43a4b. A dash marks a run that had not finished when this table was written.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs per corner
     - tt (s)
     - slow_cold (s)
     - slow_hot (s)
     - fast_cold (s)
   * - bits
     - 3 of 86 us
     - 1949
     - 2575
     - 1828
     - 1902
   * - regulation
     - 8 of 26 us
     - 1949
     - 2036
     - 1717
     - 1785
   * - rise
     - 2 of 50 us
     - -
     - 807
     - -
     - -
   * - release
     - 2 of 60 us
     - -
     - 840
     - -
     - -
   * - limgm
     - 1
     - 345
     - 371
     - 271
     - 269
   * - askdet
     - 1
     - 226
     - -
     - 201
     - -
   * - comparator
     - 1
     - 54
     - -
     - 54
     - -
   * - vga
     - 1
     - 45
     - 51
     - 28
     - 43
   * - bias
     - 1
     - 18
     - 18
     - 21
     - 18

The receiver testbenches now take 7 to 9 CPU seconds per microsecond of receiver transient (bits at tt, 1949 s for 258 us), about twice the first cut's 2.5 to 4.2 s. The LimGm and bias rebuild, the VGA's load loops and the ASK detector's limiter all add devices that switch on every carrier cycle. bits and regulation alone take 15,700 CPU seconds over the four corners, so a whole ``.ci/run`` is about three times its budget of 10,000 CPU seconds. The whole run was not repeated after these changes. Cutting it needs the tolerance study that the plan asks for (reltol 1e-3 against 1e-4 on release and zero_drift at slow_cold and fast_cold) and shorter regulation, rise and release runs once the loop acquires inside the preamble at every corner.
