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

Settling judged against an unsettled reference (review D1).
  The first settling bench read x1 2 ns before p2 fell and judged the step against that value. At
  ss_cold in fast mode it printed 77.3 ns, while the same step judged against a fourfold integrating
  phase needed 81.9 ns. The bench now stretches every measured integrating phase fourfold and judges
  against the mean of its last 10 ns.

Settling from the ends of the swing missed 80 ns (review D2).
  With the stretched phases and steps from 0, +0.5 V and -0.5 V, the first cut took 89.1 ns at ss_cold
  for the step from +0.5 V to 0 (``signoff sim`` of the settle bench on 2026-12-23, with the first
  cut's wire estimates restored in a scratch copy). Cs1's charge lands on the summing nodes first, x1
  jumps the wrong way and x1n falls into the cascode's triode region, and the output common mode then
  recovers with a time constant near 14 ns that the differential error follows. Three changes were
  tried at ss_cold in fast mode in the same way: 1.5 times the OTA current gave 75.6 ns, that current
  with twice the CMFB sense capacitance 74.0 ns, and with four times 74.3 ns. Twice the current with
  twice the sense capacitance gave 66.3 ns and was kept. It costs 0.31 mA in fast mode, and the
  modulator draws 0.77 mA against its 1.0 mA limit.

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

Gain at the swing end missed 50 dB at ff, 1.62 V and 85 C (corner ff_hot_low).
  The first OTA's gain at 0.68 V differential output was 32.3 dB in fast mode there, because the low
  output at 0.47 V left the NMOS cascode 50 mV once the sink's saturation voltage grew to 0.37 V at
  85 C. Three repairs on the OTA alone reached 37.8 dB at most (the crossings document gives them).
  Further attempts, each from ``signoff sim`` of the gain bench with ``--schematic`` at the four
  corners on 2026-12-24, give the gain at rest and over 40 mV chords centred on three swing points
  (0.48, 0.56 and 0.68 V) in fast mode at ff_hot_low, in dB:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Rest
       - 0.48 V
       - 0.56 V
       - 0.68 V
       - Worst rest gain elsewhere
     * - as built (sinks L of 7 µm)
       - 60.3
       -
       - 38.2
       - 32.3
       - 61.0 (ss_cold, slow)
     * - sinks L of 4 µm
       - 60.7
       -
       - 39.8
       - 35.6
       - 62.3
     * - sinks L of 4 µm, long bias devices 2.2 µm wide (fold nodes lower)
       - 60.7
       -
       - 48.3
       - 39.5
       - 57.9 (ff_hot_low, slow)
     * - the same, PMOS bias diode 6 µm wide (sources lower)
       - 56.0
       -
       - 47.3
       - 39.1
       - 54.0 (ss_cold, fast)
     * - sinks L of 3 µm, long bias devices 2 µm wide
       - 61.5
       - 52.2
       - 46.7
       - 38.9
       - 60.5 (ss_cold, slow)
     * - sinks L of 2.5 µm, long bias devices L of 5 µm (kept)
       - 61.5
       - 53.2
       - 49.8
       -
       - 60.8 (ss_cold, slow)

  At ff and 85 C in fast mode the four stacked devices need about 0.78 V of saturation voltage
  between them, and the cascode bias that keeps slow mode at 60 dB at rest leaves about 0.15 V more
  on the sinks and the PMOS sources there, so no bias alone gave 50 dB at 0.56 V with 60 dB at rest
  in both modes. The swing was therefore scaled: b1 = a1 = 1/6 with Ci1 of 60 units, c1 = 3/4 with
  Cs2 of 6 units and the T network unchanged, which leaves the ideal bitstream as it was and puts the
  -6 dBFS peak of x1 at 0.45 V (0.50 V in loop_fast at tt with switching transients). The fold sinks
  are 2.5 µm long and the long bias devices 5 µm, and the gain over 0.48 to 0.52 V, where the
  gain_ota_swing row now judges it, is 52.2 dB at ff_hot_low in fast mode on the schematic. The sinks' offset share grows, and the offset bench gives
  3.98 to 4.04 mV (3σ of 40 samples) on the schematic against 3.15 to 3.22 mV before.

OTA layout (felspar_ota)
------------------------

Figures are from ``signoff extract`` and ``signoff run --only drc,lvs,pex`` runs of the cell on its
own on 2026-12-23, while drawing.

Gates of one-finger devices open in LVS.
  A 0.5 µm gate bar leaves no room for a via1. Every gate strap is now a via stack at least 0.4 µm
  wide.

An open vdda in the first test cell.
  The via-stack helper drew no cut when none fitted and said nothing. It now raises an error.

Cuts 5 nm too close.
  Each cut was snapped to the grid on its own. The first position is snapped and the rest step by an
  on-grid pitch.

outp, outn and the phases shorted.
  A sign error in the output trunk's position ran a met2 strap across the whole core. It was found
  by tracing the metal's connectivity and corrected.

Latch-up rules in Magic (LU.2, LU.3).
  The sinks and the side PMOS were more than 15 µm from a tap, and the pair's own ring on tail does
  not count for the other PMOS. Substrate taps now run between the sink rows, and n-well tap strips
  beside the bias PMOS and the cascodes.

Implant and well gaps.
  Diffusions 0.3 µm apart left psdm and nsdm gaps under 0.38 µm, and a tap's own 0.18 µm well did
  not reach the column well (nwell.1, nwell.2a, and hvi.5 in Magic). Rows are 0.4 µm apart, implant
  bridges the quad's dummies and the tap ends, and the column well is drawn over the taps.

Trunks against capacitors.
  After compaction the frep and prep trunks and the vcn lane ran within 1.34 µm of capacitors or
  onto the output trunk. Their positions now follow from the capacitors and trunks, vcn crosses over
  the capacitors on met4, and frep passes under the switches on met2.

Extracted benches too slow for CI.
  Magic extracts every finger as its own transistor, so the drawn OTA simulated as 240 devices against
  63 in its schematic, and every bench holding it ran about twice as long as on the schematic
  (loop_fast 983 CPU-s at tt). The sinks went from 16 to 8 fingers a side, the NMOS cascodes from 16 to
  4 and the PMOS cascodes from 16 to 4, at the same widths and lengths, which gives 172 devices (DRC
  clean, LVS match). The settle bench at ss_cold fell from 181 to 148 CPU-s and g1c at tt from 68 to
  54 s (``signoff sim`` runs of 2026-12-23, one bench a run on a shared machine). The 12.8 µm cascode
  fingers sit in another width bin than the 3.2 µm replica cascode, so the output common mode moved by
  about 1.8 mV (pm_cm_out 3.3 mV at ss_cold, limit 20 mV). This was kept.

Wider source and tail fingers broke the mirror ratio (not kept).
  Moving the four 10 µm mirror singles into a row of their own and drawing the tail and sources as
  20 µm fingers took the OTA to 140 devices with DRC and LVS clean, but a 10 µm diode does not mirror
  exactly into 20 µm fingers of this kit. The tail and source currents fell by 2.2% (fast) to 3.6%
  (slow) in a ``.op`` of the extracted OTA at tt, and the common-mode errors grew to 6 to 9 mV
  (pm_cm_out, offset_cm_out, startup_int1). The CPU time gained was unclear on a shared machine. The
  source block keeps its 10 µm fingers.

Switched-capacitor array (felspar_int1_sc layout)
-------------------------------------------------

Figures are from ``signoff extract`` and ``signoff run --only drc,lvs,pex`` runs of the cell on its
own, and from a g1c run of the drawn cell at tt, all on 2026-12-23 while drawing.

Ring dummies with floating top plates.
  The met4 bridges between dummy units started 0.035 µm short of the units' top plates, because the
  plate is 9.53 µm wide (set by the via3 array on its 0.4 µm pitch), not 9.85 µm. LVS showed 56
  bottom plates on a net of their own. The bridges now start from each unit's real top-plate box.

Seven Ci columns unconnected.
  The sump and sumn buses ended at x = 152 µm. They now run the full width of the array.

g1c 5.5% low (1.514e-3 against 1.602e-3 on the schematic).
  The tin_p track ran 1 µm beside the tout_n track for 26 µm, which put 1.87 fF from x2p onto sump
  beside the T network, whose effective transfer capacitance is only about 13 fF. The input plates now
  sit in the middle of the T row and the output plates at its ends, so no tin wire runs beside a tout
  wire. The drawn cell gives 1.577e-3.

Large summing-node and x1 parasitics.
  Alternating Ci_p and Ci_n columns put 71 fF between sump and sumn, and wide straps over the dummy
  ring put 227 fF to ground on each x1 node. The columns are now paired and the straps narrowed, which
  gives 32 fF between the summing nodes and 169 fF from each x1 node to ground.

Second integrator layout (felspar_ota2, felspar_int2_sc)
--------------------------------------------------------

Figures are from ``signoff sim signoff/felspar_loop.toml`` runs of the startup and pm_int2 benches made
while drawing on 2026-12-24, and from ngspice runs of copies of their decks with the extracted
capacitors edited.

Second integrator's output common mode 30 and 70 mV off after startup.
  With both cells first extracted, startup_int2 read 30.2 mV in fast mode and 69.7 mV in slow mode at
  tt. With the OTA alone extracted it was 51.2 mV, and with the capacitor array alone 4.2 mV. Copies
  of the deck with the OTA's extracted capacitors edited gave 4.5 mV without them, 5.6 mV with only
  the capacitors to the supplies, and 5.5 mV without the couplings to cmc, crbp, crbn, crtp and crtn.
  The routing spines lay in alphabetical order, so crbp ran beside crtn with 13.5 fF between them. In
  the hold phase that couples cmc to outn alone, and the CMFB turned differential swing into common
  mode. Tracks and spines now run in an order mirrored about cmc, fenced by the supplies, on a 1.6 µm
  spine pitch. cmc, crbp and crbn couple 23.2 fF to each output side, and startup_int2 reads 0.47 to
  2.87 mV at the four corners.

Second OTA's held output common mode 7 to 10 mV off with 1.5 µm sink fingers.
  The sinks were first drawn as four 1.5 µm fingers, so that three met2 bands fit an ABBA row.
  pm_int2 then printed cm_out_error_mv of 7.35 at tt and 10.36 at ss_cold in fast mode. The vbn
  diode has a 1.2 µm finger and the kit bins its models by width, so the CMFB reference no longer
  matched the sinks. The sinks are five 1.2 µm fingers again, ABBAABBAAB with a riser on every strip,
  and the error is 1.0 to 3.4 mV.

Magic DRC errors under via4 on the capacitor top plates.
  via4 placed over a unit's via3 array gave 80 errors "MiM cap contact width < 0.32um". Each via4 now
  stands on a met4 tab of the top plate beside its capm.

Metal1 spacing at a tap ring's corners.
  For some ring heights the met1 of ``mos.ring``'s vertical side stopped 15 nm short of the horizontal
  side's met1. The second integrator's rings draw each vertical side's met1 on over both corners.

LVS shorts of switch gates to the tap rings.
  The gate pads of the first switch in a level stood west of the row, under the ring (rsi, p1d and dn
  shorted to the substrate, p1db to vdda). The first row of a level is now set in by the pads' reach.

lvtn spacing between the source row and its dummies.
  A 0.3 µm gap left the lvtn layers 0.3 µm apart against 0.38 µm. The gap is 0.4 µm.

Cs2's bottom plates couple to both top-plate nets.
  Each csbot net couples about 17 fF to each of cstop_p and cstop_n through the array's wiring, so the
  g1c bench, which reads Cs2 single-ended, reads c1 of 0.806 to 0.825 against about 0.75 on the
  schematic. In the differential loop the two couplings nearly cancel (17.7 against 16.9 fF). The g1
  row holds at 7.98e-4 to 8.60e-4. Shielding the bottom-plate wiring from the top plates is left open.

Integrator parents (felspar_int1, felspar_int2 layouts)
-------------------------------------------------------

Figures are from ``signoff run --only drc,lvs,pex`` and ``signoff extract`` runs of the two
integrators' configurations on 2026-12-25.

The parents were pictures, not layouts.
  ``make layout`` wrote felspar_int1.gds and felspar_int2.gds with each integrator's two leaf cells
  placed side by side and nothing else. No net between the cells was drawn, no port of the parent's
  schematic was labelled in its top cell, and no configuration listed a parent with its layout, so
  DRC, LVS and extraction only ever ran on the leaf cells. The benches simulated the wires between
  the cells as the schematics' estimates (15 fF on each summing node and 20 fF on each output of the
  first integrator, 5 and 10 fF in the second). Listed in its configuration (commit 303a71b), the
  first parent failed LVS on those estimates, which are ideal capacitors, and without them on ports
  with no label on a drawn shape. Each parent now routes every net between its cells, labels every
  port of its schematic in the top cell and stands in a substrate ring of its own. Both pass Magic
  and KLayout DRC and the netgen match, and every bench that holds an integrator simulates its
  extracted parent. The drawn wires add 10.1 and 10.4 fF to the first integrator's summing nodes and
  13.7 and 17.0 fF to x1p and x1n, and 7.9, 7.5, 3.4 and 5.2 fF to the second's sump, sumn, x2p and
  x2n.

The loop transients met their 30-minute time-out in CI.
  A whole CI run of commit 82791a3 (clean clone, empty HOME, 2026-12-25) started loop_fast at its
  four corners and loop_slow 22 minutes in, once the eight model runs had finished (22 to 23 minutes
  each, with every core busy), and stopped when all five met signoff's 30-minute time-out, which
  counts wall time. Each had had about 24 minutes of CPU time by then. Run side by side with nothing
  else on the machine, 40 clocks of loop_cm at tt took 272 s with both integrators' parents extracted and 279 s with the leaf cells
  and the old wire estimates, so the drawn parents do not cost the time. The transients' time-out is
  now 60 minutes and the model benches' 45 minutes, and no row or limit was changed.

Comparator layout (felspar_comp)
--------------------------------

Figures are from ``signoff extract`` and from ``signoff sim signoff/felspar_comp.toml comp --corner tt
--at mode=1`` runs made while drawing on 2026-12-24, with the clock generator on its schematic.

Wrong decisions on 1 mV inputs after extraction.
  The first drawing gave every net one met1 track across the channel, with ck beside latchp and
  drainn. Extraction put 3.7 fF between ck and latchp against 1.1 fF to latchn, and the comparator
  gave one decision for both signs (8 of 16, no DOUT edge). It decided correctly at 5 mV. The same
  run with the coupling capacitances left out of the extracted netlist, or only those to ck, gave 16
  of 16.

Latch balanced, drains not.
  Each pair's tracks were then put side by side between vssa shields. The latch nodes came within
  0.09 fF of each other, but drainn kept 0.45 fF more than drainp, because the input gate verticals
  run beside the drain columns to tracks one pitch apart. The bench still gave 8 of 16.

Mirrored wiring.
  The drain and latch pairs now swap tracks at the axis, joined by met3 links over the inner shields,
  so each half's wiring is the other's mirror image. ck runs the whole width. The extracted drains
  carry 12.874 and 12.863 fF, the latch nodes 18.732 and 18.744 fF, and the bench gives 16 of 16 at
  every corner. The planted fault comp_latch_beside_ck draws the first slip again.

Implant gaps at the pair's dummies.
  Dummies 0.4 µm from the pair left nsdm and lvtn gaps under 0.38 µm (nsdm.1, lvtn.2). One implant
  now bridges the pair and its dummies.

Via1 outside two-finger gate bars.
  A gate via at a finger's centre fell outside the narrower met1 bar of a two-finger span (via.4a).
  Every gate via now has its own met1 pad.

Clock generator layout (felspar_clkgen)
---------------------------------------

Phase gaps and delays longer than on the schematic.
  With both cells extracted (``signoff sim signoff/felspar_loop.toml clkgen``, 2026-12-24) the
  non-overlap is 6.74 ns at tt and 9.52 ns at ss_cold, against 4.28 and 5.86 ns on the schematic
  without its wire loads. The phase delay is 2.08 ns against 1.10 ns at tt. The internal nodes carry
  8 to 20 fF of wiring each, 370.5 fF in all, and the short-gate devices have 0.66 µm strips that
  leave room for the gate vias. Packing the channel into 13 tracks in place of 23 gave 336 fF and
  6.42 ns at tt, and hit met1.2 at the ring corners, so it was not kept. Every row holds, and
  settle_fast stays at 69.15 ns at ss_cold.

Line loads lost by the benches that place the clock generator alone.
  The 50 fF estimates of the lines across both integrators (20 fF on ck, rsi and rsib) sat inside
  the clock generator's schematic, where LVS refuses them. They moved to felspar_mod, which now holds
  90 fF on each line. The settling, g1c and model-fit benches place the clock generator without
  felspar_mod and had lost the estimate, so each now includes the same 50 and 20 fF loads.

Bias layout (felspar_bias)
--------------------------

Ring corners.
  The first drawing failed met1 spacing in both decks at the corners of its substrate ring (Magic: 46
  of met1.2, KLayout: 4 of m1.2, ``signoff run signoff/felspar_bias.toml --only drc``, 2026-12-24).
  At this ring's size the met1 of a vertical side, which follows its licon column, stops 0.03 µm short
  of the horizontal side's met1. A first fill of 1.5 µm left a 0.04 µm gap to the via1 pad that ties
  the end dummy's band to the ring. Each corner now gets a met1 fill 0.32 µm wide and 2 µm long down
  the vertical side, which clears both decks.

Planted faults after the drawing
--------------------------------

Figures are from the faults check of the CI run of commit 435b9eb (2026-12-25) and from ``signoff
sim`` runs of the g1c and startup benches on patched copies of the project the same night.

The second OTA's swapped CMFB reference no longer caught.
  The patch changed the schematic alone, and the benches now simulate the drawn OTA, so the fault
  left the design as it was (startup_int2 0.15 to 3.1 mV). It now swaps VCMO and the sink bias on
  the charging switches of both reference capacitors, in the schematic and in the CMFB switch rows
  of the drawing alike, so that the layout still matches. startup_int2 then reads 135 to 471 mV at tt
  and ss_cold.

The mended CMFB fault still not caught by the faults check.
  The faults check of ``signoff run --only faults`` on commit 551fed6 still read startup_int2 0.15 to
  3.09 mV under the mended patch. Its [[fault]] entry had no build step, so the patched copy kept the
  drawing made before the patch and the benches simulated the fault-free OTA. The entry now rebuilds
  the layout (``make layout``), as the two layout faults of the first integrator do; a patched copy
  with its layout redrawn read startup_int2 147.8 and 471.1 mV at tt in the two modes (``signoff sim``
  of the startup bench, 2026-12-25), and the faults check of the CI run of c8aa4e3 caught it at every
  corner and mode (27.5 to 792 mV).

The tmid poly run no longer caught.
  With the drawn second array the g1c bench reads c1 some 8% higher, so g1 reads 8.0 to 8.6e-4, and
  the faulted g1 stayed at 6.3 to 6.7e-4, inside its window. The planted poly run is now 380 µm
  longer, about 650 fF to ground in place of 250 fF, and g1 reads 5.88e-4 at ss_cold, the corner
  where the fault lowers it least. The design was not changed.

The blocks' configurations starved at low priority.
  ``make test`` ran the five blocks' configurations at nice 10 beside the modulator's. One pm_int2
  run of the second integrator got about 8% of a core behind the loop transients and met signoff's
  30-minute time-out, which counts wall time. They now run at normal priority.

CPU time of the extracted modulator
-----------------------------------

The model bench met its time-out when every block ran at once.
  In the CI run of commit 7d7dbce (2026-12-25) the five blocks' configurations started at once
  beside the modulator's, each free to use every core (the run of c8aa4e3, started the same way,
  showed a load of 34 on 8 cores in its first minutes). The model bench's eight runs, all started
  in those first minutes, took 14.4 to 14.9 minutes, and the two at ss_cold were stopped at the
  15-minute time-out before their records, so six rows gave no value there and the run failed; every
  other row passed, the faults were caught, and the run of c8aa4e3, the same design, had passed.
  The blocks' configurations now run one after another on two cores, and the model
  bench's time-out is 30 minutes like the loop transients'.

Extraction made the full-modulator transients two thirds slower.
  loop_fast at tt took 992 s with the first integrator extracted, 1,311 s with the second integrator
  extracted too, and 1,654 s with every cell extracted (``signoff sim`` under ``/usr/bin/time``,
  2026-12-24, on a machine shared with up to six other runs). The number of time points did not
  change. Leaving out the extracted capacitors of the two second-integrator cells from a 40-clock copy
  of the deck took its time from 164 to 122 s, so the cost is in the denser matrix rather than in the
  extra transistors. The large transient benches now select KLU, which gave 1,296 s with every cell
  extracted and the same ones density and supply current (0.69922, 0.7837 mA) as Sparse 1.3.

CI ran past its 120 minutes on a slower machine.
  The landing CI of commit 023b349, whose design and benches are those of c13d115, was stopped at
  7,200 s before the modulator's spec check had finished. The CI run of c13d115 had taken 147
  minutes and 1,077 CPU-minutes, against 538 CPU-minutes for the run of c8aa4e3 with the same
  benches. The work had not doubled. On this machine a process ran 1.6 to 1.8 times slower once
  five to seven ngspice runs were busy beside it (a fixed Python loop took 2.87 s alone and 4.6 to
  5.2 s beside them), and the loop transients, about half of the CPU time, took twice their time
  alone. The long transients now spend fewer time points where nothing needs them. loop_fast took
  433 points a clock in the CI run of c13d115, about 350 of them in the first tenth of each half
  clock. The loop decks, g1c, settle and the fit's drift deck raise the charge floor of the step
  control (``chgtol``) from 1e-14 to 1e-13 C, which at tt moved g1 by 0.003% and the settling time
  at ss_cold by 0.02 ns. The fit's clocked deck keeps the old floor, because the new one moved its
  fitted leak by 11%. The loop decks (loop_fast, loop_slow, mode_change,
  loop_cm and the agreement bench's transistor run) also cap the step at a 25th of a clock instead
  of a 100th and let a device keep its last evaluation while its voltages move less than the
  tolerance within a time point (``bypass=1``). On a 40-clock copy of loop_fast at tt these took the
  accepted time points from 17,414 to 8,259, with the same 30 decisions and the held x1 within
  48 µV. The settle bench caps its step at a 250th of a clock instead of a 1000th, pm_int2 at a 100th
  instead of a 400th and the comparator bench at 1 ns instead of 0.2 ns, each in about half the
  time with the figures given in the CPU-time document, and the fit's drift deck steps at a 100th
  of a clock in slow mode too, where a fixed 2 ns had given it 33,000 time points against 19,500 in
  fast mode. Bypass was tried on the g1c bench and left out, because it moved the first
  integrator's output common mode at tt from 2.80 to 3.20 mV (2.80 mV at a reltol of 1e-5) and g1
  by 0.08%. The agreement bench's time-out is now 60 minutes, as it holds a full-modulator
  transient and took up to 42 of its 45. The CI run of commit 0129ced then ended green in 119 minutes
  with every row held, which still leaves it one minute inside its limit on this machine.

Testbench faults
----------------

These were faults of the decks, not of the circuits, and are kept because they cost runs.

- The switches deck read each switch's gds at VDS = 0 by its device name. The extracted netlist
  renames devices, so the deck failed on the drawn cell, and gds leaves out the model's source and
  drain resistance, so the first cut's figures (1.30 and 0.61 kΩ at ss_cold) were about half the
  switches' real resistance. The deck now drives ±1 µA into the bottom plate and takes the switch
  resistance from the difference of the drops: 2.61 and 0.86 kΩ on the schematic and 2.98 and
  0.91 kΩ extracted at ss_cold.
- At ff_hot the startup deck's first-integrator error of 0.51 mV was refused as a figure that seems to
  lack its unit's prefix. The bench lists both errors as printed as they are.

- The g1c deck multiplied its measured g1c by a typed c1 of 0.75, so the g1 rows could not see an
  error in Cs2 or Ci2 (review F5). The deck now holds two copies of the second array in phase 1 and
  reads Cs2 from x1 to the top plates' VCM and Ci2 from x2 to the summing node, both sides, from the
  currents of an AC run at 1 MHz. On the schematic at tt it reads c1 = 0.74998 (``signoff sim`` of the
  g1c bench, 2026-12-24). In a mismatch sample the copies draw their own capacitors.
- A BSIM warning file, bsim4v5.out, naming the gain deck's xdut, was committed at the project's root
  (review F6). ngspice writes it into the folder that it runs in, and signoff's decks, the fit's
  decks and the gm/ID sweeps run in their own folders. A ``signoff sim`` run of the gain deck at
  ss_cold left nothing in the root, so the file came from a run outside those. It was removed and is
  ignored.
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
- The first clean-clone CI run failed the spec check of ``signoff/felspar_int1.toml``, because a kind
  analog configuration counts a row only where every listed cell of its bench is drawn, and the
  bias block, clock generator and second integrator's sampling network were listed with no layout.
  The settle deck now includes those three schematics itself, and that configuration lists only the
  two drawn cells.
- The planted layout fault first ran 6 µm of poly on the T network's middle node, 131 fF to ground,
  which moved g1c only to 1.26e-3 to 1.35e-3, inside its window, so the clean-clone CI run failed
  its faults check. The run is now 8.6 µm wide and reaches past the array corner (207 fF).

Bias mirror (felspar_bias)
--------------------------

Mirror outputs out of their 1% window once loaded by the OTA diodes (review E3).
  With each output sinking into the diode it drives in the modulator, rather than held at 1.0 V,
  ib1 sat at 0.27 V at ss_cold and read 9.80 µA in fast mode and 2.469 µA in slow mode, and ib2 read
  1.268 µA at ff_hot in slow mode at 1.64 V (``signoff sim`` of the bias bench with ``--schematic``,
  2026-12-24). The self-cascode's bottom devices had too high a saturation voltage and its top devices
  too little gain. The bottom devices are now W/L 2/4 and the top devices 48/3 in four fingers, which
  holds each output within 1% from about 0.23 V, and the worst error is 0.39%. Direct operating-point
  runs of other sizes on the same headers gave worst errors of 0.31 to 3.45%. The larger top devices
  slow the mirror's change of mode to about 1.6 µs, inside the reset that a change of speed holds,
  and mode_change_density still reads 0.3008.

Real-number model
-----------------

Figures are from ``signoff sim`` runs of the model bench and of the long records on 2026-12-23.

The fit read a common-mode transient as a loop error.
  The clocked run of the first integrator, from which the fit takes a1, g1c, the offset and the
  settling, held reset for 4 clocks. At ff_hot the output common mode was then still falling from
  1.17 V to 0.99 V over the first measured clocks, and in fast mode the fit left 453 µV a clock
  unexplained and gave g1c = 1.936e-3 against the 1.549e-3 of the g1c bench. The same fit had given
  71.31 dB in the tone record at ss_cold, slow mode, bin 157. Reset is now held for 8 clocks as in
  every other bench. The residual at ff_hot in fast mode fell to 199 µV and g1c to 1.714e-3, and
  every tone record holds 72 dB. That corner and mode still leaves more than ten times the residual
  of the others, its cause is not found, and the bench prints a fit warning there.

The g1 gain moved by 1.8 dB when the fitted parameters were rounded.
  With the swing scaled, the model bench gave a g1 gain of 1.98 dB at ff_hot_low in fast mode,
  against its 2 dB row. The same parameters rounded to six digits gave 3.74 dB, and inputs offset by
  1e-5 to 7e-5 of full scale gave 2.84 to 3.74 dB (1.67 to 4.01 dB at tt in slow mode). The
  noise-free loop with a coherent tone falls into one periodic orbit, so a single record's in-band
  noise depends on which orbit it finds. The g1 gain now takes the mean in-band noise power of eight
  records whose inputs are offset by 0 to 7e-5 of full scale, which gave 3.12 to 4.00 dB over the four
  corners and both modes (``signoff sim`` of the model bench, 2026-12-24). The SNDR row keeps the
  single record of the architecture's method. The slow-mode miss of 1.79 dB at ff, 1.62 V and 85 C
  that the crossings document records came from a single record too.

The fit's residual at ff_hot came from the summing nodes, not the outputs (review E2).
  With reset held for 8 clocks the outputs' common mode had nearly settled by the first fitted clock
  at ff_hot, but it was still falling 12 mV at release, and Ci1 carried most of that onto the summing
  nodes, which dropped from 0.5000 to 0.4917 V and took about 20 clocks to recover through Cs1. The fit
  now holds reset for 16 clocks and fails when either common mode moves more than 1 mV over the fitted
  clocks. On the design before the swing was scaled that left 45 µV a clock at ff_hot and 63 µV at
  ff_hot_low in fast mode, above the new 30 µV bound, so the fit failed there. On the scaled design the
  residual at ff_hot in fast mode was 31 µV, most of it on the largest (0.30 V) step, and a
  step |step| term in the regression, for a slewed step's extra shortfall, brought it to 17 µV with
  g1c moved by 0.2%. Every corner and mode now leaves 5 to 17 µV (CI run of 2026-12-24).

Fold-sink flicker over the budget (review F2).
  The first OTA's in-band input noise over bins 5 to 512, from the model bench's .noise deck, was
  8.7e-11 to 1.27e-10 V² with sinks of 134.4/2.5 µm, against 5.0e-11 V² (1.119e-10 V² at ff_hot_low
  in slow mode, ``signoff sim`` of the model bench). A per-device .noise breakdown at ff_hot in fast
  mode put 1.13e-10 of 1.26e-10 V² in the two sinks' 1/f noise. Scaling W and L together keeps the
  sinks' inversion level (gm/ID 8.9 fast and 15.5 slow at tt, saturation voltage 0.197 and 0.110 V)
  while their flicker falls with the area. On the schematic, factors of 1.8, 2.0 and 2.2 gave a worst
  of 5.15e-11, 4.49e-11 and 4.01e-11 V² (ff_hot_low, fast). A factor of 2 was kept: 268.8/5 µm in 16
  fingers, with the replica sink one finger of 16.8/5 µm. The CI run of 15980bf gives 30.2 to
  44.9 µV² (ff_hot_low, fast), an offset of 3.30 mV (3σ, ss_cold) and a swing gain of 53.5 dB,
  because the longer sinks have about 1.6 times the output resistance. pm_hold fell from 80.4 to
  70.2° (ff_hot, slow) with the lower fold-node pole.

Output common mode slow after reset with the larger sinks.
  The sinks put about 15 pF of gate on cmc, against 3.7 pF before, and the CMFB settles more slowly.
  With reset held for 16 clocks the model's fit at tt in fast mode refused the run, because the output
  common mode still moved 1.04 mV over the fitted clocks, and the g1c bench, whose reset is 8 clocks,
  reads g1 of 7.35e-4 at tt against 7.85e-4 before. Reference capacitors of twice the area settled
  the common mode but took settle_fast to 104.6 ns at ss_cold (``signoff run
  signoff/felspar_int1.toml``), and units of 11 µm still left the fit's check at 1.03 mV. Four sense
  units a side made the drift worse. The CMFB was left as it was, and the fit holds reset for 32
  clocks, which every corner and mode passed in the CI run of 15980bf. startup_int2 at ss_cold in
  fast mode rose from 6.07 to 19.86 mV in that run, against 20 mV. The sinks were not its cause:
  see the second OTA's common mode below.

The main figure passed by its noise seed (review F1).
  The model bench judged one record with noise seed 1. At ff_hot_low in slow mode it gave 72.26 dB,
  while seeds 1 to 8 on the same fitted parameters gave 72.00 to 73.34 dB. The harness now takes the
  seed as an argument, so one Verilator build serves every seed, and the model's generator is seeded
  at reset. model.sndr_db is the SNDR of the mean signal and mean noise power of seeds 1 to 8, the
  bench prints the worst seed's SNDR beside it, and the row model_sndr_margin holds the mean at
  72.5 dB. On the design before the sinks were lengthened the mean was 72.82 dB at ff_hot_low in
  slow mode (seeds from 72.48 to 73.67 dB) and 73.04 to 73.09 dB at ss_cold (``signoff sim`` of the
  model bench, 2026-12-24).

The model weighted flicker as white noise (review F3).
  The fit turned each OTA's in-band flicker into white noise a clock. At x1, where the first OTA's
  slow noise enters like the input, that only spread it over the band, but it was integrated from the
  record's first bin rather than bin 5. At x2 the loop shapes the second OTA's noise by (1 - z^-1), so
  white noise of the same in-band power overstated a 1/f term about four times. Each OTA's flicker
  now has its own seeded 1/f sequence in the model, the sum of 18 first-order lowpass processes with
  their poles an octave apart, and enters as a slowly moving offset at its OTA's input. The fit takes
  the flicker coefficient k of k/f from the .noise excess over the white floor, integrated over the
  noise bins 5 to 512, so that the sequence carries the measured in-band power. tests/test_flicker.py
  checks the fit's integral against the closed form of a known k/f spectrum (within 3%) and the
  model's sequence against k ln(512/5) over three seeds (within 0.8 to 1.25).

The sampled input's third-order term near 1e-3 was the fit's reading (review F4).
  The clocked fit read the sampled input as the differential voltage of Cs1's bottom plates where p1
  falls through half the supply. It gave k3 of -0.97e-3 at tt, -1.11e-3 at ff_hot and ff_hot_low and
  +0.83e-3 at ss_cold in fast mode, and +0.88e-3 at ss_cold in slow mode (``signoff sim`` of the model
  bench on commit 8c33ef4). As the top-plate switches open, their channel charge and gate coupling
  drive a common-mode current through Cs1, the input gates and the 1 kΩ source, and both plates move
  by about 1 mV and recover within 1 ns. The differential part of that transient follows the
  difference between the on-resistance of the p-side and n-side input gates, which is odd in the
  level, and the bottom plates read mid-edge carried it. The voltage across Cs1 at the same instant
  did not (k3 of -2.8e-5 at tt and -6.3e-5 at ss_cold).

  Three checks were run on the extracted integrator in fast mode, on copies of the clocked deck that
  also saved the top plates and p1d. With a 100 Ω source the mid-edge reading gave k3 of -5.6e-4 at
  tt and +2.8e-3 at ss_cold. With ideal 500 Ω switches in place of the input gates it gave 9e-6 and
  6e-6. Moving the reading's threshold at ff_hot from 0.99 to 0.9 V moved k3 from -1.11e-3 to
  -1.20e-3. In all of these the voltage across Cs1 stayed within 1.4e-4.

  The fit now reads the voltage across Cs1 (bottom minus top plates, differential) as p1d falls
  through 90% of the supply, after the top plates have opened and before the input gates do. It is
  not read just before phase 2, because the input gates' own charge moves the floating plates by up
  to 58 mV, and the top plates' parasitics to ground (about 1.8% of Cs1) turn that into a false k3
  near 5e-4. The circuit was not changed. k3 is now between -1.4e-4 and +5.9e-5 in fast mode at the
  four corners and -5.6e-5 at ss_cold in slow mode (``signoff sim`` of the model bench on commit
  b4b8cef). The remaining -1.4e-4 at ss_cold in fast mode is incomplete settling of the bottom plates
  through the bench's 1 kΩ source. It is +3.3e-5 with a 100 Ω source. The row sample_k3 holds the
  term at 4e-4.

The model's agreement fell to 4.99% at ss_cold (review F7).
  The agreement bench compares the x1 RMS of two free-running loops over 160 clocks, and at ss_cold
  the transistors and the model ran different bit patterns from the first clock after reset
  (``signoff sim`` of the agreement bench on commit 8c33ef4: 4.987% at ss_cold, transistors 0.15600 V
  and model 0.16378 V, and 0.091% at tt). The circuit holds d low through reset, so its first
  integrating phase after release feeds back v = -1 at every corner. The model decided its first v on
  x2 = 0, where the sign of the fitted comparator offset broke the tie (+0.5 mV and v = +1 at
  ss_cold, -0.5 mV and v = -1 at tt). The reset also leaves 11.1 mV on x1 at ss_cold against 0.02 mV
  at tt, because each phase 2 during reset puts 62 mV on x1 and the reset switches discharge it with
  a time constant near 58 ns. At ss_cold the loops therefore parted at clock 9.

  With the same decisions the model follows the transistors. Driven by the transistors' own v and
  started from their x1 at release, the model's x1 lay within 3.5 mV of theirs at each of 656 clocks,
  with an RMS 0.66% above theirs at ss_cold and 0.50% at tt (scratch copies of the deck, 640 counted
  clocks, and a Python copy of the model equal to the Verilator model within 5e-11 V). The figure
  itself moves with the bit pattern: an input offset of 1 mV moved the transistors' x1 RMS at
  ss_cold from 0.15600 to 0.16563 and 0.16857 V, and every 160-clock window of the 640-clock run
  gave 0.15440 to 0.16365 V at ss_cold and 0.15895 to 0.16743 V at tt. The model now starts from
  v = -1 after reset as the latch does. The rest of the difference is the bit pattern, which 160
  clocks of x1 RMS cannot average, and the bench was not changed. With the first decision and the
  mended sampled-input reading the agreement was 2.78% at ss_cold and 0.21% at tt (``signoff sim`` of
  the agreement bench, 2026-12-24, before the sinks were lengthened). With the larger sinks the CI
  run of 15980bf gives 6.61% at ss_cold and 1.33% at best, and the ss_cold figure again moves with
  the bit pattern. With the second OTA's CMFB mended as below, the CI run of d6ba966 gives 3.19% at
  ss_cold and 0.13% at ff_hot_low.

The second integrator's common mode followed its differential swing.
  startup_int2 read 19.86 mV at ss_cold in fast mode in the CI run of 15980bf, against 20 mV. A
  copy of the start-up deck run for 160 clocks at that corner (``signoff sim`` netlists of commit
  e4409c9) showed that the common mode had settled by clock 24, but then moved with x2: 0.802 V
  while x2's differential swing was small and up to 0.845 V, 35 mV above the 0.81 V target, at
  0.47 V of swing, near 0.19 V per V² of swing. The row's window, clocks 31 to 32, had simply
  landed on a large swing. cmc stayed within 1 mV, so the CMFB's relation between the output
  common mode and cmc had moved. Its reference capacitors' bottom plates are switched to vbn
  (0.873 V) in phase 2 and to cmc (0.866 V) in phase 1 by an nmos alone, whose gate drive on
  1.62 V at -40 C is about 0.75 V against a threshold raised by 0.87 V of source. When the top
  plate's step pushed a bottom plate up, the nmos barely pulled it back: at the end of phase 2 the
  outp-side capacitor held -194 mV, not the -63 mV of vcmo - vbn. A plate pushed down was pulled
  back, so the error was rectified into the common mode. Each of the four bottom-plate switches
  now has a minimum pmos beside it, as the top plates already had. The same start-up run then
  holds x2's common mode at 0.805 V from clock 8 to 160 whatever the swing, and startup_int2 reads
  0.63 to 5.81 mV over the four corners and both modes (``signoff sim`` of the start-up bench on
  commit aecc7e6); pm_int2 reads 84.1 to 87.4 degrees and pm_int2_hold 79.8 to 87.3 degrees.

The clocked fit deck stopped under the T network fault at one corner.
  With the T network's outputs tied to the wrong summing nodes, the clocked run of the model's fit
  stopped at tt in slow mode on "timestep too small" at 33.2 µs (CI run of 15980bf), so that run
  gave no value and the fault counted as not caught, although the other seven runs caught it. With
  cshunt of 0.01 fF from every node to ground, the faulted deck ran to the end at all eight corners
  and modes and the fit gave g1c of -1.03e-3 to -1.07e-3, the sign of the fault. Without the fault
  the option moved the fit at tt in slow mode by 0.003% in g1c, 0.24% in its leak and 0.04% in its
  time constant (copies of the decks of that run). rshunt of 1e12 Ω and Gear integration also ran
  the faulted deck to the end, but moved the fault-free time constant by 0.7% and 8.6%. The deck
  keeps reltol=1e-4 and adds cshunt.
  A ``signoff sim`` of the model bench at tt in slow mode on a patched copy of commit 26482ee gave
  g1 gain of -4.43 dB, which fails its 2 dB row as the fault should, and the faults check of the CI
  run of d6ba966 caught all four faults.

A leaner first integrator
-------------------------

The first attempts at the leaner first integrator of design review E6 were made on a scratch copy of
commit a75f31d with ``signoff sim --schematic`` (every cell on its schematic, no layout redrawn),
2026-12-25, beside the same benches on schematics on a clean clone of commit c8aa4e3, whose circuits
are those of a75f31d. None of them is in the design yet; the netlists that the attempts used are
described here, not committed.

Attempt 1a: 0.6 of the array and half of the first OTA's current.
  Ci1 36 and Cs1 6 units a side (b1 = a1 = 1/6 kept; drawn, the array would keep its 28 mirrored
  columns at three units high), the T network's shunt from two units a side to five, so that the
  clocked g1c stays within 5% of 1.05e-3. The OTA's tail, sources and sinks took half their fingers
  and the cascodes half their width, so every current density and the bias diodes' ratios were kept
  and the replica moved from 1/16 to 1/8 of a branch with its devices unchanged. The input pair kept
  its 200 µm² a device. VDDA current falls by 320 µA in fast mode and 80 µA in slow mode by the
  mirror ratios. At ss_cold settle_fast went from 64.1 to 72.6 ns (the extracted design reads 69.4
  ns where its schematic reads 64.1). At ff_hot_low the model's SNDR moved from 73.17 and 73.24 dB
  (fast, slow) to 72.88 and 72.95 dB, but the first OTA's in-band input noise rose from 44.9 and
  40.7 µV² to 58.0 and 62.1 µV², past its 50 µV² budget: the sinks' flicker grew with their halved
  area, as F2 of the design review found for their shorter length.
  Fix tried in 1b: the sinks back to their area.

Attempt 1b: as 1a, with the fold sinks at the same W/L in the area of the first cut.
  The sinks became 188.16/7 µm (16 fingers, 1,317 µm² a device) and the replica sink 23.52/7 µm. The
  in-band input noise came back to 39.7 and 42.9 µV² (fast, slow) at ff_hot_low, but the model's
  SNDR there read 72.63 dB in fast mode and 72.45 dB in slow mode, under the 72.5 dB that the issue
  asks for. The first OTA's sampled white noise at x1 was 2.31e-9 V² in slow mode against 1.08e-9 V²
  on the unchanged schematic, and kT/C 5.12e-10 against 3.07e-10 V², so the noise a clock at x1
  doubled.
  settle_fast read 72.4 ns at ss_cold. At tt the same netlists gave pm_ota 77.7° at worst, g1
  7.63e-4, g1_spread 7.54e-4 to 7.76e-4, and offset_3sigma 3.61 mV, worse than the 3.26 mV of the
  design and further from the 3 mV stretch row. loop_fast and loop_slow at tt gave VDDA currents of
  0.457 and 0.12502 mA, with the ones densities of the design (0.6992, 0.3008), against the extracted
  design's 0.784 and 0.207 mA.
  The noise-free records of the model at ff_hot_low gave 72.91 to 75.15 dB over the three netlists
  and two modes, so a single record moves by more than the noise that the attempt adds; the mean of
  eight seeds moved by 0.25 dB (fast) and 0.5 dB (slow) between attempts 1a and 1b.

Cause: the first OTA's thermal noise comes mostly from its folding devices.
  A .noise run of a copy of the fit's OTA deck, run with ngspice by hand at ff_hot_low in slow mode,
  integrated from 1 to 10 MHz where it is white, puts 51% of the output noise in the fold sinks, 22%
  in the pmos sources and only 22% in the input pair, on the design's schematic and on attempt 1b
  alike. The sinks carry twice the pair's current, and in slow mode they run near gm/ID of 14 (F2 of
  the design review), so the OTA's noise factor is about 4.5, and a cut in current and capacitance
  raises the noise a clock as kT/C does, times that factor. The sinks' W/L is held by the output
  swing in fast mode at ff_hot_low, so their gm in slow mode follows it.
  Next: lower the folding devices' share (source degeneration of the sinks and sources within the
  fold-node headroom, or a fold branch carrying less current than the pair where slewing allows), or
  narrow the first OTA's noise bandwidth in slow mode, where settle_slow reads 153 ns against its
  320; then redraw the array, the T network and the OTA by their scripts and widen the planted poly
  run on the T network's middle node, which five shunt units make less sensitive.
