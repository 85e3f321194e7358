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
     - 1.6 us

Both runs last 1.6 us because the last part of either step decays with the
filter zero (R times C1, 0.48 us at typ and 0.58 us at slow). At 1.0 us the
phase step at slow still had about 5 ps of that tail left. The time step was chosen on a 100 ns slice at
typical: with trtol=1 and a 200 ps maximum step the phase errors of every
cycle stay within about 1 ps of a run at a fixed 10 ps step, while the
default trtol with a 50 ps step was off by up to 8 ps.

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

The figures below come from ``signoff sim signoff/txpll.toml loop --corner C``
on the schematic with estimated wire loads (nothing is extracted yet). The
settling runs are the schematic detector, pump, filter and bias around the
behavioural oscillator and divider, the model figures come from
``model.loop.Loop`` with the corner's measured parameters, and the ten-cycle
run is the whole loop on transistors. The corners are typ (tt, 1.20 V, 25 C),
slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). Typ and fast ran at
revision 563f05c, with the detector's phase_ok port. Slow ran at revision
5801b22, before that port, because at 563f05c the bench stops at slow in its
block measurements: in the 2 ns transient of the filter and monitor deck
vtune moves by up to 37 mV from 0.6 V, against the 10 mV that the
measurement allows.

.. list-table:: Settling runs (schematic detector, pump, filter and bias; behavioural oscillator and divider)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - preset band, 5.000 GHz vtune of the fitted curve (V)
     - 13, 0.537
     - 7, 0.569
     - 20, 0.555
     -
   * - phase step: start error (ps)
     - 109.9
     - 110.9
     - 111.0
     - at least 100
   * - phase step: residual phase (ps), frequency error (ppm)
     - 1.99, 6.30
     - 47.8, 519
     - 1.45, 5.82
     -
   * - frequency step: start offset (MHz)
     - -2.5
     - -2.5
     - -2.5
     - at least 2 in magnitude
   * - frequency step: residual phase (ps), frequency error (ppm)
     - 4.51, 2.47
     - 62.7, 577
     - 3.06, 0.33
     -
   * - settle_phase_ps (the worse run)
     - 4.51
     - 62.7
     - 3.06
     - at most 10
   * - settle_freq_ppm (the worse run)
     - 6.30
     - 577
     - 5.82
     - at most 100

.. list-table:: Settling times, schematic settling run against the model
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - phase step, schematic (ns)
     - 96.0
     - not settled
     - 89.6
     -
   * - phase step, model (ns)
     - 70.4
     - 121.6
     - 64.0
     -
   * - phase_step_error_pct
     - 26.7 (model faster)
     - not measured
     - 28.6 (model faster)
     - at most 20
   * - frequency step, schematic (ns)
     - 915
     - not settled
     - 736
     -
   * - frequency step, model (ns)
     - 794
     - 922
     - 672
     -
   * - freq_step_error_pct
     - 13.3 (model faster)
     - not measured
     - 8.7 (model faster)
     - at most 20

.. list-table:: Ten cycles on transistors (whole loop, schematic)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - start_freq_error_mhz
     - 0.041
     - 0.091
     - -0.064
     - within 0.5
   * - start_phase_error_ps
     - 47.8
     - 48.5
     - 48.5
     -
   * - search runs, start vtune (V)
     - 3, 0.509
     - 4, 0.487
     - 2, 0.541
     -
   * - divide_ratio
     - 31.9997
     - 31.9992
     - 31.9992
     - 31.99 to 32.01
   * - correction_mv
     - 10.14
     - -13.4
     - 10.12
     - at least 1
   * - C1 change over the ten cycles (mV)
     - 2.18
     - 0.98
     - 2.82
     -
   * - power_mw
     - 13.46
     - 10.38
     - 16.62
     - at most 36, at typ

The settling runs and the model are plotted in doc/plots/loop_settling.png.
The start phase error of the ten-cycle run reads about 2 ps less than the
50 ps asked for, because the first feedback edge moves slightly once the pump
runs.

At typical and fast both settling runs lock and every lock row is met. After
the phase step the schematic settles more slowly than the model, by 27% at
typical and 29% at fast, which misses the model_phase_step row. In the first
40 ns after the step (typical, revision 275afb3) the pump's dummy node swings
between 0.44 and 0.80 V where it should follow vtune near 0.55 V, and vtune
rings around C1 at about 25 MHz, so the charge of each cycle depends on the
dummy follower and the replica servo as well as on the phase error. The model
uses the pump's static currents. A model run with the pump scaled to 0.8 of
its measured current settles within 7% of the schematic, so the schematic's
first cycles act like a loop with about a fifth less gain. The error also
alternates by about 6 ps from one reference cycle to the next, because the
halving stage on the ref net loads the kit buffer differently in its two
states. This ripple is part of every residual.

At the slow corner neither settling run settles. After the phase step vtune
swings between 0.42 and 0.99 V around C1 (0.57 to 0.66 V) at about 13 MHz,
and the phase error cycles between about -50 and +140 ps to the end of the
run. The frequency step runs into the same cycle once its error passes about
45 ps. The model, with the same parameters, settles in 121.6 ns after the
phase step and 921.6 ns after the frequency step. The ten-cycle run on
transistors at slow counts right, but vtune falls 13.4 mV below its start by
the tenth cycle while the feedback still lags by 9 to 28 ps, and C1, having
risen by 2.2 mV, falls back to +0.98 mV. The pump therefore delivers net down
charge for a lagging feedback at slow, where bench model measures a reset
overlap of 600 ps. The lock_settle_phase, lock_settle_frequency,
lock_correction and both model rows stay open (signoff/pending).

Run times
---------

The settling deck was timed on a 10 ns slice (5.3 s with 3.7 s of netlist
parsing and operating point) and on a 100 ns slice (about 17 s of transient,
some 2,400 time points, at typical), which gives about 350 ns per CPU minute
on a quiet machine. The ten-cycle deck is the lock_tt deck, at 52 ns per CPU
minute (doc/simulation_rates.rst). The bench runs below were made while other
simulations loaded the machine, which stretched every run's CPU time (the
30 ns search runs took 90 to 125 s against 32 to 46 s on a quiet machine).

.. list-table::
   :header-rows: 1

   * - Part (CPU seconds)
     - typ
     - slow
     - fast
   * - block measurements
     - 279
     - 261
     - 321
   * - phase step, 1.0 us
     - 281
     - 257
     - 296
   * - frequency step, 1.6 us
     - 583
     - 348
     - 551
   * - oscillator search
     - 276 (3 runs)
     - 442 (4 runs)
     - 181 (2 runs)
   * - ten-cycle run
     - 331
     - 224
     - 325
   * - whole bench
     - 1,751 (29 min)
     - 1,531 (26 min)
     - 1,672 (28 min)

From the quiet-machine rates the bench needs about 14 CPU minutes a corner
(4 for the measurements, 7.5 for the settling runs, 1.5 for the search and
1.4 for the ten-cycle run), near the planned 15. Under load it took up to
29 minutes, so ``minutes = 60`` is set.
