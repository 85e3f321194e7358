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

In attempt 2 each start sat between -71 kHz and +1 kHz of the long run's
settled frequency, and the drift had the same sign at every corner. About
1 mV of common level error is left after the correction, and it settles out
with the keepers' time constant, which would read as roughly 0.1 to
0.3 MHz/us in the windows used. Whether a drift of about 0.14 MHz/us
remains after a fully settled start has not been decided: the next attempt
is a second long run started from the corrected levels.

The bench of attempts 2 and 3 was not merged. Its slow run stopped in
ngspice with a corrupted heap ("corrupted double-linked list", exit -6) at
the first run after a reset, its fast run exceeded the bench's 20 minutes,
and its typical run took 21.2 CPU-minutes against about 5 before. The osc
bench therefore prints no drift figure, and osc_drift stays open in
signoff/pending.
