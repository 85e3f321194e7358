Whole-loop lock at typical
==========================

The bench lock_tt runs the whole loop on transistors at the typical corner
(tt, 1.2 V, 25 C). The tank banks are simulated from their extracted layout
and every other analog block of circuits/txpll.spice from the schematic of its
cell, with estimated wire loads. The bench prints the netlist that its loop
deck holds on its error output (``loop deck on the ...``). Nothing is
behavioural and no control logic acts during the run, so en is tied high,
preset and pd are tied low and the band code is tied to the preset code.

Testbench
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Supply
     - {vdd} through 0.5 nH and 0.2 ohm of package and grid
   * - Reference
     - 156.25 MHz pulse with 50 ps edges, through 50 ohm into a kit buffer
       (sg13g2_buf_2) that drives ref
   * - Output load
     - 90 fF of cparasitic on each of outp and outn (serializer clock pins
       and 150 um of top metal)
   * - Other loads
     - 5 fF on clk_ref2, clk_fb2, vt_low and vt_high
   * - Preset code
     - 14
   * - Integration
     - trap, maximum step 4 ps (50 steps a 5 GHz cycle), one thread

Procedure
---------

The switch nodes of the bank bits that are off are held at vbank by keepers,
and while the oscillator runs they settle 60 to 75 mV below it, with vbank
itself falling by about 20 mV. That takes about three time constants of 85 ns
(typical) to 130 ns (slow), far longer than a 30 ns search run. The bench
therefore starts with one long oscillator-only run of 400 ns on the preset
code at vtune 0.6 V, with the loads that the oscillator sees in the whole loop
(the whole divider chain into 5 fF and the output buffer into 90 fF a side).
It starts from the operating point with the tank pulled 25 mV apart each way.
Every off-bit switch node (da, db, cp and cn of each bit that is off) and
vbank are averaged over the whole tank cycles of the last 40 ns, and the
frequency is read over the same window. Every whole-loop deck after it sets
those nodes (xpll.xvco.xbanks.da4, for example, and xpll.vbank) at these
levels by .ic and starts its tank from the same 25 mV kick. The long run also
records the mean of each tank node, which runs about 8 mV below vdd. Each
switch node is moved from its level by the step from that mean to the kicked
start of its own side of the tank (da and cp hang on outp, db and cn on outn),
so that every bank mim starts with its running charge. Without that step the
kick leaves up to 23 mV on the nodes of bit 4, which the keepers take about
100 ns to remove. Nodes of bits that are on sit at vss from the operating
point and are not set.

The tail gate of the core (xvco.xcore.gate, behind 5 kohm and 2 pF) is set
too. The start-up lifts it by about 2 mV within its first cycles, through the
tail's gate-drain capacitance at twice the carrier, and it takes some 40 ns to
return, during which the extra tail current raises the amplitude and the
frequency (0.6 MHz at fast). Two onset runs of 14 ns follow the long run, the
first with the gate started at its running level and the second started lower
by the lift that the first showed over 10 to 14 ns. A straight line through
the two gives the start level whose average over that window equals the
running level, and every deck after it starts the gate there.

An open-loop deck of 150 ns built this way (code 13 at vtune 0.328 V, the
levels from a long run at that vtune, run by hand on the bench's decks at
revision c072464, schematic, typical) rises by 0.11 MHz over its first 50 ns
and then stays within 0.01 MHz of 5000.277 MHz, which is 0.14 MHz/us between
the windows at 30 to 50 ns and 130 to 150 ns. That deck still started the
tail gate from the operating point, and the rise over the first 50 ns is the
gate losing its start-up lift (above).

The oscillator's frequency is then found with the loop open. The deck is run
with en tied low, which holds the detector in reset, and with both filter nodes
(vint, the filter's C1 node, and vtune), the tank, the divider stages and the
start state set by .ic. The frequency is read from the zero crossings of the
differential tank between 15 and 30 ns. Secant steps on vtune continue until the frequency is within
0.5 MHz of 5.000 GHz, at most six runs. The same netlist, corner and time step
serve the loop run, because trap integration at 50 steps a cycle reads the
oscillator about 0.13% slow.

The last open-loop run gives the time of the first feedback edge at the
detector's flip-flop input (fbd) and the delay of the reference path. The
reference source is then delayed so that its first edge at refd arrives 100 ps
before the first feedback edge. The loop run starts from the same .ic with
the detector's idle state added and en high, and runs 1.0 us.

Run length
----------

The loop run's length was chosen from the loop model's prediction of its
settling. With the parameters of bench model at typical (revision 12438ff,
schematic) the model started from the bench's own start (code 14, vtune
0.609 V, 99.5 ps of phase error and the search's frequency offset) gives a
worst phase error over the last 16 reference cycles of 6.9 ps at 0.8 us,
5.0 ps at 1.0 us and 3.9 ps at 1.2 us. At 1.0 us the row holds with about
half its limit to spare in the model, and the loop run costs about 1,790 s
of CPU against 2,128 s at 1.2 us. A shorter run was not chosen because the
transistor loop overshot 20% more than the model in a 0.3 us trial (below).

Model from the same start
-------------------------

While the loop runs, a second process measures the loop model's parameters
for the preset code alone, in decks of its own under the run folder's
subfolder model/: the filter, the pump currents, the detector's overlap, the
pump's charge share at the start vtune, the static offset of the whole chip, the monitor thresholds,
the steady current into vtune at the start vtune, the preset code's tuning
row on a 50 mV grid and the divider delay at the lock point, every
oscillator deck started from the bench's long-run levels. The model then runs from the loop run's start: the start vtune on
both filter nodes, the first edge pair's phase error, and the oscillator's
offset from the tuning table (the search's frequency less the table's at the
start vtune). Its error trace is compared with the loop run's on the peak
phase error after the first zero crossing and on the time at which the error
first reaches half that peak (interpolated between cycles). model_error_pct
is the larger of the two differences in percent of the transistor figure,
held by the row model_lock_tt at 20%.

The detector deck finds the static offset with the pump's output held at
0.6 V and the detector driven by ideal 40 ps edges. In the whole chip the
pump leaves about 0.5 fC a cycle more at that skew (Design notes, "Static
offset of the whole chip"), which holds vtune about 1.3 mV above c1 and runs
the oscillator about 0.16 MHz fast while the loop pulls in. The bench
therefore also runs the whole chip for 40 ns from the loop run's start with
ref in step with fb, the pump's output through an ammeter in a copy of the
top level. Every cycle after the first gives its skew and its charge, the
charge over the model's pump gain moves the skew to where no charge would
flow, and the mean over the cycles is the model's detector.offset_s. The
subfolder's model_job.log prints both offsets.

The same model is also fitted to the transistor trace with its pump current
scaled by a free factor (least rms difference between the traces), and the
linear response at the start vtune is printed at the fitted factor
(fit_bandwidth_mhz) and at the measured one (model_bandwidth_mhz). The
comparison is recorded in "Lock at every corner".

The loop run ends while both traces still carry the filter zero's tail, so
its settled error is not read directly. The model is run on from the same
start for 12 us, by which time the tail is gone, and the mean of its last 16
errors is its settled error. Once the two traces carry the same tail, the loop
run's error less the model's over the last 16 cycles is the static part that
the model lacks, and the loop run settles at the model's error plus that
difference. The model's settled error is also printed without the steady
current, which shows how much of it the current sets.

Figures
-------

Edges are the rising crossings of vdd/2 at the detector's flip-flop inputs
refd and fbd, found by linear interpolation (benches/edges.py, with its tests
in tests/test_edges.py). Phase errors are fb minus ref, positive when fb lags.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - residual_phase_ps
     - largest magnitude of the phase error over the last 16 reference cycles
   * - freq_error_ppm
     - magnitude of f_fb / f_ref - 1 over the last 16 reference cycles
   * - start_freq_error_mhz
     - oscillator frequency at the found vtune less 5000 MHz
   * - start_phase_error_ps
     - phase error of the first edge pair of the loop run
   * - power_mw
     - supply power over the last 16 cycles, including the testbench's
       reference buffer
   * - long_freq_mhz
     - frequency of the long run over its last 40 ns
   * - long_drift_mhz_per_us
     - change of that frequency between the two halves of the window
   * - long_<node>_v
     - level of each off-bit switch node and of vbank (long_vbank_v) over
       the window
   * - model_error_pct
     - larger difference of the model's peak after the crossing and
       half-peak time from the loop run's, in percent of the loop run's
       (model_peak_ps against transistor_peak_ps, model_half_time_ns
       against transistor_half_time_ns)
   * - model_static_phase_ps
     - the model's settled error, the mean over the last 16 cycles of a 12 us
       run from the loop run's start; the mean may move by at most 0.01 ps
       over the run's last microsecond, or the figure fails
   * - static_phase_difference_ps
     - the loop run's error less the model's, averaged over the last 16
       cycles
   * - transistor_static_phase_ps
     - model_static_phase_ps plus static_phase_difference_ps
   * - model_vtune_current_na, model_static_phase_without_current_ps
     - the steady current into vtune that the model carries, and the model's
       settled error without it
   * - model_bandwidth_mhz, fit_bandwidth_mhz
     - linear bandwidth at the start vtune with the measured loop gain and
       with the gain that fits the loop run's trace best

Results
-------

From bench lock_tt of one whole ``.ci/run`` on a clean clone of revision
efc557b, typical, with the tank banks from their extracted layout and every
other block from its schematic, beside every other bench of the sign-off run
(the loop run's CPU is that of a machine about 1.3 times slower than usual).
A run of the bench alone on the code of revision 4b8508b gave every figure
below to the last printed digit but the CPU (1,802 s). The loop run ends at
0.8 us (Run length). The clean-clone run of revision d77a745 drew doc/plots/lock_tt.png
from an earlier filter (C1 30 pF) on the same bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - residual_phase_ps
     - 6.75 (fb leading)
     - at most 10
   * - freq_error_ppm
     - 3.7
     - at most 100
   * - start_freq_error_mhz
     - -0.117
     - within 0.5
   * - start_phase_error_ps
     - 99.5 (reference leading)
     -
   * - vtune at the start and at the end (V)
     - 0.6185 and 0.6189
     -
   * - long run: frequency at vtune 0.6 V, vbank (MHz, V)
     - 4997.78, 0.821
     -
   * - power_mw
     - 14.1
     -
   * - Open-loop runs of the search
     - 3
     -
   * - CPU of the loop run
     - 2,122 s for 201,573 time points
     -
   * - detector offset, detector deck and whole chip in step (ps)
     - -1.50 and -3.59
     -
   * - model_error_pct (peak -18.72 ps against the model's -17.05 ps; half-peak time 145.6 ns against 149.0 ns)
     - 8.91, met
     - at most 20
   * - model's residual phase at the end of the run
     - -6.69 ps
     -
   * - bandwidth at the start vtune, model / fitted to the trace
     - 3.57 / 3.64 MHz (fitted pump scale 1.024, rms difference 0.56 ps)
     -

With the detector deck's offset the same loop read model_error_pct 21.72 in
the clean-clone run of revision 5d44205 (the model's peak -14.65 ps, its
half-peak time 152.2 ns, fitted pump scale 1.036 with 2.42 ps rms). The
records ("Whole-loop model comparison attempts") hold the runs that led to
the whole chip's offset.

The loop ends at the search's vtune within 1 mV, so the oscillator does not
drift between the search and the loop run. The 0.8 us run keeps the filter
zero's tail in its last cycles (Design notes, "Whole-loop run length and the
wall time of the sign-off").

Settled error against the model
-------------------------------

From the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - model_vtune_current_na (at the start vtune, 0.6185 V)
     - 0.082
   * - model_static_phase_ps, model_static_phase_without_current_ps
     - -3.592, -3.590
   * - static_phase_difference_ps
     - -0.044
   * - transistor_static_phase_ps
     - -3.635

With the whole chip's offset the model settles within 0.05 ps of the loop on
transistors. With the detector deck's offset the difference was -1.75 ps
(revision 67624ad, records, "Static phase offset of lock_tt").

Behavioural oscillator and divider
----------------------------------

benches/behavioural/vco_phase.spice and benches/behavioural/divider_phase.spice
model the oscillator as a phase integrator (f = f0 + kvco (vtune - v0)) whose
only waveform is the 156.25 MHz feedback, and the divider as a delay of that
feedback. They closed the loop around the detector, pump and filter before the
transistor oscillator and divider were ready, and bench loop's settling runs
use them at each corner with the oscillator curve and divider delay measured
there ("Lock at every corner"). There the curve is read at the gate of the
upper varactor slice, the node from which the model tunes.
