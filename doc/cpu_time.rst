CPU time
========

CPU time of each bench at each corner, from the ``signoff sim signoff/felspar_loop.toml BENCH
--corner CORNER -j 1`` runs of 2026-12-23 that made the figures in the README. Each figure is the
user and system time of that command and its ngspice processes (``/usr/bin/time``), for every mode
the bench runs at that corner and, for offset, all 40 samples. Up to six such runs shared the
machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Modes or samples
   * - switches
     - 1 s
     - 1 s
     - 1 s
     - one run
   * - gain
     - 44 s
     - 50 s
     - 47 s
     - both modes
   * - clkgen
     - 19 s
     - 20 s
     - 22 s
     - both modes
   * - comp
     - 89 s
     - 83 s
     - 78 s
     - both modes
   * - bias
     - 2 s
     - 2 s
     - 2 s
     - both modes
   * - pm
     - 3 s
     - 3 s
     - 3 s
     - both modes
   * - pm_int2
     - 45 s
     - 46 s
     - 50 s
     - both modes
   * - settle
     - 81 s
     - 80 s
     - 81 s
     - both modes
   * - startup
     - 300 s
     - 309 s
     - 301 s
     - both modes
   * - offset
     - 16 s
     - 16 s
     - 16 s
     - 40 samples
   * - loop_fast
     - 430 s
     - 489 s
     - 436 s
     - one run
   * - loop_slow
     - 467 s
     -
     -
     - one run, typical corner only

The full-modulator transients (loop_fast, loop_slow) stay under 10 minutes at every corner, with
ss_cold the slowest at 8 min 9 s. Their times are the user and system time that ``time`` gave for the
same commands.

A whole CI run (``.ci/run`` on a clean clone of the same sources with an empty HOME, 8 cores,
2026-12-23) took 13 min 1 s of wall time and 82 min 30 s of user and system CPU time, ending in
SIGNOFF OPEN. Its spec check took 515 s and its faults check 259 s.
