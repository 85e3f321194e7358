Oscillator drift attempts
=========================

The row osc_drift (figure ``osc.drift_mhz_per_us``) holds the frequency
change per microsecond on each lock code at vtune 0.6 V, after the bank
switch nodes have settled, to at most 0.1 MHz/us (about 0.7 ps of standing
phase error in lock). Every figure below comes from the schematic at the
revision named, in scratch copies of the benches run outside the repository.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Start state
     - Drift (MHz/us)
   * - 1 (osc bench, revision 95e1ac2, typ, code 13)
     - operating point with the 25 mV kick, switch nodes and vbank on .ic at
       the running averages of a 400 ns run on the same code
     - about 3
   * - 2 (osc bench, revision e26cf37)
     - as attempt 1, each node moved by the shift that the kick leaves on it
       through its mim, measured in two 8 ns runs
     - typ 0.116, 0.136 and 0.162 on the three candidates; slow 0.145 (code
       8); fast 0.144 and 0.162
   * - 3 (osc bench, revision e26cf37, slow, code 8)
     - as attempt 2, the shift read later (20 to 28 ns)
     - 0.17
   * - whole-loop open deck (decks at revision c072464, typ, code 13)
     - as attempt 2, levels from a long run at the deck's own vtune
     - 0.14 (from 0.74 without the shift)
   * - 4 (osc bench, revision 1cd3f91, ``signoff sim`` at each corner)
     - operating point with the 25 mV kick, then 800 ns at vtune 0.6 V in
       the same transient, drift read between 620 to 700 ns and 720 to
       800 ns
     - see the table below, met at every corner

In attempt 2 each start sat between -71 kHz and +1 kHz of the long run's
settled frequency, and the drift had the same sign at every corner. About
1 mV of common level error is left after the correction, and it settles out
with the keepers' time constant, which would read as roughly 0.1 to
0.3 MHz/us in the windows used. Whether a drift of about 0.14 MHz/us
remains after a fully settled start has not been decided: the next attempt
is a second long run started from the corrected levels.

Attempt 4 settles every candidate band in one transient of the osc bench
and reads the drift late in it, with no restart and no .ic on the switch
nodes (Design notes, "Bank switch nodes drifting after the oscillator
starts"). Every figure is signed, and the row takes the largest magnitude
over the lock bands.

.. list-table:: Attempt 4, drift on each candidate band (MHz/us, schematic)
   :header-rows: 1

   * - Corner
     - Candidates (lock bands in bold)
     - osc.drift_mhz_per_us
   * - typ
     - **13**: -0.0027, **14**: -0.0019, 15: -0.0018
     - 0.0027
   * - slow
     - **8**: -0.0440, **9**: -0.0386, 10: -0.0333
     - 0.0440
   * - fast
     - **19**: -0.0022, **20**: -0.0018, 21: +0.0001
     - 0.0022

The drift left at slow is the tail of the slowest switch node (da4, about
140 ns), which still moves the frequency by about 0.04 MHz/us at 700 ns.

The bench of attempts 2 and 3 was not merged. Its slow run stopped in
ngspice with a corrupted heap ("corrupted double-linked list", exit -6) at
the first run after a reset, its fast run exceeded the bench's 20 minutes,
and its typical run took 21.2 CPU-minutes against about 5 before. The
bench of attempt 4 ran whole at every corner and took about 24 minutes of
one core at typical and at slow and 26 at fast, beside other simulations.

The osc bench has since been folded into the tuning bench, and the row reads
``tuning.drift_mhz_per_us``. The lock code's drift is still read 620 to
800 ns after the kick, and the other lock bands' drift in runs from the lock
code's settled state (Oscillator, Results).
