Felspar-Loop ADC in fast mode
=============================

Felspar-Loop is the general-purpose analog-to-digital converter of a SKY130 microcontroller. A
second-order, single-bit, switched-capacitor delta-sigma modulator (felspar_mod) samples a
differential input at 5.12 MHz, and a sinc3 decimator by 64 (felspar_sinc3) turns its bitstream into
16-bit words at 80 kS/s. The signal band is 40 kHz. The loop is a cascade of two delaying integrators
with distributed feedback and a resonator term g1 of 8.0e-4, which places the noise-transfer zeros at
23.1 kHz, inside the band. Fast mode is selected by MODE = 1. The slow mode, at a quarter of the clock
and bias, has a datasheet of its own.

Every figure below names its source: the Verilator model fitted at the corner (model), transistors
with every cell extracted from its layout, each integrator whole with the wires between its cells,
and only the wires between the blocks of felspar_mod estimated (extracted), or transistors from schematics alone (schematic). Noise figures are estimates from .noise and kT/C,
because ngspice has no periodic noise analysis and its devices are silent in a transient.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - VDDA, VSSA
     - felspar_mod
     - supply
     - analog supply, 1.62 to 1.98 V
   * - INP, INN
     - felspar_mod
     - in
     - differential input, each pin 0 to 1.0 V, common mode 0.40 to 0.70 V, full scale ±1.0 V differential
   * - VREFP, VREFN, VCM
     - felspar_mod
     - in
     - references of 1.0 V, 0 V and 0.5 V, each decoupled by 100 nF
   * - IREF
     - felspar_mod
     - in
     - bias current of 5 µA sunk, sourced from VDDA
   * - CLK
     - felspar_mod
     - in
     - sampling clock, 5.12 MHz; high is phase 1
   * - MODE
     - felspar_mod
     - in
     - 1 for fast mode
   * - RST
     - felspar_mod
     - in
     - integrator reset, high active
   * - DOUT
     - felspar_mod
     - out
     - bitstream, 1 for +1, valid 2 to 40 ns after CLK rises
   * - clk
     - felspar_sinc3
     - in
     - the modulator's CLK
   * - rst_n
     - felspar_sinc3
     - in
     - reset, low active, asynchronous
   * - bit_in
     - felspar_sinc3
     - in
     - DOUT, sampled on the next rising edge of clk
   * - data_out[15:0]
     - felspar_sinc3
     - out
     - output word, two's complement, full scale -32768 to +32767
   * - data_valid
     - felspar_sinc3
     - out
     - high for one clock when data_out holds a new word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - CLK frequency
     -
     - 5.12
     -
     - MHz
   * - Input common mode, (INP + INN)/2
     - 0.40
     - 0.50
     - 0.70
     - V
   * - Input source impedance, each pin
     -
     - 1
     -
     - kΩ
   * - Input level, differential, for the SNDR figures
     - -100
     -
     - 0
     - dBFS

The references are the bench's: 1.0 V, 0 V and 0.5 V behind 10 Ω with 100 nF each, and IREF of
5 µA. The four characterisation corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C,
resistors and capacitors high), ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low) and
ff_hot_low (ff, 1.62 V, 85 °C, resistors and capacitors low).

Cs1 carries both the input and the DAC, so the summing nodes settle at VCM + (VREFP + VREFN)/2 minus
the input common mode, and the input common mode sets the first OTA's input operating point. Below
0.40 V the OTA's tail leaves saturation at ss_cold. The window of 0.40 to 0.70 V is held in fast mode
at ss_cold and ff_hot_low by the loop at DC +0.4 of full scale, whose ones density stays within
0.70 ± 0.015 at both ends, and by the tail's headroom at the low end. Slow mode was not run at the
ends of the window.

Operation
---------

CLK high is phase 1, in which the comparator decides on the second integrator's output, the input
is sampled on Cs1 and x1 is sampled on Cs2. CLK low is phase 2, in which both integrators take their
charge and the feedback DAC applies VREFP or VREFN as DOUT says. The loop follows

    x1[n+1] = x1[n] + b1 u[n] - a1 v[n] - g1c x2[n]

    x2[n+1] = x2[n] + c1 x1[n] - a2 v[n]

with b1 = a1 = 1/6, c1 = 3/4, a2 = 1/4 and g1c = 1.07e-3 (g1 = g1c c1 = 8.0e-4), where u is the
input over the full scale and v = ±1 is DOUT.

Reset and start. RST shorts each integrator's outputs together and ties its summing nodes to VCM.
Hold RST and rst_n for 8 clocks after power-up. The decimator keeps data_valid low for its first three
words after rst_n, which are partial sums, so the first valid word comes 256 clocks after rst_n is
released.

Change of speed. Assert RST and rst_n, change CLK, then MODE, and release both 8 clocks later.

Output word. The decimator sums the bitstream through three integrators and three combs of 20 bits,
so no input can wrap them, and writes the sum divided by 8 (rounded down). An ideal full-scale input
of +1 would give 32768, which saturates at +32767, and -1 gives -32768. The model fitted in the CI
run of commit d6ba966 gives a DC gain of 0.99835 to 0.99841 and an offset of 0 to
+0.031 mV of input in fast mode, from the mean bitstream at ±0.5 of full scale over 65,536 clocks,
so a DC input u gives a mean word of about 32768 u times that gain.

Electrical characteristics
--------------------------

Fast mode, over the four corners. Where a figure was measured at fewer corners, the conditions say
so. The last column names the run; "CI" is the sign-off run of ``.ci/run`` on a clean clone of
commit c13d115 on 2026-12-25, with every cell extracted and each integrator extracted whole with the
wires between its cells, and "records" the runs of ``make records`` on commit aecc7e6, with only the
first integrator's leaf cells drawn, which were not rerun on the drawn design.
The SNDR figures are the mean signal and noise power of noise seeds 1 to 8. The worst single
seed at -6 dBFS with the tone at 8.05 kHz was 72.01 dB
(ff_hot, seed 1).

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 10 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - SNDR
     - -6 dBFS, tone at 8.05 kHz
     - 73.18
     - 73.48
     - 73.48
     - dB
     - model
     - CI
   * - SNDR
     - -6 dBFS, tones at 4.14, 12.27 and 18.20 kHz, four corners
     - 72.60
     - -
     - 73.59
     - dB
     - model
     - records
   * - Peak SNDR
     - -3 dBFS, tone at 8.05 kHz, tt
     -
     - 74.30
     -
     - dB
     - model
     - records
   * - Dynamic range
     - level at which SNDR passes 0 dB, tt
     -
     - 78.3
     -
     - dB
     - model
     - records
   * - In-band quantization noise gain of g1
     - g1 = 0 against the extracted g1, mean of eight records
     - 3.48
     - 3.73
     - 3.73
     - dB
     - model
     - CI
   * - Resonator term g1 = g1c c1
     - drift of x1 against a held x2
     - 7.96e-04
     - 7.96e-04
     - 8.60e-04
     -
     - extracted
     - CI
   * - Ones density
     - DC input +0.4 of full scale, 256 clocks
     - 0.6992
     - 0.6992
     - 0.6992
     -
     - extracted
     - CI
   * - Supply current, VDDA
     - tt, decimator excluded
     -
     - 0.7847
     -
     - mA
     - extracted
     - CI
   * - First-integrator settling
     - 0.05% of a 0.5 V step
     - 44.56
     - 52.14
     - 69.47
     - ns
     - extracted
     - CI
   * - First OTA phase margin, integrating phase
     -
     - 95.90
     - 100.3
     -
     - °
     - extracted
     - CI
   * - First OTA phase margin, hold phase
     -
     - 77.95
     - 83.48
     -
     - °
     - extracted
     - CI
   * - First OTA DC gain
     - zero output
     - 62.84
     - 65.46
     -
     - dB
     - extracted
     - CI
   * - First OTA DC gain
     - 0.48 to 0.52 V differential output
     - 53.54
     - 63.44
     -
     - dB
     - extracted
     - CI
   * - First OTA input offset, 3σ
     - 40 mismatch samples, untrimmed
     -
     - 3.26
     - 3.30
     - mV
     - extracted
     - CI
   * - Comparator offset, 3σ
     - 40 mismatch samples, tt
     -
     - 29.94
     -
     - mV
     - extracted
     - CI
   * - Output common-mode error after start-up
     - 32 clocks from a rail, first / second integrator
     -
     - 1.49 / 0.78
     - 1.49 / 3.00
     - mV
     - extracted
     - CI
   * - Ones density at the ends of the input common-mode window
     - DC input +0.4, pins at 0.40 and 0.70 V common mode, 160 clocks, ss_cold and ff_hot_low
     - 0.7000
     -
     - 0.7000
     -
     - extracted
     - CI
   * - First OTA tail headroom
     - pins at 0.40 V common mode, ss_cold and ff_hot_low
     - 0.224
     -
     - 0.571
     - V
     - extracted
     - CI
   * - Clock non-overlap
     -
     - 5.52
     - 6.74
     -
     - ns
     - extracted
     - CI
   * - Overload recovery
     - 1.1 of full scale for 64 clocks, then -6 dBFS, tt
     -
     - 13 (model), 16 (extracted)
     -
     - clocks
     - model, extracted
     - records
   * - First-integrator RMS output, model against transistors
     - 160 clocks of a 0.5 sine
     - 0.594
     - 2.865
     - 2.865
     - %
     - model, extracted
     - CI
   * - Decimator setup and hold slack
     - 5.12 MHz, slow and fast cells, 5% derate
     - 145.1, 0.1591
     -
     -
     - ns
     - routed sky130_fd_sc_hd
     - CI

The white OTA and sampling noise enter the model as an estimate of 17 to 33 µV rms a clock at the
first integrator's output and 239 to 351 µV at the second's, and each OTA's flicker as its own 1/f
sequence, the first OTA's with a coefficient of 2.47 to 2.88 µV (the square root of k in k/f), all from
the .noise fits of the CI run of d6ba966. The first OTA's in-band input noise over the noise bins is
30.2 to 44.9 µV² in that run, an estimate.

Typical curves
--------------

.. figure:: spectrum_fast.png

   Output spectrum at -6 dBFS, model at tt (made by ``tools/plot_datasheet.py`` from ``make records``).

.. figure:: sndr_amplitude.png

   SNDR against input level at tt, both modes, model.

.. figure:: felspar_int1_layout.png

   The drawn first integrator, 460 × 197 µm: felspar_int1_sc (left) and felspar_ota (right), joined
   on met3 to met5 inside a substrate ring of its own, made by ``tools/plot_layout.py``.

.. figure:: felspar_cells_layout.png

   Every drawn leaf cell, each to its own scale, made by ``tools/plot_layout.py --sheet``.
