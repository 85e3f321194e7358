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
     - five detectors and pumps on one bias, each pump output held by its ammeter at 0.3, 0.45, 0.6, 0.75 or 0.9 V. One ref edge latches up, en then resets the detectors and one fb edge latches down, each for 90 ns
     - currents averaged over the last 10 ns of each phase. A phase whose two halves differ by more than 0.5% fails, because the replica servo is still moving (at slow it rings for about 60 ns after the request latches)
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

Results by corner
-----------------

The tables below come from the corner files model/corners/typ.json,
slow.json and fast.json, written by ``make corners``, which runs
``signoff sim signoff/txpll.toml model --corner CORNER`` at each corner on the
schematic (nothing is extracted yet). The typical file is from revision
c71eb30, the slow and fast files from revision 1490ebe, with the same
measurement. The tables are printed by ``python3 -m model.summary
model/corners/typ.json model/corners/slow.json model/corners/fast.json`` from
those files. Every bandwidth and peaking is a model figure computed from
parameters measured on the schematic.

.. list-table:: Parameters by corner (schematic)
   :header-rows: 1

   * - Parameter
     - typ
     - slow
     - fast
   * - vdd (V)
     - 1.20
     - 1.14
     - 1.26
   * - R (kohm)
     - 15.95
     - 17.88
     - 14.24
   * - C1 (pF)
     - 30.05
     - 33.06
     - 27.04
   * - C2 (pF)
     - 0.488
     - 0.516
     - 0.464
   * - up current at 0.3 / 0.6 / 0.9 V (uA)
     - 249.5 / 248.0 / 236.5
     - 215.9 / 214.3 / 186.7
     - 291.5 / 289.8 / 280.9
   * - down current at 0.3 / 0.6 / 0.9 V (uA)
     - 250.9 / 248.1 / 237.3
     - 215.8 / 214.2 / 186.4
     - 293.2 / 290.3 / 281.9
   * - reset overlap (ps)
     - 423
     - 599
     - 301
   * - static offset (ps)
     - 2.80
     - -0.00
     - 3.09
   * - phase_ok threshold (ps)
     - not measured
     - not measured
     - not measured
   * - divider delay (ps)
     - 521
     - 722
     - 392
   * - pushing (MHz/V)
     - -158
     - -169
     - -143
   * - monitor thresholds (V)
     - 0.350 / 0.850
     - 0.346 / 0.842
     - 0.362 / 0.878
   * - preset level (V)
     - 0.601
     - 0.599
     - 0.603
   * - measured codes
     - 0, 10, 12, 13, 20, 31
     - 0, 6, 7, 10, 20, 31
     - 0, 10, 19, 20, 21, 31
   * - lock bands
     - 12, 13
     - 6, 7
     - 19, 20, 21


.. list-table:: Loop response on the lock bands at the low window end, the lock point and the high window end (model, from the schematic's parameters)
   :header-rows: 1

   * - Corner
     - Code
     - Lock point (V)
     - Gain (MHz/V)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - typ
     - 12
     - 0.387
     - 207 / 207 / 9
     - 5.32 / 5.31 / 0.41
     - 0.55 / 0.55 / 5.06
   * - typ
     - 13
     - 0.537
     - 242 / 157 / 9
     - 6.33 / 3.92 / 0.40
     - 0.49 / 0.69 / 5.16
   * - slow
     - 6
     - 0.401
     - 168 / 268 / 7
     - 4.13 / 6.97 / 0.31
     - 0.57 / 0.39 / 5.29
   * - slow
     - 7
     - 0.569
     - 298 / 118 / 7
     - 7.88 / 2.81 / 0.31
     - 0.36 / 0.75 / 5.39
   * - fast
     - 19
     - 0.402
     - 187 / 201 / 28
     - 4.94 / 5.30 / 0.93
     - 0.69 / 0.66 / 2.83
   * - fast
     - 20
     - 0.555
     - 196 / 169 / 27
     - 5.17 / 4.39 / 0.91
     - 0.67 / 0.76 / 2.91
   * - fast
     - 21
     - 0.776
     - 194 / 76 / 26
     - 5.11 / 2.03 / 0.88
     - 0.68 / 1.41 / 3.00

.. list-table:: Rows of the loop response (model)
   :header-rows: 1

   * - Corner
     - bw_min_mhz (at least 2)
     - bw_max_mhz (at most 4)
     - peaking_db (at most 1.5)
   * - typ
     - 0.40
     - 6.33
     - 5.16
   * - slow
     - 0.31
     - 7.88
     - 5.39
   * - fast
     - 0.88
     - 5.30
     - 3.00

The loop misses all three rows of the loop response at every corner. At each
band's lock point the bandwidth lies between 2.0 and 7.0 MHz, but the
oscillator gain is 160 to 300 MHz/V at the low end of the tune window and
falls to 7 to 28 MHz/V at the high end, where the bandwidth drops below
1 MHz and the peaking rises to 3 to 5.4 dB. The pump and filter hold their
part: Icp times R is 3.96 V at typ, 3.83 V at slow and 4.13 V at fast at
vtune 0.6 V, and with an oscillator gain of 100 to 135 MHz/V the same
parameters give 2.5 to 3.3 MHz with 0.8 to 1.0 dB at typ, 2.4 to 3.2 MHz with
0.7 to 0.9 dB at slow and 2.6 to 3.5 MHz with 0.9 to 1.1 dB at fast (linear
model on the corner files, pump current at 0.6 V). The oscillator's gain is
being repaired separately, so these rows stay open until its tuning is
measured again by this bench.

The measured C2 is 0.46 to 0.52 pF against the 0.6 pF of the plan, because
the vtune node adds less than the 0.3 pF estimated for it (about 0.2 pF at
typ). This moves the third pole up and lowers the peaking slightly.

The bench took 235 s of ngspice CPU time at typ (filter 4.6 s, pump 20.8 s,
detector 22.0 s, band map 68.6 s for 12 runs, bands 85.6 s for 14 runs,
divider 18.2 s, pushing 14.7 s) and 259 s at fast, with three lock bands. The
slow run's log was not kept. These runs shared the machine with other
simulations. Its budget in the sign-off configuration is 15 minutes.

Planted fault
-------------

The fault filter_resistor_length (tests/faults/filter_resistor_length.patch)
draws the filter's zero resistor 26 um long where 62 um was meant, which
leaves less than half of the resistance. It must fail bandwidth_low: with an
oscillator gain of 100 to 135 MHz/V the model gives 1.5 to 1.8 MHz at typ
with the fault (R scaled by 26/62). No corner meets bandwidth_low yet, so the
fault has no passing item to turn into a failing one, and it stays on the
list of open items until the oscillator's gain is repaired.
