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
and fast (the former osc bench), so the start-up margin holds at 125 C and the amplitude stays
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
the node near vbank, which the bias block sets at 0.685 vdd on its own 5 pF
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
A diode-connected pmos (xcl1, 20 um / 0.13 um) from vc into a pmos source
follower of the same size (xcl2) whose gate is vtune pulls vc down to about
vtune + 0.9 V, which keeps the oxide below 1.32 V.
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
serializer clock pins. The decks take vdd from the corner and define no vdd
of their own. The band bits are ideal sources, as in every deck of the
project.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Contents
   * - tuning
     - assembly: start-up margin, common-mode resonance, amplitude and
       oxide over every code, band map near the band with range and
       overlap, alignment, gain and amplitude across the window on the lock
       bands, drift, the two band steps, start checks
   * - tuning_curves
     - the same runs with the whole band map at each corner and, at
       typical, the tuning curves of codes 0, 7, 13, 14, 21 and 31 from 0.2
       to 1.0 V, for the datasheet plots (``make curves``); no row reads it
   * - tank
     - banks alone: capacitance per code (differential at 5 GHz, common mode
       at 10 GHz), LSB values, step ratio and Q
   * - varactor
     - varactor alone: small-signal differential capacitance from 0 to 1.2 V,
       the dc current drawn from vtune and the upper slice's channel level
       in the window, and the oxide voltage at 0.4 V a side with vtune at
       either rail

Tuning bench
------------

benches/tuning.py is a command bench. It writes plain decks for the
oscillator assembly (benches/oscillator.py and the deck builders of
benches/decks.py), runs them as up to three ngspice children at once
(TUNING_PARALLEL sets fewer) and reads their wrdata files in Python. A run
is queued as soon as the runs it starts from have ended.

.. list-table:: Runs of the tuning bench at each corner
   :header-rows: 1

   * - Run
     - Start
     - Contents
   * - ac
     - operating point
     - start-up margin at every code, pd low and high; common-mode
       resonance at codes 0, 15 and 31
   * - scan0, scan1
     - operating point and the kick
     - 7 ns at vtune 0.6 V on every code; code 0 for 6 ns with vtune at
       0 V and at vdd
   * - bit4
     - operating point and the kick
     - code 0 to 300 ns, then bits 0 to 3 on and code 15 to 500 ns, then
       code 16 to 650 ns
   * - lock
     - operating point and the kick
     - the lock code (the code nearest 5.000 GHz in the scan) to 800 ns,
       then its neighbour nearer 5.000 GHz to 950 ns
   * - plateausN
     - state of the lock code
     - every candidate: 14 ns at 0.6 V, then the six tune points
   * - driftN
     - state of the lock code
     - the lock code's neighbour, and every other lock band: 400 ns at
       0.6 V
   * - codeN
     - nearest state
     - band map: 0.35 V and 0.85 V, read from 10 to 14 ns
   * - checks, onsets
     - a state
     - start checks and the onset runs of each state

Runs from the operating point start with the 25 mV kick on the tank. The
ac runs stand in a deck of their own, because an operating point after a
transient of this assembly has come out wrong (below).

Every state is recorded over the 40 ns before a run's step or end (code 15
at 460 to 500 ns in bit4, the lock code at 760 to 800 ns in lock), as the
levels of the off-bit switch nodes, vbank and the tail gate averaged over
whole tank cycles. A run from a state sets those nodes by .ic with the kick.
Two onset runs of 14 ns find each start offset on the line through them
("Whole-loop lock at typical", Procedure): the tail gate's, and that of
every off-bit node whose average over 10 to 14 ns follows its start (bits 2
to 4 in practice). The nodes of bits 0 and 1 settle within that window
whatever their start and keep the first guess, in which each node moves with
its tank side by the kick. A node of a bit that is on in the state's code
takes the mean level of the recorded nodes of its kind. A run from a state
then continues the recorded run without a visible step (Results).

Candidates are the codes within 40 MHz of 5.000 GHz in the scan at 0.6 V.
A lock band is a candidate whose tune point at 0.35 V lies at most at
5.000 GHz and at 0.85 V at least at 5.000 GHz. The six tune points are
plateaus of 20 ns at 0.35, 0.45 ... 0.85 V, each read over its last 6.5 ns
for the frequency (a least-squares fit of the period to every rising zero
crossing of outp - outn, interpolated between samples) and over its last
6 ns for the amplitude. The gain figures are the least and greatest slope
between adjacent tune points over the lock bands. The band step is the
largest difference in the scan between a lock band and either neighbour,
and window_over_step is 0.5 V times the least gain over that step. The lock
code of the figures is the lock band whose 5.000 GHz crossing lies nearest
0.6 V.

The drift is the frequency change between two windows of 80 ns whose ends
lie 100 ns apart: 620 to 700 ns and 720 to 800 ns after the kick in lock,
and 220 to 300 ns and 320 to 400 ns after the start in driftN. The figure
drift_mhz_per_us is the largest magnitude over the lock bands, and each run
prints its own signed drift (drift_c9_mhz_per_us, for example).

The band map holds codes 0, 15 and 31 (range and alignment), every code
whose scan frequency lies within 60 MHz of 4.90 to 5.10 GHz, and then each
neighbour of a mapped code whose span reaches into that band, until no such
neighbour is missing. The scan must fall with the code, because the map
leaves out codes beyond its ends. Each code starts from the state of the
nearer of code 15 and the lock code. The span of a code is the range between
its frequencies at 0.35 and 0.85 V. The overlap of two adjacent codes is the
lower of their two upper frequencies less the higher of their two lower
frequencies, so a gap between them gives a negative overlap. Only the pairs
whose joint span reaches into 4.90 to 5.10 GHz count, and overlap_mhz is
the least overlap of those pairs. The alignment is f_cm / (2 f_dm) - 1 with
f_dm at the same code and window edge, from the tune points where the code
is a candidate and from the band map otherwise. With the core off (pd
high), f_cm reads 2.0 to 2.9% higher at typical (codes 31 and 0, from a hand
run of the first design), because the pair's capacitance falls with its tail
off. The alignment was therefore centred slightly below zero, so that it
stays within 5% on either reading.

The two band steps ramp the bit sources over 100 ps inside one continuing
transient: the lock code to its neighbour at 800 ns in lock, and code 15 to
code 16 at 500 ns in bit4, which turns bit 4 on and bits 0 to 3 off. Each
starts from the settled run of its first code. For each step the bench
prints the frequency over the 40 ns before it and over the last 40 ns of the
run (the late value), the least cycle peak of outp - outn from the step to
the end (the dip), and the time from the step until the frequency over
every five tank cycles stays within one count (19.5 MHz at W = 128) of the
late value. The step in the lock bands also prints the time to within 1 MHz.
The step across bit 4 does not, because code 16 still creeps by tens of
MHz/us 150 ns after the step, while its keepers charge the nodes of bits 0
to 3.

Two figures hold the starts. start_check_mhz is the worse of the short
decks on each state's own code at 0.6 V less the frequency that the state's
run read over the same window (row tuning_start_state). start_reach_mhz is
the same difference for code 0 started from the state of code 15, against
code 0's frequency at 260 to 300 ns in bit4 (row tuning_start_reach). Code 0
has every switch node off, so all twenty of its nodes take the levels of
code 15's four, and no code of the map with off-bit nodes is started farther
from its state. Code 31 has no off-bit node, so its start sets only vbank
and the tail gate.

Oxide voltages are the largest values from 2 ns on. The pair and bank
oxides are taken over the scan and every run at 0.6 V, the varactor oxide
over the tune plateaus, the band-map runs of codes 0, 15 and 31 and the two
rail runs. The NQS varactor model starts every transient with a spike of its
own in the first time step (1.38 V on the gate in 45 fs at typical), which
is left out. The amplitude floor over all codes is read 4 to 7 ns after the
kick in the scan, so a band that starts slowly reads low there.

Frequencies are read with trap integration at a 4 ps step. They are
therefore about 0.13% low, and frequencies are only compared at the same
step. The decks set ``.options chgtol=1e-16``. With the default, the NQS
varactor model collapsed the time step in the first cycle at fast. The
frequency was unchanged (5.21468 against 5.21466 GHz).

After a transient, ngspice returned a wrong operating point for the assembly
(outp at -0.94 V in place of 1.19 V) while coil_diff held a K element. Any
deck that runs an operating point or ac analysis after a transient on this
assembly must run it first.

The bench writes band_map.csv (the mapped codes at 0.35 and 0.85 V) in its
run folder, and tuning_curves writes every code there and, at typical,
tuning_curves.csv.

.. list-table:: Figures of the tuning bench that no row reads
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_cN_vT_ghz
     - frequency of code N at tune point T (0.35 V is 035) from the tune
       points or the band map
   * - lock_bands, lock_code, lock_vtune_v, band_step_mhz, i_core_ma
     - number of lock bands, the lock code and its vtune at 5.000 GHz, the
       band step above, and the oscillator's own supply current in the scan
       at the lock code
   * - amp_max_vpk
     - largest amplitude of the scan and the tune points
   * - step_mid_*, step_bit4_*
     - codes, frequencies, dip and settling times of each band step
   * - bit4_start_drift_mhz_per_us, bit4_late_drift_mhz_per_us
     - drift of code 15 before its state is recorded, and of code 16 over
       the last 80 ns of bit4
   * - overlap_code, map_codes, map_lock_bands, map_lock_low, map_lock_high
     - lower code of the least overlap, codes mapped, and the codes whose
       span holds 5.000 GHz
   * - cpu_total_s, wall_s
     - CPU time of every run and wall time of the bench

Results
-------

The figures below come from ``signoff sim signoff/txpll.toml tuning`` at each
corner, one corner at a time, at revision 5e600f4. The tank banks are
simulated from their extracted layout and every other block from its
schematic. The clean-clone CI run of revision ef747c5 printed the same
figures at every corner to the digits shown. The earlier figures are those of
the whole clean-clone run of revision a7d1ce5, from the osc bench (every
settled run from the kick) and the former tuning bench (three long runs of
400 ns on codes 0, 15 and 30).

.. list-table:: Oscillator (tuning, revision 5e600f4, extracted banks)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - f at code 0, vtune 0.35 / 0.85 V (GHz)
     - 5.4049 / 5.4792
     - 5.2659 / 5.3331
     - 5.5382 / 5.6161
     -
   * - f at code 15, vtune 0.35 / 0.85 V (GHz)
     - 4.9399 / 4.9997
     - 4.7793 / 4.8335
     - 5.0996 / 5.1625
     -
   * - f at code 31, vtune 0.35 / 0.85 V (GHz)
     - 4.5423 / 4.5904
     - 4.3731 / 4.4158
     - 4.7188 / 4.7697
     -
   * - lock bands, and the lock code with its vtune at 5.000 GHz (V)
     - 13 and 14; 14, 0.618
     - 8 and 9; 9, 0.695
     - 19 to 21; 20, 0.611
     -
   * - gain over the window on the lock bands (MHz/V)
     - 112.7 to 130.6
     - 109.5 to 125.8
     - 106.8 to 128.4
     - 100 to 135
   * - largest band step next to a lock band (MHz)
     - 30.0
     - 33.7
     - 25.7
     -
   * - window at the least gain over that step
     - 1.88
     - 1.62
     - 2.08
     - at least 1.1
   * - start-up margin at code 0 / code 31
     - 2.94 / 2.04
     - 2.43 / 1.60
     - 3.40 / 2.47
     - at least 1.5
   * - least start-up margin on the lock bands
     - 2.44
     - 2.09
     - 2.69
     - at least 2
   * - amplitude on the lock bands over the window (V peak differential)
     - 0.691 to 0.713
     - 0.676 to 0.703
     - 0.701 to 0.726
     - 0.5 to 0.8
   * - least amplitude over all codes at vtune 0.6 V (V)
     - 0.567
     - 0.484
     - 0.649
     - at least 0.3
   * - oscillator supply current at the lock code (mA)
     - 3.65
     - 3.88
     - 3.59
     - 4.0 at typical
   * - alignment over codes 0, 15, 31 and both window edges (%)
     - -1.09 to +1.28
     - -0.32 to +1.33
     - -1.94 to +1.17
     - within 5
   * - oxide, pair / varactor / outer bank switches (V)
     - 0.92 / 1.23 / 1.24
     - 0.91 / 1.19 / 1.19
     - 0.94 / 1.22 / 1.31
     - at most 1.32
   * - drift on each lock band (MHz/us)
     - 13: -0.0011, 14: +0.0001
     - 8: -0.0225, 9: -0.0211
     - 19: -0.0007, 20: -0.0003, 21: +0.0005
     - at most 0.1
   * - lowest and highest frequency of the band map (GHz)
     - 4.5423, 5.4792
     - 4.3731, 5.3331
     - 4.7188, 5.6161
     - at most 4.90, at least 5.10
   * - least overlap in 4.90 to 5.10 GHz, and its codes (MHz)
     - 28.6 (15 and 16)
     - 25.2 (12 and 13)
     - 31.3 (25 and 26)
     - at least 1
   * - codes mapped
     - 13
     - 13
     - 15
     -
   * - start_check_mhz, start_reach_mhz
     - +0.006, +0.328
     - +0.008, +0.426
     - -0.006, +0.270
     - within 0.5, within 2

Every figure lies within a few tenths of a megahertz, 0.1 MHz/V or 0.01 V
of the earlier runs. The pair oxide at typ reads 0.92 in place of 0.93 V
because the window edges of codes 0, 15 and 31 now start from a settled
state, not from the operating point. The gain floor at fast reads 106.8 in
place of 106.9 MHz/V, and the lock bands at fast are three (19 to 21) where
the osc bench found two, since the plateaus of the codes next to the lock
code now start from its settled state. The drift of the lock code, read
from the kick as before, moves by less than 0.003 MHz/us. The drift of the
other lock bands is read in runs from the lock code's state. At slow the
drift of code 8 from that state (-0.0225 MHz/us) is the figure of the row
against -0.024 MHz/us before. The start checks are smaller because the
onset runs now fit the bank nodes' offsets, and the far check is code 0
from code 15's state, +0.50, +0.74 and +0.36 MHz before at the same
distance.

A run of code 8 at slow from the kick for 800 ns, on the bench's own deck
builder at revision 5e600f4 outside CI, reads -0.0244 MHz/us between 620 to
700 ns and 720 to 800 ns, against -0.0225 MHz/us from the state of code 9 in
the bench. The same run drifts by -2.8, -1.25, -0.58, -0.27 and -0.13 MHz/us
in windows centred 100 to 500 ns after the kick, so the drift of a run from
a settled state measures the settled oscillator and not its start. A node
that crept for microseconds would still creep from a recorded state, since
the levels are recorded and not extrapolated.

.. list-table:: Band steps (tuning, clean-clone CI run of revision ef747c5, extracted banks)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - step in the lock bands
     - 14 to 13
     - 9 to 8
     - 20 to 19
     -
   * - frequency before / late after the step (MHz)
     - 4997.78 / 5026.38
     - 4988.74 / 5021.93
     - 4998.56 / 5021.24
     -
   * - least amplitude from the step on (V)
     - 0.668
     - 0.682
     - 0.615
     - at least 0.3
   * - time to within one count / within 1 MHz (ns)
     - 0.3 / 9.8
     - 0.5 / 3.9
     - 0.0 / 26.6
     - at most 410 (one count)
   * - step across bit 4, frequency before / late after (MHz)
     - 4968.85 / 4935.50
     - 4806.06 / 4769.86
     - 5129.17 / 5098.86
     -
   * - least amplitude from the step on (V)
     - 0.355
     - 0.305
     - 0.391
     - at least 0.3
   * - time to within one count (ns)
     - 11.9
     - 23.4
     - 7.2
     - at most 410
   * - drift of code 16 over the last 80 ns of the run, 70 to 150 ns after the step (MHz/us)
     - +40.6
     - +45.4
     - +27.6
     -

The rows band_step_settle and band_step_amplitude take the worse of the two
steps at each corner: 11.9, 23.4 and 7.2 ns, and 0.355, 0.305 and 0.391 V at
typ, slow and fast. The step in the lock bands is the same as in the runs of
revision 5e600f4. The step across bit 4 now continues the bit-4 run at
500 ns and the run ends 150 ns later, where at revision 5e600f4 it was a run
of its own from the recorded state of code 15 that went on for longer, so its
late value is read while code 16 still creeps upwards: 0.8 to 4.4 MHz below
the late values of that run (4937.75, 4774.22 and 5099.68 MHz), and its time
to within one count 0.1 to 0.3 ns longer (11.8, 23.1 and 7.1 ns then).

At the step from code 15 to 16 the switches of bits 0 to 3 open at once,
while bit 4's switch conducts only as its pull-down discharges the switch
nodes from about 0.72 V. For some 15 ns at slow the tank holds the
capacitance of neither, so the frequency first rises by about 350 MHz, and
bit 4's half-on switch loads the tank, which takes the amplitude down to 0.305 V, 2% above the floor. The
frequency is within one count 23.4 ns after the step. The nodes of bits 0 to 3
then charge from 0 V through their keepers from vbank, which falls by some
66 mV at slow, so the frequency creeps upwards for hundreds of
nanoseconds. In the longer step run of revision 5e600f4 code 16 at slow still
rose by 1.4 MHz/us at the end of its run, and its late value lay about
0.3 MHz below its settled frequency, so no time to within 1 MHz is given for
this step. A step within the lock
bands changes one or two small bits and settles within a count at once.

The datasheet plot tuning_typ.png was drawn by doc/plots/plot_tuning.py from
``signoff sim signoff/txpll.toml tuning_curves --corner typ`` (the typ part
of ``make curves``) at revision 3d4a074, whose whole band map at typ agrees
with the mapped codes of the tuning bench within 0.4 MHz (codes 0 to 7 start
from the lock code's state, 7 to 14 codes away). band_map.png still comes
from the former tuning bench at revision d6237af.

The tune plateaus were checked once against separate short decks. A long
oscillator-only run of 800 ns at vtune 0.6 V on code 13 (bench model's
deck builders, typical, revision 1cd3f91, schematic, outside the
repository) recorded the switch-node and vbank levels, and six 10 ns decks
started from them by .ic, each read over 24 cycles from 3.5 ns.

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
place of 20 ns (the former osc bench at typ, slow and fast on a scratch copy of revision
1cd3f91, schematic) moved the greatest gain only from 131.0 to 131.2 MHz/V
and the least from 107.8 to 107.9 MHz/V, so the difference is not the
varactor settling within a step, and its cause is open. The bench keeps the
20 ns steps.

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

At typical, f_cm at code 0 is 10.95 GHz (tuning, typ, revision 5e600f4, from
the alignment at 0.35 V). With the nominal L_CM this is 454 fF from each
drain to ground at the top band, 3 fF below the plan's 457 fF. The alignment rows at code 0 are the requirement and hold at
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
hundred millivolts, and the gain from the tuning bench is the figure to use.
The varactor bench, like the tuning bench, takes vdd from the corner.

Open items
----------

Phase noise has not been estimated. The lower slice's gate-bias divider and
10 kohm gate resistors, and the upper slice's 10 kohm channel feed, add noise
on the varactor in common, which modulates the frequency like vtune itself.
The tune plateaus read the slopes up to 2.6% low against separate short
decks (Results). The step across bit 4 leaves 2% of margin on the amplitude
floor at slow, and the frequency after it still creeps while the keepers
recharge bits 0 to 3.

The tuning bench took 39.1, 37.4 and 46.1 minutes of CPU and 31.4, 31.0 and
34.3 minutes of wall time at typ, slow and fast in the clean-clone CI run of
revision ef747c5, beside every other bench (Simulation rates, "CPU by bench,
corner and fault"), about three milliseconds of CPU a time point. The long
runs take most of it: the lock code's 950 ns from the kick, codes 0, 15 and
16 in one run of 650 ns, and 400 ns for every other lock band.
