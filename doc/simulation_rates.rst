Simulation rates
================

Every transistor run of the loop uses trap integration with a maximum step of 4 ps (50 steps in a 5 GHz cycle) and one ngspice thread. At that step the rate of a deck is set by its device count, and the 5 GHz waveform keeps the step at its maximum for the whole run. The figures of "Measured rates" were measured at the typical corner (tt, 1.2 V, 25 C) on the project's build machine, on the schematic banks before the tank banks were extracted, except where a line names the extracted banks. The minutes given to each bench in the sign-off configuration are set from the wall times of the whole run in "CPU by bench, corner and fault", with room for a loaded machine.

Measured rates
--------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Simulated
     - Time points (accepted, rejected)
     - CPU
     - Rate
   * - Oscillator assembly alone
     - 32 MOS, 140 cap_cmim, 6 rppd, coil pi models
     - 10 ns
     - 2,539 and 20
     - 1.6 s
     - 375 ns per CPU minute
   * - Whole loop, open (lock_tt search deck)
     - 269 MOS, 9 npn13G2, 27 rppd, 155 cap_cmim, coil pi models
     - 10 ns
     - 2,555 and 22
     - 13.2 s
     - 45 ns per CPU minute
   * - Whole loop, closed (lock_tt loop run)
     - as above
     - 1,200 ns
     - 303,968 and 23
     - 1,375 s
     - 52 ns per CPU minute
   * - Long oscillator-only run of the start state (lock_tt, code 13, vtune 0.6 V), beside seven other simulations, revision 7b6af77
     - the oscillator assembly with the bias block, the whole divider chain into 5 fF and the output buffer into 90 fF a side
     - 400 ns
     - 100,026 and 1
     - 283 s
     - 85 ns per CPU minute
   * - Oscillator-only run on the osc bench's loads (bench model's deck, code 14, vtune 0.624 V), beside five other simulations, revision 6cdc9e4
     - the oscillator assembly with the bias block, the divider input stage and the output buffer into 90 fF a side
     - 800 ns
     - 200,019 and 1
     - 348 s
     - 138 ns per CPU minute

The tank banks are simulated from their extracted layout (doc/blocks/tank_banks.rst). Magic's netlist holds every gate stripe as its own transistor, and a 5 ns slice of the oscillator assembly at typical took 14.6 s of analysis on it against 4.5 s on the schematic banks. The netlist that the benches simulate writes identical fingers as one instance with the kit device's multiplier, and the same slice then took 3.9 s (hand runs beside other simulations, revision 8b9e360).

Device counts are kit devices after flattening. MOS counts one instance for each ``sg13_lv_nmos`` or ``sg13_lv_pmos`` line whatever its finger count, and the whole loop includes the reference buffer (``sg13g2_buf_2``) of the testbench.

How each figure was made
------------------------

The oscillator slice is the deck below, run by hand with ``ngspice -b`` from a copy placed in benches/ (so that its relative includes resolve) beside the kit's ``.spiceinit`` with ``set num_threads=1`` added. The copy is not kept in the repository. The divider and buffer inputs are represented by 25 fF on each tank node, as in the first oscillator bench. The CPU time is the process time reported by the shell, and the time points come from ``rusage all``.

.. code-block:: spice

   oscillator assembly alone, 10 ns slice
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
   .include ../circuits/vco_core.spice
   .include ../circuits/tank_banks.spice
   .include ../circuits/varactor.spice
   .include ../circuits/coil_diff.spice
   .include ../circuits/coil_cm.spice
   .include ../circuits/cm_decap.spice
   .include ../circuits/vco.spice
   .param vdd=1.2
   vdd sup 0 {vdd}
   lsup sup sup1 0.5n
   rsup sup1 vdd 0.2
   vbias bsup 0 {vdd}
   ibias bsup ib 50u
   xref ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
   vtune vtune 0 0.6
   xvco vdd 0 outp outn vtune ib 0 vdd 0 vdd vdd 0 vco
   xlp outp 0 cparasitic c=25f
   xln outn 0 cparasitic c=25f
   .ic v(outp)=1.4 v(outn)=1.0
   .options method=trap
   .control
   set num_threads=1
   save v(outp) v(outn)
   tran 4p 10n 0 4p
   rusage all
   .endc
   .end

The whole-loop slice is the first search deck of lock_tt (``search1.sp`` in build/signoff/txpll.sim.lock_tt/spec/lock_tt/typ/ after ``signoff sim signoff/txpll.toml lock_tt --corner typ``) with its ``tran`` stop time changed to 10 ns and run with ``ngspice -b`` and SPICE_USERINIT_DIR set to build/signoff/txpll.sim.lock_tt/spice (the start-up file that signoff writes). The loop with the pump enabled runs at the same rate, because the device count and the step are the same.

The closed-loop figures are printed by the bench itself as ``loop_cpu_s`` and ``loop_timepoints`` (CPU time of the ngspice process of the loop run, from the operating system's accounting of child processes).

CPU by bench, corner and fault
------------------------------

The figures below come from one whole ``.ci/run`` on a clean clone of
revision ef747c5 with an empty HOME on the 8-core build machine, started at
00:42 UTC on 25 December 2026 with nothing else running. The tank banks are
simulated from their extracted layout in every bench that holds them (tuning,
model, loop and lock_tt), every other block from its schematic; the logic
bench runs the RTL against the loop model, and the flow the control logic's
routed layout. The run took 18,367 s of CPU (18,265 s user and 102 s system,
from ``/usr/bin/time -v``), that is 306 CPU-minutes, and 40 minutes 28 s of
wall time. Its verdict was SIGNOFF PASS for the tank banks and, for the PLL,
SIGNOFF FAIL with 60 of 64 items passed: jitter, oscillator_fom and
reference_spur, which are on the pending list, and the pending row of
search_far_picks, which the run met (1 far pick of 160) and which was
therefore removed from the list.

Each bench's CPU is the user and system time of its process and every process
below it, read from the operating system's process accounting of the run
(``accton``, version-3 records): each direct child of the sign-off process
is one bench at one corner, or one planted fault, and its run folder is the
one whose newest file was written within 10 s of the child's exit. The
accounting's total, 306.1 CPU-minutes, equals the time of the run. The
budget is that of txpll architecture, "Verification", a guide for each bench; the
bar is the total.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - typ
     - slow
     - fast
     - All corners
     - Budget
     - Wall time of the slowest corner (min)
   * - tuning (oscillator rows, band map, band steps)
     - 39.1
     - 37.4
     - 46.1
     - 122.5
     - 20 a corner
     - 34.3
   * - loop (settling runs, ten-cycle run, long run)
     - 16.3
     - 16.6
     - 16.8
     - 49.7
     - 20 a corner
     - 27.8
   * - lock_tt (typical only)
     - 38.9
     -
     -
     - 38.9
     - 35
     - 35.0
   * - model
     - 10.9
     - 11.4
     - 12.7
     - 35.0
     - 8 a corner
     - 9.9
   * - pfd_cp, phase_test, pump, bias
     - 3.6
     - 3.7
     - 3.6
     - 10.9
     - 7 a corner
     - 3.7
   * - buffer (20 mismatch samples at slow)
     -
     - 1.0
     -
     - 1.0
     - 3
     - 0.1 a sample
   * - logic (one run, no corner)
     - 2.7
     -
     -
     - 2.7
     - 7
     - 1.9
   * - flow (one run, slow and fast Liberty corners)
     - 10.4
     -
     -
     - 10.4
     - about 8
     - 7.5
   * - fault filter_resistor_length (bench model at every corner)
     - 9.8
     - 9.8
     - 10.7
     - 30.3
     - 30 for the faults
     - 4.9
   * - fault lock_without_phase_test (logic bench)
     - 2.7
     -
     -
     - 2.7
     -
     - 1.3
   * - unit tests (four processes, beside the sign-off)
     -
     -
     -
     - 0.7
     - 3
     - 0.8
   * - tank banks' configuration (DRC, LVS, extraction, bank steps)
     -
     -
     -
     - 0.5
     -
     - 0.8
   * - set-up, the sign-off's own processes
     -
     -
     -
     - 0.8
     -
     -
   * - whole run
     -
     -
     -
     - 306.1
     - 240
     - 40.5 (bar 40)

Both bars are missed: 306 CPU-minutes against 240, and 40.5 minutes against
40. The limit stays in signoff/pending as ci_cpu_budget, with its attempts in
the records ("CI budget attempts"). The tuning bench alone is 62 CPU-minutes
over its guide; bench model (11 over, and 30 more when the filter fault reruns
it at every corner), lock_tt (4 over) and the flow (2 over) make up the rest.
The wall time is the spec check, 2,100 s, which ends with lock_tt (35.0
minutes for the bench, its loop run 1,746 s of CPU), then the two faults side
by side, 299 s.

A later whole ``.ci/run`` on a clean clone of revision 4ff3f93, with
PYTHON_EXE unset and nothing else running, ended SIGNOFF OPEN in 19,085 s of
CPU (318.1 CPU-minutes) and 41 minutes 53 s. That revision adds the logic's
repairs and three cases, the flow's area script and power from the locked
run, the new model comparisons, the settling runs' oscillator on the
varactor gate and the steady current into vtune. From the same accounting:
tuning 40.7, 37.9 and 48.0 CPU-minutes at typ, slow and fast (126.6); loop
16.5, 17.2 and 17.4 (51.1); lock_tt 39.9; model 11.5, 11.7 and 13.1 (36.3);
pfd_cp, phase_test, pump and bias 11.7; logic 3.0; flow 7.0; the filter
fault 35.7 and the logic fault 3.5. The spec check took 2,132 s and the
faults 352 s.

A whole ``.ci/run`` on a clean clone of revision dd64994 (the same
circuits, benches and model as 4ff3f93, with documents and one test helper
changed), with PYTHON_EXE unset and nothing else running, ended SIGNOFF OPEN
in 17,438 s of CPU (17,342 s user and 95 s system), that is 290.6
CPU-minutes, and 38 minutes 37 s: the spec check 1,934 s and the faults
359 s. Its wall time is within the 40 minutes, where the runs of ef747c5 and
4ff3f93 were not, so the wall time of equal runs spreads by about 3 minutes;
its CPU misses the 240 CPU-minutes by 51. The CPU of each bench was not
attributed in this run.

Three whole ``.ci/run`` on clean clones followed the bias block's new
start-up and the bench bias_ramp (30 runs of the bias block alone, about 3.3 s
of CPU each in hand runs, so about 2 CPU-minutes in all), each with
PYTHON_EXE set to /opt/eda/bin/python3 and an empty HOME, timed by
``/usr/bin/time``:

- revision 9a03969, first run: SIGNOFF FAIL after 68 minutes 20 s and 27,786 s
  of CPU (463 CPU-minutes). Bench model at typ and fast passed its 15-minute
  time-out and bench loop at every corner its 45-minute time-out, so their
  rows gave no value and the filter fault found its row failing without the
  fault. Every deck ran slower in that run, with the same decks and step
  counts as in the next: the long lock deck of bench model took 163 to 174 s
  of CPU for 37,519 steps against 90 to 104 s in the two runs below, and the divider deck at
  slow 40.1 s against 17.0 s in a hand run on the idle machine;
- revision 9a03969, second run: SIGNOFF OPEN (62 of 65 spec items, the three
  pending rows open), faults 2 of 2, in 44 minutes 58 s and 18,776 s of CPU
  (313 CPU-minutes);
- revision 3a94fb4 (the ramp rows at every corner in place of typ alone):
  SIGNOFF OPEN with the same figures as the second run of 9a03969 but for the
  ramp rows, faults 2 of 2, in 38 minutes 30 s and 16,690 s of CPU
  (16,595 s user and 95 s system, 278 CPU-minutes).

One whole ``.ci/run`` followed the 25 mV table of bench model and its rows at
ff and 125 C (two more runs of the bench, about 75 oscillator runs on the lock
bands where the 50 mV table took about 24) and the filter of 60 pF and 1.2 pF:

- revision 5d44205: SIGNOFF FAIL (model_lock_tt 21.72% against 20%; every
  other failed row pending), faults 2 of 2 in 544 s, in 48 minutes 16 s and
  21,416 s of CPU (21,304 s user and 112 s system, 357 CPU-minutes); the
  spec check took 2,331 s.

- revision ea48086 (documents, and the loop response computed once in
  model.linear, the same circuits and decks): SIGNOFF FAIL, 27 of 68 spec
  items, faults 2 of 2 in 906 s, in 90 minutes 33 s and 20,780 s of CPU
  (20,661 s user and 119 s system, 346 CPU-minutes). Bench tuning passed its
  60-minute time-out and bench loop its 45-minute time-out at every corner,
  so their rows gave no value; the rows that ran read as in the run of
  5d44205 (model_lock_tt 21.72%, bench model's rows to the last digit). The
  machine ran slower throughout (tank_banks' DRC 51 s against 25 s), as in the
  first run of 9a03969.

- revision efc557b (lock_tt's 40 ns run of the whole chip in step, about
  90 s of CPU, and the band search's crossing timing): SIGNOFF OPEN, 64 of 68
  spec items (the four pending rows open), faults 2 of 2 in 656 s, in
  62 minutes 2 s and 27,554 s of CPU (27,412 s user and 142 s system,
  459 CPU-minutes); the spec check took 3,036 s. The same decks ran about
  1.3 times slower than in the run of 5d44205 (lock_tt's loop run 2,122 s
  against 1,658 s, bench loop's phase step at typ 382 s against 288 s,
  tank_banks' DRC 36 s against 25 s). The README's figures are those of
  this run.

- revision 1b7196e (documents, and a comment of the control logic): SIGNOFF
  OPEN with every row's figure as in the run of efc557b, faults 2 of 2 in
  633 s, in 69 minutes 46 s and 31,157 s of CPU (30,995 s user and 163 s
  system, 519 CPU-minutes); the spec check took 3,517 s. The machine ran
  slower again (lock_tt's loop run 2,507 s, bench loop's phase step at typ
  408 s, tank_banks' DRC 47 s).

- revision 5bec325 (documents only): SIGNOFF OPEN with 64 of 68 spec items
  (the four open rows all pending; figures not compared row by row with
  the run of 1b7196e), faults 2 of 2 in 368 s,
  in 39 minutes 54 s and 17,731 s of CPU (17,635 s user and 96 s system,
  296 CPU-minutes); the spec check took 2,004 s (lock_tt's loop run 1,398 s,
  bench loop's phase step at typ 487 s, tank_banks' DRC 30 s).

- revision 53a35f0 (one sentence of the detector's port table): SIGNOFF OPEN
  with a results table equal, row by row, to that of the run of 5bec325,
  faults 2 of 2 in 411 s, in 44 minutes 46 s and 19,871 s of CPU (19,762 s
  user and 109 s system, 331 CPU-minutes); the spec check took 2,253 s
  (lock_tt's loop run 1,686 s, bench loop's phase step at typ 530 s,
  tank_banks' DRC 35 s).

The CPU of each bench was not attributed in these runs. Equal circuits and
decks therefore ran in 278 to 463 CPU-minutes, and the wall time of each run rests
on the time-outs of bench model (15 minutes) and bench loop (45 minutes)
when the machine is slow.

Leads that were not tried in these runs:

- the tuning bench simulates about 3.1 us of the oscillator a corner at
  about 3 ms of CPU a step of 4 ps; the drift of each lock band other than
  the lock code has a 400 ns run of its own (281 to 305 s of CPU, two at
  fast), which could be read from the tail of the lock-code run after its
  step within the lock bands, if the drift there is shown to be that of a
  settled start;
- a cheaper bench model would also cut the filter fault, which reruns it at
  every corner to move bandwidth_low;
- lock_tt's loop run (201,616 points at about 8.7 ms of CPU each) sets the
  wall time of the spec check, and the faults run after it.

Figures that moved since the run of revision a7d1ce5 (README, "Results")
are those whose runs changed length or load: lock_tt's residual is now read
at the end of a 0.8 us run (6.85 ps against 5.74 ps at 1.0 us, limit 10 ps;
Design notes, "Whole-loop run length and the wall time of the sign-off"), and
the settling run's frequency error at slow now comes from the phase-step run.
Every other row is within a few hundredths of its figure in that run or the
same.
