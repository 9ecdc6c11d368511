Corner crossings
================

The sign-off corners tie each process corner to one supply, one temperature and one passive
corner: ss_cold is slow at 1.62 V and -40 C with high resistors and capacitors, and ff_hot is fast
at 1.98 V and 85 C with low ones. The crossings take those pairings apart, so that a block which
passes only because its weak points never meet is caught before the corners are closed. A first
crossing, ff at 1.62 V and 85 C with low passives, found the first OTA short of gain at its swing
ends and has since become the sign-off corner ff_hot_low, so two crossings are left. They run
outside CI from ``sweeps/crossings.toml``, a configuration of kind models with the cells and
benches of ``signoff/felspar_loop.toml``. It does not include the locked limits file and holds no
rows of its own, so each figure below was compared with its row in ``signoff/felspar_loop.toml`` by
reading it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors and capacitors
     - Case
   * - ss_cold_fastpass
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transistors against fast passives
   * - ff_hot_slowpass
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast transistors against slow passives

Running
-------

``make crossings`` runs the shortest bench of each block once at each crossing, one bench and one
corner a run, and writes what each run prints to ``build/crossings/crossings.BENCH.CORNER.txt``.
Each run is

::

   signoff sim sweeps/crossings.toml BENCH --corner CORNER --at mode=1,0 -j 1

where switches has no mode, and g1c and startup run with ``--at mode=1`` alone. ``make -j2
crossings`` uses two cores. The configuration lists the layout of every cell and of both
integrators' parents as the sign-off configuration does, so ``make crossings`` simulates the
extracted design, with only the wires between the blocks of felspar_mod estimated. ``make crossings
CROSSINGS_VIEW=--schematic`` runs the schematic instead.

Figures
-------

The figures of the pm, settle, g1c and startup benches, whose decks hold an integrator or the wires
between its cells, are from ``make -j4`` of those eight runs on commit 1909913 (2026-12-25), with
both integrators' parents drawn and extracted. Every other figure is from ``make -j2 crossings`` on
2026-12-24 on commit 40dbcfa, with every leaf cell extracted and the wires inside each integrator
still estimated. Those benches hold no integrator and were not rerun. The 20 runs of 40dbcfa took
30 minutes of wall time on two cores of a machine shared with other runs, and the eight of 1909913
about 8 minutes on four.
A cell with two figures gives fast mode and then slow mode. Where a bench prints several values
under one name, the worst is given. The currents are judged at tt alone and are listed for
reference. Every figure meets its row at both crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row and limit
     - ss_cold_fastpass
     - ff_hot_slowpass
   * - switches
     - ron_input_kohm
     - switch_input, at most 5 kΩ
     - 2.984
     - 0.317
   * - switches
     - ron_ref_kohm
     - switch_ref, at most 1 kΩ
     - 0.913
     - 0.653
   * - bias
     - ib1_ua
     - bias_ib1_fast, bias_ib1_slow, 10 and 2.5 µA within 1%
     - 9.970 / 2.495
     - 10.006 / 2.503
   * - bias
     - ib2_ua
     - bias_ib2_fast, bias_ib2_slow, 5 and 1.25 µA within 1%
     - 4.999 / 1.251
     - 5.012 / 1.255
   * - bias
     - vcmo_error_mv
     - bias_vcmo, at most 5 mV
     - 0 / 0
     - 0 / 0
   * - bias
     - idd_ua
     - at tt, at most 40 / 25 µA
     - 15.0 / 15.0
     - 13.0 / 13.0
   * - clkgen
     - nonoverlap_ns
     - clk_nonoverlap, at least 2 ns
     - 9.52 / 9.52
     - 5.52 / 5.52
   * - clkgen
     - delay_ns
     - clk_delay, at least 0.5 ns
     - 3.15 / 3.15
     - 1.62 / 1.62
   * - clkgen
     - idd_ua
     - at tt, at most 60 / 15 µA
     - 30.0 / 7.5
     - 40.1 / 11.3
   * - comp
     - correct_decisions
     - comp_decisions, 16 of 16
     - 16 / 16
     - 16 / 16
   * - comp
     - dout_delay_ns, slowest and fastest edge
     - comp_dout_delay, 2 to 40 ns
     - 17.90 to 18.03
     - 9.50 to 9.60
   * - comp
     - idd_ua
     - at tt, at most 20 / 5 µA
     - 1.49 / 0.37
     - 2.49 / 0.88
   * - gain
     - gain_db
     - gain_ota, at least 60 dB
     - 64.3 / 61.6
     - 65.4 / 63.2
   * - gain
     - gain_swing_db
     - gain_ota_swing, at least 50 dB
     - 62.4 / 60.8
     - 63.6 / 62.8
   * - pm
     - pm_deg
     - pm_ota, at least 55°
     - 96.3 / 87.5
     - 99.7 / 86.4
   * - pm
     - pm_hold_deg
     - pm_hold, at least 55°
     - 77.2 / 73.1
     - 83.2 / 73.5
   * - pm
     - cm_in_error_mv
     - pm_cm_in, at most 20 mV
     - 0.004 / 0.003
     - 5.49 / 5.49
   * - pm
     - cm_out_error_mv
     - pm_cm_out, at most 20 mV
     - 1.14 / 0.85
     - 2.94 / 2.92
   * - pm_int2
     - pm_deg
     - pm_int2, at least 55°
     - 83.0 / 81.9
     - 83.5 / 83.0
   * - pm_int2
     - pm_hold_deg
     - pm_int2_hold, at least 55°
     - 79.1 / 82.1
     - 80.4 / 78.9
   * - settle
     - settle_ns
     - settle_fast, settle_slow, at most 80 / 320 ns
     - 54.5 / 121.4
     - 55.6 / 157.4
   * - g1c
     - g1, fast mode
     - g1, 6.0e-4 to 1.0e-3
     - 8.45e-4
     - 8.57e-4
   * - g1c
     - cm_error_mv, fast mode
     - int1_cm_mismatch, at most 20 mV
     - 1.24
     - 0.76
   * - startup
     - cm_error1_mv, fast mode
     - startup_int1, at most 20 mV
     - 0.44
     - 0.89
   * - startup
     - cm_error2_mv, fast mode
     - startup_int2, at most 20 mV
     - 1.75
     - 1.85

The widest moves against the sign-off corners come from the drawn clock generator, whose wiring
lengthens the non-overlap gap and the phase delay (9.52 ns and 3.15 ns at ss_cold_fastpass), and from
the comparator's DOUT delay, which follows its later clock. The g1c bench reads c1 of 0.806 to 0.824
on the drawn second array, so g1 reads 8.5 to 8.6e-4 against 8.0e-4 by design (see the design
failures document).

The ff_hot_low case
-------------------

The first run of the crossings, on the schematic of commit 2376e15 (2026-12-23), found the first
OTA's gain between 0.66 and 0.70 V of differential output at 32.3 dB in fast mode at ff, 1.62 V and
85 C, against the 50 dB of gain_ota_swing, and the model's g1 gain at 1.79 dB in slow mode there.
The NMOS cascode was left in triode, because at ff and 85 C the fold nodes sat highest against the
lowest output common mode. That case became the sign-off corner ff_hot_low, and the first
integrator was mended so that every row holds there (see the design failures document). Its figures
are now those of CI.

Not run
-------

The whole-modulator benches (loop_fast, loop_slow, loop_cm, mode_change), the model and agreement
benches, the mismatch benches (offset, comp_offset and the samples of g1c) and startup in slow mode
were not run at the crossings.
