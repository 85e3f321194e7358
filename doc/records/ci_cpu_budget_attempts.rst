CI budget attempts
==================

The whole ``.ci/run`` on a clean clone is held to at most 240 CPU-minutes
(user plus system time of the run) and at most 40 minutes on the 8-core build
machine, with every row at the same corners and every planted fault
(txpll architecture, "Verification"). A clean-clone run of revision 4488a89 took 437
CPU-minutes and 83 minutes. The figures below come from two whole runs only:
that one, and the clean-clone run of revision ef747c5 (Simulation rates, "CPU
by bench, corner and fault"), which holds all four attempts. Between them each
attempt was timed bench by bench with ``signoff sim`` on machines that other
simulations shared, and those times are given in the documents named, not
here.

Attempt 1: one long run a corner in bench model and bench loop (revision 6144785)
---------------------------------------------------------------------------------

Bench model finds the lock bands from the range ends and the window centre,
settles one long run on the band nearest 5.000 GHz and simulates each lock
band only at the grid points that its gain, preset level and span read. Bench
loop measures only its own band and starts its ten-cycle run from its long
run. Independent decks run side by side.

Attempt 2: one tuning bench on shared settled states (revisions 5e600f4 and e477421)
------------------------------------------------------------------------------------

The osc bench and the former tuning bench, each with three long runs of 400
to 920 ns a corner, became one tuning bench that settles the lock code and
code 15 once a corner, starts every other run from those states and steps the
band code from them. The whole band map and the tuning curves became the make
target ``make curves``, whose plots are committed.

Attempt 3: shorter loop runs, coarser block benches, tests beside the sign-off (revisions ec51cef to 07e74ad)
-------------------------------------------------------------------------------------------------------------

The frequency-step settling run ends at 0.4 us after its peak; lock_tt's long
run loads the tank with the divider's input stage alone and its loop run ends
at 0.8 us (Design notes, "Whole-loop run length and the wall time of the
sign-off"); the first two search runs go side by side; block benches whose
circuit is static run on coarser steps; the unit tests run in four processes
beside the sign-off.

Attempt 4: the loop model's event step in scalar arithmetic (revision ef747c5)
------------------------------------------------------------------------------

The logic bench prints the same figures with the rewritten model
(Control logic, "Results").

Result
------

CPU-minutes from the two whole runs; the figures of 4488a89 are those that
the review of that run gave, and those of ef747c5 come from the operating
system's process accounting of the run (Simulation rates).

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - 4488a89 (typ / slow / fast or in all)
     - ef747c5
     - Attempts that bear on it
   * - bench model
     - 15 / 15 / 17
     - 10.9 / 11.4 / 12.7
     - 1
   * - bench loop
     - 31 / 30 / 32
     - 16.3 / 16.6 / 16.8
     - 1, 3
   * - osc and tuning
     - 57 / 41 / 51 (two benches)
     - 39.1 / 37.4 / 46.1 (one bench)
     - 2
   * - lock_tt
     - 38
     - 38.9
     - 3
   * - pfd_cp
     - 7 a corner
     - 2.1 / 2.2 / 2.0
     - 3
   * - phase_test
     - 2 a corner
     - 1.3 / 1.4 / 1.4
     - 3
   * - filter fault
     - about 47
     - 30.3
     - 1
   * - logic fault
     - 6
     - 2.7
     - 4
   * - unit tests
     - 7
     - 0.7
     - 3
   * - whole run
     - 437 CPU-minutes, 83 minutes
     - 306 CPU-minutes, 40.5 minutes
     -

A later clean-clone run of revision 4ff3f93, which adds the logic's repairs,
the new model comparisons and the steady current into vtune but no CPU
attempt, took 318 CPU-minutes and 41.9 minutes, and one of revision dd64994,
with the same circuits, benches and model, 291 CPU-minutes and 38.6 minutes
(Simulation rates).

The limit is not met, and ``ci_cpu_budget`` stays in signoff/pending. What is
left over the budget:

- the tuning bench, 123 CPU-minutes in three corners against 60 (20 a corner
  for the oscillator rows, band map and band steps together). It simulates
  about 3.1 us of the oscillator a corner, each 4 ps step costing about 3 ms
  of CPU, and 85% of a 10 ns slice's analysis time is the matrix load (device
  evaluation and stamping)
  of 129 transistor instances (``rusage all`` on the code-15 deck at typical, 1,026
  equations); KLU in place of the default solver did not change the time of
  that slice beyond the spread of repeated runs. The settled lock-code run
  (950 ns) and the bit-4 run (650 ns) take half of it, and the drift of each
  other lock band has a 400 ns run of its own (one at typical and slow, two
  at fast);
- bench model, 35 CPU-minutes against 24, and the filter fault, which reruns
  it at every corner, 30;
- lock_tt, 39 against 35, whose loop run is 201,616 points at about 8.7 ms
  of CPU each;
- the flow bench, 10 against about 8.

The wall time is set by lock_tt (35 minutes for the bench) and the faults
that signoff runs after the spec check (5 minutes).
