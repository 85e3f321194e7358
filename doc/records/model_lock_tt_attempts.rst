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
   * - attempt 1, trial of 0.3 us (scratch copy of revision 12438ff with the loop run cut to 0.3 us, code 14)
     - -18.59 / -15.05 (the schematic's still near its peak at the end)
     - 152.7 / 157.6
     - 19.0
   * - attempt 1, lock_tt at revision e64780f, 1.0 us (clean-clone ``.ci/run``)
     - -23.13 / -17.59
     - 140.1 / 142.7
     - 23.9

In attempt 1 the model tuned its oscillator from vtune itself. Both runs show the same shape. The
two traces agree within a few picoseconds until the zero crossing, the
transistor loop then overshoots about a quarter further than the model, and
the half-peak times agree within 2%. A fit of the model's pump current to the
transistor trace (least rms difference) finds a loop gain 0.97 and 1.0 times
the measured one, so the difference is in the loop's damping rather than its
gain.

Attempts 2 and 3 were first checked against the saved lock_tt run of revision
0eb6924 (the same circuits and benches, its loop waveforms and model
parameters kept), where the model reruns in seconds. Its parameters are the
ones that lock_tt measures again at revision be9bf58, identical to the last
digit.

.. list-table::
   :header-rows: 1

   * - Run
     - Peak, schematic / model (ps)
     - Half-peak time, schematic / model (ns)
     - model_error_pct
   * - attempt 2, model against the saved run of revision 0eb6924
     - -23.13 / -19.12
     - 140.1 / 140.7
     - 17.34
   * - attempt 2, lock_tt at revision be9bf58 (``signoff sim signoff/txpll.toml lock_tt --corner typ``)
     - -23.13 / -19.12
     - 140.1 / 140.7
     - 17.34, met
   * - attempt 3, model against the saved run of revision 0eb6924 (not kept)
     - -23.13 / -19.05
     - 140.1 / 141.9
     - 17.65

Attempt 2: the oscillator tuned by the varactor gate
----------------------------------------------------

The model tuned the oscillator from vtune itself, while the upper varactor
slice sees vtune through its two 5 kohm gate resistors, the branch R3 C3 of
the filter (about 3.0 kohm and 0.97 pF at typ, a pole near 55 MHz). Each pump
pulse lifts vtune by tens of millivolts for a few nanoseconds, and in the
model that jump reached the frequency at once. The check was made on the
transistor loop alone. The model's oscillator (tuning table and start offset)
was driven by the loop's own vtune waveform and its count edges compared with
the loop's feedback edges. Driven by vtune, the predicted edges ran up to
3.8 ps ahead of the real ones within the first 12 reference cycles. Driven by
vtune through the R3 C3 pole, they stayed within 1.1 ps over the same cycles.

The model now integrates the frequency at the gate node (C3), which its
filter state already held, and the linear model carries the same pole, which
cancels the zero of the filter impedance at 1/(R3 C3). A test checks the
phase lost while the gate settles from 50 mV below vtune, and the linear
model's gate transfer at its corner. In lock_tt at revision be9bf58 the model
matches the schematic's first cycles within 1.5 ps, meets the row with 17.3%,
and the fit of its pump current finds 0.97 of the measured gain (rms
difference 2.24 ps, bandwidth 3.63 MHz fitted against 3.72 MHz).

The pole also raises the linear model's peaking by 0.04 to 0.05 dB. Bench
model at revision be9bf58 gives the rows below, all met, with fast peaking
0.03 dB inside its limit.

.. list-table:: Bench model at revision be9bf58 (model, from the schematic's parameters)
   :header-rows: 1

   * - Row
     - typ
     - slow
     - fast
     - Limit
   * - bandwidth_low (MHz)
     - 2.80
     - 2.19
     - 2.99
     - at least 2
   * - bandwidth_high (MHz)
     - 3.72
     - 3.27
     - 3.46
     - at most 4
   * - peaking (dB)
     - 1.34
     - 1.34
     - 1.47
     - at most 1.5
   * - lock_time (us)
     - 17.03
     - 17.03
     - 17.03
     - at most 20
   * - parameter_drift
     - 0
     - 0
     - 0
     - at most 1
   * - start_state (MHz)
     - +0.09
     - +0.28
     - -0.26
     - within 0.5
   * - table_offset (MHz)
     - -0.46
     - -0.21
     - -0.67
     - within 1

Bench loop compares the model with settling runs whose behavioural
oscillator is driven by vtune itself. It was rerun at fast, the corner with
the largest model_frequency_step, at revision be9bf58 and meets every row:
model_phase_step 0.0% (96.0 ns both) and model_frequency_step 6.8% (peak
31.82 ps against the model's 33.61 ps, half-peak time 32.76 ns against
34.99 ns). At typ and slow it was not rerun. The present model against the
settling traces saved by the clean-clone run of revision e64780f gives 0.0%
and 1.1% at typ and 5.9% and 0.6% at slow.

Attempt 3: a charge share that depends on the pulse width
---------------------------------------------------------

The share is measured with 60 ps pulses, while the step starts near 100 ps.
Scratch copies of the share deck of the saved run (pump, detector, filter,
varactor and monitor, started at 0.636 V) were run with 20 ps and 100 ps
blocks and read with the bench's own measurement.

.. list-table::
   :header-rows: 1

   * - Pulse width (ps)
     - 20
     - 60
     - 100
   * - Share of the pump's charge on the filter
     - 0.950
     - 0.948
     - 0.928

The share falls by 2% from 60 to 100 ps. The model run with the share read
at the last cycle's error gave 17.65% against the saved run, slightly worse,
because only the first six cycles carry pulses above 60 ps. The change was not
kept, and the model keeps one share at the start vtune.

What remains
------------

A replay deck (scratch, not in the repository) drove the detector, pump,
filter, varactor and monitor with the transistor loop's own reference and
feedback edges for 60 cycles at a 4 ps step, the varactor's tank nodes driven
by a 5 GHz sine of the tank's swing (0.36 V on each side about 1.17 V). The
model's filter, fed the same edges, follows the replay's C1 within 0.1 mV over
the first 40 cycles, so the pump, its share and offset, C2 and the gate
branch are described well enough. The second filter node, the divider delay
and the detector's reset pulse were not changed for that reason.

Two effects of the whole-loop deck are left.

- The oscillator drifts after the deck starts. In the search runs its
  frequency rises by about 0.17 MHz from 6 to 27 ns, and the search's
  window of 15 to 30 ns sets the model's start offset. From cycle 30 on,
  the real oscillator runs 0.13 MHz faster than the tuning table with that
  offset predicts from the loop's own vtune. The start state restores the
  banks' switch nodes and vbank, while the varactor's bias nodes and the
  rest of the oscillator start from the operating point. Fed to the model's
  frequency offset input, a drift read from the loop's trace brings the
  figure to 11.4%. That drift comes from the trace, so it only sizes the
  effect and is not part of the model.
- From cycle 6 on, the loop's vtune rises above the replay's by about
  0.04 mV a cycle, as if about 200 nA more reached the filter. Through the
  model's oscillator that adds about 3.9 ps of phase between cycles 18 and
  32, which is the size of the gap at the peak. The replay lacks the supply
  through the package, the bias shared with the oscillator and the tank's
  common-mode ripple (about 0.9 mV at 10 GHz on the loop's vtune), and which
  of them carries the current was not found.

The row is met at revision be9bf58 with 17.3%.

On the extracted banks
----------------------

With the tank banks simulated from their extracted layout, the whole
clean-clone run of revision e5631f4 read 20.03% (peak -23.72 ps against the
model's -18.97 ps). The first effect above was the cause: the tail gate of
the core, behind 5 kohm and 2 pF, is lifted about 2 mV by the start-up and
takes some 40 ns to return, so the search window read the oscillator before
it had reached its running frequency. The start state now sets the tail gate
at the level that two onset runs find, and every short deck is read from 10
to 14 ns. A lock_tt run at revision cb009db (``signoff sim signoff/txpll.toml
lock_tt --corner typ``, extracted banks) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - e5631f4
     - cb009db
   * - model.model_error_pct
     - 20.03
     - 16.23
   * - peak after the first crossing, transistors and model (ps)
     - -23.72 and -18.97
     - -22.47 and -18.82
   * - half-peak time, transistors and model (ns)
     - 138.3 and 142.4
     - 139.7 and 146.0
   * - fitted pump scale, rms misfit (ps)
     - 0.996, 2.7
     - 1.022, 2.04
   * - settled error, transistors and model (ps)
     - -5.92 and -3.89
     - -5.71 and -3.98

The second effect, the settled error about 1.7 ps larger on transistors, is
still open.

With C1 at 60 pF
----------------

The clean-clone run of revision 5d44205, with the loop filter's C1 doubled
and C2's MIM at 1.2 pF (Design notes, "Peaking at ff and 125 C"), reads 21.72%:
peak -18.72 ps on transistors against -14.65 ps in the model, half-peak time
145.6 against 152.2 ns, fitted pump scale 1.036, rms misfit 2.42 ps. The
difference of about 4 ps at the peak is the one seen before; the larger C1
damps both loops, so the peak is smaller and the difference a larger share of
it. The row was missed until the model took the whole chip's offset (below).

Read from that run's saved trace and parameters (the model reruns in
seconds), cycle by cycle from the 99.5 ps start: the transistor loop's error
falls faster from the first cycles (92.0 against 96.3 ps after 3 cycles,
58.4 against 65.7 ps after 9, 21.2 against 29.0 ps after 15), crosses zero
about 2 cycles earlier and then runs 2 to 7 ps beyond the model. Rerun on the
same trace, the model reads 11.2% with C2 raised by a fifth, 8.5% with C3
raised by half, 19.5% with the pump's charge share at 1, and 18.1% with C1
lowered by a tenth. A hand run of bench model's oscillator deck at typ
(code 14, vtune 0.6185 V with 5 mV at 20 MHz) read 0.973 pF into vtune with
the tank swinging, against 0.982 pF into a second varactor with its tank
nodes at vdd, so the oscillating varactor does not add the capacitance that
the C2 and C3 reruns stand for. With the model's pump current scaled by 1.036 (the scale fitted to the
trace), 1.08 and 1.15 it reads 19.0%, 15.7% and 10.3%. A lead not yet run:
the pump's charge for pulses near 100 ps, where the share deck uses 60 ps,
since the transistor loop gains on the model while its errors are largest.

The whole chip's static offset
------------------------------

Hand runs of 40 ns (scratch decks, not in the repository) from the loop run's
start of revision 5d44205 at typ, the whole chip on the schematic with the
extracted banks:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - vtune held at 0.61846 V by a source through 1 ohm; detector off, with
       ref 99.5 ps ahead of fb, and in step
     - 4999.961, 4999.964 and 4999.963 MHz over 10 to 38 ns, so the pump's
       pulses do not pull the oscillator through the bias or the supply
   * - the same, charge into the holding source per cycle
     - 26.7 fC at 99.5 ps, 0.6 fC in step
   * - vtune on its filter, the pump's output through an ammeter, ref 99.5 ps
       ahead of fb and ref in step
     - 23.4 to 23.7 fC at 95 to 97.5 ps (the model: 24.2 fC at 97.5 ps), and
       0.42 to 0.53 fC at -1.5 ps, where the detector deck's offset
       (-1.50 ps) gives none

The charge in step, about 80 nA, flows through R and holds vtune about 1.3 mV
above c1, so the oscillator runs about 0.16 MHz faster than the model while
the loop pulls in. Read against the trace of the loop run, the oscillator's
offset from the tuning table behind a 3 ns gate lag is about -0.16 MHz in the
first 50 ns and -0.27 MHz once settled, where the model holds the search's
-0.31 MHz. This is the current that the replay above lacked ("What
remains": about 200 nA more reaching the filter from cycle 6 on).

Rerun on the saved trace of revision 5d44205, the model reads:

==========================================  ===============
Change of the model                         model_error_pct
==========================================  ===============
none                                        21.72
40, 78 and 110 nA more into vtune           15.31, 9.22, 4.09
detector offset -3.24, -3.59 and -3.75 ps   11.08, 8.94, 7.96
==========================================  ===============

lock_tt now measures the offset on the whole chip in step and gives it to the
model (lock_tt, "Model from the same start"). ``signoff sim
signoff/txpll.toml lock_tt --corner typ`` on the code of revision 4b8508b
reads an offset of -3.59 ps, model_error_pct 8.91 (peak -18.72 ps against
-17.05 ps, half-peak time 145.6 against 149.0 ns), fitted pump scale 1.024
with 0.56 ps rms, and a static difference of -0.04 ps against -1.75 ps
before. The clean-clone CI run of revision efc557b read the same figures.
The row is met. Why the whole chip leaves more charge in step than
the detector deck was not found.
