Lock at every corner
====================

A whole-transistor settling run takes about 25 CPU minutes at typical
("Whole-loop lock at typical"), too long for every corner. Bench loop therefore shows lock
at each corner in two runs of its own and compares the first with the loop
model. The bench is ``python3 benches/loop.py loop``. It first measures, through
the sign-off netlist of the corner, what its runs and their model read, and
writes it to parameters.json in its run folder. It then runs ``run()`` of
benches/loop_runs.py with those parameters and its own long run. Benches
share no results, so bench loop makes these measurements itself.

Measurements
------------

The decks are those of bench model ("Loop model"), run in up to three ngspice
children at once.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
   * - filter, monitor thresholds, preset level
     - filterdeck
   * - pump currents against vtune
     - pump
   * - share of the pump's charge on the filter, at the band's guessed 5.000 GHz point
     - one share deck
   * - detector offset and overlap
     - detector
   * - the band, and the start state of every oscillator deck
     - centre runs, then one long run of 150 ns and its onset runs
   * - tuning curve of the band
     - its grid points from 40 mV below to 80 mV above its 5.000 GHz point
   * - divider delay
     - divider
   * - steady current into vtune at the band's 5.000 GHz point
     - filterdeck

The band is the code whose frequency at the centre of the monitor window lies
nearest 5.000 GHz. The centre runs start from the operating point on the
preset code (14) and go on to the pair of codes around 5.000 GHz that its
frequency and a band step of 30 MHz point to. Bench model takes the code whose
5.000 GHz point in its table lies nearest the centre, which is the same code
unless the gains of the two codes around 5.000 GHz differ widely. The long
run lasts 150 ns at the code's guessed 5.000 GHz point, the centre plus the
frequency error over 120 MHz/V, and its levels start the band's row, the
divider deck, the whole-loop searches and the ten-cycle run. The band's row is
simulated on the 50 mV grid points that span 40 mV below to 80 mV above its
5.000 GHz point, and again around a new point when the first guess missed.
The settling runs stay inside that span (0.596 to 0.679 V about the 0.617 V
point at typ in bench loop at revision 4488a89), and a run whose varactor gate
leaves it fails the bench, because the fitted curve is held flat beyond the
row. The tuning table holds that one code.
Bench loop makes no lock test, pushing or tail-bias run.

Settling runs
-------------

The detector, pump, filter and bias are the schematics of their cells. The
oscillator and divider are behavioural and fitted at the corner.

.. list-table::
   :header-rows: 1

   * - Part
     - In the settling run
   * - Oscillator
     - phase integrator (benches/behavioural/vco_phase.spice) driven by the
       measured f(vtune) of the preset band, a piecewise-linear source on a
       10 mV grid over the tuning table, held flat beyond its ends. It reads
       the gate of the upper varactor slice (xvar.gc, behind its 5 kohm feed
       from vtune), the node from which the model tunes
   * - Divider
     - benches/behavioural/divider_phase.spice, ratio 32, with the divider
       delay measured at the corner, 50 ps edges through 200 ohm. The only
       waveform is the 156.25 MHz feedback.
   * - vtune node
     - the varactor cell with its tank nodes at their dc level, and 4 fF for
       the monitor's comparator gates
   * - Reference and feedback loads
     - a tspc_div2 halving stage on each behind its own two-inverter
       buffer, as in the top level, 10 fF of
       feedback wire, and 5 fF on phase_ok where the detector has it
   * - Reference
     - 156.25 MHz pulse with 50 ps edges through 50 ohm into sg13g2_buf_2
   * - Supply
     - {vdd} through 0.5 nH and 0.2 ohm
   * - Integration
     - trap, maximum step 200 ps, trtol=1, one thread

A short run with the detector held in reset first gives the delay of the
reference path and the time of the first feedback edge at the detector's
flip-flop input. The reference is then placed so that the first edge pair
starts with the wanted error. The filter nodes start at the same voltage.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Length
   * - phase step
     - vtune where the fitted curve gives 5.000 GHz, reference 110 ps ahead
       of the feedback (at least 100 ps is required)
     - 1.6 us
   * - frequency step
     - vtune where the fitted curve gives 4997.5 MHz (2.5 MHz low), edges
       aligned
     - 0.4 us

The phase step is the settling run of the lock rows (lock_settle_phase and
lock_settle_frequency read its last 16 reference cycles), since it starts from
a phase error as the specification's settling run does. It lasts 1.6 us
because its last part decays with the filter zero (R times C1, 0.96 us at typ
and 1.19 us at slow with C1 at 60 pF; 0.48 and 0.58 us with the 30 pF of
earlier revisions): in the run of revision 4488a89 at typ its worst error
over the last 16 cycles was 14.2 ps at 0.4 us, 3.0 ps at 1.0 us and 1.3 ps at
1.6 us. The frequency step serves the model comparison alone. Its peak falls
near 130 ns (128 ns at typ), so it ends at 0.4 us, and its residual at that
time is printed (freq_step_settle_phase_ps) but judged by no row.

The time step was chosen on a 100 ns slice at typical: with trtol=1 and a
200 ps maximum step the phase errors of every cycle stay within about 1 ps of
a run at a fixed 10 ps step, while the default trtol with a 50 ps step was off
by up to 8 ps. A step of the settling run costs about as much CPU as a step of
the whole-loop deck, although the deck holds fewer transistors, because the
detector's and pump's edges in each reference cycle take about 150 accepted
and 50 rejected time points at that tolerance, with 3.7 Newton iterations a
point (hand runs of a 200 ns slice at typ, revision 4488a89). The default
tolerance takes about half the points but moves the error by up to 6 ps within
30 cycles against a run at a 5 ps step, and neither a smaller maximum step
nor a phase node started at zero (its offset moved into the divider) took
points away.

Model comparison
----------------

``model.loop.Loop`` runs each step with the same corner's parameters, on the
preset band, from the same vtune on both filter nodes and with the first
edge pair's error taken from the settling run. The phase error is feedback
minus reference, once per reference cycle, and every time is counted from the
first reference edge. The model runs for 1.6 us after either step, or as long
as the settling run where that is longer, so that a model slower than the
circuit still shows its peak after the 0.4 us frequency step. Both steps are
compared by ``step_comparison()`` in benches/loop_runs.py, and the tests call
the same function.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - peak
     - the error of largest magnitude, with its sign, taken after the error
       first crosses zero for the phase step and over the whole run for the
       frequency step. A run that never crosses zero after the phase step,
       or whose peak is its last cycle, fails
   * - half-peak time
     - time at which the error first reaches half the peak (after the first
       crossing for the phase step), interpolated linearly between the two
       reference cycles that straddle it
   * - phase_step_error_pct, freq_step_error_pct
     - the larger magnitude of the two differences in peak and in half-peak
       time, model less settling run, each in percent of the settling run's
       figure

Bench loop prints the figures of each step as ``<step>_peak_ps`` and
``<step>_half_ns`` for the settling run and ``<step>_model_peak_ps`` and
``<step>_model_half_ns`` for the model, with ``phase_step`` or ``freq_step``
as the step. A comparison that cannot be measured prints no error figure, so
its row fails.

The phase step starts from its largest error, so its peak is the overshoot
after the crossing. The overshoot grows as the loop's damping falls, and the
half-peak time after the crossing falls as its bandwidth rises, so a loop
gain error moves at least one of them. The settling time, which the
comparison used before, jumps by a whole ringing cycle when a peak crosses the
settling band. On the typical corner file, against the unscaled model, a
model with 3.3 and 4 times the pump current read 18.8% and 6.3% by settling
time and passed. The time of the peak itself is not used,
since the error is flat there and a 1 ps difference between two traces moved
it by -24% to +28% after the frequency step.

The tests run the model from bench loop's starts on each corner file, with
every pump current scaled by 0.25 to 4 as the model and the unscaled model as
the settling run. Both figures read more than 20% at half and at twice the
pump current and at 0.25 and 4 times, and grow with the error on each side.

.. list-table:: Model with scaled pump current against the unscaled model, in percent (model only, on the corner files written at revision 2b6f72b)
   :header-rows: 1

   * - Scale of the pump current
     - 0.25
     - 0.5
     - 0.8
     - 1.25
     - 2
     - 4
   * - phase step, typ / slow / fast
     - 227 / 220 / 207
     - 88 / 84 / 84
     - 22.0 / 21.3 / 23.2
     - 16.9 / 16.7 / 19.0
     - 44 / 41 / 46
     - 118 / 96 / 100
   * - frequency step, typ / slow / fast
     - 192 / 210 / 184
     - 70 / 77 / 69
     - 18.3 / 20.0 / 18.2
     - 15.1 / 16.3 / 15.0
     - 39 / 42 / 38
     - 61 / 66 / 60

A 1 ps change of the whole frequency-step trace, or of any one of its cycles,
moves its half-peak time by less than 6% on the hand-written test loop.

Ten cycles on transistors
-------------------------

Every analog block is a transistor schematic (circuits/txpll.spice), with the
testbench of lock_tt. The off-bit switch nodes, vbank and the tail gate start
from the bench's own long run on the band, with the loads of the oscillator
decks (the divider's input stage and the output buffer), and no second long
run is made. The whole loop is first run open on the same netlist, corner and
4 ps step to find the vtune that gives 5.000 GHz on the band within 0.5 MHz
(secant steps on vtune, starting from the tuning table's voltage and its
gain). Both filter nodes, the tank and the divider then start from .ic, and
the reference is placed 50 ps ahead of the first feedback edge. The run lasts
ten reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - divide_ratio
     - feedback period over the mean tank period, both over the ten
       feedback periods that follow the first edge pair
   * - correction_mv
     - mean vtune over the tenth reference cycle less the start vtune, signed
       positive when it moves the oscillator toward removing the start error
       (the sign of the start error times the sign of the measured gain)
   * - power_mw
     - supply power over the ten cycles, the reference buffer included
   * - start_freq_error_mhz
     - oscillator frequency of the last search run less 5000 MHz
   * - start_phase_error_ps
     - error of the first edge pair

Results
-------

The figures below come from ``signoff sim signoff/txpll.toml loop`` at each
corner on the benches, model and circuits of revision 16090c8 (typ alone,
slow and fast side by side). The settling runs are the schematic detector,
pump, filter and bias around the behavioural oscillator, tuned from the upper
varactor slice's gate, and divider; the model figures come from
``model.loop.Loop`` with the corner's measured parameters; the ten-cycle run
is the whole loop on transistors, the tank banks from their extracted layout.
The corners are typ (tt, 1.20 V, 25 C), slow (ss, 1.14 V, 125 C) and fast
(ff, 1.26 V, -40 C).

.. list-table:: Bench loop, revision 16090c8
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - band and its 5.000 GHz point in the band's row (V)
     - 14, 0.616
     - 9, 0.691
     - 20, 0.612
     -
   * - phase step: start error (ps)
     - 111.4
     - 115.1
     - 110.3
     - at least 100
   * - phase step peak after the crossing, settling run / model (ps)
     - -20.31 / -20.79
     - -23.76 / -26.01
     - -18.02 / -17.62
     -
   * - phase step half-peak time, settling run / model (ns)
     - 147.89 / 146.06
     - 168.31 / 172.70
     - 153.00 / 161.91
     -
   * - phase_step_error_pct (row model_phase_step)
     - 2.39
     - 9.48
     - 5.82
     - at most 20
   * - freq_step_error_pct (row model_frequency_step)
     - 2.45
     - 7.56
     - 9.43
     - at most 20
   * - settle_phase_ps, settle_freq_ppm (the phase-step run)
     - 1.38, 2.03
     - 2.63, 3.22
     - 0.19, 0.92
     - at most 10, at most 100
   * - ten cycles: start frequency error (MHz), start phase error (ps), search runs
     - -0.335, 49.6, 1
     - -0.238, 51.5, 1
     - -0.191, 49.8, 1
     -
   * - divide_ratio
     - 31.9992
     - 31.9997
     - 31.9989
     - 31.99 to 32.01
   * - correction_mv, of which C1 (mV)
     - 22.15, 2.08
     - 22.12, 1.59
     - 21.21, 2.59
     - at least 1
   * - power_mw
     - 14.11
     - 11.95
     - 16.47
     - at most 36, at typ

Every row of bench loop is met at every corner. The ten-cycle run and the
measurements print the same figures as the clean-clone CI run of revision
ef747c5. The settling runs moved when their oscillator was moved from vtune
to the varactor gate, the node from which the model tunes: from the traces
of that CI run, with the oscillator on vtune, the present comparison reads
9.13, 18.90 and 4.47% for the phase step and 1.75, 4.09 and 10.19% for the
frequency step at typ, slow and fast, so the phase step at slow now keeps
10 points of margin where it kept 1.1. Bench loop took about 16 CPU-minutes
a corner.

Before the pump's share was measured, the model with the pump's static
currents settled 17.6% faster than the schematic at typ, 11.8% at slow and
25.0% at fast after the phase step (revision 2287997). With the measured
share the model agreed within 12% in settling time (revision fc5d1db), and it now carries the
share measured at the lock point and at both window ends. The attempts are
recorded in "Model phase-step attempts" (doc/records).

Power at typical
----------------

The row power holds the supply power of the ten-cycle run, which covers every
analog block but not the control logic. The logic's own figure is the flow's
estimate from its routed layout.

=============================  ======  ===========================================================
Part                           mW      Source
=============================  ======  ===========================================================
analog blocks                  14.11   bench loop at typ, transistors, whole clean-clone run of
                                       revision 60dd784
txpll_ctrl                     3.17    bench flow, routed layout at typical Liberty, files of
                                       revision e14f474 (activity of the locked run, clocks at
                                       78.125 MHz)
total                          17.28   specification: at most 36
=============================  ======  ===========================================================

Whole loop against the model
----------------------------

The whole loop on transistors (lock_tt at typical) gives the one step
response with the oscillator and divider on transistors too. Its error trace
is fitted by the loop model run from the same start with its pump current
scaled by a free factor. At revision be9bf58 the fit finds 0.97 of the
measured loop gain (rms difference 2.24 ps over the 1.0 us run), so the
linear bandwidth at the start vtune (0.636 V) is 3.63 MHz from the fit
against 3.72 MHz from the model's own parameters. Bench model gives 3.72 MHz
at code 14's lock point at 0.630 V. The model's loop gain is right within
about 3%. Its peak after the crossing is -19.12 ps against the schematic's
-23.13 ps, so model_lock_tt is met with 17.3% (records, "Whole-loop model
comparison attempts"). Before the oscillator was tuned by the varactor gate,
the model overshot less (-17.59 ps, 23.9% at revision e64780f).

Run times
---------

In the runs of revision 228e3ed each settling run of 1.6 us took 244 to
289 s of CPU, the ten-cycle run 131 to 151 s and its search run 55 to 87 s,
on top of the measurements (table above). The ten-cycle run needs no long run
of its own. The bench's budget is ``minutes = 45``.
