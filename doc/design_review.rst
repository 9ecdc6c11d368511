Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. Eight faults were shown (R1 to R8) and the plan was fixed as each
row says. A second reading of the plan added two cases (C1 and C2), and a review of the first
transistor cut found five more (D1 to D5). A review of the drawn first integrator, the model and
the decimator found E1 to E5, and a sixth finding (E6, capacitance beyond the noise it removes) is
left to the leaner first integrator; it is not covered yet, and its first attempts, on schematics,
are in the design failures document (section "A leaner first integrator"). The fix of E5 changes the plan's coefficients (b1 = a1 = 1/6
and c1 = 3/4 in place of 1/4 and 1/2). A review of that mend, by one reader outside the design who
read the change and the model and ran short decks of their own, found F1 to F7. Each row names the bench, row or run that covers it, and
says what is not covered yet. Rows are those of ``signoff/felspar_loop.toml`` unless noted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The offset budget used a matching constant far below the kit's (pfet_01v8_lvt 10.9 mV·µm), so
       a pair of 20 µm² devices alone gave 3σ of 10.3 mV against 6 mV.
     - serious
     - Input devices of 200 µm², fold sinks of 940 µm² at gm/ID of 5 (336 µm² at gm/ID near 7 since
       the headroom mend of E5), PMOS sources of 320 µm².
     - ``offset_3sigma`` (40 fixed-seed samples at tt, ss_cold, ff_hot and ff_hot_low).
   * - R2
     - In the pm and offset decks the summing nodes, the CMFB control node and the T network's middle
       node touch only capacitors, so the operating point at ss_cold biased a dead OTA.
     - serious
     - The decks hold those nodes at their clocked values through 1 GΩ and print the input and output
       common-mode errors; the margin or offset is printed only when both are within 20 mV. The holds
       are 1 GΩ, not the planned 1 TΩ, because ngspice's junction gmin and off-switch leakage at
       ff_hot pulled 1 TΩ holds to a rail. The holds sit six decades below the loops' crossover.
     - ``pm_cm_in``, ``pm_cm_out``, ``offset_cm_out``, and the pm_int2 deck's own check.
   * - R3
     - RST parked the OTA outputs at VCM and emptied Ci's common-mode charge, so the tail lost its
       headroom on release at ss_cold.
     - moderate
     - RST shorts each integrator's outputs together and ties its summing nodes to VCM.
     - ``startup_int1`` and ``startup_int2`` (RST held low, outputs from either rail); the loop benches
       release RST in the hold phase of clock 8.
   * - R4
     - The hold phase (β near 0.95, light load) is the less stable loop, and no bench measured it.
     - moderate
     - Non-dominant poles placed for the hold phase; both OTAs' margins are printed in both phases.
     - ``pm_ota``, ``pm_hold``, ``pm_int2``, ``pm_int2_hold`` in both modes.
   * - R5
     - MODE and CLK changed in no defined order, and the decimator marked partial sums as valid.
     - moderate
     - A speed change is made under reset; the decimator holds data_valid low for three words.
     - ``mode_change_density`` at ss_cold (fast to slow under reset, then the slow row's window), and
       ``sinc3_bench``, whose self-checking bench resets the decimator in the middle of a word and
       checks that data_valid stays low for three words and that the words after it are right.
   * - R6
     - OTA1 noise left out the fold sinks' flicker, and the SNDR figure was a best case.
     - moderate
     - Sinks of 940 µm² at gm/ID of 5 (336 µm² since E5), Cs1 of 2 pF, SNDR carried at the edge of
       the g1 window.
     - ``model_sndr`` at every corner and mode, on the model whose OTA noise comes from .noise of the
       extracted OTA (an estimate), and the SNDR against level and tone in the long-records document.
   * - R7
     - Switch conduction ignored body effect, so the LVT input gate read 12 to 20 kΩ at ss_cold.
     - moderate
     - Input gates of W/L 30 a device, VREFP PMOS with its n-well on VREFP.
     - ``switch_input`` (5 kΩ) and ``switch_ref`` (1 kΩ) at every corner, and ``settle_fast`` and
       ``settle_slow`` at ss_cold.
   * - R8
     - With 2 by 2 µm T units, g1 left its window across the capacitor corners.
     - minor
     - 5 by 5 µm units for the T network's series and shunt capacitors.
     - ``g1`` at every corner and ``g1_spread`` over 40 mismatch samples, both on the extracted
       first integrator (see D5), and ``model_g1_gain``, whose model takes g1c from a clocked run of
       the extracted first integrator at each corner and mode.
   * - C1
     - Rows written for the extracted first integrator (pm, settle, the model's fits and g1) can pass
       on the schematic, while only the 80 ns settling row would be repeated on the layout.
     - serious
     - Those rows must run on the netlist extracted in the same CI run, and fail when it is missing.
     - felspar_ota and felspar_int1_sc carry their layout keys in both configurations, and CI draws
       them (``make layout``) before ``signoff run``, so every bench that holds them simulates their
       extraction. With the GDS missing, a ``signoff sim`` of the switches bench reported its rows as
       not measured. The 80 ns settling row also stands in ``signoff/felspar_int1.toml`` with DRC and
       LVS.
   * - C2
     - The model has no nonlinear gain or output limit, so the SNDR row cannot see distortion from
       the OTA's gain falling at the -6 dBFS peaks.
     - moderate
     - Fit the first OTA's gain against output voltage, its clipping level and the input-dependent
       sampling error, and put them in the model.
     - ``gain_ota`` and ``gain_ota_swing`` print the DC gain at zero output and at 0.50 V
       differential (0.68 V before the swing was scaled in E5). The model carries the first OTA's
       gain against output voltage as a polynomial,
       its clipping level and the input gate's sampled error against level, each fitted at the corner
       and mode, so ``model_sndr`` sees the distortion they cause.
   * - D1
     - settle.sp judged x1 against its value 2 ns before p2 fell. At ss_cold in fast mode it printed
       77.3 ns, while the same step in a fourfold integrating phase reached 0.05% of its final value
       only after 81.9 ns.
     - serious
     - Each measured integrating phase is stretched fourfold and x1 is judged against the mean of its
       last 10 ns. The first integrator was then mended (D2).
     - ``settle_fast`` and ``settle_slow`` at every corner, and ``settle_fast`` in
       ``signoff/felspar_int1.toml``, all on the extracted first integrator.
   * - D2
     - Cs1's charge first lands on the summing nodes and x1 jumps the wrong way, so x1n falls into the
       cascode's triode region and the output common mode drops by about 110 mV. The bench stepped from
       x1 = 0 alone, and the step from +0.5 V to 0 took 89.1 ns at ss_cold.
     - serious
     - The bench steps 0 to +0.5, +0.5 to 0, 0 to -0.5 and -0.5 to 0 V and prints the worst. The first
       OTA runs at twice its current (320 µA tail) with four CMFB sense units, which took the worst step
       to 66.3 ns at ss_cold on the schematic with the first cut's wire estimates, and 70.1 ns with the
       first integrator extracted.
     - ``settle_fast`` at every corner on the extracted first integrator, and ``supply_fast``, which
       carries the extra current.
   * - D3
     - pm.sp carried its own copy of the first integrator's network with other switch sizes, so it could
       never follow the drawn cells.
     - moderate
     - The deck instantiates felspar_ota and felspar_int1_sc with their clock pins held and breaks the
       loop between the OTA's outputs and the array, with felspar_int2_sc as the load.
     - ``pm_ota``, ``pm_hold``, ``pm_cm_in`` and ``pm_cm_out`` on the extracted cells.
   * - D4
     - The README's set-up named a copy of the locked limits from outside the project.
     - moderate
     - The README gives two commands, ``make sim`` and ``make test``, and each installs the Python
       packages it needs and draws the layout.
     - The CI run of ``.ci/run`` on a clean clone with an empty HOME.
   * - D5
     - One 54 fF unit on the T network's middle node moves g1 by +33% or -20%, and no row measured g1.
     - moderate
     - A clocked bench of the first integrator with u = -1 and D held at 0 (input and DAC cancel) holds
       x2 at +0.5 V, 0 and -0.5 V and prints g1c from the drift of x1 a clock.
     - ``g1`` (g1 = g1c c1, 6.0e-4 to 1.0e-3, 0.75 to 1.25 of 8.0e-4) at every corner and
       ``g1_spread`` over 40 samples, on the extracted first integrator. The planted layout fault
       ``tmid_routed_in_poly`` adds about 200 fF to the middle node and must fail ``g1``.
   * - E1
     - Cs1 carries the input and the DAC, so the summing nodes settle at VCM + (VREFP + VREFN)/2 minus
       the pins' common mode. Pins at 0.25 V common mode leave the tail in triode at ss_cold, and at
       ff and 85 C the fold nodes cap the other end, while every bench drove the pins at 0.5 V.
     - serious
     - The datasheets and the README state the input common-mode window, 0.40 to 0.70 V, and the loop
       is held at both of its ends. The window is not widened.
     - ``input_cm_low`` and ``input_cm_high`` (loop_cm, ones density over 160 clocks at DC +0.4 with
       the pins' common mode at 0.40 and 0.70 V) at ss_cold and ff_hot_low, on the extracted first
       integrator.
   * - E2
     - The clocked fit at ff_hot in fast mode left 199 µV a clock unexplained and gave g1c 10.6% above
       the g1c bench, and the model bench only warned.
     - serious
     - Reset was held for 8 clocks, and the summing nodes still carried an 8 mV common-mode transient
       through the fitted clocks. The fit now holds reset for 16 clocks, checks that the output and
       summing-node common modes move less than 1 mV over the fitted clocks, and fails above 30 µV a
       clock. A term for a slewed step's extra shortfall keeps slewing out of a1 and g1c.
     - ``model_g1c_agreement`` (0.97 to 1.03): the model bench runs the drift measurement of the g1c
       bench itself and prints the clocked g1c over it, at every corner in both modes. The model
       bench exits non-zero when either check fails.
   * - E3
     - The bias bench held ib1 and ib2 at 1.0 V, while the first OTA's diode puts ib1 near 0.27 V at
       ss_cold, below the mirror's compliance. The fit's OTA decks used ideal current sources.
     - moderate
     - The bias bench loads each output with the diode it drives in the modulator. The mirror's
       self-cascode was widened (bottom devices W/L 2/4, top devices 48/3), which holds its outputs
       within 1% from about 0.23 V. The fit's OTA decks take IREF through felspar_bias.
     - ``bias_ib1_fast``, ``bias_ib1_slow``, ``bias_ib2_fast`` and ``bias_ib2_slow`` at every corner,
       and the model rows, whose fit now biases both OTAs from felspar_bias.
   * - E4
     - The crossings document came from the schematic before the layout and before the first OTA's
       finger change.
     - moderate
     - The crossings were rerun with every cell drawn and extracted, at the two crossings left now
       that ff_hot_low is a sign-off corner, and every figure was recorded.
     - ``make -j2 crossings`` on commit 40dbcfa (2026-12-24), recorded in the crossings document:
       every figure meets its row at ss_cold_fastpass and ff_hot_slowpass. The loop, model and
       mismatch benches were not run at the crossings.
   * - E5
     - At ff, 1.62 V and 85 C the first OTA's gain at the swing end was 32.3 dB in fast mode and the
       model's g1 gain 1.79 dB in slow mode, because the fold nodes sat highest against the lowest
       output common mode.
     - serious
     - The corner ff_hot_low joins the sign-off corners. The first integrator's swing is scaled to
       b1 = a1 = 1/6 (Ci1 of 60 units, c1 = 3/4, T network unchanged), the fold sinks are 2.5 µm long
       and the fold-node bias is lowered (see the design failures document).
     - Every row at ff_hot_low, with ``gain_ota_swing`` now at 0.50 V, the x1 peak that loop_fast
       prints at tt.
   * - F1
     - The model's SNDR row judged one record with one noise seed and passed at ff_hot_low in slow
       mode by 0.26 dB, inside a seed spread of about ±0.7 dB.
     - serious
     - The harness takes the seed as an argument. model.sndr_db is the SNDR of the mean signal and
       mean noise power of seeds 1 to 8, and the bench prints the worst seed beside it. The long
       records use the same mean.
     - ``model_sndr`` and the new ``model_sndr_margin`` (72.5 dB) at every corner in both modes; the
       tones of ``make records`` at the four corners.
   * - F2
     - The fold sinks shortened for E5 raised the first OTA's in-band input noise to 1.05e-10 to
       1.52e-10 V² against R6's 0.5e-10 V².
     - serious
     - Sinks and their replica doubled in W and L (268.8/5 µm, four times the area at the same W/L and
       saturation voltage), drawn as four ABBA rows with the fold bands swapped on alternate rows, and
       the CMFB reference capacitors doubled in area for the larger gate on cmc.
     - ``ota1_inband_noise`` (50 µV², the fit's .noise over bins 5 to 512) at every corner in both
       modes, with ``gain_ota_swing``, ``pm_hold`` and the offset rows on the redrawn cell.
   * - F3
     - The model injected each OTA's flicker as white noise of the same in-band power, which
       overstated the second OTA's term about four times, and integrated the first OTA's from bin 1.
     - moderate
     - Each OTA's flicker is a seeded 1/f sequence that enters as a moving offset at its input, with
       its coefficient from the .noise excess over bins 5 to 512.
     - tests/test_flicker.py (the fit's integral against a known k/f spectrum, and the model's
       sequence against its closed form); the model rows.
   * - F4
     - The fitted sampled input carried a third-order term of about 1e-3 (HD3 near -83 dBc).
     - moderate
     - The term was the fit's reading of the bottom plates mid-edge of p1, which carried the top-plate
       switches' transient. The fit reads the voltage across Cs1 once the top plates are open. The
       circuit was not changed.
     - ``sample_k3`` (4e-4) at every corner in both modes.
   * - F5
     - The g1 rows multiplied the measured g1c by a typed c1 of 0.75.
     - minor
     - The g1c deck reads c1 from held copies of the second array.
     - ``g1`` and ``g1_spread``.
   * - F6
     - A BSIM warning file was committed at the project's root, and the datasheets quoted records of a
       design that no longer exists.
     - minor
     - The file is removed and ignored. The records were rerun on the design as it stands.
     - The long-records document and the datasheets, which name their run.
   * - F7
     - model_agreement rose from 0.73% to 4.99% at ss_cold without a known cause.
     - moderate
     - The loops ran different bit patterns from the first clock after reset, because the model took
       its first decision on x2 = 0 while the latch holds d low. The model now starts from v = -1.
       The rest is the bit pattern, which 160 clocks of x1 RMS cannot average (see the design
       failures document).
     - ``model_agreement`` at every corner.
   * - G1
     - The integrators' parent layouts joined nothing, so neither integrator was checked or
       extracted whole.
     - moderate
     - Both parents are routed, labelled and ringed.
     - DRC, LVS and pex of felspar_int1 and felspar_int2; every bench holding them.

Where the SNDR's margin goes
----------------------------

The table holds the fitted model at ff_hot_low in slow mode, the worst corner and mode of the CI run
of d6ba966 (72.99 dB there against the row's 72.5 dB, the same figure as the table's fitted loop).
Each figure is the SNDR at -6 dBFS of the mean signal and noise power of seeds 1 to 8, from ``make
budget`` on commit aecc7e6 (2026-12-24), and a term's cost is the fitted loop's figure less the
figure with that term removed. The noise terms are also given in closed form, as input-referred
power over the noise bins against the ideal loop's quantization noise of 5.16e-9 V². A single-bit
loop's quantization noise changes with any change of its bit pattern, and one record's SNDR moves by
about ±0.7 dB with its seed, so the eight-seed mean resolves a cost to about ±0.25 dB. Costs smaller
than that, and the negative ones, are not resolved by the run. The same table on commit 15980bf,
which differs from aecc7e6 in the second OTA's CMFB switches and in the clocked fit deck's cshunt,
gave a fitted loop of 73.22 dB and costs of -0.22 to +0.24 dB, which shows that scatter.

.. list-table::
   :header-rows: 1

   * - Case
     - Mean SNDR
     - Cost
     - Closed form
   * - Ideal loop
     - 73.84 dB
     - 0.85 dB in all
     -
   * - Fitted loop
     - 72.99 dB
     -
     -
   * - Without kT/C
     - 73.29 dB
     - 0.31 dB
     - 1.63e-10 V², 0.14 dB
   * - Without the first OTA's white noise
     - 73.70 dB
     - 0.71 dB
     - 5.61e-10 V², 0.45 dB
   * - Without the first OTA's flicker
     - 73.26 dB
     - 0.27 dB
     - 3.6e-11 V², 0.03 dB
   * - Without the second integrator's noise
     - 73.30 dB
     - 0.31 dB
     -
   * - Without the sampled input's nonlinearity
     - 73.34 dB
     - 0.35 dB
     -
   * - Without finite gain
     - 72.82 dB
     - -0.17 dB
     -
   * - Without settling and slew
     - 72.99 dB
     - 0.00 dB
     -
   * - Without offsets
     - 72.93 dB
     - -0.06 dB
     -

The first OTA's sampled white noise is the largest term in both runs, as the correction to E6
expects, and the closed-form noise terms add to 0.6 dB of the 0.85 dB from the ideal loop.
