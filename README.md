# Felspar-Loop

Felspar-Loop is the general-purpose ADC of a SKY130 microcontroller: a second-order, single-bit,
switched-capacitor delta-sigma modulator followed by a sinc3 decimator by 64. The modulator is a
cascade of two delaying integrators with distributed feedback and a local resonator term g1 of
8.0e-4, realised as a capacitive T network of cap_mim_m3_1 units. It moves the noise-transfer zeros
from DC to fB/√3 (see Li Di et al., *Design of a high-order single-loop ΣΔ ADC followed by a
decimator in 0.18 μm CMOS technology*, Journal of Semiconductors 30(10), 2009, section 2). MODE
selects the speed. Both speeds oversample by 64 from one VDDA of 1.62 to 1.98 V over -40 to 85 C.

| Mode | MODE | Clock | Band | Output rate | OTA bias |
| --- | --- | --- | --- | --- | --- |
| fast | 1 | 5.12 MHz | 40 kHz | 80 kS/s | full |
| slow | 0 | 1.28 MHz | 10 kHz | 20 kS/s | one quarter |

This release holds the modulator as first-cut transistors, simulated from schematics with junction
areas and estimated wire loads. The drawn first integrator, the real-number model, the decimator and
the datasheet are not built yet and stand in `signoff/pending`.

## Block diagram

```
            VREFP VREFN VCM                 VREFP VREFN VCM
                 |                               |
 INP ──► ┌───────────────────┐  x1   ┌───────────────────┐  x2   ┌──────────────┐
 INN ──► │ felspar_int1      ├──────►│ felspar_int2      ├──┬───►│ felspar_comp ├──► DOUT
         │ OTA, Cs1, Ci1,    │       │ OTA2, Cs2, Cd2,   │  │    │ StrongARM,   │
         │ g1 T network      │◄──────┼───────────────────┼──┘    │ SR latch     │
         └─────────▲─────────┘ -g1c x2└─────────▲─────────┘       └──────┬───────┘
                   │ p1 p2 p1d p2d DP DN RST     │                       │ D
         ┌─────────┴─────────────────────────────┴───────────────────────┴──────┐
 CLK ──► │ felspar_clkgen: non-overlapping phases, delayed phases, CK, DP, DN     │
 RST ──► └────────────────────────────────────────────────────────────────────────┘
 IREF ─► ┌──────────────┐  IB1, IB2 (4:1 with MODE), VCMO = VDDA/2
 MODE ─► │ felspar_bias ├──────────────► both integrators
         └──────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff sim
signoff/felspar_loop.toml BENCH --corner CORNER` on 2026-12-23, one bench and one corner a run. The
whole CI run of the same sources (`.ci/run` on a clean clone, ending in SIGNOFF OPEN) gave the same
figures. The CPU time of each run is given in the CPU time document under doc/. A range gives the
worst and best over both modes where the row is held in both.

| Row | Limit | tt | ss_cold | ff_hot | View |
| --- | --- | --- | --- | --- | --- |
| ones_density_fast, DC +0.4, 256 clocks | 0.685 to 0.715 | 0.6992 | 0.6992 | 0.6992 | schematic |
| ones_density_slow, DC -0.4, 256 clocks | 0.285 to 0.315 | 0.3008 | | | schematic |
| supply_fast | at most 1.0 mA | 0.455 mA | | | schematic |
| supply_slow | at most 0.25 mA | 0.125 mA | | | schematic |
| settle_fast, 0.05% of 0.5 V | at most 80 ns | 61.5 ns | 77.3 ns | 55.5 ns | schematic (extracted not built) |
| settle_slow | at most 320 ns | 188.1 ns | 212.5 ns | 169.4 ns | schematic (extracted not built) |
| pm_ota, integrating phase | at least 55° | 85.1 to 91.6° | 87.7 to 95.1° | 83.8 to 88.7° | schematic (extracted not built) |
| pm_int2, integrating phase | at least 55° | 84.8 to 85.6° | 85.6 to 87.4° | 84.1 to 84.4° | schematic |
| startup_int1, 32 clocks from a rail | at most 20 mV | 1.7 mV | 2.1 mV | 0.9 mV | schematic |
| startup_int2 | at most 20 mV | 2.6 mV | 8.8 mV | 5.0 mV | schematic |
| offset_3sigma, 40 samples | within ±6 mV | 3.60 mV | 3.64 mV | 3.57 mV | schematic |
| offset_3sigma_stretch | within ±3 mV | 3.60 mV | 3.64 mV | 3.57 mV | schematic, unmet stretch row |
| model_sndr, model_g1_gain, model_agreement | 72 dB, 2 dB, 10% | | | | model not built |
| sinc3 and flow rows | | | | | decimator not built |

The project's own rows hold the budgets of the architecture at every corner unless noted.

| Row | Limit | Worst figure |
| --- | --- | --- |
| pm_hold, first OTA in the hold phase | at least 55° | 74.7° (ff_hot, slow) |
| pm_int2_hold | at least 55° | 79.8° (ff_hot, slow) |
| pm_cm_in, pm_cm_out, offset_cm_out (operating points of those decks) | at most 20 mV | 10.0, 2.9, 5.5 mV |
| gain_ota, first OTA DC gain at zero output | at least 60 dB | 61.3 dB (ss_cold, slow) |
| gain_ota_swing, at 0.68 V differential | at least 50 dB | 55.1 dB (tt, fast) |
| switch_input, input gate, 0 to 1.0 V | at most 5 kΩ | 1.30 kΩ (ss_cold) |
| switch_ref, VREFP switch | at most 1 kΩ | 0.61 kΩ (ss_cold) |
| clk_nonoverlap | at least 2 ns | 3.61 ns (ff_hot) |
| clk_delay, delayed phase after its phase | at least 0.5 ns | 0.90 ns (ff_hot) |
| comp_decisions, ±1 mV inputs | 16 of 16 | 16 |
| comp_dout_delay | 2 to 40 ns | 5.8 to 9.9 ns |
| bias_ib1, bias_ib2 | within 1% | 0.44% |
| clock, comparator and bias currents at tt | 60/15, 20/5, 40/25 µA | 34.0/8.5, 0.65/0.16, 13.9/13.9 µA |

At DC +0.4 the loop benches print the waveform peaks of x1 and x2, switching transients included:
0.76 V and 0.44 V in fast mode at tt, against state peaks of 0.60 V and 0.41 V for the ideal loop
over the same clocks. The first OTA runs at 366 µA in fast mode rather than its 250 µA budget,
because settling needs the larger tail (see Design failures, under doc/).

## Blocks

| Cell | File | Contents |
| --- | --- | --- |
| felspar_ota | circuits/felspar_ota.spice | first OTA, fully differential folded cascode, pfet_01v8_lvt pair, SC CMFB |
| felspar_int1_sc | circuits/felspar_int1_sc.spice | Cs1, Ci1, bottom-plate switches, g1 T network, reset switches |
| felspar_int1 | circuits/felspar_int1.spice | first integrator (parent) |
| felspar_ota2 | circuits/felspar_ota2.spice | second OTA, same topology at lower bias |
| felspar_int2_sc | circuits/felspar_int2_sc.spice | Cs2, Cd2, Ci2, switches, reset switches |
| felspar_int2 | circuits/felspar_int2.spice | second integrator (parent) |
| felspar_comp | circuits/felspar_comp.spice | StrongARM comparator, SR latch, DOUT driver |
| felspar_clkgen | circuits/felspar_clkgen.spice | non-overlapping and delayed phases, CK, DP, DN, buffered RST |
| felspar_bias | circuits/felspar_bias.spice | IREF mirror with the 4:1 MODE switch, VCMO divider |
| felspar_mod | circuits/felspar_mod.spice | the modulator |

Device sizes come from the gm/ID tables in `tables/`, which `tools/gmid.py` sweeps from the kit's
models (`make tables`).

## Ports of felspar_mod

| Port | Direction | Meaning |
| --- | --- | --- |
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, each pin 0 to 1.0 V, full scale ±1.0 V differential |
| VREFP, VREFN, VCM | in | references of 1.0 V, 0 V and 0.5 V |
| IREF | in | 5 µA sunk, sourced from VDDA |
| CLK | in | sampling clock |
| MODE | in | 1 fast, 0 slow |
| RST | in | integrator reset, high active |
| DOUT | out | bitstream, 1 for v = +1, valid at the next rising edge of CLK |

## Set-up and tests

The project needs ngspice, the sky130A kit under PDK_ROOT, and the `signoff` command of this
machine, which runs every bench at every corner and judges each figure. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
rsync -rl --exclude pending ../shared/lock/ .
python3 -m pip install numpy pytest
```

The first command refreshes the locked limits, which the project commits. The test command is
`make test`: it runs pytest on the ones-density measurement, prints the open items of
`signoff/pending`, and runs `signoff run signoff/felspar_loop.toml` whole. `make sim` runs the
fast-mode loop at the typical corner. CI runs `.ci/run`, which installs what it uses and then runs
`make test`.

The planted fault `tests/faults/ota2_cmfb_reference_swapped.patch` swaps VCMO and the nominal bias
on one of the second OTA's CMFB reference capacitors. The startup_int2 row must catch it.
