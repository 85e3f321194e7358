Loop bandwidth and peaking attempts
===================================

The rows bandwidth_low (``model.bw_min_mhz``, at least 2 MHz), bandwidth_high
(``model.bw_max_mhz``, at most 4 MHz) and peaking (``model.peaking_db``, at
most 1.5 dB) come from the loop model's linear response on every band that
can hold lock at 5.000 GHz, at the band's lock point and at both ends of the
monitor's window (Loop model, "Bench model"). Every figure below comes from
``signoff sim signoff/txpll.toml model --corner C`` on the schematic.

Where the misses came from
--------------------------

Once bench model measured the share of the pump's charge that stays on the
filter (0.787 at typ, 0.776 at slow, 0.710 at fast, revision fc5d1db), the
linear response took the pump's gain as that share times the static current,
and two rows were missed: 1.85 MHz of bandwidth at slow (code 8 at the
window's top, 0.84 V) and 1.57 dB of peaking at fast (code 19 at its lock
point). Design notes, "Pump charge lost to its switch node" and "Down current
moved by the jump of vtune", give the cause and the hand runs that split it.

Attempt 1: the servo senses the filter's integrating node
---------------------------------------------------------

The pump's replica servo took vout as its reference, so each pulse's jump of
vtune moved nbias and the down current within the cycle. It now senses the
filter's C1 node. Static currents and the pump rows do not move (bench pump
at every corner: pump_icp_r_low 3.932, 3.815 and 3.991 V; pfd_cp:
pump_overlap_offset 1.38, 2.60 and 1.09 ps at typ, slow and fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - share before (revision fc5d1db)
     - 0.787
     - 0.776
     - 0.710
   * - share, attempt 1
     - 0.862
     - 0.840
     - 0.798
   * - bw_min_mhz, attempt 1 (at least 2)
     - 2.428
     - 1.993
     - 2.423
   * - peaking_db, attempt 1 (at most 1.5)
     - 1.233
     - 1.212
     - 1.444

These runs were made on the tree committed as revision c02cbd4 before its
band grid changed. Peaking is met at every corner. bandwidth_low stays missed
at slow by 0.35%: code 8 at the window's top, 0.84 V, with 91.3 MHz/V.

The gain at the window's ends
-----------------------------

That 91.3 MHz/V is the slope of the band's tuning from 0.8 to 0.9 V, measured
on a 0.1 V grid. The window ends at 0.84 V, and above it the varactor
flattens, so that slope runs 60 mV past the last voltage at which the band can
hold lock. The oscillator bench reads 102.0 MHz/V from 0.75 to 0.85 V on the
same band. Bench model now reads the lock bands on a 50 mV grid, so that each
end's slope comes from points within 50 mV of it (Design notes, "Gain at the
window's ends from points outside it"). This is a change of the measurement,
not of the design.

.. list-table::
   :header-rows: 1

   * - Figure (revision c02cbd4, 50 mV grid)
     - typ
     - slow
     - fast
   * - bw_min_mhz (at least 2)
     - 2.452
     - 2.105
     - 2.381
   * - bw_max_mhz (at most 4)
     - 2.879
     - 2.869
     - 2.732
   * - peaking_db (at most 1.5)
     - 1.224
     - 1.167
     - 1.463
   * - gain at the window's top on the lowest lock band (MHz/V)
     - 106.0 (code 13)
     - 96.4 (code 8)
     - 117.2 (code 19)

All three rows are met at every corner. Peaking at fast keeps 0.04 dB of
margin: code 19 locks at 0.53 V with 105.3 MHz/V, near the gain floor, and
the fast corner has the smallest R and C1. The share at fast is still 0.80;
the rest of the loss is the up source's drain capacitance on its switch node,
which no change within the up source's headroom at slow removes (Design
notes, "Down current moved by the jump of vtune").

The rows at ff and 125 C
------------------------

The rows bandwidth_low_fast_hot, bandwidth_high_fast_hot and peaking_fast_hot
hold the same figures at the fast corner (ff, bcs passives) moved to 125 C,
at 1.14 V and at 1.26 V. Bench model reads them across the whole window from
a table simulated 25 mV apart, and the window's top is the high comparator's
tap there (0.869 and 0.905 V), since vt_high never rises (Loop model, "Runs at
a crossing of the ranges"). Every figure in this section is a model figure
from parameters that bench model measured on the schematic with the tank banks
from their extracted layout, run by hand with ``signoff sim signoff/txpll.toml
model --corner C`` and the at values named; the figures marked "linear model"
were computed from those parameters with one filter value changed, not run.

.. list-table::
   :header-rows: 1

   * - Filter (C1, C2's MIM)
     - Revision
     - ff 125 C 1.14 V: bw (MHz), peaking (dB)
     - ff 125 C 1.26 V
     - typ / slow / fast peaking (dB)
     - ss -40 C 1.26 V: bw, peaking
   * - 30 pF, 0.8 pF (before)
     - 8840834
     - 1.86 to 2.96, 1.91
     - 1.98 to 2.76, 1.83
     - 1.31 (50 mV table, af89c82) / 1.31 (corner file) / 1.500
     - 2.41 to 3.94, 1.31 (linear model)
   * - 60 pF, 2.0 pF (attempt 1)
     - 9f9d629
     - 2.07 (linear model; the run passed its 15 minute time-out)
     - 2.14 to 2.93, 1.04
     - 1.41 / 1.51 / 0.97 (linear model)
     - 2.42 to 3.67, 2.27
   * - 60 pF, 1.2 pF (attempt 3, kept)
     - 7e05731
     - 1.88 to 3.01, 1.03
     - 1.99 to 2.82, 0.98
     - 0.78 / 0.79 / 0.81
     - 2.44 to 3.91, 1.33

Attempt 1 raised the share of the pump's charge at the window's ends by
lowering the jump of vtune on each pulse (share at ff 125 C 1.14 V: 0.759,
0.890 and 0.734 at the low end, the lock point and the top before; 0.843,
0.944 and 0.831 after), and met both bandwidth rows at ff 125 C. The pole of
R and C2 near 4.5 MHz then lowered the phase margin where the loop gain is
highest, and peaking, a row met before, read 1.51 dB at slow (code 8 at
0.5625 V, 128 MHz/V); the attempt was left out.

Attempt 2 looked for the share in the pump instead, with hand runs of the
share deck at ff 125 C 1.14 V on the filter of 30 pF and 0.8 pF (top and low
end, against 0.734 and 0.759): the dummy node's MIM at 9.6 pF in place of
4.7 pF gave 0.730 and 0.757; the up steering switches twice as wide 0.570 and
0.760; half as wide 0.701 and 0.762; the up source at half length with its
mirrors 0.742 and 0.766. None was kept.

Attempt 3 keeps C1 at 60 pF and sets C2's MIM at 1.2 pF, chosen with the
linear model on the parameters of attempt 1 and the share decks at 0.8 and
2.0 pF: peaking is met with margin everywhere, and the least bandwidth at ff
125 C is 1.88 MHz at 1.14 V and 1.99 MHz at 1.26 V. It stays in
signoff/pending with those figures. What is left is the gain floor at the
window's top on hot ff (84 to 89 MHz/V, against 104 to 127 MHz/V at typ,
slow and fast, revision 7e05731), which belongs to the varactor and the
monitor's tap, both shared with every range and band row of the tuning bench.
