Model phase-step attempts
=========================

The row model_phase_step (figure ``loop.phase_step_error_pct``) compared the
settling time of the loop model after a phase step of at least 100 ps with
that of the schematic settling run of bench loop (detector, pump, filter and
bias on transistors, behavioural oscillator and divider fitted at the corner),
and the two had to agree within 20% at every corner. Figures come from
``signoff sim signoff/txpll.toml loop --corner C`` on the schematic unless a
line says otherwise.

The row now compares the peak error after the first zero crossing and the
half-peak time (Lock at every corner, "Model comparison"), because the
settling time let a model with four times the pump current pass. Every
attempt below was judged by the settling time.

In the first runs below the model settled faster than the schematic.

Attempt 1: the pump's dummy buffer and replica servo
----------------------------------------------------

At revision 563f05c the model was 26.7% faster than the schematic at typ and
28.6% at fast, and the slow settling runs did not settle. The pump's dummy
node swung between 0.44 and 0.80 V after the step where it should follow
vtune. The pump was then repaired for its output current at the window's top
(a 300 um up source, a cascoded reference receiver and a two-stage dummy
buffer, "Design review", finding 17 of the first loop), and the settling runs were lengthened to
1.6 us (design notes, "Settling tail at the slow corner").

.. list-table::
   :header-rows: 1

   * - phase_step_error_pct (model faster)
     - typ
     - slow
     - fast
   * - revision 563f05c (slow at 5801b22)
     - 26.7
     - not settled
     - 28.6
   * - revision 2287997
     - 17.6
     - 11.8
     - 25.0

Typ and slow now meet the row; fast misses it by 5 points. At fast the
schematic takes 128.0 ns and the model 96.0 ns (20 and 15 reference cycles).

Cause found at fast
-------------------

The schematic's phase error falls by about 5 ps a cycle early in the step
where the model's falls by up to 7.2 ps, and C1 rises about 20% more slowly
(phase_step_errors.txt against phase_step_model_errors.txt in the run folder
at revision 2287997). A copy of the settling deck with an ammeter between pump
and vtune (a 60 ns slice, read by hand) gave 205 to 220 uA of charge per
second of error in cycles 1 to 7, against 287 uA of static current and the
287 uA slope of the detector deck, whose pump output is held by a voltage
source. The same slice at a 10 ps fixed step gave the same charges, so the
difference is not the settling deck's time step.

Each pulse lifts vtune by its charge over C2 (60 mV after the 110 ps step),
and the pump's switch node follows vtune while its switch is on and takes its
charge to the dummy branch when it opens. An ac run of the pump at fast, read
by hand, puts about 0.11 pF on vtune with the up switch on against off. With
0.48 pF of C2 that keeps about 0.8 of the charge on the filter. Bench model
now measures this share with the filter in place (the share deck,
doc/model.rst): 0.79 at typ, 0.78 at slow and 0.71 at fast
(model.pump_filter_share, bench model at revision cacc280). A model run with its
pump_scale input at 0.75, read by hand, settles in 121.6 ns after the same
step, 5% faster than the schematic.

Attempt 2: a larger capacitor on the dummy node
-----------------------------------------------

During the up-only part of a pulse the down sink still draws from the dummy
node, which fell by about 50 mV on its 0.6 pF. The dn switch then connects a
node near that level to vtune. The capacitor xcf was made about 2 pF and then
about 4.7 pF in copies of the block netlist (60 ns slices of the settling deck
at fast, read by hand). The charge per second of error in cycles 1 to 7 rose
from 205 to 219 uA to 212 to 251 uA and 218 to 256 uA (all three slices at a
10 ps fixed step). In cycles 4 to 7, which carry most of the settling, it moved
by only 7 to 16 uA, against the about 70 uA missing, so the change was not carried to a whole run and the
cell is unchanged.

Attempt 3: the model takes the measured share
---------------------------------------------

The share is a property of the pump on its filter, so bench model now measures
it (pump.filter_share) and the model multiplies the pump's static currents by
it, in the edge-by-edge model and in its linear response (doc/model.rst).

.. list-table::
   :header-rows: 1

   * - Figure (model against schematic)
     - typ
     - slow
     - fast
   * - share of the pump's charge on the filter
     - 0.787
     - 0.776
     - 0.710
   * - phase step, schematic / model (ns)
     - 108.8 / 115.2
     - 108.8 / 121.6
     - 128.0 / 128.0
   * - phase_step_error_pct (limit 20)
     - 5.9 (model slower)
     - 11.8 (model slower)
     - 0.0
   * - frequency step, schematic / model (ns)
     - 800.0 / 800.0
     - 915.2 / 889.6
     - 716.8 / 729.6
   * - freq_step_error_pct (limit 20)
     - 0.0
     - 2.8 (model faster)
     - 1.8 (model slower)

From bench loop at revision fc5d1db, schematic settling runs against the
model. The row is met at every corner. The schematic settling runs are the
same as at revision 2287997 (the circuit did not change); only the model
moved.

The same share lowers the model's loop response: the least bandwidth at slow
falls from 2.38 to 1.85 MHz and the peaking at fast rises from 1.24 to
1.57 dB (bench model at revisions cacc280 and fc5d1db), so bandwidth_low and
peaking are now missed and open in signoff/pending. Their remedy is in the
pump (a switch node that does not follow vtune's jump, or one small against
C2), which is not attempted yet.

Since then the pump's servo senses the filter's C1 node, so more of the
pump's charge reaches the filter (share 0.80 to 0.86), and the schematic and
the model agree within 6.2% after the phase step and 5.1% after the frequency
step at every corner (bench loop at revision b244939, Loop simulation,
"Results"). bandwidth_low and peaking are met again; Loop bandwidth and
peaking attempts holds those runs.
