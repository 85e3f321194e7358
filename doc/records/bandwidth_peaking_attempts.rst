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
