Oscillator
==========

The oscillator is a class-F2 LC oscillator: an NMOS cross-coupled pair on a
centre-tapped coil whose centre tap reaches vdd through a second coil. The
two coils give the tank a differential resonance at the carrier and a
common-mode resonance near twice the carrier, which shapes the drain current
and raises the drain minimum (Second-Harmonic Resonance in the Differential LC
Oscillator, sections 3.1.2 and 3.2). A differential bank and a common-mode bank
of cap_cmim step together on one 5-bit code, so that the second resonance
follows every band, and a MOS varactor tunes finely.

The assembly ``vco`` (circuits/vco.spice) joins six cells. It is a level above
the cells and is included by the decks.

.. list-table:: Assembly and cell ports
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - vco
     - vdd vss outp outn vtune ib pd vbank b0 b1 b2 b3 b4
   * - vco_core
     - vdd vss outp outn ib pd
   * - tank_banks (drawn, doc/blocks/tank_banks.rst)
     - outp outn vdd vss vbank b0 b1 b2 b3 b4
   * - varactor
     - outp outn vtune vdd vss
   * - coil_diff
     - outp outn ct vss
   * - coil_cm
     - ct vdd vss
   * - cm_decap
     - vdd vss

The varactor has a vdd port ahead of vss, which feeds its gate-bias divider.
outp and outn are the tank and are loaded at the top level by the inputs of
cml_div2 and cml_buffer.

Tank
----

The differential coil has halves of Lh = 0.333 nH coupled with k = 0.5
(Ld = 2 Lh (1 + k) = 1.0 nH) and the common-mode coil has Lcm = 0.15 nH, so
the common mode sees L_CM = Lh (1 - k) / 2 + Lcm = 0.233 nH. With a floating
capacitance C_dm and a capacitance C_cm from each drain to ground,

.. math::

   f_{dm} = \frac{1}{2 \pi \sqrt{L_d (C_{dm} + C_{cm}/2)}}, \qquad
   f_{cm} = \frac{1}{2 \pi \sqrt{2 L_{CM} C_{cm}}}

which are equations 3.7 and 3.8 of the reference with the second coil added.
The coils are pi models of ideal elements because the PDK has no inductor
model. The series resistances give Q = 11 at 25 C (differential coil at
5 GHz, common-mode coil at 10 GHz) and carry a temperature coefficient of
1e-3 per kelvin, written relative to the simulator's nominal 27 C. Each coil
end has a shunt capacitance to vss (10 fF on the differential coil, 5 fF on
the common-mode coil).

The 10 GHz common-mode current returns from the supply end of coil_cm to the
banks' ground. cm_decap (eight 6.25 pF cap_cmim, 50 pF in all) closes that
loop on chip. At 10 GHz its reactance is -0.32 ohm, which takes about 5 pH
off L_CM, and the supply connection (0.5 nH) is then out of the
common-mode tank.

Core
----

The pair is 2 x 100 um / 0.13 um. The tail is 64 unit devices of
2 um / 0.5 um mirrored from ib, about 3.6 mA at typical. The tail gate is fed
through 5 kohm of rppd and decoupled by 2 pF, and pd high pulls it to vss.

ib comes from the bias block's ib_vco output, which is a ptat current and
not the bandgap unit of the other blocks. It is copied from the bipolar
branch of the bandgap core (two npn13G2 beside xq1 and a pmos mirror of
three), so it is 55 uA at typical, 60 uA at slow and 52 uA at fast (bias
bench at revision e8e0baf, each corner at its own supply). A unit that follows the
bandgap falls to 44.4 uA at slow, where the pair's transconductance is also
lowest, and rises to 56.7 uA at fast, where the amplitude is highest. With
the ptat unit the oscillator draws 3.62, 3.83 and 3.54 mA at typical, slow
and fast (osc), so the start-up margin holds at 125 C and the amplitude stays
below 0.8 V at -40 C with one pair size. A wider pair alone gains little,
because at 0.13 um it runs near velocity saturation (twice the width raised
the margin by 1.25 times). Amplitude control was not needed.

Banks
-----

Both banks switch on the same bit lines. A bit high adds capacitance, so
code 0 is the highest band.

.. list-table:: Bank units (one unit is the LSB, bit n repeats it 2^n times)
   :header-rows: 1

   * - Bank
     - Unit
     - Switch
   * - differential
     - two cap_cmim 4.14 x 4.14 um (26.4 fF), floating from each drain to
       its switch node
     - 12 um / 0.13 um a unit between the two switch nodes, plus one
       pull-down of 0.15 um / 1 um and one pmos keeper of 0.15 um / 0.5 um on
       each node, both gated by the bit
   * - common mode
     - cap_cmim 2.08 x 2.08 um (6.8 fF) from each drain
     - 5 um / 0.13 um a unit from the switch node to vss, plus one pmos
       keeper of 0.15 um / 0.5 um
   * - fixed
     - 17.66 x 17.66 um floating, 7.23 x 7.23 um from each drain to vss
     - none

Every switch node has a DC path in both states. While its bit is on it is
pulled to vss by the switch or the pull-down. While the bit is off a pmos
keeper, its gate on the bit, its source on vbank and its well on vdd, holds
the node near vbank, which the bias block sets at 0.7 vdd on its own 5 pF
cap_cmim. A node left floating is pumped by the swing through the off
devices and creeps for microseconds, which drifts the oscillator by about
2 MHz/us and leaves a standing phase error in lock (design notes, "Bank
switch nodes drifting after the oscillator starts"). While oscillating the
off nodes run 60 to 75 mV below vbank with about 0.28 V of swing, settling
with a time constant of about 85 ns at typical and 130 ns at slow, and vbank
falls from its operating point of 0.84 V to about 0.82 V at typical. The
keepers lower the off capacitance, which raised every band by about 20 MHz.

The switch nodes carry no bias resistor. With one rppd of 50 kohm a node for
each bit (0.5 um x 96 um), the LSB step came out 12% small and the step at the
MSB carry 48% large, because the resistor's own capacitance does not scale
with the bit weight. Note that the channel of an on differential switch adds
about 2 fF of common-mode capacitance for each unit, so the common-mode bank
is smaller than its 6.4 fF share would suggest.

No gate in the banks sees more than vdd plus the switch-node ripple. The
largest is 1.30 V at fast (oxide_bank_v).

Varactor
--------

The varactor has two slices whose large-signal transitions are centred about
0.35 V apart, so that their sum gives a nearly even gain across the window.
Each slice has its channels on a node of its own, and both sides couple to
the tank through cap_cmim.

.. list-table:: Varactor slices
   :header-rows: 1

   * - Slice
     - Devices
     - Channel node
     - Gate bias
     - Coupling
     - Steepest near vtune
   * - lower
     - sg13_lv_nmos rfmode=1, 2 x 22 um / 0.25 um
     - com, fed from vtune through 2 kohm
     - vb = 0.63 vdd from a 150 kohm divider with 10 pF, 10 kohm to each gate
     - 260 fF a side
     - 0.4 V
   * - upper
     - sg13_lv_pmos rfmode=1, 2 x 26 um / 0.25 um, well on its channel
     - vc, fed from vdd through 10 kohm
     - vtune, 5 kohm to each gate
     - 400 fF a side
     - 0.75 V

.. code-block:: text

   outp ──┤├── ga ──┬── xvap (nmos) ── com ──2k── vtune        vb = 0.63 vdd
          260f      └─10k── vb                                  (56k / 94k, 10 pF)
   outn ──┤├── gb ──┬── xvan (nmos) ── com
          260f      └─10k── vb

   outp ──┤├── gc ──┬── xvbp (pmos) ── vc ──10k── vdd
          400f      └─5k── vtune                  vc ── xcl1 (diode) ── ncl ── xcl2 (gate vtune) ── vss
   outn ──┤├── gd ──┬── xvbn (pmos) ── vc
          400f      └─5k── vtune

The lower slice works as before: its capacitance falls as vtune rises
towards vb less the threshold. An nmos slice cannot be centred near 0.75 V,
because its gate would need about 1.2 V and its oxide would see that plus the
gate swing with vtune at 0 V. The upper slice has its gate on vtune and its
channel and well near vdd, so it inverts as vtune falls below vdd less its
threshold, with no body effect. The 5 kohm gate resistors with the coupling
capacitor and the gate put a pole at 64 to 69 MHz in this slice's share of
the gain. The slice has 26 fingers because with the keepers 25 gave
99.5 MHz/V at the top of the window on code 9 at slow.

With vtune at 0 V the upper slice's oxide would see vdd plus the gate swing.
Two pmos diodes (20 um / 0.13 um) from vc to a pmos follower whose gate is
vtune pull vc down to about vtune + 0.9 V, which keeps the oxide below 1.32 V.
From vtune 0.6 V up, where the upper slice tunes, vc stays within 25 mV of
vdd. Near 0.35 V the clamp already pulls vc 80 to 130 mV down, where the
upper slice is almost fully inverted and adds little gain. Since only gates
touch vtune, the varactor draws at most 0.54 nA from the loop filter over the
window at every corner (varactor bench). The channel nodes
are fed through resistors so that the slices load the differential mode only.

Operation
---------

The preset code is 14, the same as the preset of the whole loop. At typical
code 14 reaches 5.000 GHz near vtune = 0.63 V. The band search and the loop
then keep vtune within the window of 0.35 to 0.85 V, where the gain of every
band that can lock stays within 100 to 135 MHz/V.

A transient starts at full amplitude within 1 ns from
``.ic v(xvco.outp)={vdd+0.025} v(xvco.outn)={vdd-0.025}`` (names as seen from
a deck that instantiates the assembly as xvco). The 50 mV imbalance sets
about 17 mA in the coil through the operating point, which is the energy of
one swing. A larger imbalance overshoots because that coil current grows with
it (0.4 V gave a first peak of 1.24 V).

Benches
-------

Every oscillator bench feeds vdd through 0.5 nH and 0.2 ohm and takes its
bias from the bias block, as at the top level: ib_vco for the core, ib_cml
for the divider input stage and ib_buf for the buffer. The tank is loaded by
the real input stages: one cml_div2 with 8 fF of wire a side to the tank and
10 fF on each output, and one cml_buffer with 90 fF on each output for the
serializer clock pins. In osc.sp the oscillator is fed through a 0 V source
of its own (vmeter), so that its current is read without the input stages.
The decks take vdd from the corner and define no vdd of their own.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Contents
   * - osc
     - assembly: start-up margin at every code, common-mode resonance at
       codes 0, 15 and 31, amplitude and frequency at vtune 0.6 V on every
       code, frequency and alignment at codes 0, 15 and 31 at both window
       edges, gain and amplitude across the window on every lock band, band
       step, oxide voltages
   * - tuning
     - assembly on the same loads: both ends of the tune window on all 32
       codes at every corner (band map, range and overlap), and at typical
       the tuning curves of codes 0, 7, 13, 14, 21 and 31 from 0.2 to 1.0 V
   * - tank
     - banks alone: capacitance per code (differential at 5 GHz, common mode
       at 10 GHz), LSB values, step ratio and Q
   * - varactor
     - varactor alone: small-signal differential capacitance from 0 to 1.2 V,
       the dc current drawn from vtune and the upper slice's channel level
       in the window, and the oxide voltage at 0.4 V a side with vtune at
       either rail

osc.sp runs in this order, because every ac run must come before the first
transient (see below):

#. Start-up margin at every code: the pair's small-signal negative
   conductance over the tank loss, from ac runs at the quiescent point with
   pd low and high.
#. Common-mode resonance f_cm at codes 0, 15 and 31: the frequency at which
   the common-mode impedance of the tank is real, with the core biased on.
#. A 7 ns transient at vtune 0.6 V on every code. The amplitude is the
   largest outp - outn from 4 to 7 ns, and the frequency comes from 10 zero
   crossings after 3 ns.
#. 10 ns transients at codes 0, 15 and 31 at both window edges, with the
   frequency from 24 zero crossings after 3.5 ns.
#. One settled run on every code that lies within 40 MHz of 5.000 GHz at
   0.6 V (the window adds about 30 MHz either side), which replaces that
   code's edge runs. vtune is held at 0.6 V for 800 ns and then steps to
   0.35, 0.45 ... 0.85 V for 20 ns each (source vstep, in series with
   vtune). The drift and each tune point are read from this run without a
   restart, as described below.
#. Code 0 with vtune at 0 V and at vdd, for the varactor oxide.

A lock band is a code whose frequency at 0.35 V is at most 5.000 GHz and at
0.85 V at least 5.000 GHz. The gain figures are the least and greatest slope
between adjacent points 0.1 V apart over all lock bands. The band step is the
largest frequency difference at 0.6 V between a lock band and either
neighbour, and window_over_step is 0.5 V times the least gain over that step.
The lock code is the lock band whose 5.000 GHz crossing lies nearest 0.6 V.
The alignment is f_cm / (2 f_dm) - 1 with f_dm from the transient at the same
code. With the core off (pd high), f_cm reads 2.0 to 2.9% higher at typical
(codes 31 and 0, from a hand run of the first design), because the pair's
capacitance falls with its tail off. The alignment was therefore centred
slightly below zero, so that it stays within 5% on either reading.

The settled run starts from the operating point and the kick like every
other run, and the off-bit switch nodes and vbank reach their running levels
in it (time constants up to about 140 ns at slow). Its samples are kept
from 600 ns on. The frequency of each window is a least-squares fit of the
period to every rising zero crossing of outp - outn in it, interpolated
from the samples, because meas keeps 7 digits of a time (0.1 ps at
800 ns). The drift is the frequency of the window from 720 to 800 ns less
that of the window from 620 to 700 ns, over the time between their mean
crossings. A tune point is read over the last 6.5 ns of its step (the
varactor's gate feed settles with about 2.4 ns) and its amplitude over the
last 6 ns. The figure drift_mhz_per_us is the largest magnitude of the
drift over the lock bands, and every candidate prints its own signed
drift (drift_c13_mhz_per_us, for example) and its six tune points.

Frequencies are read with trap integration at a 4 ps step. They are
therefore about 0.13% low, and frequencies are only compared at the same
step. The amplitude floor over all codes is read 7 ns after the start-up
kick, so a band that starts slowly reads low there.

Oxide voltages are the largest values from 2 ns on. The NQS varactor model
starts every transient with a spike of its own in the first time step
(1.38 V on the gate in 45 fs at typical), which is left out. The pair and
bank oxides are taken over every transient, the varactor oxide over the
window runs and the two rail runs.

osc.sp sets ``.options chgtol=1e-16``. With the default, the NQS varactor
model collapsed the time step in the first cycle at fast. The frequency was
unchanged (5.21468 against 5.21466 GHz).

After a transient, ngspice returned a wrong operating point for the assembly
(outp at -0.94 V in place of 1.19 V), and it did so only with the coupled
coil's K element in place. Any deck that runs an operating point or ac
analysis after a transient on this assembly must run it first. The deck
drops each transient once its figures are taken, so that memory stays flat
over its 60 or so runs.

Tuning bench
------------

The tuning bench (benches/tuning.py, a command bench on the deck builders of
benches/decks.py) gives the band map, the range and the overlap at every
corner, on the loads of osc and the bias block. Three long runs of 400 ns at
vtune 0.6 V, on codes 0, 15 and 30, settle the off-bit switch nodes, vbank and
the tail gate, and each is followed by the two onset runs of the start state
("Whole-loop lock at typical", Procedure). Every code then runs short
decks from the long run nearest to it (codes 0 to 7 from code 0, 8 to 22 from
code 15 and 23 to 31 from code 30), one run at 0.35 V and one at 0.85 V, each
read from 10 to 14 ns like every short deck of bench model. A node of a bit
that was on in the long run takes the mean level of that run's nodes of its
kind. At typical the codes 0, 7, 13, 14, 21 and 31 also run at 0.2, 0.3, 0.4,
0.5, 0.6, 0.7, 0.8, 0.9 and 1.0 V, which gives the tuning curves of the
datasheet plot.

Two figures hold the start. start_check_mhz is the worst difference between a
short deck at a long run's own code and vtune and that run's late frequency
(row tuning_start_state, within 0.5 MHz, the bound of the start state in bench
model). start_reach_mhz is the same difference on a code 15 codes from the
long run that starts it (code 15 from code 0, 0 from 15 and 30 from 15), more
than twice as far as any code of the band map lies from its start (row
tuning_start_reach, within 2 MHz, which cannot carry a range row across its
limit). The decks run as up to three ngspice children at once
(TUNING_PARALLEL sets fewer). The bench writes band_map.csv (every code at
0.35 and 0.85 V) and, at typical, tuning_curves.csv in its run folder.

.. list-table:: Figures of the tuning bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - fmin_ghz, fmax_ghz
     - lowest and highest frequency of the band map
   * - overlap_mhz, overlap_code
     - least overlap of adjacent codes (below), and the lower code of that
       pair
   * - lock_bands, lock_code_low, lock_code_high
     - number and range of the codes whose span holds 5.000 GHz
   * - start_check_mhz, start_reach_mhz
     - start checks, above
   * - long_drift_mhz_per_us
     - the largest frequency drift of the three long runs over their last
       40 ns
   * - cpu_total_s, wall_s
     - CPU time of every run and wall time of the bench

The span of a code is the range between its frequencies at 0.35 and 0.85 V.
The overlap of two adjacent codes is the lower of their two upper
frequencies less the higher of their two lower frequencies, so a gap between
them gives a negative overlap. Only the pairs whose joint span reaches into
4.90 to 5.10 GHz count, and overlap_mhz is the least overlap of those pairs.

Results
-------

All figures come from the schematic (nothing is extracted yet). The
oscillator figures are from ``signoff sim signoff/txpll.toml osc`` at each
corner on revision 1cd3f91, with the bias block and the real divider and
buffer input stages on the tank. The lock bands are read in their settled
runs. The 32-code scan and the window edges of codes 0, 15 and 31 still
start from the operating point, where the off-bit switch nodes sit near
vbank and not 60 to 75 mV lower, so those frequencies read a few tenths of
a megahertz high. The band step also comes from the scan. The banks alone are from
``signoff sim signoff/txpll.toml tank --corner typ`` at revision 2438b47, and
the varactor alone from ``signoff sim signoff/txpll.toml varactor`` at
revision e8e0baf (before the pmos slice grew from 25 to 27 fingers).

.. list-table:: Oscillator (osc, revision 1cd3f91)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - f at code 0, vtune 0.35 / 0.85 V (GHz)
     - 5.466 / 5.542
     - 5.314 / 5.382
     - 5.612 / 5.694
     -
   * - f at code 15, vtune 0.35 / 0.85 V (GHz)
     - 4.936 / 4.996
     - 4.767 / 4.821
     - 5.107 / 5.171
     -
   * - f at code 31, vtune 0.35 / 0.85 V (GHz)
     - 4.497 / 4.544
     - 4.323 / 4.364
     - 4.681 / 4.731
     -
   * - lock bands (codes that reach 5.000 GHz in the window)
     - 2
     - 2
     - 2
     -
   * - lock code and its vtune at 5.000 GHz (V)
     - 14, 0.634
     - 9, 0.635
     - 20, 0.709
     -
   * - gain over the window on the lock bands (MHz/V)
     - 112.5 to 131.0
     - 109.3 to 126.5
     - 107.8 to 128.2
     - 100 to 135
   * - largest band step next to a lock band (MHz)
     - 32.7
     - 41.5
     - 30.0
     -
   * - window at the least gain over that step
     - 1.72
     - 1.32
     - 1.80
     - at least 1.1
   * - start-up margin at code 0 / code 31
     - 2.98 / 2.02
     - 2.46 / 1.58
     - 3.45 / 2.45
     - at least 1.5
   * - least start-up margin on the lock bands
     - 2.44
     - 2.10
     - 2.71
     - at least 2
   * - amplitude on the lock bands over the window (V peak differential)
     - 0.692 to 0.715
     - 0.680 to 0.706
     - 0.705 to 0.726
     - 0.5 to 0.8
   * - least amplitude over all codes at vtune 0.6 V (V)
     - 0.559
     - 0.476
     - 0.642
     - at least 0.3
   * - largest amplitude over every run (V)
     - 0.878
     - 0.834
     - 0.918
     -
   * - oscillator supply current at the lock code (mA)
     - 3.65
     - 3.89
     - 3.59
     - 4.0 at typical
   * - alignment over codes 0, 15, 31 and both window edges (%)
     - -2.02 to +2.64
     - -1.29 to +2.37
     - -2.81 to +2.86
     - within 5
   * - oxide, pair (V)
     - 0.93
     - 0.92
     - 0.96
     - at most 1.32
   * - oxide, varactor, window and vtune at 0 V and vdd (V)
     - 1.23
     - 1.19
     - 1.22
     - at most 1.32
   * - oxide, outer bank switches (V)
     - 1.24
     - 1.18
     - 1.30
     - at most 1.32
   * - drift on the lock bands after 800 ns, largest magnitude (MHz/us)
     - 0.0027
     - 0.0440
     - 0.0022
     - at most 0.1

Before the settled runs (revision e64780f, every run from the operating
point) the greatest gain at typical was 134.6 MHz/V, 0.4% inside its limit,
since the pmos slice grew to 27 fingers for the loop bandwidth at the top of
the window at slow (Design notes, "Pump charge share at the ends of the tune
window"). The settled runs read it lower (131.0 MHz/V), and the comparison
below shows that the steps of the settled run compress the tune points by
up to 2.6% of a slope, so that figure is optimistic by about that much. The alignment now spans
about 4.6% from code 31 to code 0 at every corner, against about 2% before
the keepers, because the keepers lower the common-mode bank's off
capacitance more than the differential bank's, so the step ratio of the banks
no longer matches the coils. It is centred and stays within 5%; the step
ratio is set again with the drawn banks. The supply current is the
oscillator's alone and includes the 8 uA of the lower slice's gate-bias
divider.

The settled run was checked once against separate short decks. A long
oscillator-only run of 800 ns at vtune 0.6 V on code 13 (bench model's
deck builders, typical, revision 1cd3f91, schematic, outside the
repository) recorded the switch-node and vbank levels, and six 10 ns decks
started from them by .ic, each read as the edge runs of osc are read.

.. list-table:: Settled run against short decks (typ, code 13)
   :header-rows: 1

   * - vtune (V)
     - Settled run (MHz)
     - Short deck (MHz)
     - Difference (MHz)
   * - 0.35
     - 4998.18
     - 4997.88
     - +0.30
   * - 0.45
     - 5009.58
     - 5009.41
     - +0.17
   * - 0.55
     - 5021.70
     - 5021.64
     - +0.06
   * - 0.65
     - 5034.80
     - 5035.09
     - -0.29
   * - 0.75
     - 5047.51
     - 5048.02
     - -0.51
   * - 0.85
     - 5059.75
     - 5060.09
     - -0.34

Every point agrees within 0.51 MHz, but the differences follow vtune, so
the slopes differ by up to 3.5 MHz/V (131.0 against 134.5 MHz/V between
0.55 and 0.65 V). The settled run reads each step 13.5 ns after it, and a
part of the varactor's response is slower than that. The gain rows are
therefore read with about 3% less margin than they show. Steps of 40 ns in
place of 20 ns (osc bench at typ, slow and fast on a scratch copy of revision
1cd3f91, schematic) moved the greatest gain only from 131.0 to 131.2 MHz/V
and the least from 107.8 to 107.9 MHz/V, so the difference is not the
varactor settling within a step, and its cause is open. The bench keeps the
20 ns steps.

The band map below comes from ``signoff sim signoff/txpll.toml tuning`` at
revision d6237af, on the schematic with the tank banks from their extracted
layout: slow in one run with three children, typ and fast in another with two
children each, beside other simulations. The datasheet plot band_map.png draws it.

.. list-table:: Band map (tuning, extracted banks)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - lowest frequency, code 31 at 0.35 V (GHz)
     - 4.5424
     - 4.3731
     - 4.7188
     - at most 4.90
   * - highest frequency, code 0 at 0.85 V (GHz)
     - 5.4788
     - 5.3327
     - 5.6159
     - at least 5.10
   * - least overlap in 4.90 to 5.10 GHz, and its codes (MHz)
     - 28.6 (15 and 16)
     - 25.2 (12 and 13)
     - 31.2 (25 and 26)
     - at least 1
   * - lock codes
     - 13 and 14
     - 8 and 9
     - 19 to 21
     -
   * - start_check_mhz
     - +0.077
     - +0.103
     - +0.070
     - within 0.5
   * - start_reach_mhz
     - +0.499
     - +0.745
     - +0.365
     - within 2
   * - long_drift_mhz_per_us
     - -0.37
     - -0.89
     - -0.19
     -
   * - CPU of all runs (s), and wall time (s)
     - 1,864 and 1,067
     - 1,484 and 547
     - 1,415 and 837
     -

The largest reach difference is code 0 started from the long run of code 15
at slow. The long run on code 0 at slow still drifts by -0.89 MHz/us over its
last 40 ns, which with the keepers' time constant of about 140 ns there leaves
it some 0.1 MHz above its settled frequency. One settled run on every code,
the bench's first form, measured about 8,000 CPU-s a corner on the schematic
banks, so three long runs serve every code here.

.. list-table:: Banks alone (tank, typ, revision 2438b47, keepers in)
   :header-rows: 1

   * - Figure
     - Value
   * - C_dm at code 0 / 31 (fF)
     - 471.7 / 745.9
   * - C_cm at code 0 / 31 (fF a side)
     - 302.0 / 559.5
   * - LSB, differential / common mode (fF)
     - 8.84 / 8.30
   * - step ratio, mean (least and greatest single step)
     - 1.07 (1.04 to 1.14)
   * - Q at 5 GHz, differential, code 0 / 31
     - 373 / 83
   * - Q at 10 GHz, common mode, code 0 / 31
     - 173 / 38

The keepers lowered the common-mode bank's off capacitance (C_cm at code 0
from 331.9 to 302.0 fF), which raised its step and brought the mean step
ratio from 1.21 to 1.07, further from the 1.37 of the ideal tank; this is
why the alignment now spans more between codes 0 and 31. The keeper's
channel on each off node also lowers the banks' Q at code 0 from 1542 to
373 (differential) and from 565 to 173 (common mode), still far above the
coils' Q of 11. The fixed floating capacitor is now 17.66 um square.

At typical, f_cm at code 0 is 10.86 GHz (osc, typ). With the nominal L_CM
this is 461 fF from each drain to ground at the top band, 4 fF above the
plan's 457 fF. The alignment rows at code 0 are the requirement and hold at
every corner.

.. list-table:: Varactor alone (varactor)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - C_dm at vtune 0 / 0.35 / 0.6 / 0.85 / 1.2 V (fF)
     - 74.2 / 63.3 / 52.8 / 36.8 / 29.3
     - 72.1 / 58.9 / 49.7 / 33.4 / 28.3
     - 75.5 / 69.7 / 55.0 / 46.8 / 30.3
   * - C_cm at 10 GHz, vtune 0.6 V (fF a side)
     - 9.3
     - 9.2
     - 9.5
   * - upper slice channel vc at vtune 0.35 / 0.6 / 0.85 V (V)
     - 1.115 / 1.191 / 1.200
     - 1.063 / 1.129 / 1.139
     - 1.127 / 1.239 / 1.259
   * - largest dc current from vtune, 0.35 to 0.85 V (nA)
     - 0.23
     - 0.06
     - 0.54
   * - oxide at 0.4 V a side, vtune 0 V and vdd (V)
     - 1.21
     - 1.18
     - 1.19

The varactor capacitances are small-signal values at the quiescent point. In
the oscillator the swing spreads each slice's transition over several
hundred millivolts, and the gain from osc is the figure to use. The varactor
bench, like osc, now takes vdd from the corner.

Open items
----------

Phase noise has not been estimated. The lower slice's gate-bias divider and
10 kohm gate resistors, and the upper slice's 10 kohm channel feed, add noise
on the varactor in common, which modulates the frequency like vtune itself.
The osc bench takes about 24 minutes of one core at typical and at slow and 26 at fast
on a loaded machine (``minutes = 60``), most of it in the three settled runs of
920 ns. The tune points of the settled run read the slopes up to 2.6% low
against separate short decks (Results).
