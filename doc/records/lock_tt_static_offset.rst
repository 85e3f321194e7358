Static phase offset of lock_tt
==============================

In the clean-clone run of revision ef747c5, lock_tt's error over its last 16
reference cycles was -6.85 ps (fb leading) where the model from the same start
gave -5.10 ps. In the run of revision 67624ad below, whose loop trace is the
same, the transistor trace lies 1.55 ps below the model's at 454 ns, 1.74 ps
at 602 ns and 1.75 ps at 794 ns, while both still decay by several
picoseconds, so the difference is close to static. At typ the pump puts
k_f I_cp = 0.954 x 252 uA = 240 uA on the filter, and a steady current I_s into
vtune moves the settled error by -I_s T_ref / (k_f I_cp). The 1.7 ps would
therefore take about +60 nA into vtune, raising it. The runs below look for
that current on the vtune node: the varactor's gate feed and lower slice, the
monitor's input gates, the idle pump's output and the filter.

.. list-table::
   :header-rows: 1

   * - Run
     - Steady current into vtune
     - Settled error it sets
   * - bench model at typ (``make bench BENCH=model CORNER=typ``, revision
       e08f0d5, extracted banks): dc sweep of the held vtune with the
       pump idle and the tank nodes at vdd
     - +0.083 nA at the lock point (0.616 V), -0.005 to +0.297 nA over 0.3
       to 0.9 V
     - -0.002 ps
   * - hand deck of the vtune node (idle pump, monitor, filter and varactor,
       vtune held at 0.618 V, the varactor's tank nodes at 1.19 V with
       0.355 V a side at 5 GHz), 16 ns at a 2 ps step, each branch through
       its own ammeter
     - pump -0.6 pA, monitor +0.3 pA, filter -0.2 pA. The varactor's current
       was still settling (-79 nA over 8 to 12 ns, -12 nA over 12 to 16 ns)
     -
   * - hand deck of the varactor alone, as above, 1.2 us at a 2 ps step
     - -10.9 nA in every 50 ns window from 50 ns to 1.15 us (out of vtune,
       about 21 uV across the 2 kohm channel feed of the lower slice)
     - +0.29 ps
   * - the same, 50 ns at 4, 2, 1 and 0.5 ps steps, mean over 40 to 50 ns
     - -0.2, -11.1, -6.5 and -8.7 nA
     - 0 to +0.3 ps

The hand decks are scratch copies built on the header and cells file of the
bench model run above and are not kept. The current that the swing draws
through the varactor did not converge with the time step, so the bench
measures the dc sweep alone. Every run puts the current well below 60 nA, and
the swing's part has the other sign, so it widens the gap instead of closing
it.

lock_tt at revision 67624ad (``make bench BENCH=lock_tt CORNER=typ``,
extracted banks) measured the current again at its start vtune and ran the
model on with it. Its loop trace repeats that of revision ef747c5 to the last
printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - model_vtune_current_na (at 0.6185 V)
     - 0.082
   * - model_static_phase_ps, with and without the current
     - -1.499 and -1.497
   * - static_phase_difference_ps (transistors less model, last 16 cycles at 0.8 us)
     - -1.749
   * - transistor_static_phase_ps
     - -3.248
   * - model_error_pct
     - 17.44

Bench loop's phase step at revision e08f0d5 (``make bench BENCH=loop
CORNER=typ``) holds the detector, pump, filter and varactor on transistors
around the behavioural oscillator and divider, the oscillator tuned from the
varactor gate as the model is. Its error runs above the model's, not below:
by 1.71 ps at 448 ns, 1.81 ps at 640 ns, 1.10 ps at 1.28 us and 1.04 ps over
its last 16 cycles at 1.6 us, a difference that still moves. With the
behavioural oscillator and divider, the blocks on the vtune node and the
detector do not show lock_tt's offset.

The 1.7 ps is therefore not a steady current into vtune from the blocks on the
node. It behaves as a static offset of the detector and pump in the whole
loop that the decks of the model's parameters do not show. The replay
described in "Whole-loop model comparison attempts" points the same way: fed
the loop's own edges, the detector, pump, filter and varactor follow the model
within 0.1 mV on C1, while the whole loop's vtune gains about 0.04 mV a cycle
more. What the replay lacks (the supply through the package, the bias shared
with the oscillator and the tank's common-mode ripple) was not separated.
