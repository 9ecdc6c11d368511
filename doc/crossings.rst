Corner crossings
================

The sign-off corners tie each process corner to one supply, one temperature and one passive
corner: ss_cold is slow at 1.62 V and -40 C with high resistors and capacitors, and ff_hot is fast
at 1.98 V and 85 C with low ones. The crossings take those pairings apart, so that a block which
passes only because its weak points never meet is caught before the corners are closed. They run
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
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot at the lowest supply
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
crossings`` uses two cores. The configuration lists the layouts of felspar_ota and
felspar_int1_sc as the sign-off configuration does, so ``make crossings`` simulates the extracted
first integrator. ``make crossings CROSSINGS_VIEW=--schematic`` repeats the run recorded here.

Figures
-------

The figures below predate the mend of the first integrator's headroom: since then ff_hot_low has been
a sign-off corner, the first integrator's swing is scaled to b1 = a1 = 1/6, the first OTA's fold sinks
are 2.5 µm long with a lower fold-node bias, and the bias mirror and its bench were changed. None of
the crossings has been rerun on that design, and the rerun on the extracted design stands in the open
items (``crossings_extracted``). The switch figures below also come from the first method, which read
about half the real resistance.

Every figure below is from the schematic of every cell, from the runs of 2026-12-23 on the
circuits of commit 2376e15, when the configuration listed no layouts yet. The settle runs at
ff_hot_low and ss_cold_fastpass were repeated with ``--schematic`` after the settling deck's time
step changed, and those repeats are given. A cell with two figures gives fast mode and then slow
mode. Where a bench prints several values under one name, the worst is given. The currents are
judged at tt alone and are listed for reference.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row and limit
     - ff_hot_low
     - ss_cold_fastpass
     - ff_hot_slowpass
   * - switches
     - ron_input_kohm
     - switch_input, at most 5 kΩ
     - 0.740
     - 1.305
     - 0.285
   * - switches
     - ron_ref_kohm
     - switch_ref, at most 1 kΩ
     - 0.502
     - 0.611
     - 0.502
   * - bias
     - ib1_ua
     - bias_ib1_fast, bias_ib1_slow, 10 and 2.5 µA within 1%
     - 10.015 / 2.512
     - 9.975 / 2.508
     - 10.044 / 2.512
   * - bias
     - ib2_ua
     - bias_ib2_fast, bias_ib2_slow, 5 and 1.25 µA within 1%
     - 5.010 / 1.256
     - 4.990 / 1.254
     - 5.023 / 1.256
   * - bias
     - vcmo_error_mv
     - bias_vcmo, at most 5 mV
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - bias
     - idd_ua
     - at tt, at most 40 / 25 µA
     - 13.8 / 13.8
     - 15.0 / 15.0
     - 13.0 / 13.0
   * - clkgen
     - nonoverlap_ns
     - clk_nonoverlap, at least 2 ns
     - 5.12 / 5.12
     - 5.96 / 5.96
     - 3.61 / 3.62
   * - clkgen
     - delay_ns
     - clk_delay, at least 0.5 ns
     - 1.33 / 1.33
     - 1.62 / 1.62
     - 0.90 / 0.90
   * - clkgen
     - idd_ua
     - at tt, at most 60 / 15 µA
     - 31.5 / 8.4
     - 30.2 / 7.5
     - 40.0 / 11.2
   * - comp
     - correct_decisions
     - comp_decisions, 16 of 16
     - 16 / 16
     - 16 / 16
     - 16 / 16
   * - comp
     - dout_delay_ns, slowest and fastest edge
     - comp_dout_delay, 2 to 40 ns
     - 8.10 to 8.14
     - 9.87 to 9.88
     - 5.76 to 5.79
   * - comp
     - idd_ua
     - at tt, at most 20 / 5 µA
     - 0.77 / 0.32
     - 0.56 / 0.14
     - 1.10 / 0.53
   * - gain
     - gain_db
     - gain_ota, at least 60 dB
     - 61.2 / 60.6
     - 64.1 / 60.8
     - 64.6 / 62.0
   * - gain
     - gain_swing_db
     - gain_ota_swing, at least 50 dB
     - **32.3** / 57.4
     - 54.5 / 59.0
     - 54.9 / 61.0
   * - pm
     - pm_deg
     - pm_ota, at least 55°
     - 103.7 / 88.3
     - 95.4 / 91.4
     - 105.0 / 89.6
   * - pm
     - pm_hold_deg
     - pm_hold, at least 55°
     - 79.6 / 68.7
     - 70.8 / 64.5
     - 81.8 / 71.1
   * - pm
     - cm_in_error_mv
     - pm_cm_in, at most 20 mV
     - 5.49 / 5.49
     - 0.003 / 0.003
     - 5.49 / 5.49
   * - pm
     - cm_out_error_mv
     - pm_cm_out, at most 20 mV
     - 2.57 / 2.93
     - 1.74 / 0.97
     - 2.73 / 2.92
   * - pm_int2
     - pm_deg
     - pm_int2, at least 55°
     - 85.2 / 84.4
     - 85.8 / 84.3
     - 85.8 / 85.2
   * - pm_int2
     - pm_hold_deg
     - pm_int2_hold, at least 55°
     - 82.6 / 80.6
     - 81.4 / 84.8
     - 82.5 / 81.2
   * - settle
     - settle_ns
     - settle_fast, settle_slow, at most 80 / 320 ns
     - 40.5 / 96.1
     - 51.4 / 95.5
     - 47.0 / 119.5
   * - g1c
     - g1c, fast mode
     - g1c, 1.2e-3 to 2.0e-3
     - 1.573e-3
     - 1.572e-3
     - 1.632e-3
   * - g1c
     - cm_error_mv, fast mode
     - int1_cm_mismatch, at most 20 mV
     - 0.11
     - 1.74
     - 0.24
   * - startup
     - cm_error1_mv, fast mode
     - startup_int1, at most 20 mV
     - 1.36
     - 1.06
     - 0.48
   * - startup
     - cm_error2_mv, fast mode
     - startup_int2, at most 20 mV
     - 1.67
     - 5.68
     - 1.31

The 30 runs took 1385 s of user CPU time on one core, and the two settle repeats 195 s.

Rows missed
-----------

Both cases of this section were met once ff_hot_low became a sign-off corner and the design was
mended there (see the design failures document). They are kept as they were found.

One figure misses its row. At ff_hot_low in fast mode the first OTA's gain between 0.66 and 0.70 V
of differential output is 32.3 dB, against the 50 dB of gain_ota_swing. An operating point at
0.70 V puts the low output at 0.463 V and its fold node at 0.413 V, so the NMOS cascode is left
with 50 mV across it and is in triode. At ff and 85 C the cascode bias (vcn of 1.26 V) holds the
fold nodes at 0.48 V at rest, against 0.35 V at ss_cold_fastpass, and at 1.62 V the output common
mode is only 0.81 V. Slow mode, with a quarter of the current, keeps 57.4 dB at the same crossing,
and ff_hot_slowpass keeps 54.9 dB because VCMO is 0.99 V there.

Three repairs were tried on the gain bench alone at ff_hot_low in fast mode (``signoff sim`` with
``--schematic`` on scratch copies of felspar_ota, 2026-12-23), and none was kept:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at rest
     - Gain at 0.68 V
   * - as built
     - 61.2 dB
     - 32.3 dB
   * - fold nodes lowered (xmbnb 2.2 µm wide, not 1.55 µm)
     - 55.6 dB
     - 34.2 dB
   * - fold nodes lowered further (xmbnb 3.0 µm)
     - 48.7 dB
     - 37.8 dB
   * - fold sinks twice as wide (268.8 µm in 16 fingers, L of 7 µm)
     - 62.9 dB
     - 37.8 dB

Lowering the fold nodes puts the sinks into triode at rest, and halving the sinks' current density
gains only 5 dB at the swing end. At 1.62 V the output common mode of 0.81 V leaves 0.47 V below the
low output at the -6 dBFS peak for a sink at gm/ID of 5 and its cascode, which is not enough when
the sink's saturation voltage grows at 85 C. The case stands in the open items, and its effect on
SNDR is shown by the model below.

Every other figure meets its row at every crossing.

Model at the crossing
---------------------

``signoff sim sweeps/crossings.toml model --corner ff_hot_low --at mode=1,0 -j 1`` on 2026-12-23 fitted
the model at ff, 1.62 V and 85 C from block runs with the first integrator extracted (felspar_ota at
172 transistors). The fit reads the first OTA's gain as 60.0 dB at rest and 32.1 dB at 0.68 V in fast
mode, as the gain bench did on the schematic, and 60.2 and 57.0 dB in slow mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - sndr_db (at least 72 dB)
     - g1_gain_db (at least 2 dB)
     - g1c
   * - fast
     - 72.20
     - 2.15
     - from a clocked run that left 129 µV a clock unexplained (fit warning)
   * - slow
     - 72.67
     - 1.79
     - 1.540e-3

The SNDR holds 72 dB in both modes, with 0.20 dB to spare in fast mode, where the low gain at the
swing ends costs distortion. The g1 gain misses its 2 dB in slow mode by 0.21 dB at this crossing,
and stands in the open items with the gain case.

Not run
-------

The whole-modulator benches (loop_fast, loop_slow, mode_change), the mismatch benches (offset and
comp_offset) and startup in slow mode were not run at the crossings. Apart from the model run above,
no crossing has yet been run on the extracted first integrator, and the model ran at ff_hot_low alone.
