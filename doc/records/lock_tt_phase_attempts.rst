Whole-loop residual phase attempts
==================================

The row lock_tt_phase (figure ``lock_tt.residual_phase_ps``) takes the worst
phase error between the detector's flip-flop inputs over the last 16
reference cycles of the 1.2 us closed-loop run of lock_tt, and it must be at
most 10 ps. Every figure below comes from the schematic (nothing is extracted
yet) and from ``signoff sim signoff/txpll.toml lock_tt --corner typ``.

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
