Design failures
===============

Each failure met while designing the first transistor cut, with its cause and fix. Figures are from
the schematic, from the ``signoff sim`` runs of 2026-12-23 made while sizing each block, at the
corners named.

First OTA (felspar_ota)
-----------------------

Settling missed 80 ns with a 100 µA tail.
  About 75 ns at tt with ideal switches and 84 ns at ss_cold with a 120 µA tail. A folded cascode
  pushes at most half the tail current into each output, so 2 pC a side took about 40 ns of slewing
  rather than the 21 ns budgeted. The tail was raised to 160 µA, which puts the OTA at 366 µA in fast
  mode against its 250 µA budget. The modulator stays within its 1.0 mA limit.

Output common mode 10 to 14 mV off VCMO (17 mV with mismatch at ff_hot).
  The CMFB reference came from a replica whose fingers had other widths than the main devices, so
  their narrow-width threshold shifts differed. The replica is now built of fingers identical to the
  main devices at an integer ratio, and the error is 0.7 to 2.9 mV.

DC gain of 58 to 59.6 dB in slow mode.
  One diode set the NMOS cascode gates, so at a quarter of the current the fold node fell to the
  sinks' saturation voltage. A cascode-density diode stacked over a long device near triode now
  tracks it, and the gain is at least 61.3 dB.

Slow-mode settling run saw only 0.24 V of its 0.5 V step.
  The 5 by 5 µm CMFB reference capacitors corrected about 30 mV a clock against 4 pF of sink gate on
  cmc, and the outputs had not reached VCMO after reset. The reference capacitors are 10 by 10 µm,
  and the benches hold reset for 8 clocks.

Second OTA (felspar_ota2)
-------------------------

Tail current 10.7 µA instead of 12.5 µA.
  The kit's models are binned by width, so mirror devices of other finger widths fell in other bins.
  Every mirror device now uses fingers of the diode's width.

Output common mode 26 mV above VCMO at ff_hot in slow mode.
  Charge injection from the CMFB switches into cmc moves the output by q/Cc. The switches are of
  minimum size, with NMOS alone on the cmc side, and the error is 4 to 7 mV.

Clock generator and comparator
------------------------------

Non-overlap of 2.24 ns and phase delay of 0.58 ns at ff, 1.98 V and -40 C.
  The delay chains had been set against ff_hot alone. Their lengths went from 1.5 to 1.8 µm and
  from 1 to 1.15 µm, which gives 2.89 ns and 0.74 ns there and 6.0 ns of gap at ss_cold.

Wrong comparator decisions in the modulator.
  At ngspice's default reltol of 1e-3 the step control ran through the latch's regeneration in
  0.3 ns steps, and the SR latch settled the wrong way for x2 as large as +0.33 V. The integrators
  then ran to 1.2 to 1.6 V differential. With reltol of 1e-4 in the loop decks no decision of 33 was
  wrong and the peaks fell to 0.76 V and 0.44 V. The comparator bench uses 1e-5 for its 1 mV inputs.

Testbench faults
----------------

These were faults of the decks, not of the circuits, and are kept because they cost runs.

- The loop decks included felspar_mod alone, so ngspice did not know felspar_int1; every parent is
  now included.
- The gain deck's common-mode servo had the wrong sign, and at ff_hot its unclamped behavioural
  sources let the solver find a false root with cmc near 90 V. The servo sign was corrected and both
  bench loops are clamped.
- The settling deck read the end-of-phase value 0.5 ns before p2 fell, where charge injection had
  begun, and reported 94 ns for a settled waveform. It reads 2 ns before.
- The pm_int2 deck first broke its loop with 1 GH inductors and 1 F capacitors in the clocked run,
  which did not finish in 10 minutes. It now injects at the held summing-node voltage with a replica
  OTA as the input load.
- In the pm_int2 deck the output common mode was 480 mV off with cmc held at its clocked value,
  because cmc sets the common mode with a gain near 1000 and the Cc loop is open at DC. The deck
  finds the hold by bisection, aiming at the clocked run's output common mode.
