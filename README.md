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

The modulator is held as transistors. Its seven leaf cells, and the two integrators that each join
two of them, are drawn by gdstk scripts, checked in Magic and KLayout, matched by netgen and
simulated from their extracted netlists in every bench, so only the wires between the blocks of
felspar_mod remain estimates. A real-number
SystemVerilog model of the loop runs in Verilator with its parameters fitted at each corner and mode
from block runs of those netlists, and carries the SNDR rows. The sinc3 decimator (rtl/felspar_sinc3.sv)
is checked around the model and routed through the kit's stock OpenROAD flow. Each mode has a
datasheet: doc/datasheet_fast.rst and doc/datasheet_slow.rst.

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

Every figure below comes from the CI run of 2026-12-25 (`.ci/run` on a clean clone of commit
c13d115, which ran `signoff run` whole on every configuration and ended green in 147 min 11 s on a
machine about twice as slow as that of earlier runs, see the CPU-time document). Commits f551bb0 to
0129ced then changed only the step settings of the long benches, and their CI run (clean clone of
0129ced, 2026-12-26) ended green in 119 min 2 s with every row held and the figures within the
differences that the CPU-time document gives (the agreement rows moved most, to 0.28 to 2.85%). In
`signoff/felspar_loop.toml` every row passed (55 of 55) with every cell extracted (capacitance only)
from the layout that `make layout` draws, both integrators extracted whole with the wires between
their cells, and only the wires between the blocks of felspar_mod estimated. Its four planted faults
were caught, and the five blocks' configurations each ended in SIGNOFF PASS, the comparator's with
its planted fault caught. "Extracted" below means every cell is extracted, and "model" the
real-number model with its
parameters fitted at the corner and mode from block runs of those netlists. A range gives the worst and best over both modes where the row is held in both. The
corner ff_hot_low is ff at 1.62 V and 85 C with low resistors and capacitors.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | View |
| --- | --- | --- | --- | --- | --- | --- |
| model_sndr, -6 dBFS, mean of noise seeds 1 to 8 | at least 72 dB | 73.28 to 73.48 dB | 73.34 to 73.39 dB | 73.11 to 73.18 dB | 73.10 to 73.36 dB | model |
| worst single seed (printed, not a row) | | 72.82 dB (seed 5, fast) | 72.70 dB (seed 5, fast) | 72.01 dB (seed 1, fast) | 72.80 dB (seed 7, slow) | model |
| model_sndr_stretch | at least 77 dB | as above | | | | model, unmet stretch row |
| model_g1_gain | at least 2 dB | 3.37 to 3.97 dB over every corner and mode | | | | model |
| model_agreement, first-integrator RMS output, fast mode | at most 10% | 2.87% | 0.59% | 2.55% | 2.26% | model against extracted |
| ones_density_fast, DC +0.4, 256 clocks | 0.685 to 0.715 | 0.6992 | 0.6992 | 0.6992 | 0.6992 | extracted |
| ones_density_slow, DC -0.4, 256 clocks | 0.285 to 0.315 | 0.3008 | | | | extracted |
| supply_fast | at most 1.0 mA | 0.785 mA | | | | extracted |
| supply_slow | at most 0.25 mA | 0.207 mA | | | | extracted |
| settle_fast, 0.05% of 0.5 V | at most 80 ns | 52.1 ns | 69.5 ns | 44.6 ns | 47.2 ns | extracted |
| settle_slow | at most 320 ns | 146.8 ns | 153.3 ns | 124.1 ns | 127.7 ns | extracted |
| pm_ota, integrating phase | at least 55° | 86.5 to 100.3° | 91.6 to 98.7° | 83.5 to 95.9° | 84.7 to 98.3° | extracted |
| pm_int2, integrating phase | at least 55° | 82.4 to 83.0° | 83.3 to 84.8° | 81.7 to 81.9° | 82.1 to 82.6° | extracted |
| startup_int1, 32 clocks from a rail | at most 20 mV | 1.49 to 1.91 mV | 0.24 to 2.20 mV | 0.87 to 1.46 mV | 0.62 to 1.68 mV | extracted |
| startup_int2 | at most 20 mV | 0.29 to 0.78 mV | 2.02 to 3.31 mV | 3.00 to 4.49 mV | 1.69 to 1.93 mV | extracted |
| offset_3sigma, 40 samples | within ±6 mV | 3.26 mV | 3.30 mV | 3.25 mV | 3.26 mV | extracted |
| offset_3sigma_stretch | within ±3 mV | as above | | | | extracted, unmet stretch row |
| sinc3_bench, sinc3_reset | no failure, no unknown | 0, 0 | | | | RTL, and gates for the reset test |
| flow_setup_slack, flow_hold_slack | at least 0 | 145.07 ns, 0.159 ns | | | | routed, sky130_fd_sc_hd slow and fast |
| flow_route | no violation | 0 | | | | routed |

The stretch row of 77 dB lies above what this loop order and quantizer reach at -6 dBFS, as the
architecture says. The model's g1 gain is the mean over eight noise-free records whose inputs
differ by up to 7e-5 of full scale, because a single record's in-band noise depends on which
periodic orbit the loop finds (see the design failures document). The long records (SNDR against
level and tone frequency, and the overload recovery) were made on commit aecc7e6, with only the first
integrator's leaf cells drawn, and were not rerun since. They are in the long-records document. Each mode's characteristics are in its
datasheet.

Each drawn block also has its own configuration of kind analog, which adds Magic and KLayout DRC,
the LVS match and the extraction, and holds one row on that block alone (see Layout). In the first
integrator's configuration, which holds settle_fast, the bias block, the clock generator and the
second integrator's sampling network are included by the settle deck as schematics, and signoff
notes them as kit devices in no layout. In the same CI run the modulator's configuration gave
settle_fast of 52.1, 69.5 and 44.6 ns at tt, ss_cold and ff_hot with every cell extracted. The
blocks' own rows from the same CI run are in the Layout section.

The settling rows judge a 0.5 V step of x1. With b1 = a1 = 1/6 the loop's own largest step is
0.33 V, so the settle deck drives the references and the input over 1.5 V to reach 0.5 V, which
slews half as long again as any step the loop makes.

The project's own rows hold the architecture's budgets at the four corners unless noted.

| Row | Limit | Worst figure | View |
| --- | --- | --- | --- |
| model_sndr_margin, the mean of seeds 1 to 8 | at least 72.5 dB | 73.10 dB (ff_hot_low, slow) | model |
| ota1_inband_noise, first OTA input noise over bins 5 to 512 (.noise, estimate) | at most 50 µV² | 44.9 µV² (ff_hot_low, fast) | extracted |
| sample_k3, sampled input's third-order term | at most 4e-4 | 1.46e-4 (ss_cold, fast) | extracted |
| input_cm_low, input_cm_high, loop at DC +0.4 with the pins' common mode at 0.40 and 0.70 V (ss_cold, ff_hot_low) | 0.685 to 0.715 | 0.7000 at both corners and both ends | extracted |
| input_cm_tail, first OTA tail headroom at 0.40 V of pin common mode | at least 0.19 V | 0.224 V (ss_cold) | extracted |
| model_g1c_agreement, clocked fit's g1c against the drift measurement | 0.97 to 1.03 | 0.998 (tt, fast) to 1.005 (ss_cold, fast) | extracted |
| pm_hold, first OTA in the hold phase | at least 55° | 71.5° (ff_hot, slow) | extracted |
| pm_int2_hold | at least 55° | 77.7° (ff_hot, slow) | extracted |
| pm_cm_in, pm_cm_out, offset_cm_out (operating points of those decks) | at most 20 mV | 5.5, 2.9, 4.9 mV | extracted |
| gain_ota, first OTA DC gain at zero output | at least 60 dB | 61.6 dB (ss_cold, slow) | extracted |
| gain_ota_swing, at 0.50 V differential | at least 50 dB | 53.5 dB (ff_hot_low, fast) | extracted |
| switch_input, input gate, 0 to 1.0 V | at most 5 kΩ | 2.98 kΩ (ss_cold) | extracted |
| switch_ref, VREFP switch | at most 1 kΩ | 0.91 kΩ (ss_cold) | extracted |
| g1, g1c c1 with c1 read from held copies of the second array | 6.0e-4 to 1.0e-3 | 7.96e-4 (tt) to 8.60e-4 (ss_cold) | extracted |
| g1_spread, 40 samples at tt | 6.0e-4 to 1.0e-3 | 7.86e-4 to 8.02e-4 | extracted |
| int1_cm_mismatch, first integrator output common mode, 40 samples at tt | at most 20 mV | 5.12 mV | extracted |
| comp_offset, comparator, 3σ of 40 samples at tt | within ±50 mV | 29.9 mV | extracted |
| mode_change_density, fast to slow under RST, DC -0.4 (ss_cold) | 0.285 to 0.315 | 0.3008 | extracted |
| clk_nonoverlap | at least 2 ns | 5.52 ns (ff_hot) | extracted |
| clk_delay, delayed phase after its phase | at least 0.5 ns | 1.62 ns (ff_hot) | extracted |
| comp_decisions, ±1 mV inputs | 16 of 16 | 16 | extracted |
| comp_dout_delay | 2 to 40 ns | 9.5 to 18.0 ns | extracted |
| bias_ib1, bias_ib2, each output into the OTA diode it drives | within 1% | 0.39% (ib2, ff_hot, slow) | extracted |
| clock, comparator and bias currents at tt | 60/15, 20/5, 40/25 µA | 33.7/8.4, 1.75/0.44, 13.9/13.9 µA | extracted |

The first integrator's swing is scaled to b1 = a1 = 1/6 (Ci1 of 60 units against Cs1 of 10), with
c1 = 3/4 and g1c = 1.07e-3, so that g1 = g1c c1 stays 8.0e-4 and the ideal bitstream is that of the
plan's coefficients. The first OTA's fold sinks are 268.8/5 µm, the W/L of the 2.5 µm sinks of the headroom mend at four
times the area, so that their saturation voltage stays and their flicker is inside the noise budget,
and its fold nodes sit lower, so that its four stacked devices keep their gain at ff, 1.62 V and
85 C (see the design failures document). gain_ota_swing is judged over 0.48 to 0.52 V, the x1 peak that loop_fast prints at DC
+0.4 with switching transients included: 0.511 V at tt, 0.492 V at ss_cold, 0.512 V at ff_hot and
0.502 V at ff_hot_low. The settled peak of x1 at -6 dBFS in the model is 0.45 V. In slow mode the
loop's peak with transients is 0.618 V at tt, and the slow-mode gain over 0.66 to 0.70 V is at least
58.1 dB at every corner (`signoff sim` of a scratch copy of the gain bench with that chord,
schematic, 2026-12-24). The first OTA runs at a 320 µA tail in fast mode, because slewing after the
wrong-way jump at the start of each integrating phase sets its settling time at ss_cold.

The input common-mode window of 0.40 to 0.70 V is held in fast mode. The ones density stays at
0.70 from 0.25 to 0.80 V of pin common mode, so it does not mark the window's ends. The low end is
set by the tail's headroom at ss_cold, 0.224 V against its saturation voltage of 0.19 V. The high end
leaves the pins inside 0 to 1.0 V at DC +0.4 of full scale with 0.1 V to spare. The window was not
widened.

The corner crossings (slow transistors against fast passives, and the reverse) were rerun on the
extracted design and are recorded in the crossings document: every figure meets its row.

## Layout

Each block is drawn by its script under `layout/` (`felspar_int1.py`, `felspar_int2.py`,
`felspar_comp.py` for the comparator and the clock generator, and `felspar_bias.py`), which reuse
`mos.py`, `mim.py`, `res.py` and `kit.py`. `make layout` draws them all to build/layout, and the GDS is
never committed. Each integrator is drawn whole: its parent places the two leaf cells, routes every
net between them and labels every port of its schematic, inside a substrate ring of its own, so a
bench that holds an integrator simulates the wires between its cells as extracted. `make plots`
draws every leaf cell on one sheet (doc/felspar_cells_layout.png) and the first integrator
(doc/felspar_int1_layout.png) with tools/plot_layout.py. Each block has a configuration of kind
analog in `signoff/`, with Magic and KLayout DRC, the LVS match, the extraction and one row on that
block alone.

| Cell | Configuration and its row | Area | Extracted wiring capacitance | Transistors | Matching |
| --- | --- | --- | --- | --- | --- |
| felspar_ota | felspar_int1, settle_fast | 15,026 µm² | 1,729 fF | 192 | common-centroid input quad with dummies in its own n-well on tail, fold sinks in four interdigitated (ABBA) rows with the fold bands swapped on alternate rows, sources interdigitated with dummies, CMFB capacitors and switches |
| felspar_int1_sc | felspar_int1, settle_fast | 68,738 µm² | 2,927 fF | 44 | Cs1 and Ci1 as 28 mirrored columns of 10 × 10 µm units in a ring of 70 dummies, the T network's 5 × 5 µm units in a row over dummies |
| felspar_int1 | felspar_int1, settle_fast | 90,629 µm² | 4,757 fF | 236 | felspar_int1_sc west of felspar_ota; sump and sumn side by side on met5 onto the OTA's input stubs, x1p and x1n on met5 from risers mirrored about the OTA's axis, the phases down the gap on met3 |
| felspar_ota2 | felspar_int2, pm_int2_drawn | 7,116 µm² | 495 fF | 87 | input quad common-centroid with dummies, sinks and sources interdigitated (ABBAABBAAB) with dummies, tracks mirrored about the CMFB node, the sixteen CMFB switches and four CMFB capacitors |
| felspar_int2_sc | felspar_int2, pm_int2_drawn | 13,369 µm² | 773 fF | 30 | Cs2, Cd2 and Ci2 (5 × 5 µm units) in one 8 × 4 point-symmetric array inside a ring of dummies |
| felspar_int2 | felspar_int2, DRC, LVS and extraction (pm_int2_drawn holds the leaf cells) | 23,241 µm² | 1,314 fF | 117 | felspar_int2_sc west of felspar_ota2; sump and sumn straight and of one length on met4, x2p and x2n on met4, p1 and p2 across the OTA's lowest rows, away from the summing nodes |
| felspar_comp | felspar_comp, comp_dout_delay | 1,065 µm² | 161 fF | 48 | input pair common-centroid (ABBABAAB) with dummies, latch mirrored about the cell's axis, drain and latch tracks crossed at the axis so that both halves' wiring is one mirror image |
| felspar_clkgen | felspar_clkgen, clk_nonoverlap | 2,578 µm² | 371 fF | 90 | phase 2's path the mirror image of phase 1's |
| felspar_bias | felspar_bias, bias_ib1 | 8,053 µm² | 544 fF | 90 | mirror of 16 identical self-cascode units in two rows, mirrored through the array's centre, with dummies at the row ends; four divider strips of high_po between dummy strips; VCMO bypass of four 20 × 20 µm MIM units |

Areas and wiring capacitance are those of `signoff run` on each block's configuration in the CI run
of commit c13d115 (2026-12-25), where every configuration ended in SIGNOFF PASS. Its rows, at the worst corner and mode,
gave settle_fast 68.6 ns (at most 80), pm_int2_drawn 81.7° (at least 55), comp_dout_delay 6.45 to
12.1 ns (2 to 40) with the clock generator on its schematic, clk_nonoverlap 5.52 ns (at least 2) and
bias_ib1 9.970 µA (9.9 to 10.1), and the comparator's planted fault was caught. Transistors are the MOSFETs of the extracted netlist that every bench simulates,
one a finger, shorted dummies included. Every cell has a substrate ring on vssa and every port
labelled on metal in the top cell. Magic adds about 9.4 fF between the plates of every 10 × 10 µm
unit on top of the kit's own edge term, so each extracted capacitor of the first array reads 4.5 to
5% high. Cs1 and Ci1 scale alike, so b1 and a1 keep their ratio. The second array's wiring couples
each Cs2 bottom plate about 17 fF to both top-plate nets, which the g1c bench, reading Cs2
single-ended, sees as a c1 of 0.81 to 0.82 (see the design failures document).

## Blocks

| Cell | File | Contents |
| --- | --- | --- |
| felspar_ota | circuits/felspar_ota.spice | first OTA, fully differential folded cascode, pfet_01v8_lvt pair, SC CMFB (drawn) |
| felspar_int1_sc | circuits/felspar_int1_sc.spice | Cs1, Ci1, bottom-plate switches, g1 T network, reset switches (drawn) |
| felspar_int1 | circuits/felspar_int1.spice | first integrator, the two cells above and the wires between them (drawn) |
| felspar_ota2 | circuits/felspar_ota2.spice | second OTA, same topology at lower bias (drawn) |
| felspar_int2_sc | circuits/felspar_int2_sc.spice | Cs2, Cd2, Ci2, switches, reset switches (drawn) |
| felspar_int2 | circuits/felspar_int2.spice | second integrator, the two cells above and the wires between them (drawn) |
| felspar_comp | circuits/felspar_comp.spice | StrongARM comparator, SR latch, DOUT driver (drawn) |
| felspar_clkgen | circuits/felspar_clkgen.spice | non-overlapping and delayed phases, CK, DP, DN, buffered RST (drawn) |
| felspar_bias | circuits/felspar_bias.spice | IREF mirror with the 4:1 MODE switch, VCMO divider (drawn) |
| felspar_mod | circuits/felspar_mod.spice | the modulator |
| felspar_mod (model) | model/felspar_mod.sv | real-number model of the loop for Verilator, with model/felspar_mod_tb.cpp as its harness, model/fit.py fitting its parameters and model/bench.py running the model and agreement benches |
| felspar_sinc3 | rtl/felspar_sinc3.sv | sinc3 decimator by 64, 20-bit registers, on sky130_fd_sc_hd |

Device sizes come from the gm/ID tables in `tables/`, which `tools/gmid.py` sweeps from the kit's
models (`make tables`).

## Ports of felspar_mod

| Port | Direction | Meaning |
| --- | --- | --- |
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, each pin 0 to 1.0 V, common mode 0.40 to 0.70 V, full scale ±1.0 V differential |
| VREFP, VREFN, VCM | in | references of 1.0 V, 0 V and 0.5 V |
| IREF | in | 5 µA sunk, sourced from VDDA |
| CLK | in | sampling clock |
| MODE | in | 1 fast, 0 slow |
| RST | in | integrator reset, high active |
| DOUT | out | bitstream, 1 for v = +1, valid at the next rising edge of CLK |

## Set-up and tests

The project needs ngspice, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, the sky130A kit under PDK_ROOT, and the `signoff` command of
this machine, which runs every bench at every corner, checks the drawn cells and judges
each figure. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim` | installs the Python packages, draws the layout and runs loop_fast at the typical corner |
| `make test` | installs the Python packages, draws the layout, runs pytest on the ones-density, spectrum, fit and overload-recovery measurements, prints the open items of `signoff/pending`, then runs `signoff run` whole on each block's configuration (`signoff/felspar_int1.toml`, `felspar_int2.toml`, `felspar_comp.toml`, `felspar_clkgen.toml`, `felspar_bias.toml`) and on `signoff/felspar_loop.toml` |
| `make sinc3`, `make flow` | the decimator's benches, and its routed flow, one run each |
| `make records` | the model's long records and the transistor overload run, outside CI, recorded in the long-records document |
| `make crossings` | the corner crossings, outside CI, recorded in the crossings document |
| `make plots` | the pictures of the drawn cells, and the datasheets' curves from `make records` |

CI runs `.ci/run`, which installs what it uses and then runs `make test`.

Five faults are planted as patches that signoff applies to a copy of the project:

| Patch | Slip | Row that must catch it |
| --- | --- | --- |
| tests/faults/ota2_cmfb_reference_swapped.patch | VCMO and the nominal bias swapped on both of the second OTA's CMFB reference capacitors, in the schematic and the layout alike | startup_int2 |
| tests/faults/tmid_routed_in_poly.patch | the T network's middle node tmid_p strapped in a long, wide poly run over the field, about 650 fF to ground | g1, on the extracted first integrator |
| tests/faults/tout_on_wrong_summing_node.patch | the T network's output switches tied to the wrong summing nodes, in the schematic and the layout alike, which turns the sign of g1 | g1, on the extracted first integrator |
| tests/faults/comp_latch_beside_ck.patch | the comparator's latch tracks drawn straight instead of crossed at the axis, with CK moved beside latchn and its shields dropped, so the latch halves are wired unequally | comp_dout_delay, in `signoff/felspar_comp.toml` on the extracted comparator |
| tests/faults/sinc3_integrator_short.patch | the decimator's registers one bit short, so a full-scale input wraps | sinc3_bench |

In the CI run of c13d115 each was caught: startup_int2 read 27.3 to 796 mV under the CMFB fault
(8 of 8 runs outside 20 mV), g1 read 5.51e-4 to 6.07e-4 under the poly run (3 of 4 corners outside
its window) and -9.13e-4 to -8.40e-4 under the swapped outputs (4 of 4), comp_dout_delay gave no
value in any of its 8 runs under the comparator's fault, and the short decimator failed 38 checks.
The four faults that touch a layout script redraw the layout in the patched copy before the
benches run.
