Lock at every corner
====================

A whole-transistor settling run takes about 25 CPU minutes at typical
(doc/lock_tt.rst), too long for every corner. Bench loop therefore shows lock
at each corner in two runs of its own and compares the first with the loop
model. The bench is ``python3 benches/loop.py loop``. It first measures every
block at the corner through the sign-off netlist (the same measurements as
bench model, written to parameters.json in its run folder) and then runs
``run()`` of benches/loop_runs.py with those parameters. Benches share no
results, so bench loop repeats the measurements that bench model makes.

The preset band is the code whose 5.000 GHz tune voltage lies nearest the
centre of the monitor window in the measured tuning table
(``model.tuning.best_band``).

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
       10 mV grid over the tuning table, held flat beyond its ends
   * - Divider
     - benches/behavioural/divider_phase.spice, ratio 32, with the divider
       delay measured at the corner, 50 ps edges through 200 ohm. The only
       waveform is the 156.25 MHz feedback.
   * - vtune node
     - the varactor cell with its tank nodes at their dc level, and 4 fF for
       the monitor's comparator gates
   * - Reference and feedback loads
     - a tspc_div2 halving stage on each, as in the top level, and 10 fF of
       feedback wire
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
     - 1.0 us
   * - frequency step
     - vtune where the fitted curve gives 4997.5 MHz (2.5 MHz low), edges
       aligned
     - 1.6 us

The frequency step runs longer because the phase error it leaves decays with
the filter zero (about 0.5 us). The time step was chosen on a 100 ns slice at
typical: with trtol=1 and a 200 ps maximum step the phase errors of every
cycle stay within 1 ps of a run at a fixed 10 ps step, while the default
trtol with a 50 ps step was off by up to 6 ps.

Model comparison
----------------

``model.loop.Loop`` runs each step with the same corner's parameters, on the
preset band, from the same vtune on both filter nodes and with the first
edge pair's error taken from the schematic run. The settling time is defined
once for both.

   The settling time of a run is the time from its first reference edge to
   the first reference edge after which the phase error (feedback minus
   reference, once per reference cycle) stays within 20% of its largest
   deviation from the final value. The final value is the mean over the last
   16 reference cycles. A run whose error enters that band less than 48
   cycles before its end has not settled and fails.

The band is a fifth of the step because the filter zero leaves a slow tail
that holds about a tenth of the step (an overshoot of -9.5 ps after a 98 ps
step in lock_tt). With a band near the tail's size, a small change of its
amplitude would move the settling time by hundreds of nanoseconds. Taking the
largest deviation makes one definition serve both steps, since the frequency
step starts with no phase error and peaks later. The model's error is the
relative difference of the two settling times, in percent of the schematic
figure.

Ten cycles on transistors
-------------------------

Every analog block is a transistor schematic (circuits/txpll.spice), with the
testbench of lock_tt and its start states. The oscillator is first run alone
on the same netlist, corner and 4 ps step to find the vtune that gives
5.000 GHz on the preset code within 0.5 MHz (secant steps on vtune, starting
from the tuning table's voltage and its gain). Both filter nodes, the tank
and the divider then start from .ic, and the reference is placed 50 ps ahead
of the first feedback edge. The run lasts ten reference cycles.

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

RESULTS

Run times
---------

RATES
