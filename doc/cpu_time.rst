CPU time
========

CPU time of each bench at each corner, from the ``signoff sim signoff/felspar_loop.toml BENCH
--corner CORNER -j 1`` runs of 2026-12-23 that made the figures in the README, with felspar_ota and
felspar_int1_sc extracted. Each figure is the user and system time of that command and its ngspice
processes (``/usr/bin/time``), for every mode the bench runs at that corner and, where a row has
samples, all of them. Up to seven such runs shared the machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Modes or samples
   * - switches
     - 2 s
     - 2 s
     - 2 s
     - one run
   * - bias
     - 2 s
     - 2 s
     - 2 s
     - both modes
   * - pm
     - 12 s
     - 9 s
     - 10 s
     - both modes
   * - clkgen
     - 18 s
     - 18 s
     - 20 s
     - both modes
   * - offset
     - 32 s
     - 29 s
     - 26 s
     - 40 samples
   * - pm_int2
     - 41 s
     - 40 s
     - 43 s
     - both modes
   * - comp
     - 72 s
     - 68 s
     - 67 s
     - both modes
   * - startup
     - 144 s
     - 153 s
     - 142 s
     - both modes
   * - gain
     - 167 s
     - 148 s
     - 179 s
     - both modes
   * - settle
     - 183 s
     - 181 s
     - 171 s
     - both modes
   * - g1c
     - 2796 s
     - 63 s
     - 56 s
     - fast mode; at tt one run and 40 samples
   * - comp_offset
     - 290 s
     -
     -
     - 40 samples, typical corner only
   * - loop_fast
     - 983 s
     - 1073 s
     - 936 s
     - one run
   * - loop_slow
     - 996 s
     -
     -
     - one run, typical corner only
   * - mode_change
     -
     - 1153 s
     -
     - one run, ss_cold only

The settle bench of ``signoff/felspar_int1.toml``, which runs fast mode alone, took 88, 85 and 88 s at
tt, ss_cold and ff_hot.

The extracted first integrator roughly doubles the CPU time of the benches that hold it. The
full-modulator transients (loop_fast, loop_slow, mode_change) now take 16 to 19 minutes a run,
against the architecture's budget of 10 minutes, and mode_change at ss_cold is the longest single run
of CI. The startup bench first stepped at a fixed 0.5 ns and took 528 to 656 s at the three corners.
It now steps at a hundredth of a clock, which gave 142 to 153 s with every figure within its row.

A whole CI run (``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-23, on the sources
before the planted layout fault was widened) took 44 min 18 s of wall time and 200 min of user and
system CPU time, against the aim of 30 minutes. ``signoff/felspar_int1.toml`` took about 2.5
minutes. In ``signoff/felspar_loop.toml`` the spec check ran mode_change at ss_cold last, alone on
the machine for its 19 minutes, and the faults check took 211 s. That run failed only its faults
check, because the layout fault then left g1c inside its window.

Model, decimator and smaller OTA
--------------------------------

The benches added with the real-number model and the decimator, each from one ``signoff sim
signoff/felspar_loop.toml BENCH --corner CORNER -j 1`` run of 2026-12-23 under ``/usr/bin/time``
(user time), with the drawn OTA at 172 transistors and up to eight runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Modes
   * - model
     - 214 s
     - 239 s
     - 214 s
     - both modes; the fit takes about 95 s a mode, the Verilator build and three runs of 66,560
       clocks the rest
   * - agreement
     - 489 s
     - 543 s
     - 463 s
     - fast mode, 184 transistor clocks and one model run
   * - sinc3
     - 19 s
     -
     -
     - no corners
   * - flow
     - 165 s
     -
     -
     - no corners, on two cores (2 min wall)

Drawing the first OTA's sinks and cascodes with fewer, wider fingers took its extracted netlist from
240 to 172 transistors, and the settle bench at ss_cold from 181 to 148 s, g1c at tt from 68 to 54 s a
run and gain at ss_cold from 154 to 141 s (runs on a shared machine, see the design failures
document).

Whole CI run with the model and the decimator
---------------------------------------------

A whole CI run (``.ci/run`` on a clean clone of commit 656c46d with an empty HOME, 8 cores,
2026-12-23) ended in SIGNOFF PASS for both configurations after 54 min 37 s of wall time and 268 min
of user and system CPU time, against the aim of 30 minutes. Three long records and a model run at a
crossing, about 25 CPU-minutes in all, shared the machine during its first 20 minutes. signoff starts
the runs in the order of the rows, the locked rows first, so mode_change at ss_cold (the last project
row then) started 31 minutes in and ran alone for most of its 972 s. The faults check took 456 s.
Measured from the run folders' times under that load, loop_fast took 988 to 1,129 s a corner,
loop_slow 1,037 s, agreement 832 s at tt and each g1c run about 79 s.

The project rows of the longest runs were then moved to the front of ``signoff/felspar_loop.toml``.
A second whole CI run on a clean clone of commit b51aa86, alone on the machine, started mode_change 12
minutes in and ended in SIGNOFF PASS for both configurations after 32 min 12 s of wall time and 212 min
of CPU time, with every figure equal to the first run's. Its spec check took 1,446 s and its faults
check 392 s, the four faults one after another. The aim of 30 minutes is missed by about 2 minutes,
and the spec check alone is bound by CPU time (about 190 CPU-minutes on 8 cores).

Running the drawn integrator's configuration alongside the modulator's, rather than before it, was
tried in a third whole CI run (clean clone of commit 17272a0). It ended in SIGNOFF PASS for both after
36 min 51 s and 243 CPU-minutes, since the two runs' processes then shared the cores, and the change was
taken back.

Whole CI run with the fourth corner
-----------------------------------

The corner ff_hot_low adds a fourth run to every row held at every corner, and the loop at the ends
of the input common-mode window adds four loop_cm runs. A whole CI run (``.ci/run`` on a clean clone
of commit 98523f8 with an empty HOME, 8 cores, 2026-12-24, nothing else on the machine after its
first minutes) took 56 min 29 s of wall time and 344 min of user and system CPU time. Its spec check
passed every row in 2,242 s and its faults check took 1,048 s, the four faults one after another.
That run failed its faults check, because the model bench stopped on the wrong-signed g1c that the
planted fault tout_on_wrong_summing_node gives, so the row had no figure to miss. The bench now prints
that g1c for the rows to judge.

Measured from the run folders' times under that load, loop_fast took 726 to 840 s a corner, loop_slow
825 s, mode_change 997 s, loop_cm 500 to 637 s a run, agreement 676 to 785 s a corner and each g1c
run about 50 to 65 s. loop_cm alone on one core took 516 s of user time at ss_cold (``signoff sim``
under ``/usr/bin/time``, 2026-12-24, on the design before the swing was scaled). The other new and
changed benches were not timed alone.

A second whole CI run on a clean clone of commit 81b31a5, with the model bench printing the
wrong-signed g1c, gave every spec figure equal to the first run's and ended in SIGNOFF PASS for both configurations
after 63 min 6 s of wall time and 377 min of CPU time. Its spec check took 2,452 s and its faults
check, with all four faults caught, 1,219 s.

Whole CI run with the eight seeds and the larger sinks
------------------------------------------------------

A whole CI run (``.ci/run`` on a clean clone of commit 15980bf with an empty HOME, 8 cores,
2026-12-24) took 75 min 58 s of wall time and 420 min of user and system CPU time. Two model record
runs (the margin table and the tones at two corners, one process each) shared the machine for about
its first 30 minutes. The spec check passed every row in 2,868 s and the faults check took 1,527 s.
The fit now holds reset for 32 clocks rather than 16, and the model bench runs eight seeded records
of the loop, which adds about 10 s a run. The per-bench times of this run were not tabulated.

Whole CI run with the fit's long decks side by side
---------------------------------------------------

A whole CI run on a clean clone of commit e649ffd (empty HOME, 8 cores, 2026-12-24, nothing else on
the machine) passed every row and caught all four faults, and both configurations ended in SIGNOFF
PASS, but it took 81 min 1 s of wall time and 458 CPU-minutes. Its spec check took 2,860 s with all
eight cores busy from its second minute to its end (377 CPU-minutes of runs), and its faults check
1,880 s. signoff ran the four faults at once with two jobs each, so the fault
tout_on_wrong_summing_node ran its eight model runs two at a time for 28 minutes while the other
cores stood idle after the first six. A model run then took 7 to 8.4 minutes, nearly all of it two
decks of the whole first integrator one after the other: the fit's clocked run (217 s at ss_cold in
slow mode) and the drift run for g1c (213 s). The faulted clocked run now also runs to its end,
where it stopped at 33 µs at tt in slow mode before, and cshunt lengthened the clocked run by about
12% (186 s against 166 s at tt in slow mode, four copies side by side).

The fit now starts the clocked run, and the model bench the drift run, as soon as the run begins,
each in a folder of its own, and runs the OTA and comparator decks beside them; each ngspice run keeps
one thread. A model run at ss_cold in slow mode then took 3 min 43 s of wall time and 7 min 13 s of
user time alone on the machine (``signoff sim`` under ``time``), and gave every figure of the CI
run equal to the last digit.

A whole CI run on a clean clone of commit d6ba966 (empty HOME, 8 cores, 2026-12-24, nothing else on
the machine) ended in SIGNOFF PASS for both configurations after 66 min 45 s of wall time and 470
CPU-minutes, with every spec figure equal to the run of e649ffd. Its spec check took 2,963 s, since
the model runs now share the cores three processes each at its start, and its faults check 922 s.
The aim of 75 minutes holds with 8 minutes to spare; the aim of 30 minutes does not.

Every cell extracted
--------------------

With every leaf cell drawn, each bench simulates seven extracted netlists. The table gives the user
CPU time of one ``signoff sim signoff/felspar_loop.toml BENCH --corner tt -j 1`` run of each bench
under ``/usr/bin/time`` (2026-12-24, commit ac60696, every mode and sample that the bench runs at tt),
with the earlier figure of the same bench with only the first integrator extracted. Up to twelve
processes shared the machine's 8 cores during these runs, so the figures are upper bounds.

.. list-table::
   :header-rows: 1

   * - Bench
     - First integrator extracted
     - Every cell extracted
     - Modes or samples
   * - switches
     - 2 s
     - 3 s
     - one run
   * - bias
     - 2 s
     - 4 s
     - both modes
   * - pm
     - 12 s
     - 14 s
     - both modes
   * - clkgen
     - 18 s
     - 33 s
     - both modes
   * - offset
     - 32 s
     - 41 s
     - 40 samples
   * - pm_int2
     - 41 s
     - 188 s
     - both modes
   * - comp
     - 72 s
     - 130 s
     - both modes
   * - gain
     - 167 s
     - 163 s
     - both modes
   * - startup
     - 144 s
     - 248 s
     - both modes
   * - settle
     - 183 s
     - 289 s
     - both modes
   * - comp_offset
     - 290 s
     - 498 s
     - 40 samples
   * - model
     - not timed alone since the drift run joined the fit
     - 1,341 s
     - both modes, with the fit's clocked and drift decks still on Sparse 1.3
   * - loop_fast
     - 983 s
     - 1,296 s
     - one run, with KLU (1,654 s with Sparse 1.3)

The extracted capacitors, not the extra transistors, cost most of the time: the matrix of the whole
modulator grows denser while the number of time points stays (see the design failures document).
The large transient decks (the loop benches, startup, settle, g1c, agreement and the fit's clocked
and drift decks) now select KLU, which takes a fifth off the loop benches and 12 to 15% off the fit's
two decks with the same fitted figures at tt in slow mode (g1c 1.0491e-3 from the clocked run with
either solver, 1.0504e-3 and 1.0503e-3 from the drift run). The fault tout_on_wrong_summing_node is
now caught by the row g1, which the drift bench reads in four short runs; the model bench, which
caught it before, takes eight long ones.

A whole CI run on a clean clone of commit 435b9eb (empty HOME, 8 cores, 2026-12-25) took 73 min 34 s
of wall time and 543 CPU-minutes. Checks of two faults and the blocks' configurations on a later
commit shared the machine in its last 12 minutes. The blocks' five configurations ran at low priority
beside the modulator's. The modulator's spec check passed all 55 rows in 3,921 s and its faults
check took 471 s. The run failed for two reasons, both mended since. The second integrator's
configuration, starved at low priority behind the loop transients, met signoff's 30-minute time-out
on one pm_int2 run, so the blocks now run at normal priority. Two faults were not caught on the drawn
design (see the design failures document). The blocks' five configurations, run whole one after
another on commit 813db36 with other runs on the machine, took 7 min 4 s of wall time and 34
CPU-minutes, and each ended in SIGNOFF PASS. In that run loop_fast took 1,509 to 1,694 s of wall time a corner,
loop_slow 1,631 s, mode_change 1,374 s, loop_cm 740 to 905 s a run and agreement 964 to 1,184 s a
corner. The full-modulator transients' time-out is now 30 minutes (90 with signoff's patience).
The blocks' configurations have run at normal priority since.

A whole CI run on a clean clone of commit c8aa4e3 (empty HOME, 8 cores, 2026-12-25, nothing else on
the machine) took 71 min 42 s of wall time and 538 CPU-minutes (32,072 s user, 223 s system, from
``/usr/bin/time``), and every configuration ended in SIGNOFF PASS. The five blocks' configurations,
at normal priority beside the modulator's, had all finished within 26 minutes; the modulator's
spec check took 3,888 s and its four faults 395 s. Read from the run folders' file times, loop_fast
took 1,153 to 1,272 s of wall time a corner, loop_slow 1,236 s, mode_change 1,638 s and loop_cm 800
to 980 s a run. CI is held under 75 minutes by about 3 minutes; the aim of 30 minutes is missed.

A whole CI run of commit 7d7dbce (the same design, 2026-12-25) took 70 min 46 s and failed: with the
five blocks' configurations started at once beside the modulator's, the model bench at ss_cold in
slow and fast modes met its 15-minute time-out (see the design failures document). The blocks now run one
after another on two cores, and the model bench's time-out is 30 minutes. No whole CI run was made
of that change before this document was written.

Whole CI run with both integrators drawn
----------------------------------------

A whole CI run on a clean clone of commit c13d115 (empty HOME, 8 cores, 2026-12-25) ended green,
every configuration in SIGNOFF PASS, after 147 min 11 s of wall time and 1,077 CPU-minutes (64,360 s
user, 282 s system). Two test runs of 45 clocks of loop_fast, and the two ``signoff sim`` runs that
wrote their decks, shared the machine for about 9 of those minutes. The modulator's spec check took
7,991 s and its four faults 801 s. Read from the run folders' file times, the model runs took 1,161
to 1,231 s, loop_fast 2,824 to 3,130 s a corner, loop_slow 2,999 s, mode_change 3,381 s, loop_cm
1,680 to 1,991 s a run and agreement 2,271 to 2,523 s a corner. An earlier run of commit 82791a3,
the same design, was stopped after 60 minutes, when loop_fast and loop_slow had met their
30-minute time-out (see the design failures document).

The drawn parents do not explain the time. On the same machine, with the decks of loop_fast at
ss_cold cut to 45 clocks and run side by side, the netlists of commit abafe10 (leaf cells extracted,
wire estimates inside the integrators) took 351 s and those of c13d115 361 s, and 40 clocks of
loop_cm at tt took 279 and 272 s. The landing CI of abafe10 had passed in 54 minutes, so this
machine ran about twice as slowly as that one. CI misses its 75 minutes here, and the 120-minute
limit as well.

Step settings of the long benches
---------------------------------

After the CI run of c13d115 the long benches were made to spend fewer time points where nothing
needs them. Each pair below is one deck of that CI run, copied and run with ngspice in its old and
new form side by side on 2026-12-25 (user time, or wall time where marked), with up to eight other
runs on the machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - Change
     - Old
     - New
     - Figures, old and new
   * - loop_fast at tt, cut to 40 clocks
     - step cap from a 100th to a 25th of a clock, and ``bypass=1``
     - 315 s wall
     - 226 s wall
     - the same 30 decisions, held x1 within 44 µV and x2 within 300 µV
   * - the same, step cap alone
     - step cap from a 100th to a 25th of a clock
     - 315 s wall
     - 302 s wall
     - held x1 within 1.4 µV and x2 within 37 µV
   * - settle at ss_cold, fast mode
     - step cap from a 1000th to a 250th of a clock
     - 247 s
     - 131 s
     - 69.464 and 69.460 ns
   * - settle at tt, slow mode
     - as above
     - 243 s
     - 131 s
     - 146.78 and 146.46 ns
   * - pm_int2 at tt, fast mode
     - step cap from a 400th to a 100th of a clock
     - 149 s
     - 69 s
     - 83.03597 and 83.03593 deg, held 81.53255 and 81.53249 deg
   * - pm_int2 at tt, slow mode
     - as above
     - 158 s
     - 73 s
     - 82.41549 and 82.41549 deg, held 78.83790 and 78.83760 deg
   * - comp at tt, slow mode
     - step cap from 0.2 to 1 ns
     - 137 s
     - 69 s
     - 16 of 16 decisions both, delay 12.08 ns both, 0.44118 and 0.44125 µA

The fit's drift deck now steps at a hundredth of a clock in both modes. A fixed 2 ns had given it
about 33,000 time points in slow mode against 19,500 in fast mode in the CI run of c13d115. Bypass
was not kept in the g1c bench. On its tt deck it took about 30% off the time, but g1 moved from
7.9568e-4 to 7.9508e-4 and the output common-mode error from 2.800 to 3.199 mV, where a reltol of
1e-5 gave 7.9571e-4 and 2.802 mV.

The loop benches with these settings, before the charge floor below, each a ``signoff sim`` run of 2026-12-25 with five to nine
other runs on the machine, gave these figures, each after that of the CI run of c13d115. loop_fast
at tt: ones density 0.69922 both, supply 0.78470 and 0.78483 mA, in 2,266 s of wall time. loop_fast at ss_cold:
0.69922 both, 0.76838 and 0.76876 mA, in 2,439 s. loop_slow at tt: 0.30078 both, 0.20695 and
0.20696 mA, in 2,382 s. loop_cm at ss_cold with 0.40 V of input common mode: 0.7 both, tail
0.22416 and 0.22393 V, in 1,554 s. mode_change at ss_cold: 0.30078 both, in 2,739 s. agreement at
tt: 2.865 and 2.124%, in 2,108 s. Each bit pattern parts from that of the CI run after 17 to 77 of
its counted clocks, with the same number of ones, and the integrator peaks, which follow the
pattern, moved by up to 17% (x2 of mode_change, 0.441 to 0.368 V). The model bench at tt in slow mode, whose drift
deck changed, gave g1c from the drift run of 1.05028e-3 and 1.0503e-3, a g1c ratio of 0.99881 and
0.99879 and an SNDR of 73.278 dB both, in 638 s.

A second step raised the charge floor of the step control (``chgtol``) from 1e-14 to 1e-13 C in the
loop decks, g1c, settle and the fit's drift deck. In the loop decks it came on top of the changes
above.

.. list-table::
   :header-rows: 1

   * - Deck
     - Old
     - New
     - Figures, old and new
   * - loop_fast at tt, cut to 40 clocks, with the step cap and bypass
     - 15,239 time points
     - 8,259 time points
     - against the deck before both steps (17,414 time points), the same 30 decisions, held x1
       within 48 µV and x2 within 470 µV
   * - g1c at tt
     - 190 s
     - 123 s
     - g1 7.9568e-4 and 7.9566e-4, common-mode error 2.800 and 2.804 mV (7.9571e-4 and 2.802 mV at a
       reltol of 1e-5)
   * - settle at ss_cold, fast mode, with the new step cap
     - 131 s
     - 79 s
     - 69.460 and 69.439 ns
   * - settle at tt, slow mode, with the new step cap
     - 131 s
     - 90 s
     - 146.46 and 146.48 ns

A floor of 1e-12 C took g1c at tt to 64 s but moved g1 by 0.1% and the common-mode error by 0.08 mV,
so it was not used. With the floor of 1e-13 C, ``signoff sim`` runs of g1c gave g1 of 8.5990e-4 at
ss_cold (8.5995e-4 in the CI run of c13d115) and, in mismatch samples 1 and 2 at tt, 7.9848e-4 and
7.9938e-4 (7.9850e-4 and 7.9936e-4) with common-mode errors of 2.233 and 2.599 mV (2.226 and
2.584 mV). In the model bench at tt in fast mode the drift deck's g1c moved from 1.05057e-3 to
1.05056e-3, but in the clocked deck the same floor moved the fitted leak from 1.067e-4 to 1.184e-4
and the sampled input's third-order term from 3.17e-5 to 2.70e-5, and the SNDR from 73.483 to
73.365 dB, so the clocked deck keeps the floor of 1e-14 C.

A whole CI run on a clean clone of commit 0129ced, with both steps (empty HOME, 8 cores, 2026-12-26),
ended green, every configuration in SIGNOFF PASS, after 119 min 2 s of wall time and 845
CPU-minutes (50,418 s user, 306 s system). The modulator's spec check took 5,986 s against 7,991 s
in the run of c13d115, and its four faults 1,111 s, the last 10 minutes of them the CMFB fault's
startup runs two at a time. Read from the run folders' file times, the model runs took 1,197 to
1,300 s, loop_fast 1,698 to 1,894 s a corner, loop_slow 1,874 s, mode_change 1,992 s, loop_cm 1,040
to 1,097 s, agreement 1,664 to 1,824 s, g1c 134 to 189 s and settle 132 to 147 s a run. Every row
held. Against the run of c13d115 the figures moved by at most 0.07 ns in settle_fast, 0.6 ns in
settle_slow, 0.01% in the supply currents, 0.04% in g1 and 0.02 mV in the first integrator's
common-mode error; the agreement rows moved from 2.87, 0.59, 2.55 and 2.26% to 0.28, 1.76, 2.55 and
2.85% at tt, ss_cold, ff_hot and ff_hot_low, and input_cm_high at ss_cold from 0.7 to 0.69375 (one
one fewer in 160 clocks). CI still misses its 75 minutes on this machine.
