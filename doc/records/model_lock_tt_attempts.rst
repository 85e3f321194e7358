Whole-loop model comparison attempts
====================================

The row model_lock_tt (figure ``lock_tt.model_error_pct``) compares the loop
model, run from lock_tt's own start with parameters that lock_tt measures for
the preset code, with the whole loop on transistors at typical, on the peak
phase error after the first zero crossing and on the time at which the error
first reaches half that peak. The larger difference must be at most 20%. The
figures below are from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Peak, schematic / model (ps)
     - Half-peak time, schematic / model (ns)
     - model_error_pct
   * - trial of 0.3 us (scratch copy of revision 12438ff with the loop run cut to 0.3 us, code 14)
     - -18.59 / -15.05 (the schematic's still near its peak at the end)
     - 152.7 / 157.6
     - 19.0
   * - lock_tt at revision e64780f, 1.0 us (clean-clone ``.ci/run``)
     - -23.13 / -17.59
     - 140.1 / 142.7
     - 23.9

Both runs show the same shape. The two traces agree within a few
picoseconds until the zero crossing, the transistor loop then overshoots
about a quarter further than the model, and the half-peak times agree within
2%. A fit of the model's pump current to the transistor trace (least rms
difference) finds a loop gain 0.97 and 1.0 times the measured one, so the
difference is in the loop's damping rather than its gain. Two causes are
open, neither tried yet: the pump's charge share is measured with 60 ps
pulses while the step starts near 100 ps, and the model tunes the oscillator
from vtune itself while the pmos varactor slice sees vtune through its 5 kohm
gate feed (a pole near 65 MHz). The row stays open in signoff/pending with
its best figure, 23.9% over the full run.
