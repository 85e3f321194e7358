Loop model
==========

The loop model is an edge-by-edge simulation of the charge-pump loop in Python
(package ``model/``), with a linear model of the same loop beside it. Every
parameter is measured at the corner by bench model on the sign-off netlist,
which holds the tank banks from their extracted layout and every other block
from its schematic. The bench then computes the loop bandwidth and peaking on
every band that can hold lock at 5.000 GHz. The control logic's bench closes its loops around the same
model, and the loop bench compares it with the settling run on transistors.

Edge-by-edge model
------------------

The model steps from event to event. The events are the reference edges, the
divider's count edges (the oscillator completing 32 cycles), the feedback
edges a divider delay after them, the detector's reset, and the end of each
reference cycle's pairing window.

Between two events the pump current I is constant. Three capacitors hang on
vtune: C2 on the node itself, C1 behind the zero resistor R
(circuits/loop_filter.spice), and C3 behind R3. C3 and R3 stand for the upper
varactor slice (circuits/varactor.spice), whose gate capacitance (the PMOS
gate in series with its 415 fF coupling capacitor to the tank) reaches vtune
through two 5 kohm gate resistors. That branch has its corner at 50 to
63 MHz and about the capacitance of C2 (0.91 to 1.05 times), so it is part of
the loop filter. With v1 on C1, v2 on vtune and v3 on C3:

.. math::

   C_1 \frac{dv_1}{dt} = \frac{v_2 - v_1}{R}, \qquad
   C_3 \frac{dv_3}{dt} = \frac{v_2 - v_3}{R_3}, \qquad
   C_2 \frac{dv_2}{dt} = I - \frac{v_2 - v_1}{R} - \frac{v_2 - v_3}{R_3}

The state is advanced exactly. The total charge q = C1 v1 + C2 v2 + C3 v3
grows as q0 + I t. The voltages across the two resistors,
d1 = v2 - v1 and d3 = v2 - v3, obey

.. math::

   \frac{d}{dt} \begin{pmatrix} d_1 \\ d_3 \end{pmatrix} = -A \begin{pmatrix} d_1 \\ d_3 \end{pmatrix} + \frac{I}{C_2} \begin{pmatrix} 1 \\ 1 \end{pmatrix}, \qquad
   A = \begin{pmatrix} \frac{1}{R C_2} + \frac{1}{R C_1} & \frac{1}{R_3 C_2} \\
                       \frac{1}{R C_2} & \frac{1}{R_3 C_2} + \frac{1}{R_3 C_3} \end{pmatrix}

A has two real positive eigenvalues. With d the vector (d1, d3), V the
eigenvectors of A and Lambda = diag(lambda_f, lambda_s),

.. math::

   \mathbf{d}(t) = \mathbf{d}_\infty + V e^{-\Lambda t} V^{-1} \left(\mathbf{d}_0 - \mathbf{d}_\infty\right), \qquad
   \mathbf{d}_\infty = \frac{I}{C_1 + C_2 + C_3} \begin{pmatrix} R C_1 \\ R_3 C_3 \end{pmatrix}, \qquad
   v_2(t) = \frac{q(t) + C_1 d_1(t) + C_3 d_3(t)}{C_1 + C_2 + C_3}

d_inf is the state in which every node ramps at I / (C1 + C2 + C3). The
eigenvalues and eigenvectors are written out in closed form, the slow
eigenvalue as det A over the fast one, so that it keeps its digits when R3 C3
is far shorter than the loop's own time constants. vtune (v2) is clamped to the rails, and while preset is asserted
all three nodes are held at preset_v (the gate follows vtune within a few
R3 C3).

The oscillator is tuned by the gate voltage v3, which lags vtune by about
R3 C3 (2.5 to 3.2 ns). The tuning table is measured with vtune at rest, where
v3 equals vtune, so the table is read at v3 unchanged. Each pump pulse lifts
vtune by tens of millivolts for a few nanoseconds, and through the gate feed
that jump reaches the frequency late and smoothed, which the loop sees as a
pole at 1/(2 pi R3 C3). Driven by vtune itself, the model's phase error fell
faster than the transistor loop's over the first reference cycles after a
step and then overshot less (Whole-loop model comparison attempts).

The oscillator phase, in cycles, is the integral of the measured frequency
plus the frequency offset input:

.. math::

   \phi(t) = \phi_0 + \int_{t_0}^{t} \left( f(\mathrm{code}, v_3(\tau)) + \Delta f \right) d\tau

The integral is taken by 4-point Gauss-Legendre quadrature on panels of at
most 10 mV of gate movement, and the count edge (phi reaching the next
multiple of 32) is found by a safeguarded Newton iteration to 0.1 fs. The
feedback edge follows it by the divider delay.

The detector is the usual tri-state detector. A reference edge sets up, a
feedback edge sets down, and once both are set they are cleared together after
the reset delay. While they are set the pump delivers

.. math::

   I = s_{pump} \, k_f \left( u \, I_{up}(v_2) - d \, I_{dn}(v_2) \right) + I_s

with the up and down currents measured at the present vtune, k_f the share of
the pump's charge that stays on the filter (pump.filter_share, below), s_pump
the pump_scale input and I_s the steady current into vtune (vtune_current_a,
positive when it raises vtune). I_s flows at all times except while preset
holds the nodes, so with the detector held vtune drifts at I_s over
C1 + C2 + C3. In lock the pump takes that charge off the filter again, which
costs a static phase error of about -I_s T_ref / (k_f I_cp). The pump's own
mismatch over the overlap already gives a static offset of
t_rd (I_dn - I_up) / I_up (fb lagging). The detector sees the feedback edge
earlier by the rest of the measured static offset (its value at vtune 0.6 V
less that of the mismatch), so that the loop settles at the measured offset
at 0.6 V and follows the pump's mismatch elsewhere. lock_tt, which compares
the model with the transistor loop from the same start, measures the offset
on the whole chip instead, with ref in step with fb, because there the pump
leaves about 0.5 fC a cycle more at typ than the detector deck predicts
(Design notes, "Static offset of the whole chip").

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
     - holds C1, vtune and the varactor gate at preset_v
   * - power_down
     - stops the oscillator and the pump; no feedback edges. On wake-up the divider restarts at a count of zero, so the first feedback edge comes 32 cycles plus the divider delay later
   * - reference_hz
     - reference frequency; None stops the reference
   * - pump_scale
     - 1 in normal operation, 0 for a dead pump
   * - frequency_offset_hz
     - added to f(band, v3), for supply drift and forced offsets

.. list-table:: Outputs of ``Loop``
   :header-rows: 1

   * - Output
     - Meaning
   * - time_s
     - model time
   * - vtune, c1_v, gate_v
     - the filter nodes: vtune, C1 and the upper varactor slice's gate (C3)
   * - vt_low, vt_high
     - vtune below the monitor's low threshold, or above its high threshold
   * - phase_ok
     - lock test, as described above; None when the parameter file has no threshold
   * - frequency_hz
     - oscillator frequency at the present gate voltage, 0 in power-down
   * - errors
     - (reference edge time, fb minus ref) of every paired cycle

The constructor ``Loop(parameters, band, vtune, c1_v=None, phase_error_s=0.0)``
starts with the first reference edge one period after time 0 and places the
first feedback edge phase_error_s after it. The pump may act before that
edge, so the starting phase is corrected on a copy of the model until the edge
lands within a femtosecond. The varactor gate starts at vtune.

Linear model
------------

With Kvco the oscillator gain in Hz/V, Icp the mean of the up and down
currents times k_f, N = 32, tau1 = R C1 and tau3 = R3 C3, the open loop is

.. math::

   G(s) = \frac{I_{cp} Z(s) \, 2 \pi K_{vco}}{2 \pi N s (1 + s \tau_3)}, \qquad
   Z(s) = \frac{(1 + s \tau_1)(1 + s \tau_3)}
               {s \left[ C_2 (1 + s \tau_1)(1 + s \tau_3) + C_1 (1 + s \tau_3) + C_3 (1 + s \tau_1) \right]}

where 1 / (1 + s tau3) carries vtune to the gate that tunes the oscillator.
It cancels the zero of Z at 1/tau3, so the loop is of fourth order, with two
integrators, the zero at 1/tau1 and two poles above the loop bandwidth. The closed loop from
reference to feedback phase is G / (1 + G). The -3 dB bandwidth is the first
frequency above the peak at which its magnitude falls to 1/sqrt(2), and the
peaking is its maximum in dB. Both are found on a log sweep from 1 kHz to
10 GHz and refined by root finding. ``phase_step`` gives the phase error after
a unit phase step, 1 / (1 + G).

The tests check the linear model against the closed-form bandwidth and peaking
of the second-order loop (C2 and the gate branch negligible) at three damping
factors within 2%, the plan's third-order loop as R3 goes to zero (250 uA,
16 kohm, 30 pF, 0.3 pF plus 0.3 pF, 110 MHz/V gives 2.8 MHz and 0.93 dB), the
impedance against the admittances summed by hand, and the step response
against the analytic second-order response. The peaking with the gate branch
lies between that with C3 left out and that with C3 joined to C2, and the
gate's transfer is checked at its corner (0.5 - 0.5j). The edge model's
phase over 10 ns, with the gate started 50 mV below vtune, loses the cycles
of an exponential with time constant R3 C3. The filter
state is checked against a stiff numerical integration of the three node
equations for both signs of current, for conservation of charge, for the
common ramp it settles to, for the two-capacitor closed form as R3 goes to
zero, and with the two branches exchanged. The edge model follows the analytic
phase step within 3% of the step and the linear model within 5%.

Parameters
----------

A parameter set is one JSON file for one corner, in SI units, read and checked
by ``model.parameters.load`` (a missing, garbled or non-finite field fails).
Bench model writes it as parameters.json in its run folder.

The corner files tests/cases/corners/CORNER.json are the logic bench's test
inputs. ``make corners`` runs bench model at each corner and writes them from
its runs, with a generated_by field that names the corner and the revision
that ran. It refuses to run while circuits, benches or model differ from that
revision.

.. list-table:: Parameters and where they are measured
   :header-rows: 1

   * - Parameter
     - Meaning
     - Deck of bench model
   * - tuning
     - f(code, vtune), rows for the measured codes on one vtune grid, with tuning.measured marking the points that were simulated
     - range, bands (oscillator with its bias and loads)
   * - pushing_hz_per_v
     - df/dvdd at the lock point of the best band
     - pushing
   * - pump
     - up and down currents against vtune
     - pump
   * - filter
     - R, C1, C2, R3 and C3 fitted to the admittance at vtune
     - filterdeck
   * - detector.reset_delay_s
     - overlap of the up and down pulses (both pump currents on)
     - detector
   * - detector.offset_s
     - fb minus ref at the detector's inputs that leaves no net charge, at vtune 0.6 V
     - detector
   * - detector.phase_ok_threshold_s
     - skew at which the lock test flags a cycle, the smaller of the thresholds found for fb lagging and fb leading (absent when neither is flagged)
     - locktest
   * - divider.delay_s
     - tank crossing to fb edge through the whole divider chain
     - divider
   * - monitor
     - input voltages at which vt_low falls and vt_high rises
     - filterdeck
   * - preset_v
     - vref_mid of the bias block
     - filterdeck
   * - vtune_current_a
     - steady current into the vtune node at the best band's lock point with the pump idle, positive when it raises vtune (optional)
     - filterdeck
   * - vdd_v, reference_hz, ratio
     - the corner's supply, 156.25 MHz and 32
     - corner

The steady current is optional in the parameter check. A file without it is
read with the current as None, which the model takes as no current and the
summary prints as not measured. Bench model, bench loop and the model part of
lock_tt always write it.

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
     - loop_filter with an idle pump (its detector held by en low), vtune_monitor, varactor (tank nodes at vdd) and 5 fF of wire on vtune, held at 0.6 V through a 1 MH inductor; an operating point, then ac from 1 kHz to 1 GHz. A second monitor on a swept input, 0.2 to 1.0 V in 4 mV steps. Last a dc sweep of the holding source from 0.3 to 0.9 V in 25 mV steps
     - R, C1, C2, R3 and C3 fitted over 1 kHz to 30 MHz; monitor thresholds; preset level (vref_mid at the operating point); the steady current into vtune, the holding source's current, interpolated at the lock point
   * - pump
     - one detector switching five pumps on one bias, each pump output held by its ammeter at 0.3, 0.45, 0.6, 0.75 or 0.9 V. One ref edge latches up, en then resets the detector and one fb edge latches down, each for 90 ns
     - currents averaged over the last 10 ns of each phase. A phase whose two halves differ by more than 0.5% fails, because the replica servo is still moving (at slow it rings for about 60 ns after the request latches)
   * - detector
     - pfd and cp at vtune 0.6 V, fb 5 ps a cycle slower than ref, so the skew at the flip-flop inputs walks from -20 to +55 ps over the cycles used
     - straight line of the charge of each cycle against its skew; its zero is the static offset. The overlap is the width of the shorter pump pulse near zero skew
   * - share
     - pfd and cp at their bias, the pump output through an ammeter into the vtune node of the loop (loop_filter, vtune_monitor, varactor with its tank nodes at vdd, 5 fF of wire), both filter nodes started at 0.6 V; fb lagging by 60 ps for 8 cycles, then leading by 60 ps for 8 cycles, at a 20 ps maximum time step
     - share of the pump's charge that stays on the filter: the straight-line slope of each cycle's charge against its skew, over the last 4 cycles of each block, divided by the mean static up and down current at the mean vtune of those cycles. Printed as model.pump_filter_share and used by the model and its linear response (see below)
   * - locktest
     - pfd and cp at vtune 0.6 V: five cycles in step, fb lagging by 200 to 720 ps in 40 ps steps, five cycles in step, then fb leading by the same skews, at a 50 ps maximum time step
     - threshold of each sign, halfway between the last passing and the first flagged skew. The detector retimes phase_ok on the falling edge of ref, so a fall belongs to the latest cycle whose reference edge lies half a period before it. A sign that is never flagged has no threshold
   * - range
     - oscillator (vco with cml_div2 and cml_buffer input stages, their wire loads and the serializer load) at codes 0 and 31 and vtune 0.3, 0.6 and 0.9 V, from the operating point
     - frequency from 10 to 14 ns of a 14 ns run at a 4 ps step, after the varactor's gate and channel nodes have lost their start-up step. The rows of the range ends, and from them a first list of lock bands
   * - centre
     - the same on each band of that list at the centre of the monitor window, from the operating point, with further codes one at a time until the frequencies lie on both sides of 5.000 GHz
     - the code nearest 5.000 GHz at the centre, which takes the long run, and a guess of each code's 5.000 GHz point (the centre plus the frequency error over 120 MHz/V)
   * - long_lock
     - the same for 150 ns at that code's guessed point, then its two onset runs
     - the start state of every later oscillator deck (see below)
   * - bands
     - the same on every lock band at its read points (below) and on codes 10 and 20 at 0.3, 0.6 and 0.9 V, from the start state, repeated until no new code or point is called for
     - rows of the tuning table
   * - startcheck
     - the same for 14 ns at the long run's own code and vtune, from the start state
     - model.start_check_mhz
   * - divider
     - the oscillator with the whole fb_divider at the best band's 5.000 GHz tune voltage, 19 ns from the divider start state of lock_tt
     - delay walked back from the last fb edge, stage by stage, to the tank crossing that caused it
   * - pushing
     - the oscillator at the same point with the supply 30 mV below and above the corner's
     - pushing
   * - tailbias
     - the bias block alone at the corner's supply and 30 mV either side, operating points
     - ib_vco at each supply, which moves the pushing decks' tail gate

The decks run in up to three ngspice children at once. The filter, pump and
range decks come first, then the centre runs, then the long run beside the
detector, lock test and share decks, then the band rows beside the start check
and the tail bias, and last the divider and pushing decks. The run times are
in the table of the start state (below).

The pump deck holds each output at a fixed voltage, so it gives the pump's
static currents. In the loop each pulse lifts vtune by the pulse's charge over
C2 (about 60 mV for a 110 ps error at fast), and the pump's switch node, which
is connected to vtune while its switch is on, follows that jump and carries
its charge to the dummy branch when the switch opens. The up source's drain
and its gate overlap make that node about 0.1 pF (an ac run of the pump at
fast, read by hand, with the up switch on against off). The share deck measures
how much of the pump's charge stays on the filter with vtune free to jump, and
the model and its linear response multiply the static currents by it.
Without it the model settled 18 to 25% faster than the schematic after a phase
step (bench loop at revision 2287997), and the records ("Model phase-step
attempts") hold the runs. The share deck is run three times, with both filter
nodes started by .ic at the monitor's low threshold, at the best band's lock
point and at the high threshold, because the peaking at fast sat close to its
limit and a share 3.6% below the one measured at 0.6 V was enough to break it.
The parameters hold the three shares against the mean vtune of the cycles
that each deck used (pump.share_table against pump.share_vtune_v), read by
linear interpolation and held flat beyond the ends, and the bandwidth and
peaking at each point take the share there. Bench model prints them as
pump_filter_share_low, pump_filter_share_lock and pump_filter_share_high, each
with its vtune. The share is measured with 60 ps errors and used at every
error. pump.filter_share holds the lock point's share for readers that take
one number. The edge-by-edge model is such a reader, and bench loop hands it
the table's share at the start vtune of each step instead. A parameter file
without the table is still read, and its single share then holds at every
vtune.

The share is not flat over the window. Bench model at fast (revision 114ae75,
schematic) measured 0.810 at 0.365 V, 0.763 at 0.672 V and 0.628 at 0.881 V.
With the share at the high end the peaking there reaches 1.64 dB against the
specification's 1.5 dB (code 20 at 0.878 V, 175.5 uA, 116.7 MHz/V), while the
lock point of the same band gives 1.37 dB. At typ the parameters measured by
bench loop at the same revision give 0.803 at 0.354 V, 0.866 at 0.595 V and
0.689 at 0.853 V, and the linear model on them gives 1.98 MHz of bandwidth at
the high end of code 14 against the specification's 2 MHz. Bench model itself
was not run at typ or slow on this revision.

The filter fit takes the admittance jw C2 + jw C1 / (1 + jw R C1) +
jw C3 / (1 + jw R3 C3) + G, starts from the capacitance at both ends of the
band with the gate branch's corner below, at and above its top, and keeps the
best of the three. The branch with the larger capacitor is R and C1. The fit
fails when it misses any point by more than 2%, and when its second branch is
below 5% of C2 or has its corner more than a decade outside the band, since
the gate branch was then not found. The band reaches 30 MHz so that the gate
branch's corner is seen. Above about 50 MHz the lower slice's channel feed
(2 kohm to its gate capacitance) and the pump output add corners of their own,
which the four elements leave out. The fits miss their sweeps by at most 0.25% at
typ, 0.55% at slow and 0.16% at fast, against 7.6%, 9.5% and 5.7% for the
three-element filter over 1 kHz to 10 MHz.

The filter deck ends with a dc sweep of the source that holds vtune, with the
pump idle and its detector in reset. The holding source then carries whatever
the other branches on the node push into it: the pump output with both
switches off, the monitor's input gates, the varactor's gate feed and lower
slice, and the filter's capacitors and preset switches. Its current, positive
when it raises vtune, is read at the best band's lock point by linear
interpolation on the 25 mV grid and printed as model.vtune_current_na. At typ
it reads +0.083 nA at the lock point (0.616 V), and -0.005 to +0.297 nA over
the sweep (``make bench BENCH=model CORNER=typ``, revision e08f0d5, extracted
banks), while every other figure of the bench read as in the clean-clone run
of revision ef747c5. Slow and fast were not run. The varactor's tank nodes
sit at vdd in this deck, so a current that only the tank's swing would draw is
not in the figure. Hand runs of the varactor alone
with its tank nodes swinging put that current below about 12 nA, drawn out of
vtune, but it did not converge with the time step (records, "Static phase
offset of lock_tt"), so it was left out of the bench.

The share deck makes one lagging and one leading block. A second pair of
blocks, as the deck made before, moved the share by 0.2% at typ. The maximum
step stays at 20 ps, because 50 ps moved the share by -2.8% and 100 ps by
+2.8% (hand runs of the lock point's deck at typ, revision 4488a89).

The rows of the lock bands are simulated on a grid of 25 mV from 0.3 to
0.95 V, at every point of the segments that meet the monitor's window, the
segments that the gain takes at the band's 5.000 GHz point, the grid point
nearest the preset level, where the band search counts, and both ends of the
grid, so that no row is held flat inside the table. The step resolves the gain
between and across the varactor slices' transitions: at fast the gain of codes
19 to 21 dips to 106 to 110 MHz/V over 0.5 to 0.55 V, which a 50 mV grid read
only at the segments it happened to simulate (Design notes, "Peaking at ff and
125 C"). The grid reaches 0.95 V because on ff transistors at 125 C the
window's top lies at 0.87 to 0.91 V. The first pass takes each band's
5.000 GHz point from the centre runs, and a further pass adds the segment that
the band's own row then gives, and any code that the rows now show as a lock
band. A lock band takes about 25 points, so the bands pass simulates about 75
runs at fast. Codes 10 and 20 stay in the band map because the
logic bench's search sweep reads every code of the table, and codes
interpolated over a wider span hide the bank's uneven steps from it. The table's grid is the union of the points
simulated. A row's other points are filled in by linear interpolation, which
the model applies between points anyway, and are marked false in
tuning.measured. The range ends are filled in the same way, and the codes
between the measured ones are interpolated with 1/f^2 linear in the code. If
the best band of the rows is not the long run's code, that band gets a long
run of its own, started from the first run's levels, and its row and the
start check are simulated again from there. A second move fails the bench.

The bench then runs the linear model on every band that reaches 5.000 GHz
inside the monitor window, at both window ends (the measured monitor
thresholds), at the band's 5.000 GHz point and at the middle of every 25 mV
segment of the table inside the window, where the gain is that segment's
slope. Before first lock the logic keeps a band while vtune stays inside the
window, and after lock a drifting supply or temperature can carry vtune
anywhere inside it, so the response must hold over the whole window. The gain
is the slope of the tuning table there and the pump current is the mean of the
up and down currents times the share on the filter, interpolated between the
three share decks. It prints model.bw_min_mhz, model.bw_max_mhz and
model.peaking_db over all of these points; for each lock band the point of
greatest peaking (peaking_cN_worst_db with its tune voltage, gain and pump
current) and the least gain (gain_cN_least_mhz_per_v); each band's gain, pump
current, bandwidth and peaking at the window ends and the lock point; the
number of points (response_points); the lock bands; and the measured
parameters. model.lock_time_us comes from the logic bench's lock-from-reset
case (``python3 tests/logic/run.py --case lock_from_reset --parameters
parameters.json``) with the corner's parameter file. It is left out, with a
note on the error output, when the parameter file has no lock-test threshold,
because the logic cannot assert lock without the detector's phase_ok.

Runs at a crossing of the ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows bandwidth_low_fast_hot, bandwidth_high_fast_hot and peaking_fast_hot
run the bench at the fast corner (ff, bcs passives) moved to 125 C, at 1.14 V
and at 1.26 V, through their at key. The bench reads the corner's own supply
and temperature from the limits file (signoff/txpll.limits.toml); a run away
from them skips the detector's lock test, the lock time and the drift against
the corner file, since no row reads them there and no corner file holds those
conditions, and says so on its error output. At ff and 125 C vt_high never
rises on the monitor's sweep to 1.0 V, so the window's top is then the high
comparator's tap, read at the filter deck's operating point (0.869 V at
1.14 V, 0.905 V at 1.26 V); the bench prints monitor_high_switched = 0 and
the tap as monitor_high_v. At fast (-40 C) the comparator switches 13 mV above
its tap. Any other monitor that does not switch once on each side fails the
bench. ``make corners`` runs each corner alone with its own supply and
temperature as at values (``python3 benches/loop.py at CORNER`` prints them),
so that these rows do not run beside it.

Any failed simulation or measure stops the bench with a non-zero exit. It does
not print the noise figures (model.jitter_ps, model.vco_fom_db), because the
noise estimates are not built.

Start state of the oscillator decks
-----------------------------------

While the oscillator runs, the switch nodes of the bank bits that are off
settle 60 to 75 mV below vbank and vbank falls by about 20 mV, with a time
constant of 85 ns at typ and up to 130 ns at slow. A common shift of these
levels by 1 mV moves the frequency by about 0.03 MHz, so every oscillator deck
of the bench sets them by .ic at levels recorded in a longer oscillator-only
run with the same loads. The tank is pulled 25 mV apart each way, and each
node is moved from its level by the step from the running mean of its own side
of the tank to that side's start, as in lock_tt ("Whole-loop lock at
typical").

One long run serves the bench. It lasts 150 ns from the operating point, on the
code that the centre runs find nearest 5.000 GHz and at that code's guessed
5.000 GHz point, and the two onset runs of lock_tt ("Whole-loop lock at
typical") follow it to set the start of the tail gate. Its levels start every
later oscillator deck. A code whose bits differ from the long run's takes, for
each node that the run did not record, the mean level of the run's nodes of
the same kind (da, db, cp or cn). The divider and pushing decks run at the best
band's 5.000 GHz point in the final table. The pushing decks start from the
levels moved by 0.7 of their supply step (vbank is 0.7 vdd), from tank means
moved by the whole step, and from the tail gate moved as the bias block's
ib_vco moves between the two supplies (an operating point of the bias block at
each).

The levels are still moving when they are read. In a 400 ns run at slow on
code 9 at 0.691 V the frequency over 40 ns windows fell from 5000.21 MHz at 20
to 60 ns to 4999.99 MHz at 100 to 140 ns and 4999.77 MHz at 360 to 400 ns,
while the switch nodes of bit 4 fell by 22 mV (hand run of the bench's own
deck at revision 4488a89). A 150 ns run therefore leaves the table about
0.2 MHz above fully settled levels at slow, a tenth of the table's drift
tolerance, while each figure that the start state serves compares decks that
start from the same levels. The same run read 5000.38 MHz over 10 to 14 ns, as
a short deck from the operating point does. The range ends and the centre runs
start from the operating point because no levels exist when they run, so they
stand within about a megahertz of their running frequency, which is enough to
place the long run.

Two figures check the scheme. model.start_check_mhz is the frequency of a 14 ns
deck at the long run's code and vtune, started from its levels, less the long
run's frequency over its last 40 ns (start_state, within 0.5 MHz).
model.table_offset_mhz is the frequency of the divider deck less 5000 MHz,
which is how far the table's 5.000 GHz point lies from the transistors in the
same start state (table_offset, within 1 MHz).

.. list-table:: Start state and run time of bench model at revision 8f3225d (``signoff sim signoff/txpll.toml model``, one corner at a time beside other simulations, schematic with the tank banks from their extracted layout)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - best band and its 5.000 GHz point
     - 14 at 0.616 V
     - 9 at 0.691 V
     - 20 at 0.612 V
   * - long run, its code and vtune
     - 14 at 0.617 V
     - 9 at 0.689 V
     - 20 at 0.615 V
   * - model.start_check_mhz
     - +0.021
     - +0.046
     - +0.004
   * - model.table_offset_mhz
     - -0.090
     - -0.062
     - -0.055
   * - drift of the long run over its last 40 ns (MHz/us)
     - -0.90
     - -1.79
     - +0.09
   * - model.pushing_mhz_per_v
     - -92.8
     - -82.4
     - -90.7
   * - whole bench, CPU (user and system, every child)
     - 9.1 min
     - 10.0 min
     - 10.1 min
   * - whole bench, wall time
     - 4.2 min
     - 4.4 min
     - 4.3 min

Drift from the corner files
---------------------------

As its last step, bench model compares its fresh parameters with the corner
file of its corner and prints the largest deviation, in units of each
parameter's tolerance, as model.parameter_drift. The row parameter_drift holds
it to at most 1, so the logic bench cannot pass on files that the circuits
have left behind. The parameter that sets the figure is named on the error
output. Deviations of R, C1, the currents and the share are taken relative to
the file's value. Bench loop measures only the best band's parameters and
makes no comparison.

.. list-table:: Tolerances of parameter_drift
   :header-rows: 1

   * - Parameter
     - Compared at
     - Tolerance
   * - R and C1
     - the fitted values
     - 2%
   * - Icp
     - the pump table's static up and down currents, at every point of either table
     - 2%
   * - charge share
     - the lock point's share (pump.filter_share), and the share at every
       point of either set's table (pump.share_table), read as the model
       reads it. A set without a table holds its one share at every point
     - 2%
   * - tuning table
     - every lock band of either set, at the grid points that both tables share and both simulated
     - 2 MHz
   * - gain
     - the slope of those rows between neighbouring points of that set
     - 5 MHz/V

Both sets must pass the parameter check that loads every parameter file, so
a share table without its tune voltages, or a share given as a list, fails.
A missing or garbled corner file fails the bench, and so does a lock band of
either set that has no row in the other's tuning table or fewer than two
points that both simulated. A point that either table filled in by
interpolation is left out, because its slope to the next point would compare
the interpolation and not the circuit. Because the comparison
comes last, a run that fails only on it has made every other check, and
``make corners`` still takes its parameters. This is how the files are renewed
after a change moves a lock band to a code that the old files never measured.

Results by corner
-----------------

The tables below come from the corner files tests/cases/corners/typ.json,
slow.json and fast.json, written by ``make corners`` from bench model at each
corner alone at revision 7e05731, on the schematic with the tank banks from
their extracted layout. The tables are printed by
``python3 -m model.summary tests/cases/corners/typ.json
tests/cases/corners/slow.json tests/cases/corners/fast.json``. Every bandwidth
and peaking is a model figure computed from these parameters. The last table
reads every point that bench model reads across the window, and gives the same
three rows as bench model printed in those runs.

.. list-table:: Parameters by corner (schematic, with tank_banks from the extracted layout)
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
     - 15.99
     - 17.95
     - 14.27
   * - C1 (pF)
     - 60.09
     - 66.11
     - 54.08
   * - C2 (pF)
     - 1.386
     - 1.467
     - 1.289
   * - R3 (kohm)
     - 3.01
     - 2.99
     - 3.00
   * - C3 (pF)
     - 0.966
     - 1.073
     - 0.847
   * - up current at 0.3 / 0.6 / 0.9 V (uA)
     - 253.4 / 251.9 / 243.4
     - 221.6 / 220.2 / 206.9
     - 288.1 / 286.2 / 277.4
   * - down current at 0.3 / 0.6 / 0.9 V (uA)
     - 255.3 / 252.0 / 243.8
     - 221.9 / 220.2 / 206.3
     - 290.0 / 286.7 / 278.3
   * - share of the pump's charge on the filter
     - 0.973
     - 0.903
     - 0.928
   * - reset overlap (ps)
     - 424
     - 600
     - 301
   * - static offset (ps)
     - -1.50
     - -5.55
     - 0.82
   * - phase_ok threshold (ps)
     - 300
     - 420
     - 220
   * - divider delay (ps)
     - 524
     - 725
     - 396
   * - pushing (MHz/V)
     - -93
     - -82
     - -91
   * - monitor thresholds (V)
     - 0.350 / 0.850
     - 0.346 / 0.840
     - 0.362 / 0.878
   * - preset level (V)
     - 0.601
     - 0.598
     - 0.603
   * - steady current into vtune (nA)
     - +0.08
     - +0.57
     - +0.25
   * - measured codes
     - 0, 10, 13, 14, 20, 31
     - 0, 8, 9, 10, 20, 31
     - 0, 10, 19, 20, 21, 31
   * - lock bands
     - 13, 14
     - 8, 9
     - 19, 20, 21

typ: written by make corners from bench model at the typ corner, revision 7e05731, on the schematic, with tank_banks from the extracted layout

slow: written by make corners from bench model at the slow corner, revision 7e05731, on the schematic, with tank_banks from the extracted layout

fast: written by make corners from bench model at the fast corner, revision 7e05731, on the schematic, with tank_banks from the extracted layout

.. list-table:: Loop response on the lock bands at the low window end, the lock point and the high window end (model, from parameters measured on the schematic, with tank_banks from the extracted layout)
   :header-rows: 1

   * - Corner
     - Code
     - Lock point (V)
     - Gain (MHz/V)
     - Bandwidth (MHz)
     - Peaking (dB)
   * - typ
     - 13
     - 0.381
     - 115 / 115 / 118
     - 3.07 / 3.09 / 3.01
     - 0.71 / 0.71 / 0.71
   * - typ
     - 14
     - 0.616
     - 114 / 129 / 117
     - 3.04 / 3.57 / 2.99
     - 0.71 / 0.76 / 0.71
   * - slow
     - 8
     - 0.423
     - 117 / 121 / 104
     - 2.65 / 2.79 / 2.32
     - 0.69 / 0.70 / 0.71
   * - slow
     - 9
     - 0.691
     - 116 / 118 / 104
     - 2.63 / 2.96 / 2.32
     - 0.69 / 0.74 / 0.71
   * - fast
     - 19
     - 0.409
     - 112 / 113 / 127
     - 3.11 / 3.11 / 3.19
     - 0.78 / 0.78 / 0.77
   * - fast
     - 20
     - 0.612
     - 112 / 118 / 126
     - 3.09 / 3.22 / 3.17
     - 0.78 / 0.77 / 0.77
   * - fast
     - 21
     - 0.818
     - 111 / 128 / 126
     - 3.07 / 3.28 / 3.16
     - 0.79 / 0.76 / 0.77

.. list-table:: Rows of the loop response across the window (model)
   :header-rows: 1

   * - Corner
     - bw_min_mhz (at least 2)
     - bw_max_mhz (at most 4)
     - peaking_db (at most 1.5)
     - Greatest peaking at
   * - typ
     - 2.99
     - 3.63
     - 0.78
     - 13 at 0.6125 V, 132 MHz/V
   * - slow
     - 2.32
     - 3.08
     - 0.79
     - 8 at 0.5875 V, 128 MHz/V
   * - fast
     - 2.92
     - 3.41
     - 0.81
     - 21 at 0.5375 V, 106 MHz/V


At ff and 125 C the same bench, run by hand at revision 7e05731 with
``signoff sim signoff/txpll.toml model --corner fast --at temp=125 --at
vdd=1.14,1.26`` (the conditions of the rows bandwidth_low_fast_hot,
bandwidth_high_fast_hot and peaking_fast_hot), and at ss, wcs passives,
-40 C and 1.26 V with ``--corner slow --at temp=-40 --at vdd=1.26``, read:

.. list-table:: Loop response across the window at the crossings (model, schematic with tank_banks from the extracted layout)
   :header-rows: 1

   * - Conditions
     - Lock bands
     - Window (V)
     - Least gain, gain at the top (MHz/V)
     - bw_min_mhz
     - bw_max_mhz
     - peaking_db
   * - ff, 125 C, 1.14 V
     - 18, 19, 20
     - 0.366 to 0.869 (tap)
     - 88, 88 to 89
     - 1.88
     - 3.01
     - 1.03
   * - ff, 125 C, 1.26 V
     - 18, 19
     - 0.382 to 0.905 (tap)
     - 84, 84
     - 1.99
     - 2.82
     - 0.98
   * - ss, -40 C, 1.26 V
     - 8, 9
     - 0.330 to 0.797
     - 89, 149 to 150
     - 2.44
     - 3.91
     - 1.33

bandwidth_low_fast_hot is not met at either supply and stands in
signoff/pending (records, "Loop bandwidth and peaking attempts"). At ss, -40 C
and 1.14 V the bench stops: its pump deck finds no operating point, at the
bias block's bipolar xq1; no row holds that crossing, and it stands with the
crossings in signoff/pending.

Planted fault
-------------

The fault filter_resistor_length (tests/faults/filter_resistor_length.patch)
draws the filter's zero resistor 26 um long where 62 um was meant, which
leaves less than half of the resistance. It must fail bandwidth_low, and the
sign-off reruns bench model at every corner to see it. With the patch applied
to a clone of revision 8f3225d, bench model at typ read a least bandwidth of
1.58 MHz (at least 2), 3.70 dB of peaking (at most 1.5) and parameter_drift
28.9, set by R, in 10.3 CPU minutes and 4.7 minutes of wall time. Without the
fault bandwidth_low is met at every corner, so the row the fault must break
passes in the design. With R scaled by 26/62 in the corner files of revision
8f3225d, the linear model gives a least bandwidth of 1.53 MHz at typ,
1.21 MHz at slow and 1.68 MHz at fast, with up to 3.8 to 4.3 dB of peaking,
so the row fails at slow and fast as well.
