Loop model
==========

The loop model is an edge-by-edge simulation of the charge-pump loop in Python
(package ``model/``), with a linear model of the same loop beside it. Every
parameter is measured on the schematic at the corner by bench model, which
then computes the loop bandwidth and peaking on every band that can hold lock
at 5.000 GHz. The control logic's bench closes its loops around the same
model, and the loop bench compares it with the settling run on transistors.

Edge-by-edge model
------------------

The model steps from event to event. The events are the reference edges, the
divider's count edges (the oscillator completing 32 cycles), the feedback
edges a divider delay after them, the detector's reset, and the end of each
reference cycle's pairing window.

Between two events the pump current I is constant. The filter has C1 on the
node behind R and C2 on vtune, with the pump driving vtune, as in
circuits/loop_filter.spice:

.. math::

   C_1 \frac{dv_1}{dt} = \frac{v_2 - v_1}{R}, \qquad
   C_2 \frac{dv_2}{dt} = \frac{v_1 - v_2}{R} + I

The state is advanced exactly by its matrix exponential. The matrix has the
eigenvalues 0 and -lambda with lambda = (C1 + C2) / (R C1 C2), so the total
charge q = C1 v1 + C2 v2 grows as q0 + I t and the voltage across R,
d = v2 - v1, follows

.. math::

   d(t) = d_0 e^{-\lambda t} + \frac{I}{\lambda C_2} \left(1 - e^{-\lambda t}\right), \qquad
   v_2(t) = \frac{q(t) + C_1 d(t)}{C_1 + C_2}

vtune (v2) is clamped to the rails, and while preset is asserted both nodes
are held at preset_v.

The oscillator phase, in cycles, is the integral of the measured frequency
plus the frequency offset input:

.. math::

   \phi(t) = \phi_0 + \int_{t_0}^{t} \left( f(\mathrm{code}, v_2(\tau)) + \Delta f \right) d\tau

The integral is taken by 4-point Gauss-Legendre quadrature on panels of at
most 10 mV of vtune movement, and the count edge (phi reaching the next
multiple of 32) is found by a safeguarded Newton iteration to 0.1 fs. The
feedback edge follows it by the divider delay.

The detector is the usual tri-state detector. A reference edge sets up, a
feedback edge sets down, and once both are set they are cleared together after
the reset delay. While they are set the pump delivers

.. math::

   I = s_{pump} \left( u \, I_{up}(v_2) - d \, I_{dn}(v_2) \right)

with the up and down currents measured at the present vtune and s_pump the
pump_scale input. The pump's own mismatch over the overlap already gives a
static offset of t_rd (I_dn - I_up) / I_up (fb lagging). The detector sees the
feedback edge earlier by the rest of the measured static offset (its value at
vtune 0.6 V less that of the mismatch), so that the loop settles at the
measured offset at 0.6 V and follows the pump's mismatch elsewhere.

Every reference edge is paired with the nearest feedback edge within half a
reference period, as the lock benches pair them. Each pair is recorded in
``errors`` as fb minus ref (positive when fb lags). A cycle passes the lock
test when en is high and the magnitude of its error is below the detector's
phase_ok threshold, and a cycle with no feedback edge fails. After each call
of ``advance``, phase_ok is low when any cycle judged during the call failed,
so a caller that samples once every two reference cycles sees every failing
cycle, as the detector holds its flag for the logic's synchroniser. When no
cycle was judged, phase_ok keeps its value unless en is low, the oscillator is
powered down or the reference is stopped, which make it low.

Band codes that were not measured are interpolated with 1/f^2 linear in the
code between the measured codes (the banks add capacitance in equal steps),
and f is linear in vtune between the table's points and held at its ends.

.. list-table:: Inputs of ``Loop``, changed between calls of ``advance``
   :header-rows: 1

   * - Input
     - Effect
   * - band
     - code of the tuning table, 0 to 31
   * - enable
     - detector en; low holds the detector in reset and phase_ok low
   * - preset
     - holds C1 and vtune at preset_v
   * - power_down
     - stops the oscillator and the pump; no feedback edges. On wake-up the divider restarts at a count of zero, so the first feedback edge comes 32 cycles plus the divider delay later
   * - reference_hz
     - reference frequency; None stops the reference
   * - pump_scale
     - 1 in normal operation, 0 for a dead pump
   * - frequency_offset_hz
     - added to f(band, vtune), for supply drift and forced offsets

.. list-table:: Outputs of ``Loop``
   :header-rows: 1

   * - Output
     - Meaning
   * - time_s
     - model time
   * - vtune, c1_v
     - the two filter nodes
   * - vt_low, vt_high
     - vtune below the monitor's low threshold, or above its high threshold
   * - phase_ok
     - lock test, as described above; None when the parameter file has no threshold
   * - frequency_hz
     - oscillator frequency, 0 in power-down
   * - errors
     - (reference edge time, fb minus ref) of every paired cycle

The constructor ``Loop(parameters, band, vtune, c1_v=None, phase_error_s=0.0)``
starts with the first reference edge one period after time 0 and places the
first feedback edge phase_error_s after it. The pump may act before that
edge, so the starting phase is corrected on a copy of the model until the edge
lands within a femtosecond.

Linear model
------------

With Kvco the oscillator gain in Hz/V, Icp the mean of the up and down
currents and N = 32, the open loop is

.. math::

   G(s) = \frac{I_{cp} Z(s) \, 2 \pi K_{vco}}{2 \pi N s}, \qquad
   Z(s) = \frac{1 + s R C_1}{s \left(C_1 + C_2 + s R C_1 C_2\right)}

and the closed loop from reference to feedback phase is G / (1 + G). The
-3 dB bandwidth is the first frequency above the peak at which its magnitude
falls to 1/sqrt(2), and the peaking is its maximum in dB. Both are found on a
log sweep from 1 kHz to 10 GHz and refined by root finding. ``phase_step``
gives the phase error after a unit phase step, 1 / (1 + G).

The tests check the linear model against the closed-form bandwidth and peaking
of the second-order loop (C2 negligible) at three damping factors within 2%,
the plan's third-order loop (250 uA, 16 kohm, 30 pF, 0.6 pF, 110 MHz/V gives
2.8 MHz and 0.93 dB), and the step response against the analytic second-order
response. The edge model follows the analytic phase step within 3% of the
step and the linear third-order model within 5%.

Parameters
----------

A parameter set is one JSON file for one corner, in SI units, read and checked
by ``model.parameters.load`` (a missing, garbled or non-finite field fails).
Bench model writes it as parameters.json in its run folder, and
``make corners`` runs the bench at each corner and copies the file to
model/corners/CORNER.json, whose generated_by field names the run.

.. list-table:: Parameters and where they are measured
   :header-rows: 1

   * - Parameter
     - Meaning
     - Deck of bench model
   * - tuning
     - f(code, vtune), rows for the measured codes on one vtune grid
     - bandmap, bands (oscillator with its bias and loads)
   * - pushing_hz_per_v
     - df/dvdd at the lock point of the best band
     - pushing
   * - pump
     - up and down currents against vtune
     - pump
   * - filter
     - R, C1 and C2 fitted to the admittance at vtune
     - filterdeck
   * - detector.reset_delay_s
     - overlap of the up and down pulses (both pump currents on)
     - detector
   * - detector.offset_s
     - fb minus ref at the detector's inputs that leaves no net charge, at vtune 0.6 V
     - detector
   * - detector.phase_ok_threshold_s
     - skew at which the lock test flags a cycle, mean of fb lagging and fb leading
     - locktest (once the detector has its phase_ok output)
   * - divider.delay_s
     - tank crossing to fb edge through the whole divider chain
     - divider
   * - monitor
     - input voltages at which vt_low falls and vt_high rises
     - filterdeck
   * - preset_v
     - vref_mid of the bias block
     - filterdeck
   * - vdd_v, reference_hz, ratio
     - the corner's supply, 156.25 MHz and 32
     - corner

Bench model
-----------

``python3 benches/loop.py model`` is a command bench with every block in its
cells. Its decks include the sign-off header and netlist of the corner, and
each is a separate ngspice run with one thread. Every block is fed by the real
bias block.

.. list-table:: Decks
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Result
   * - filterdeck
     - loop_filter with an idle pump (its detector held by en low), vtune_monitor, varactor (tank nodes at vdd) and 5 fF of wire on vtune, held at 0.6 V through a 1 MH inductor; ac from 1 kHz to 1 GHz. A second monitor on a swept input, 0.2 to 1.0 V in 4 mV steps
     - R, C1 and C2 fitted over 1 kHz to 10 MHz (a fit missing any point by more than 2% fails); monitor thresholds; preset level
   * - pump
     - pfd and cp with vtune held by the ammeter. One ref edge latches up, then en resets the detector and one fb edge latches down. vtune steps 0.3, 0.45, 0.6, 0.75, 0.9 V, 80 ns at the first level and 45 ns at each other
     - currents averaged over the last 10 ns of each level; a level whose two halves differ by more than 0.5% fails, because the replica servo is still moving
   * - detector
     - pfd and cp at vtune 0.6 V, fb 5 ps a cycle slower than ref, so the skew at the flip-flop inputs walks from -20 to +55 ps over the cycles used
     - straight line of the charge of each cycle against its skew; its zero is the static offset. The overlap is the width of the shorter pump pulse near zero skew
   * - locktest
     - fb lagging by 200 to 440 ps in 20 ps steps, six cycles in step, then fb leading by the same skews
     - threshold of each sign, halfway between the last passing and the first flagged skew
   * - bandmap
     - oscillator (vco with cml_div2 and cml_buffer input stages, their wire loads and the serializer load) at codes 0, 10, 20 and 31 and vtune 0.3, 0.6 and 0.9 V
     - frequency over the last 4 ns of a 6 ns run at a 4 ps step
   * - bands
     - the same at every code that the table so far shows reaching 5.000 GHz inside the monitor window, at vtune 0.3 to 0.9 V in 0.1 V steps, repeated until no new code appears
     - rows of the tuning table
   * - divider
     - the oscillator with the whole fb_divider at the best band's 5.000 GHz tune voltage, 11 ns from the divider start state of lock_tt
     - delay walked back from the last fb edge, stage by stage, to the tank crossing that caused it
   * - pushing
     - the oscillator at the same point with the supply 30 mV below and above the corner's
     - pushing

The band map rows are measured at three tune voltages only. They are filled
onto the 0.1 V grid by linear interpolation, which is what the model would do
between their own points, so they add no information of their own.

The bench then runs the linear model on every band that reaches 5.000 GHz
inside the monitor window, at three tune voltages: the band's 5.000 GHz point
and both window ends (the measured monitor thresholds). Before first lock the
logic keeps a band while vtune stays inside the window, and after lock a
drifting supply can carry vtune to either end, so the response must hold over
the whole window. The gain is the slope of the tuning table there and the pump
current is the mean of the up and down currents. It prints model.bw_min_mhz,
model.bw_max_mhz and model.peaking_db over all of these points, each point's
gain, pump current, bandwidth and peaking, the lock bands, and the measured
parameters. model.lock_time_us comes from the logic bench's lock-from-reset
case with the corner's parameter file, when that bench is in the project.

Any failed simulation or measure stops the bench with a non-zero exit. It does
not print the noise figures (model.jitter_ps, model.vco_fom_db), because the
noise estimates are not built.
