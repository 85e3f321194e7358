Whole-loop residual phase attempts
==================================

The row lock_tt_phase (figure ``lock_tt.residual_phase_ps``) takes the worst
phase error between the detector's flip-flop inputs over the last 16
reference cycles of the 1.2 us closed-loop run of lock_tt, and it must be at
most 10 ps. Every figure below comes from the schematic (the runs were made before
the tank banks were extracted) and from ``signoff sim signoff/txpll.toml lock_tt --corner typ``.

Attempt 1: oscillator with an even gain
---------------------------------------

The oscillator was changed to hold its gain within 100 to 135 MHz/V over the
tune window (two varactor slices, a ptat tail and a wider pair). Preset code
13 was kept, since it is still the typical lock code.

.. list-table::
   :header-rows: 1

   * - Figure
     - First oscillator
     - Attempt 1
   * - residual_phase_ps (limit 10)
     - 3.89
     - 11.88 (fb leads)
   * - freq_error_ppm (limit 100)
     - 5.02
     - 13.8
   * - start vtune / final vtune (V)
     - 0.50 / -
     - 0.481 / 0.460
   * - gain at the lock point (MHz/V)
     - about 190
     - about 120
   * - loop run CPU time (s)
     - 1,436
     - 3,485

The loop locks (frequency error 13.8 ppm) but is not settled to 10 ps at
1.2 us. With the gain down from about 190 to about 120 MHz/V the loop runs
near its planned bandwidth (about 2.8 MHz) instead of the 5 MHz of the first
oscillator, so the 100 ps start error decays more slowly over the same run
length. The upper varactor slice also adds a pole near 40 MHz to part of the
gain. Neither cause was confirmed by a further run: the loop run took 58
minutes of CPU on a loaded machine, and no second run fitted in the time
available. The next attempts are a longer loop run (the run length is set in
lock_tt.py) or a start closer to lock, and a check of the settling against
the loop model once it is built.

Attempt 2: the repaired bias and halving stages, and a shorter run
------------------------------------------------------------------

Between the runs the bias block's ptat diode was widened (it had saturated
the ptat copies at slow), the halving stages were buffered so that the
detector's inputs see the same load every cycle, and the whole-loop decks took
the oscillator benches' chgtol. The loop run was tried at 0.8 us to fit the
bench's time limit and then run at the planned 1.2 us. Both runs are of the
same revision's circuit (2287997 and cacc280 differ only in bench model), on
a machine carrying three to six other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1 (1.2 us)
     - Attempt 2, 0.8 us (revision 2287997)
     - Attempt 2, 1.2 us (revision cacc280)
   * - residual_phase_ps (limit 10)
     - 11.88 (fb leads)
     - 26.46 (fb leads)
     - 17.90 (fb leads)
   * - freq_error_ppm (limit 100)
     - 13.8
     - 26.4
     - 14.6
   * - start frequency error (MHz), start phase error (ps)
     - -
     - 0.410, 97.9
     - 0.410, 97.9
   * - start vtune / final vtune (V)
     - 0.481 / 0.460
     - 0.484 / 0.465
     - 0.484 / 0.463
   * - loop run CPU time (s), time points
     - 3,485, 304,192
     - 1,377, 201,760
     - 1,897, 302,660
   * - whole bench wall time
     - -
     - -
     - 34.5 min

The error crosses zero at about 120 ns, overshoots to -35.5 ps near 350 ns
and then decays by about 2% a reference cycle: -24.1 ps at 0.8 us, -19.5 ps at
1.0 us and -16.5 ps in the last cycle at 1.2 us (edges read by hand from the
1.2 us run's loop.txt). The behavioural settling run of bench loop at typ,
with the same detector, pump and filter on transistors, overshoots to only
-15.6 ps after a 110 ps step and ends within 2.52 ps at 1.6 us (bench loop at
revision 2287997). In lock_tt vtune ends 21 mV below the value that the
open-loop search found, where the 0.41 MHz start error asks for about 3.4 mV,
so the oscillator in the closed loop runs about 2 MHz faster than in the
search at the same vtune (by the gain of about 120 MHz/V). The loop then also
settles that frequency offset, which takes about 800 ns at typ in bench loop.
Which node moves the oscillator between the search and the loop run was not
found in this attempt; the varactor's gate bias node (10 pF behind 35 kohm,
about 350 ns) is the slowest node near the oscillator and was not probed.

The figure is missed with the planned 1.2 us run. The next attempt is to find
the oscillator's drift between the open-loop search and the loop run (probe
the varactor bias, the tank's common mode and the oscillator's tail through a
whole run), and to start the loop run from that settled state.

Attempt 3: the pump's servo on the filter's integrating node, and the cause
---------------------------------------------------------------------------

Between attempts 2 and 3 the pump's replica servo was moved from vtune to the
filter's integrating node (C1), so that the jump of vtune at every pump pulse
no longer moves the down current; the share of the pump's charge that stays
on the filter rose from 0.79 to 0.86 at typ (bench model). The run is
``signoff sim signoff/txpll.toml lock_tt --corner typ`` at revision b244939,
alone on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 2, 1.2 us (revision cacc280)
     - Attempt 3 (revision b244939)
   * - residual_phase_ps (limit 10)
     - 17.90 (fb leads)
     - 16.57 (fb leads)
   * - freq_error_ppm (limit 100)
     - 14.6
     - 12.0
   * - start frequency error (MHz), start phase error (ps)
     - 0.410, 97.9
     - 0.410, 97.9
   * - start vtune / final vtune (V)
     - 0.484 / 0.463
     - 0.484 / 0.463
   * - least error and its time
     - -35.5 ps near 350 ns
     - -34.3 ps at 285 ns
   * - error at 0.6, 0.8 and 1.0 us (ps)
     - -
     - -26.7, -22.2, -18.5 (edges at 579, 771 and 963 ns)
   * - loop run CPU time (s), time points
     - 1,897, 302,660
     - 2,128, 302,655
   * - whole bench wall time
     - 34.5 min
     - 39 min

The error crosses zero at 119 ns, reaches -34.3 ps at 285 ns and then decays
with a time constant of about 1.1 us (-34.3 to -15.4 ps between 291 and
1,194 ns), so the pump change moved the figure by only 1.3 ps. The same
revision's settling runs of bench loop, with a behavioural oscillator, end
within 2.53 ps at typ.

The cause was found by open-loop runs of the lock_tt deck outside the
repository (design notes, "Bank switch nodes drifting after the oscillator
starts"): at the search's vtune the transistor oscillator rises from
5000.45 MHz at 15 ns to 5002.23 MHz at 965 ns while every bias node stays
flat, because the switch nodes of the bank bits that are off float and are
pumped up by the pull-downs conducting on each negative swing. A type-II loop
follows a frequency that ramps at about 2 MHz/us with a standing phase error,
and the error shrinks only as the ramp slows, which matches the slow tail
above and the 21 mV by which vtune ends below the search's value. A trial
with pmos keepers on the switch nodes (same note) set the nodes to a defined
level but still drifted while the keepers charged them over the first
300 ns, so it was not committed.

After three recorded attempts the row stays open with its best figure,
16.57 ps (attempt 3). The remedy, a defined level on the switch nodes of the
off bits that is settled before the oscillator starts, belongs to the banks,
which are drawn next; lock_tt is run again on the drawn banks.

Attempt 4: the bank switch nodes held at vbank, and one start state
-------------------------------------------------------------------

Between attempts 3 and 4 every switch node of both banks gained a pmos
keeper that holds it at vbank (0.7 vdd from the bias block) while its bit is
off, and every oscillator deck of lock_tt now starts from the levels of a
400 ns oscillator-only run on the preset code, with each node moved by the
25 mV tank kick of its own side ("Whole-loop lock at typical", Procedure). The
keepers raised the bands by about 20 MHz, so the preset code is now 14, and
the loop run was shortened to 1.0 us from the loop model's prediction of
5.0 ps there. The run is bench lock_tt of one whole ``.ci/run`` on a clean
clone of revision e64780f, schematic, typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 3 (revision b244939, 1.2 us)
     - Attempt 4 (revision e64780f, 1.0 us)
   * - residual_phase_ps (limit 10)
     - 16.57 (fb leads)
     - 5.55 (fb leads), met
   * - freq_error_ppm (limit 100)
     - 12.0
     - 5.7
   * - start frequency error (MHz), start phase error (ps)
     - 0.410, 97.9
     - 0.006, 99.5
   * - start vtune / final vtune (V)
     - 0.484 / 0.463
     - 0.636 / 0.635
   * - least error after the crossing
     - -34.3 ps at 285 ns
     - -23.1 ps
   * - loop run CPU time (s), time points
     - 2,128, 302,655
     - 1,905, 252,020

vtune now ends 1 mV below the search's value, where attempt 3 ended 21 mV
below it, so the oscillator no longer drifts between the search and the
loop run, and the phase error decays with the loop's own tail. The cause of
attempts 1 to 3 was the floating switch nodes, and the row is met.
