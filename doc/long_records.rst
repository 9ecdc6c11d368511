Long records
============

The model row judges SNDR at one input, a sine of amplitude 0.5 (-6.02 dBFS) at bin 103. The long
records run the same fitted real-number model over input level, tone frequency and an overload, so
that the datasheet can show how the modulator behaves away from that point. Each record first fits
the model at its own corner and mode from block runs of that corner's netlists, with felspar_ota
and felspar_int1_sc extracted from their layout and the other cells as schematics, and then runs the
Verilator model with the fitted parameters. SNDR is measured as the Felspar-Loop architecture
states in its section Loop: 65,536 clocks after 1,024, the 4-term Blackman-Harris window, the
signal in the tone's bin and four bins either side, and the noise in bins 5 to 512 without them.

The tones were rerun on commit 15980bf at ss_cold and ff_hot_low in both modes, each as the mean
signal and noise power of noise seeds 1 to 8 (``signoff sim sweeps/records.toml model_tones``,
2026-12-24). Every tone holds 72 dB, and the lowest is bin 157 at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Bin 53
     - Bin 103
     - Bin 157
     - Bin 233
     - Worst seed
   * - ss_cold, fast
     - 73.39 dB
     - 73.45 dB
     - 73.03 dB
     - 73.88 dB
     - 72.43 dB (bin 157)
   * - ss_cold, slow
     - 73.30 dB
     - 73.61 dB
     - 73.30 dB
     - 73.23 dB
     - 72.07 dB (bin 233)
   * - ff_hot_low, fast
     - 73.17 dB
     - 73.26 dB
     - 72.84 dB
     - 73.28 dB
     - 72.15 dB (bin 157)
   * - ff_hot_low, slow
     - 73.19 dB
     - 73.22 dB
     - 72.65 dB
     - 73.07 dB
     - 71.77 dB (bin 157)

The tones at tt and ff_hot, the SNDR against level and the overload recovery were not rerun.

Every record below this point was made on the design before the first integrator's swing was scaled to
b1 = a1 = 1/6 and its fold sinks shortened, and none has been rerun since. The overload-recovery
figures count clocks until x1 returns inside 0.68 V, the -6 dBFS peak of that design, where the
measurement now uses 0.46 V.

The records run outside CI from ``sweeps/records.toml``, a configuration of kind models with the
corners and cells of the sign-off configuration. It holds no rows, so every figure below was
compared with the specification's limit by reading it.

Running
-------

``make records`` runs the four records and writes them under ``build/records``. Each run leaves
its figures in ``command.log`` and its results as CSV files in its own run folder.

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - CSV files
   * - SNDR against input level
     - ``signoff sim sweeps/records.toml model_amplitude --corner tt --at mode=1,0 -j 2``
     - amplitude.csv, spectrum.csv, fit.csv
   * - SNDR against tone frequency
     - ``signoff sim sweeps/records.toml model_tones --corner tt,ss_cold,ff_hot --at mode=1,0 -j 2``
     - tones.csv, fit.csv
   * - Overload recovery, model
     - ``signoff sim sweeps/records.toml model_recovery --corner tt -j 1``
     - recovery.csv, fit.csv
   * - Overload recovery, transistors
     - ``signoff sim sweeps/records.toml recovery --corner tt -j 1``
     - recovery.dat (waveforms)

fit.csv lists every fitted parameter of the run. ``make plots`` draws ``doc/sndr_amplitude.png``,
``doc/spectrum_fast.png`` and ``doc/spectrum_slow.png`` from the amplitude record with
``tools/plot_datasheet.py``. A full-scale sine reads 0 dBFS in the spectra, and above bin 1,024
each point is the mean power of a group of bins.

Every figure below is from the runs of 2026-12-23 on the circuits and layout of commit 656c46d
(felspar_ota drawn with 172 transistors), made with ``signoff sim`` one corner a run as in the table
above, with ``--out`` under a scratch folder.

SNDR against input level
------------------------

The tone is at bin 103 (8.05 kHz fast, 2.01 kHz slow). Levels are 20 log10 of the amplitude, and
-6.02 dBFS is the standard amplitude of 0.5. The model is at tt.

.. list-table::
   :header-rows: 1

   * - Input level (dBFS)
     - SNDR, fast mode (dB)
     - SNDR, slow mode (dB)
   * - -100
     - -18.94
     - -17.21
   * - -90
     - -8.62
     - -7.89
   * - -80
     - -5.00
     - -8.47
   * - -70
     - 8.02
     - 10.18
   * - -60
     - 23.04
     - 22.87
   * - -50
     - 33.19
     - 32.66
   * - -40
     - 42.06
     - 42.54
   * - -30
     - 51.53
     - 51.59
   * - -20
     - 61.44
     - 62.38
   * - -10
     - 71.03
     - 70.84
   * - -6.02
     - 73.56
     - 73.47
   * - -3
     - 73.61
     - 73.61
   * - -1
     - 72.52
     - 73.22
   * - 0
     - 44.77
     - 45.58

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast mode
     - Slow mode
   * - peak_sndr_db, at -3 dBFS in both modes
     - 73.61 dB
     - 73.61 dB
   * - SNDR at -6.02 dBFS (the model row's point)
     - 73.56 dB
     - 73.47 dB
   * - dynamic_range_db
     - 76.2 dB
     - 75.5 dB

The dynamic range is the input level at which SNDR rises through 0 dB, interpolated linearly
between the two levels around it. Below -70 dBFS the noise in the nine signal bins moves each point
by a few dB. At 0 dBFS the loop overloads and the SNDR falls to 45 dB.

SNDR against tone frequency
---------------------------

The input is a sine of amplitude 0.5 (-6.02 dBFS). Bins are of the 65,536-point record, and the
band edge is bin 512. In fast mode the bins are 4.14, 8.05, 12.27 and 18.20 kHz, and in slow mode
1.04, 2.01, 3.07 and 4.55 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Bin 53 (dB)
     - Bin 103 (dB)
     - Bin 157 (dB)
     - Bin 233 (dB)
     - worst_sndr_db
   * - tt
     - fast
     - 73.64
     - 73.56
     - 73.68
     - 73.61
     - 73.56
   * - tt
     - slow
     - 72.53
     - 73.47
     - 73.59
     - 73.64
     - 72.53
   * - ss_cold
     - fast
     - 73.23
     - 73.04
     - 72.78
     - 73.93
     - 72.78
   * - ss_cold
     - slow
     - 73.58
     - 73.17
     - 72.31
     - 73.86
     - 72.31
   * - ff_hot
     - fast
     - 72.78
     - 73.26
     - 73.50
     - 73.57
     - 72.78
   * - ff_hot
     - slow
     - 72.24
     - 73.02
     - 72.95
     - 73.53
     - 72.24

Every point holds 72 dB. The worst is 72.24 dB, slow mode at ff_hot with the tone at bin 53, which
leaves 0.24 dB. Away from bin 103 the architecture expects as little as 0.5 dB over the limit,
because a single-bit second-order loop has tones of its own. An earlier run of this record, with the
fit's reset held for 4 clocks instead of 8, gave 71.31 dB at ss_cold, slow mode, bin 157 (see the
design failures document).

The fitted parameters that move SNDR most are listed here for each run. noise1 and noise2 are
estimates from .noise and kT/C, given as the rms noise a clock at each integrator's output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - g1c
     - OTA1 gain at rest
     - tau1
     - noise1 a clock
     - noise2 a clock
     - Fit residual a clock
   * - tt
     - fast
     - 1.570e-3
     - 64.8 dB
     - 4.56 ns
     - 34.7 µV
     - 319 µV
     - 9.0 µV
   * - tt
     - slow
     - 1.573e-3
     - 61.6 dB
     - 8.36 ns
     - 39.8 µV
     - 342 µV
     - 8.5 µV
   * - ss_cold
     - fast
     - 1.607e-3
     - 64.0 dB
     - 6.56 ns
     - 25.6 µV
     - 278 µV
     - 13.9 µV
   * - ss_cold
     - slow
     - 1.605e-3
     - 60.7 dB
     - 9.21 ns
     - 30.3 µV
     - 306 µV
     - 7.7 µV
   * - ff_hot
     - fast
     - 1.714e-3
     - 63.9 dB
     - 4.12 ns
     - 43.4 µV
     - 362 µV
     - 199 µV
   * - ff_hot
     - slow
     - 1.542e-3
     - 61.5 dB
     - 7.77 ns
     - 49.4 µV
     - 385 µV
     - 10.0 µV

At ff_hot in fast mode the fit's clocked run of the first integrator leaves 199 µV a clock
unexplained, against 8 to 14 µV elsewhere, and its g1c of 1.714e-3 lies 11% above the 1.549e-3 that
the g1c bench measures there. The bench prints a fit warning for it. The cause is not found, and the
figures of that corner and mode rest on the uncertain g1c. Within 0.42 to 1.58 times nominal the
g1 gain keeps its 2 dB.

Overload recovery
-----------------

The recovery record drives the model in fast mode at tt with 1.1 of full scale for the 64 clocks
from the release of reset, then a sine of amplitude 0.5 at bin 103 whose phase is zero at the end
of the overload. Each clock samples the sine at the end of its phase 1, as in the transistor deck.
recovery_clocks counts the clocks after the overload until the held x1 and x2 stay within 0.68 V
and 0.52 V (their -6 dBFS peaks) to the end of the 191-clock record, by the definition in
``benches/recovery.py``. The transistor deck ``benches/recovery.sp`` runs the same sequence on
felspar_mod with the first integrator extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - Peak x1, x2 in the overload
     - recovery_clocks
   * - Model, ``model_recovery`` at tt
     - 1.240 V, 1.320 V (the fitted clipping levels)
     - 13
   * - Transistors, ``recovery`` at tt
     - 1.449 V, 1.694 V (held values, read as recovery.py reads them)
     - 11

The model recovers two clocks later than the transistors. It clips its integrators at the fitted
clipping levels, below the 1.45 V and 1.69 V that the transistors' outputs reach, so the states it
leaves the overload with differ.

CPU time
--------

User CPU of each ``signoff sim`` run, with the fit taking nearly all of it. Each model record of
66,560 clocks takes well under a second.

.. list-table::
   :header-rows: 1

   * - Record
     - Runs
     - User CPU
   * - SNDR against input level, tt
     - 2
     - 261 s
   * - SNDR against tone frequency, each corner
     - 2
     - 256 s (tt), 293 s (ss_cold), 263 s (ff_hot)
   * - Overload recovery, model
     - 1
     - 134 s
   * - Overload recovery, transistors
     - 1
     - 597 s
