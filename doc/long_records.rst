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

Every figure below is from the runs of 2026-12-24 on the circuits and layout of commit aecc7e6, one
corner and mode a run, made with the ``signoff sim`` commands that ``make records`` runs (the table
under Running), started side by side rather than one after another, with the tones record at -j 3
where the Makefile has -j 2. Every SNDR is the SNDR of the mean signal and mean noise power of noise
seeds 1 to 8, and the worst single seed is given beside it. The records hold no rows, so each figure
was compared with the specification's limit by reading it.

Running
-------

``make records`` runs the four records and writes them under ``build/records``. Each run leaves
its figures in ``command.log`` and its results as CSV files in its own run folder. The wall times
are of the runs of 2026-12-24, which shared the machine with each other and with a model run of the
margin table (``make budget``), eight processes in all on eight cores.

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - CSV files
     - Wall time a run
   * - SNDR against input level
     - ``signoff sim sweeps/records.toml model_amplitude --corner tt --at mode=1,0 -j 2``
     - amplitude.csv, spectrum.csv, fit.csv
     - 274 s (fast), 288 s (slow)
   * - SNDR against tone frequency
     - ``signoff sim sweeps/records.toml model_tones --corner tt,ss_cold,ff_hot,ff_hot_low --at mode=1,0 -j 2``
     - tones.csv, fit.csv
     - 202 to 284 s
   * - Overload recovery, model
     - ``signoff sim sweeps/records.toml model_recovery --corner tt -j 1``
     - recovery.csv, fit.csv
     - 248 s
   * - Overload recovery, transistors
     - ``signoff sim sweeps/records.toml recovery --corner tt -j 1``
     - recovery.dat (waveforms)
     - 608 s

Nearly all of a model run's time is the fit; each record of 66,560 clocks takes well under a second.
fit.csv lists every fitted parameter of the run. ``make plots`` draws ``doc/sndr_amplitude.png``,
``doc/spectrum_fast.png`` and ``doc/spectrum_slow.png`` from the amplitude record with
``tools/plot_datasheet.py``. A full-scale sine reads 0 dBFS in the spectra, and above bin 1,024
each point is the mean power of a group of bins.

SNDR against input level
------------------------

The tone is at bin 103 (8.05 kHz fast, 2.01 kHz slow). Levels are 20 log10 of the amplitude, and
-6.02 dBFS is the standard amplitude of 0.5. The model is at tt.

.. list-table::
   :header-rows: 1

   * - Input level (dBFS)
     - SNDR, fast mode (dB)
     - SNDR, slow mode (dB)
     - Worst seed, fast / slow (dB)
   * - -100.00
     - -14.90
     - -16.98
     - -23.21 / -25.56
   * - -90.00
     - -10.45
     - -10.36
     - -19.72 / -21.37
   * - -80.00
     - -1.65
     - -1.88
     - -6.53 / -8.24
   * - -70.00
     - 8.21
     - 8.57
     - 6.70 / 7.47
   * - -60.00
     - 22.53
     - 22.19
     - 21.83 / 21.39
   * - -50.00
     - 32.54
     - 30.77
     - 31.34 / 28.41
   * - -40.00
     - 41.18
     - 40.91
     - 40.28 / 40.17
   * - -30.00
     - 51.74
     - 51.52
     - 50.95 / 50.43
   * - -20.00
     - 61.45
     - 61.52
     - 60.95 / 61.13
   * - -10.00
     - 71.24
     - 70.68
     - 70.35 / 70.32
   * - -6.02
     - 73.18
     - 73.17
     - 72.19 / 71.89
   * - -3.00
     - 74.30
     - 73.75
     - 73.78 / 72.98
   * - -1.00
     - 73.65
     - 73.29
     - 72.51 / 72.59
   * - 0.00
     - 44.27
     - 43.84
     - 43.44 / 43.30

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast mode
     - Slow mode
   * - peak_sndr_db, at -3 dBFS in both modes
     - 74.30 dB
     - 73.75 dB
   * - SNDR at -6.02 dBFS (the model row's point)
     - 73.18 dB
     - 73.17 dB
   * - dynamic_range_db
     - 78.3 dB
     - 78.2 dB

The dynamic range is the input level at which SNDR rises through 0 dB, interpolated linearly
between the two levels around it. Below -70 dBFS the noise in the nine signal bins moves each point
by a few dB. At 0 dBFS the loop overloads and the SNDR falls to 44 dB.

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
     - Worst seed
   * - tt
     - fast
     - 73.29
     - 73.18
     - 73.01
     - 73.35
     - 72.19 (bin 103, seed 6)
   * - tt
     - slow
     - 73.14
     - 73.17
     - 72.83
     - 73.31
     - 71.89 (bin 103, seed 4)
   * - ss_cold
     - fast
     - 73.38
     - 73.16
     - 73.08
     - 73.59
     - 72.47 (bin 103, seed 4)
   * - ss_cold
     - slow
     - 73.41
     - 73.45
     - 73.18
     - 73.44
     - 72.36 (bin 53, seed 6)
   * - ff_hot
     - fast
     - 72.98
     - 73.10
     - 72.60
     - 73.33
     - 72.01 (bin 157, seed 2)
   * - ff_hot
     - slow
     - 72.88
     - 73.30
     - 72.24
     - 72.78
     - 71.81 (bin 157, seed 3)
   * - ff_hot_low
     - fast
     - 73.34
     - 73.31
     - 72.69
     - 73.14
     - 71.91 (bin 157, seed 4)
   * - ff_hot_low
     - slow
     - 73.03
     - 72.98
     - 72.35
     - 73.15
     - 71.03 (bin 157, seed 4)

Every tone holds 72 dB. The lowest is 72.24 dB, at ff_hot, slow mode, bin 157, and bin 157 is the
lowest tone at the two fast-process corners in both modes. A single seed fell to 71.03 dB at
ff_hot_low, slow mode, bin 157, so one record of one seed would not hold 72 dB there. Away from bin
103 the architecture expects as little as 0.5 dB over the limit, because a single-bit second-order
loop has tones of its own.

The fitted parameters that move SNDR most are listed here for each run of the tones record. noise1
and noise2 are the white noise a clock at each integrator's output, from .noise and kT/C; flicker1
is the square root of the first OTA's fitted flicker coefficient, as the model takes it; sample k3
is the sampled input's third-order term; the residual is the clocked fit's unexplained step a clock.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - g1c
     - OTA1 gain at rest
     - tau1
     - noise1 a clock
     - flicker1
     - noise2 a clock
     - Sample k3
     - Fit residual a clock
   * - tt
     - fast
     - 1.0486e-03
     - 65.4 dB
     - 4.45 ns
     - 25.3 µV
     - 2.71 µV
     - 293 µV
     - 4.42e-05
     - 5.9 µV
   * - tt
     - slow
     - 1.0497e-03
     - 62.9 dB
     - 7.60 ns
     - 29.4 µV
     - 2.67 µV
     - 306 µV
     - 4.33e-05
     - 5.9 µV
   * - ss_cold
     - fast
     - 1.0747e-03
     - 64.3 dB
     - 6.57 ns
     - 17.2 µV
     - 2.47 µV
     - 239 µV
     - -1.36e-04
     - 7.3 µV
   * - ss_cold
     - slow
     - 1.0708e-03
     - 61.5 dB
     - 8.74 ns
     - 21.2 µV
     - 2.46 µV
     - 250 µV
     - -5.56e-05
     - 5.1 µV
   * - ff_hot
     - fast
     - 1.0285e-03
     - 65.4 dB
     - 4.05 ns
     - 32.7 µV
     - 2.88 µV
     - 350 µV
     - 5.95e-05
     - 6.5 µV
   * - ff_hot
     - slow
     - 1.0277e-03
     - 63.2 dB
     - 7.09 ns
     - 37.1 µV
     - 2.78 µV
     - 365 µV
     - 5.90e-05
     - 6.6 µV
   * - ff_hot_low
     - fast
     - 1.0268e-03
     - 62.8 dB
     - 4.60 ns
     - 31.3 µV
     - 2.88 µV
     - 351 µV
     - 4.77e-05
     - 6.6 µV
   * - ff_hot_low
     - slow
     - 1.0281e-03
     - 61.5 dB
     - 7.68 ns
     - 36.0 µV
     - 2.79 µV
     - 366 µV
     - 4.90e-05
     - 6.7 µV

Overload recovery
-----------------

The recovery record drives the model in fast mode at tt with 1.1 of full scale for the 64 clocks
from the release of reset, then a sine of amplitude 0.5 at bin 103 whose phase is zero at the end
of the overload. Each clock samples the sine at the end of its phase 1, as in the transistor deck.
recovery_clocks counts the clocks after the overload until the held x1 and x2 stay within 0.46 V
and 0.52 V (their -6 dBFS peaks) to the end of the 191-clock record, by the definition in
``benches/recovery.py``. The transistor deck ``benches/recovery.sp`` runs the same sequence on
felspar_mod with the first integrator extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - Peak held x1, x2 in the overload
     - recovery_clocks
   * - Model, ``model_recovery`` at tt
     - 1.080 V, 1.080 V (the fitted clipping levels)
     - 13
   * - Transistors, ``recovery`` at tt
     - 1.275 V, 1.693 V (read as recovery.py reads them)
     - 16

The model recovers three clocks before the transistors. It clips both integrators at 1.08 V, below
the 1.27 V and 1.69 V that the transistors' held outputs reach, so it leaves the overload with
smaller states. The transistors' peaks were read from the run's recovery.dat with the reading
points of ``benches/recovery.py``.
