Design notes
============

Each design failure met while building the blocks, with its cause and its fix.
Runs are schematic simulations at typical unless a corner is named.

Bias and references
-------------------

Output mirrors at half their current
   The output mirrors were written as w=8u ng=2 and gave 28.7 uA instead of
   50 uA. In the kit's MOS model w is the total width over all fingers, not
   the width of one finger. The mirrors are now w=16u ng=2, and every
   receiver of an ib node counts w as N x 2u in total.

Bandgap core held at a false operating point
   With both bipolars off, the two branches of the current-mode core are plain
   resistors, and any current balances the amplifier. The core rested near
   0.39 V on both inputs at about 19 uA, where the start-up sense had already
   switched off. The R1 on the vb side was made 5% shorter, so that the
   amplifier raises the current from that state, and R1/R2 was tuned again
   afterwards. That held only without mismatch.

False operating point under mismatch
   After a 20 us supply ramp with pd low, 2 of 10 fixed-seed mismatch samples
   at typ and at fast, and 1 of 10 at slow, rested with va near 0.3 V, vref_mid
   near 0.18 V, ib_vco near zero and 70 to 100 uA of supply current (bench
   bias_ramp, revision 4a99d20). Hand runs of 100 samples at five conditions
   found 7 such samples in 500, and of 700 runs of other start cases, 15 supply
   dips to 0.3 to 0.7 V with pd low and 2 releases of pd at 0.6 vdd ended
   there. The start-up sense was an nmos on va, which outran its weak pull-up
   near va = 0.3 V and let the gate line go while the bipolars barely
   conducted. There the shorter R1 gives about 15 mV of imbalance, and the
   offset of the core amplifier and of the matched pmos sources can outweigh
   it. The core then rested with the start-up node at 0.12 V and the start-up
   device drawing 3.5 nA from the gate line (typ, sample 1). The sense now
   compares the bipolar branch's current, copied from pv, with a 1/16 copy of
   the core current, so the start-up holds until the bipolar share passes about
   0.1, where the branches are 29 to 49 mV apart. The same 500 samples and 700
   runs all started (revision f360b43), the supply current rose by 4 uA, and
   start-up from the 1 us ramp became faster (0.69 us at typ instead of 0.95
   us).

Monitor thresholds moving with process
   The first mirror from ib in vtune_monitor was two w=0.4u devices in
   series. Narrow-width effects moved the thresholds by -4% to +10% over the
   corners. Four w=1u l=0.5u devices in series brought this to about 3%. The
   resistor chain was then recalibrated, because its PMOS feed had entered
   triode at 1.14 V.

Filter admittance read outside the sweep
   The loop_filter bench read its admittance at exactly 1 GHz, the end of
   the sweep, and the measure failed. It now reads at 300 MHz.

Feedback divider
----------------

CML latch with no headroom
   With the clock gates at the tank's 1.2 V common mode, the tail of
   cml_div2 sat at 0.14 V, and the latch held balanced outputs and never
   divided. The clock is now coupled through 97 fF cap_cmim capacitors and
   biased again at 0.75 vdd, and the hold pair is 10 um wide so that its gain
   stays above one at half the tail current. Sensitivity improved from 0.4 V
   to 0.16 V peak differential.

Divider short of sensitivity on the bias block's unit
   Fed from the bias block, whose unit is 44.4 uA at the slow corner, the
   divider with 10 um hold pairs and 12-unit tails needed 268 mV of peak
   differential input at 4.3 GHz and 254 mV at 5.5 GHz (divider bench at
   slow, sensitivity bisected over 4.3 to 5.7 GHz, revision 1abc60c,
   schematic). The hold pairs are now 14 um wide and the tails 14 units, so
   the worst over the band is 120 to 155 mV at every corner.

Tank load of the divider
   The first cut loaded each tank node with about 23 fF. Clock pairs of 6 um
   (about 17 fF) lost sensitivity at the slow corner, so the 8 um pairs were
   kept.

Converter short of the rails at the slow corner
   The first cml_to_cmos (pair, mirror load, two inverters) stopped at
   0.59 V at the slow corner, because the mirror output does not sit at an
   inverter threshold at every corner. A coupling capacitor into an inverter
   held at its own threshold by a 20 kohm rppd replaced it. Duty is now
   50 +- 0.2% at typical and slow.

First feedback period slipping
   The converter's coupling capacitor started at the wrong charge, so the
   first fb period slipped by 0.4 to 6.6 input cycles depending on the corner.
   The converter nodes x and g are now set by .ic with the other divider
   states, and the first period is 32.01 to 32.02 input cycles.

Output buffer
-------------

Output tail near triode
   The output pair's gates cannot rise above vdd, so its tail drain sits at
   about 0.2 V and the stage draws 3.75 mA against 4.5 mA nominal. The tail
   mirror ratio was raised to suit. There is no cascode.

Duty-cycle spread
   The input pair dominates the duty spread under mismatch (about 0.37%
   sigma), then the output pair (0.21%), then the load resistors. Load
   resistors of four times the area trimmed the spread only from 0.58% to
   0.53%, and a wider input pair would load the tank four times more to halve
   it, so the sizes were kept.

False duty from a dead output
   A flat output crossed zero on numerical noise, and an early deck printed a
   duty cycle of 50.5%. The deck now requires a 200 +- 1 ps period and a swing
   above 0.2 V before it prints any figure.

Oscillator
----------

Bias resistors on the bank switch nodes
   One 50 kohm rppd on each bit's switch node broke the binary weighting
   (LSB step -12%, MSB carry step +48%), because the resistor's own
   capacitance does not scale with the bit weight. Resistors scaled with the
   weight cut the differential bank's Q at code 0 to 71. Minimal pull-down
   transistors (0.15 um by 1 um, gated by the bit) replaced the resistors.

Scaled pull-downs
   Pull-downs scaled with the bit weight dropped the common-mode Q at code 31
   to 13. They are kept minimal and unscaled.

Common-mode load of the differential switches
   An on differential switch adds about 2 fF of common-mode capacitance per
   unit, so the common-mode bank was made smaller to compensate. The bank
   step ratio dC_dm/dC_cm is 1.21 alone, and the alignment of the whole
   assembly is what sets it.

Alignment read with the core off
   f_cm measured with the core off reads 2 to 3% higher than with the core
   biased, so the alignment is measured with the core on and centred about
   0.5% low.

Varactor oxide at the fast corner
   The first sizing (1 pF coupling, gate bias at 0.72 vdd) gave 1.39 V across
   the oxide at code 0 with vtune at 0 V. 500 fF coupling, a 42 um varactor
   and a gate bias at 0.71 vdd give 1.20 V.

Start-up margin at the slow corner
   The start-up margin was 1.21 with a 32 um pair and is 1.33 with 40 um.

Coupled coils and a later operating point
   In a circuit with the K-coupled coil, an operating point or an .ac run
   placed after a transient in the same ngspice session gave a wrong answer
   (outp at -0.94 V instead of 1.19 V). Every .ac and .op run is placed
   before the first transient.

Time step collapse in the varactor
   The rfmode=1 varactor model collapsed the time step in the first cycle at
   the fast corner. chgtol=1e-16 avoids it and leaves the frequency unchanged.
   The model also puts a 1.38 V spike on the gate within the first 45 fs, so
   oxide measures skip the first time steps.

Corner supply overridden by the deck
   The oscillator decks set ``.param vdd=1.2`` after the corner header, and
   the last definition wins in ngspice, so every oscillator corner ran at
   1.2 V (a test deck with both lines reads 1.2 V). The oscillator decks no
   longer define vdd. The other block decks carried the same line until
   revision e8e0baf (Testbenches, Supply line in the block decks).

Varactor gain concentrated below mid-rail
   One inversion-mode slice with its gate at 0.71 vdd gave 190 MHz/V near
   vtune 0.45 V and under 35 MHz/V above 0.7 V, because its large-signal
   transition is only about 0.45 V wide. A second nmos slice could not be
   centred high enough, since its gate would need about 1.2 V and the oxide
   sees that plus the gate swing with vtune at 0 V. The upper slice is a pmos
   device with its gate on vtune and its channel near vdd, which has no body
   effect and centres near 0.75 V. The lower slice's gate bias was lowered to
   0.63 vdd so that the two transitions overlap evenly.

Oxide clamp on the tune node
   An nmos follower that held the upper slice's gate-bias node above about
   0.25 V met the oxide limit with vtune at 0 V but leaked 2.3 uA into vtune
   at 0.35 V (typical), which the pump would have to cancel with a static
   phase offset. The clamp was moved to the slice's channel node: two pmos
   diodes from that node to a pmos follower whose gate is vtune. Only gates
   touch vtune (1 nA or less at every corner), and the clamp stays off inside
   the window.

Start-up on the real bias at the slow corner
   The oscillator benches had fed the tail from an ideal 50 uA unit. On the
   bias block at 1.14 V and 125 C the unit is 44.4 uA, and the margin at
   code 31 was 0.98, so the lowest band did not start. A pair of twice the
   width raised the margin by only 1.25 times, because the pair runs near
   velocity saturation. The tail now follows a ptat unit copied from the
   bandgap's bipolar branch (55, 60 and 52 uA at typical, slow and fast),
   with a 100 um pair and 64 tail units. The pair's extra
   capacitance was taken out of the fixed bank capacitors.

Common-mode budget at the top band
   The plan budgets 457 fF from each drain to ground at the top band. With
   the wider pair and the fixed bank capacitors reduced to suit it, f_cm at
   code 0 is 10.86 GHz at typical, which with L_CM = 0.233 nH is 461 fF a
   side. The alignment rows at code 0 hold at every corner (-1.45 to +0.07%),
   and they are the requirement, so the budget is carried by them and is not
   held as a figure of its own.

Bank switch nodes drifting after the oscillator starts
   In lock_tt the closed loop ends with vtune 21 mV below the open-loop
   search's value. An open-loop run of the lock_tt deck at the search's
   vtune (0.484 V, code 13, 1 us, outside the repository on revision
   4954b2e) shows the oscillator rising from 5000.45 MHz at 15 ns to
   5002.23 MHz at 965 ns and still rising, with vtune, the varactor's gate
   bias, both slices' nodes, the tank's common mode and the tail all flat to
   within 1 mV. A second run (300 ns) shows the cause: the switch nodes of
   the bits that are off float. Each swings about 0.28 V either way with the
   tank, and on its negative peak the bit's pull-down (gate at 0 V, source
   at vss) conducts below threshold and charges the node. The nodes of bit 1
   rose from +0.014 to +0.080 V in 300 ns and those of bit 4 from -0.003 to
   +0.020 V; the off-state capacitance falls as they rise. The common-mode
   nodes of the off bits sat at 0.37 and 0.62 V, set by the start state, and
   did not move. The drift ends where the negative peak no longer turns the
   pull-down on, some tenths of a volt up, after microseconds to
   milliseconds. The remedy is a defined level for the switch nodes of an
   off bit, above the swing and below the oxide limit (a pull-up to about
   half the supply, on only while the bit is off); a pull-up to vdd would
   put 1.56 V across the off switch's gate at fast. It is not in the design
   yet; the banks are drawn next, and the remedy goes in with them.

   One trial of that remedy was run by hand outside the repository on
   revision b244939 and not committed: a pmos keeper (0.15 um wide, 0.13 or
   0.5 um long) on every switch node, its gate on the bit and its source on
   a node at half the supply (two 100 kohm rppd and 2 pF). The off nodes sat
   near 0.5 V, which moved code 13 and 14 up by about 10 MHz and code 0 by
   about 22 MHz, but the oscillator still drifted by 1 to 4 MHz/us over the
   first 300 ns of the open-loop run, while the keepers charged the nodes
   from their start state. The keeper alone is therefore not the finished
   remedy: the nodes also need their defined level before the oscillator
   starts (a start state from the operating point, or a stronger keeper
   whose own capacitance is then part of the bank's step).

   The keepers went into the banks at revision 2438b47, with their sources
   on vbank, an output of the bias block at about 0.7 vdd on its own 5 pF
   cap_cmim. The swing still pumps each off node down through its keeper,
   which conducts harder while the node rides above vbank. In a 400 ns run
   from the operating point (code 13, vtune 0.6 V, typical, outside the
   repository on revision 2438b47) the off nodes settled 60 to 75 mV below
   vbank with a time constant near 85 ns (120 to 130 ns at slow), vbank fell
   from 0.84 V to 0.821 V, and the oscillator fell from 5033.01 MHz at 20 to
   40 ns to 5032.42 MHz at 380 to 400 ns. The keepers also lowered the off
   capacitance enough to raise the bands by about 20 MHz, so code 14 became
   the typical lock code, and at slow they cost about 2% of gain at the top
   of the window (99.5 MHz/V on code 9), which a 4% larger pmos varactor
   slice restored (103.6 MHz/V).

   The whole-loop decks and bench model therefore start from levels
   recorded in a long oscillator-only run on the same code, with each node
   moved by the tank kick of its own side ("Whole-loop lock at typical",
   Procedure). A start from the recorded levels alone still drifted by
   about 3 MHz/us, because the 25 mV kick shifts the two switch nodes of an
   off bit by up to 23 mV in opposite directions through their mims. With
   that shift taken off, the open-loop whole-loop deck and the oscillator
   bench's trial start state both read 0.12 to 0.16 MHz/us between windows
   about 80 to 100 ns apart (typical, slow and fast), positive at every
   corner, against the 0.1 MHz/us of the row osc_drift. The trial start state
   of the oscillator bench (vbank and the twenty switch nodes on .ic
   parameters changed by alterparam and reset) ran whole at typical only. At
   slow ngspice stopped with a corrupted heap at the first run after a reset,
   and the bench took three to four times its former CPU, so it was not
   merged (records, "Oscillator drift attempts").

   Two 800 ns runs from the operating point (oscillator-only deck of bench
   model, code 14 at vtune 0.624 V at typical and code 9 at 0.618 V at slow,
   outside the repository on revision 6cdc9e4, schematic) show where that
   drift comes from. At typical the oscillator fell by 0.78 MHz and moved by
   less than 5 kHz after 500 ns. At slow it still fell by 0.13 MHz/us between
   500 and 600 ns and by about 0.03 MHz/us after 700 ns, the tail of the
   slowest node (da4, about 140 ns). A start from levels averaged at 360 to
   400 ns leaves a few percent of that settling in place, and the short decks
   read its tail. The settled oscillator itself shows no drift that matters.

   The osc bench therefore settles each candidate band in one transient with
   no restart. vtune is held at 0.6 V for 800 ns, the drift is read between
   two windows (620 to 700 ns and 720 to 800 ns), and vtune then steps
   through the six tune points of the window for 20 ns each. The scan of all
   32 codes, the window edges of codes 0, 15 and 31 and the rail runs still
   start from the operating point with the kick, and so does tuning_curves.

Whole-loop settling with the even gain
   With the new oscillator the whole loop at typical locks (13.8 ppm) but
   leaves 11.9 ps of phase error after 1.2 us against 3.9 ps before, because
   the gain fell from about 190 to about 120 MHz/V and the loop now runs near
   its planned bandwidth. The loop run also took 58 CPU minutes on a loaded
   machine, so lock_tt was given 70 minutes. The row stays open with its
   record (Whole-loop residual phase attempts).

Crash with a short save list
   With ``save`` limited to the measured nodes, ngspice ended with a
   segmentation fault after 36 transients of the oscillator deck at the
   slow corner. The deck saves every node.

Detector and pump
-----------------

Reset pulse of 785 ps
   The reset delay inverters had l=0.5u. Minimum-length inverters with a
   3 fF MIM give 149 ps at typical.

Replica servo ringing
   The servo is a two-stage loop with two high-impedance nodes, and it
   oscillated. A 2 pF Miller capacitor with an rppd zero resistor fixed it at
   typical. At 2 kohm it still rang at the slow corner (nbias swinging from
   0.63 to 0.80 V with a period of about 30 ns), so the resistor is now about
   4 kohm.

Servo out of regulation at the top of the window
   At the slow corner the 4u/0.5u PMOS loads had a Vsg of 0.66 V, so the
   input device entered triode above about 0.77 V. The replica node ended up
   at 0.83 to 1.03 V for vout = 0.85 V and the mismatch reached 10%. Loads of
   16u and a sink of 10u/1u, which sits nbias about 0.25 V above the OTA tail,
   fixed it.

Steering glitches
   Complementary gates crossing at mid-rail left both switches of a pair off
   for 20 to 80 ps, so the switch sources moved and the static offset reached
   about 50 ps. Cross-coupled NOR (up) and NAND (dn) drivers keep one switch
   of each pair on, with a pass gate to match the logic depth.

Dynamic nodes with no DC value
   With en high, the TSPC nodes have no defined operating point, and in an
   early bench dn came up near 0.6 V with the pump half on. Benches either
   hold en low for the first 0.5 ns or set the detector's nodes by .ic.

Dummy branch on long one-sided pulses
   The dummy follower handles about 50 uA, so on one-sided pulses longer than
   about 1 ns the dummy node rails and kicks the up source's gate bias. A 1 pF
   capacitor on that gate reduces the kick. This happens only during
   frequency acquisition.

Vectors lost between analyses
   In ngspice, vectors made with let after an analysis are gone at the next
   tran, so accumulators are created before the first run.

Up source near triode at the top of the window
   At the slow corner with vtune at 0.85 V, the 100 um up source had
   0.21 V across it. Fed by the bias block, an operating point gave
   199.5 uA against 214.3 uA at 0.6 V, and the current times the filter
   resistor fell to 3.58 V, below the 3.72 V that the loop budget allows.
   The source is now 300 um wide with its replica and reference diode
   scaled alike, so the same 0.21 V keeps it out of deep triode and the
   fall is 3.3%.

Reference receiver drain following the supply
   The receiver of ib had its drain at the PMOS diode's gate, 0.67 V at
   the slow corner and 0.80 V at the fast corner with the wider diode.
   Channel-length modulation of the l=0.5u receiver then raised the pump
   current by about 4% at the fast corner. A cascode whose gate is ib
   lifted by a PMOS follower now holds the drain near 0.6 V, where the
   bias block states its unit.

Pump currents read before the source's gate returned
   With the wider up source, a long one-sided dn pulse raises sp to the
   rail and kicks pg through the larger gate-drain capacitance, and pg
   took some tens of nanoseconds to return. Averaged from 48 to 64 ns,
   the dn current at 0.35 V read 1.5% high at the slow corner and the
   mismatch read -0.87% instead of +0.42%. pfd_cp and pump now average
   from 80 to 96 ns, where the currents agree with the operating point
   within 0.1%.

Static offset from the dummy follower
   With the 300 um up source the static offset went from -2.8 to -9.3 ps
   at the slow corner. The single-stage dummy follower sat 6 mV above
   vout at 0.6 V and 11 mV at 0.35 V, because its pair drains sit at
   different voltages and the kit's devices have little intrinsic gain
   (longer devices lowered it by a fifth at most). sp and sn change by
   that offset at every switch, and sp now carries three times the
   capacitance. A two-stage buffer, whose first stage sees equal drain
   voltages, holds dum within 3 mV of vout and brought the offset at
   0.6 V to -6.7 ps. The rest does not follow dum and is not traced yet.

Phase test four times slower to simulate
   The first phase test used four sg13g2_dfrbp_1 flip-flops, nand2b gates and
   and2 gates from the standard cells, about 190 devices against the
   detector's 56. A 22 ns run of the detector took 50 s instead of 11.6 s,
   and the pfd_cp bench would have run well past its time-out. Four TSPC
   flip-flops of nine devices and gates of the project's own bring the phase
   test to 98 devices. Only the two delay gates come from the standard cells.
   pfd_cp still takes 14 to 16 minutes of one core at typical against 7
   before, so its time-out is now 25 minutes.

Phase test taps moving the static offset
   The first taps of the phase test sat on ua and da, each with one inverter,
   one gate input and one delay gate (about 2.7 um of gate). The static offset
   of pfd_cp at typical went from 1.9 ps to 26.0 ps. The dn pulse ends only
   when da has fallen, because dnb rises through the nand pair after da, so
   load on da lengthens dn, while the same load on ua hardly moves up. In a
   hand run the dn pulse grew by 28 ps and the upb pulse by 2 ps. A minimum
   inverter on ua and da still lengthened dn by 5 ps. The requests are now
   tapped at up and dn by minimum inverters, about 3% of the pump gate and
   wire load there, and the retiming clock is taken from refd through a
   minimum inverter matched by the same inverter on fbd. In a hand run both
   pulses then stayed within 1 ps of their widths without the phase test, and
   pfd_cp at typical gives a static offset of 0.17 ps against 1.92 ps without
   the phase test, with the overlap product unchanged at 1.89 ps.

Lead flag of fb ignored
   In the first phase_test run at typical, fb leads of 400 to 797 ps all kept
   phase_ok high. The upper PMOS of the nor gate that joins the two lead flags
   had its source and bulk pins exchanged, so nolead followed the ref flag
   alone. With the pins in order, the fb-lead threshold is 284 ps at typical.

Hold runs without the late edge
   The series sources that hold back one edge in the hold runs of phase_test
   had their amplitude written as a conditional expression on the hold time,
   which ngspice evaluated to zero after alterparam, so no edge moved and the
   bench failed its hold check. The amplitude is now the supply times a 0 or 1
   parameter, with a fixed 1 ns hold.

Feedback edge lost after en rises
   With the fb lead set by moving fb earlier, a lead of 800 ps put the first fb
   edge 0.1 ns after en rose, and the detector missed it while its reset was
   still releasing. That run failed for a lead of 5.6 ns instead of 800 ps.
   The leading input now always starts at 1.2 ns and the other one follows.

Whole loop
----------

Preset code 14 short of 5 GHz in the whole loop
   The oscillator bench loads each tank node with a 25 fF estimate of the
   divider and buffer inputs. In the whole loop the real inputs load it more
   (about 31 fF from the divider and 14 fF from the buffer), and code 14 gave
   4982 MHz at vtune 0.6 V and 4996 MHz at 0.84 V. The preset code of
   lock_tt is 13, which reaches 5.000 GHz at vtune 0.509 V.

Detector starting with dn asserted
   With en tied high, the operating point left the TSPC detector with dn
   asserted, and vtune fell from 0.51 V to 0.015 V within 6 ns. The run then
   stopped with a time step too small at a bias bipolar. lock_tt sets the
   detector's idle state by .ic, and the divider starts at a count of 7 so
   that fb starts low and first rises about 3.5 ns into the run.

Loop held in a slow swing by the pump's dummy branch
   With an earlier pump, the loop swung with a period of about 190 ns (phase
   error -50 to -290 ps, vtune 0.40 to 0.71 V) and ended 293 ps and
   1952 ppm from lock at 1.2 us. The dummy node rose to 1.15 V and nbias
   fell from 1.03 to 0.42 V, after which each reference edge added 150 to
   220 mV to vtune. The revised pump (wider servo loads, compensated servo)
   locks, with a residual phase of 3.9 ps and 5.0 ppm at 1.2 us.

Behavioural phase node at 1e10 V
   The behavioural oscillator's phase integrator has no DC solution, and the
   operating point drove it to 1e10 V. Its current is held off at time zero
   and the node stores only the phase against f0.

Behavioural divider stalling a development deck
   The behavioural divider's source drove the detector gates directly from a
   stand-in supply with no decoupling, and the run stalled at a reference
   edge. A 200 ohm output resistor in divider_phase cured it.

Equal time stamps in the loop data
   With ngspice's numdgt at 10, time steps finer than the printed precision
   near breakpoints were written with equal times, and the edge reader
   rejected the file. The lock_tt decks set numdgt to 16.

Tuning with the real tank loads
   With the divider and buffer input stages on the tank in place of a 25 fF
   estimate (benches/tuning_curves.sp, typical), code 14 sat about 21 MHz
   lower than the first oscillator bench reported and never reached 5 GHz
   (4.9924 GHz at vtune 0.85 V). The oscillator bench now loads the tank with
   the real input stages too, and its preset code is 13, the same as the
   whole loop's. Code 13 crosses 5 GHz at 0.534 V, where the gain is about
   163 MHz/V against the planned 90 to 135 MHz/V. The curve is steep between
   0.4 and 0.5 V (209 MHz/V) and nearly flat above 0.7 V (below 35 MHz/V),
   because the varactor's steep region sits where its gate bias of 0.71 vdd
   less vtune crosses the threshold. This is not fixed yet. Staggered gate
   biases on two halves of the varactor would spread the steep region over
   the window. The open items list it.

Oscillator current read with its loads
   With the real input stages on the tank, the oscillator bench's supply
   current counted the divider and buffer too (10.07 mA at typical). The
   oscillator is fed through a 0 V meter, so i_core_ma is its own current.

Leading zeros lost in a control list
   ngspice dropped the leading zeros from the items of a set list, so a list
   ( 035 085 ) gave v35, and continue inside a nested foreach skipped too
   much. The oscillator bench uses a plain foreach over the tags with a test
   for the table points.

Static offset of the whole chip
   At revision 5d44205 lock_tt read model_error_pct 21.72: the transistor
   loop reached -18.72 ps after its first crossing against the model's
   -14.65 ps, and settled about 1.7 ps further on the fb-leading side. Hand
   runs of the whole chip at typ from lock_tt's start (scratch decks, 40 ns)
   found the cause. With vtune held by a source the oscillator ran at
   4999.961, 4999.964 and 4999.963 MHz with the detector off, with 100 ps
   pulses and in step, so the pump does not pull the oscillator through the
   bias or the supply. With the pump's output through an ammeter and ref in
   step with fb (-1.5 ps at refd and fbd), the pump left 0.42 to 0.53 fC a
   cycle on the filter, where the detector deck's offset (-1.50 ps) predicts
   none. That charge, about 80 nA, holds vtune about 1.3 mV above c1 through
   R, so while the loop pulls in the oscillator runs about 0.16 MHz faster
   than the model, and the error falls faster and overshoots further. Fix:
   lock_tt measures the offset on the whole chip with ref in step (a 40 ns
   run from the loop run's start, the pump's output through an ammeter in a
   copy of the top level) and gives it to the model in place of the detector
   deck's, -3.59 ps at typ against -1.50 ps. Why the whole chip leaves more
   charge than the detector deck (ideal 40 ps edges, the pump's output held
   at 0.6 V) was not found.

Peaking at ff and 125 C
   The model rows ran at typ, slow (ss, 125 C) and fast (ff, -40 C) only, and
   read the gain of each lock band at three points on a table simulated
   50 mV apart. Bench model now reads the response at the middle of every
   25 mV segment inside the window and runs at ff, 125 C, 1.14 and 1.26 V
   (rows bandwidth_*_fast_hot and peaking_fast_hot). On the filter of 30 pF
   and 0.8 pF (revision 8840834) fast read 1.500 dB, code 21 at 0.5375 V with
   106 MHz/V in the dip between the varactor slices, where the 50 mV table
   had read 1.45 dB; ff 125 C read 1.91 dB and 1.86 MHz at 1.14 V and
   1.83 dB and 1.98 MHz at 1.26 V. Cause: at the window's top on ff at 125 C
   the gain falls to 84 to 89 MHz/V and the pump keeps 0.73 to 0.80 of its
   charge (the share decks), so the loop gain and its damping fall together.
   The window's top lies at the high comparator's tap there (0.869 and
   0.905 V), since vt_high never rises. Fix: C1 doubled to 60 pF (eight
   repeated 7.5 pF MIMs), which raises the damping with the square root of
   C1 while the bandwidth hardly moves, and C2's MIM raised from 0.8 to
   1.2 pF, which keeps more of the pump's charge at the window's ends. 2.0 pF
   of MIM raised the share at ff 125 C 1.14 V from 0.734 to 0.834 at the top,
   but its pole with R lowered the phase margin where the gain is highest:
   1.51 dB at slow and 2.27 dB at ss, -40 C, 1.26 V (154 MHz/V). No change of
   the pump (dummy node 9.6 pF, switches twice or half as wide, up source at
   half length) raised the share at the top (hand runs of the share deck at
   ff 125 C 1.14 V: 0.570 to 0.742 against 0.734). At revision 7e05731
   peaking is 0.78, 0.79 and 0.81 dB at typ, slow and fast, 1.03 and 0.98 dB
   at ff 125 C, and 1.33 dB at ss -40 C 1.26 V; the least bandwidth at ff
   125 C stays below 2 MHz (1.88 and 1.99 MHz) and stands in the open items.
   With C1 at 60 pF the loop pulls a 22 MHz error in more slowly: the logic
   bench's band-edge case locks one window of W = 255 later (12.6 us after
   the search, against 9.0 us).

Control logic
-------------

A lock point that the supply rise carries off the band
   The first placement of the logic bench's supply-drift case put the window
   centre of code 13 4.3 MHz below 5.000 GHz at 1.14 V (typical parameters
   of bench model at revision f928061). The logic locked on code 13 just
   above the centre, and the rise to 1.26 V then asked 23 MHz above the
   centre (pushing -158 MHz/V), while code 13 gives only 12 MHz there
   because its curve is flat above 0.7 V. vtune railed, the loop slipped and
   the logic set lol, which is the right report. The case now places the
   band half a step low at 1.14 V as planned, so the logic steps to code 12
   before the first lock and the rise moves vtune from 0.50 to 0.64 V. The
   cause is the oscillator's gain over the window, listed in the open items
   (oscillator_gain).

Band search keeping the farther code of a tie
   A band step is about 1.6 counts at W = 128, so the search's last trial
   code and its neighbour often read +1 and -1, and the search kept the
   trial code. On the corner files of revision adcb103 it kept code 19 at
   fast, 16.9 MHz above 5.000 GHz at vref_mid where code 20 is 13.0 MHz
   below, and code 11 in the second search of loss_of_lock_reference_step
   where code 10 is nearer. The rising and falling counters were already
   summed, so one count was already one feedback period and no finer count
   existed. A tie now counts the neighbour and then the trial code once
   more, and the four windows with their guards are read as one count
   against 8W + 48, whose error has the sign of the two codes' summed
   errors. The second search reads 1071 and keeps code 10. At fast the
   count reads exactly on target, since 5.000 GHz lies 0.065 of a step from
   the pair's midpoint, and the higher code (20) is kept. SETTLE went from
   192 to the planned 128 cycles so that lock after a tie stays within
   20 us (19.70 us at fast, logic bench on the model at revision 90611f6).

Band search compared the wrong neighbour on a zero error
   The alignment sweep (160 searches on a frequency per code, revision
   a8bd3c4) kept the farther code 7 times. Four of them had a trial code
   that read zero while 5.000 GHz lay beyond its other neighbour: at
   100 MHz/V code 13 ran 0.87 counts fast and code 14 0.28 counts slow, code
   13 read 0, a zero counted as below target, and the search compared code 13
   with code 12 and kept it. A step of 1.15 counts leaves a zero reading on
   either side. The earlier trials bracket the last one between a code that
   read above target and one that read at or below, so on a zero error the
   search now takes the neighbour on the side whose bracketing code read the
   smaller error (4 far picks at revision 7ca07cb). The other far picks are
   the span count's quantisation (records, "Band search far-pick attempts").

Cases of the logic bench that did not test what they named
   Two new cases passed on the logic before its repairs at first.
   window_write_in_window wrote WINDOW at cycle 60 of a window, and the old
   logic then ended the window at 64 cycles and judged it against 128
   counts, exactly on target. The write now comes at cycle 96.
   edge_fail_long_window wrote WINDOW and restart right after the reset
   release, while the reference domain's reset synchroniser still held
   the registers, so both writes were lost and the search ran at W = 128.
   The case now waits 0.2 us first. Both then fail on the old logic and pass
   on the repaired one. vt_low_dithering first dithered vt_low at the loop's
   own lock point near the window centre, so the step moved vtune to
   0.853 V, above the window, and the case failed on a sound design. It now
   drifts the loop to 5 mV above vt_low's threshold after the search, as a
   loop within noise of the threshold would sit.

Reference stopped during the band search
   The watchdog was armed in SETTLE and TRACK only. A reference stopped for
   1 us in the first search window at slow froze the window's timer while
   the feedback counters ran on, the window read about 156 counts high and
   the search kept a code above the best band. No lol was set, and
   30 us after the reference returned the loop was still stepping down, on
   code 13 against a best band of 9 (reference_stopped_in_search on the
   logic of revision d77a745). A stop in the neighbour's second window of a
   tie kept the farther code in the same way. The watchdog is now armed in
   SEARCH too, and the lost-reference branch starts a new calibration from
   there. A stop in the span's last cycle needs nothing more, since the
   count that holds the stop's edges reaches the sequencer one cycle after
   ref_lost.

Lock reported beside cal_fail
   cal_fail from the 16-window limit did not block a later lock, so a loop
   that passed the lock test after the limit read lock and cal_fail
   together (49.3 us into cal_fail_blocks_lock on the logic of revision
   d77a745), and a lock on code 31 kept lock beside the cal_fail of a step
   past the bank's end. Lock now needs cal_fail clear, and that step clears
   lock and sets lol.

Gray buses dropped from the flow's timing
   With the feedback clocks and clk_ref2 in plain asynchronous clock groups,
   OpenSTA removed every crossing from its timing, the set_max_delay on the
   Gray buses included, and report_checks from the gray_fall registers found
   no path. The groups now carry -allow_paths, each direction is bounded by a
   clock-to-clock set_max_delay of one clk_fb2 period without clock latency,
   and set_false_path -hold removes the hold checks. The bench fails when a
   Gray bus is reported without its max_delay bound.

Top Gray bit merged with its binary count
   Synthesis merges gray_rise[9] with count_rise[9] (and the falling pair
   likewise), since the top bits of a binary and a Gray count are equal, so
   an exception written on the gray_* register names missed bit 9. The bound
   is set from clock to clock, and the timing report is read for the gray_*
   paths.

Router held on one spacing violation
   At 40% core utilisation one Metal3 spacing violation, the clk_fb2 pin at
   the die edge against VDD, lasted from router iteration 6 to 19, and the
   flow took 7.5 minutes, 347 s of it in the detailed router. At 30% with a
   placement density of 0.5 the router finishes clean in 208 s.

Clock group read twice
   Reading the SDC again after the clock tree was built added a second copy
   of the clock group. The group is named, so the second reading replaces it.

Replay of the routed netlist in Icarus
   The kit's Verilog models of sg13g2_stdcell did not compile in Icarus 13
   ("ifnone with an edge-sensitive path is not supported"), and their
   flip-flops switch in zero time through primitives behind $setuphold's
   delayed nets, which a replay without timing leaves undriven. The replay
   now simulates the cells from the models that yosys writes from the
   typical Liberty, whose registers update like RTL. The netlist then locks
   on the same clk_ref2 edge as the RTL replayed from the same stimulus
   (19.8052 us, band 14, files of revision cdb2d68).

Replay held unknown after reset
   The first replay testbench declared its inputs with initial values, so
   rst_n started low without an edge, the asynchronous resets never fired,
   and the RTL stayed unknown (band x). The inputs now start unknown, and
   the stimulus's first rst_n low at time zero is an edge.

Clock pins left out of the VCD's activity
   In the first run of the power step, 545 pins of the clock network
   (every clock buffer and every flip-flop's clock pin) took their activity
   from the SDC's clocks, not from the VCD, so clk_fb2 and clk_fb2b ran at
   86 MHz in the power report while the VCD held 78.125 MHz. The typical
   session now sets the feedback clocks to their period in lock before it
   reads the VCD, and a clock whose VCD rate differs from its own stops the
   bench.

Filter fit of bench model after the oscillator repair
   With the two-slice varactor merged, bench model stopped at every corner.
   The upper slice hangs its gate capacitance (the PMOS gate in series with
   385 fF to the tank) on vtune through two 5 kohm resistors, so the vtune
   admittance is no longer the three-element R, C1, C2 network, and the fit
   missed the sweep by 7.6% at typ and 5.7% at fast. That branch is real
   loading of the loop filter, about 3 kohm in series with 0.9 pF. The filter
   description now has a fourth and fifth element, R3 and C3, fitted from the
   same sweep over 1 kHz to 30 MHz (at most 0.55% off), and the model carries
   them, so the loop is of fourth order. It meets the bandwidth and peaking
   rows at every corner (model on the schematic's parameters at revision
   6aa63ca).

Filter deck stopped at the slow corner
   At slow the filter deck's 2 ns transient, which only read the quiescent
   vtune and vref_mid, stopped at its first step with a time step too small,
   naming the bias block's nb node. The operating point needed gmin stepping
   but gave a sound bias (vref_mid 0.598 V, the core inputs 0.9 mV apart, the
   start-up off). The bias block alone runs the same transient, and removing
   any one of the inductor on vtune, either monitor or the varactor lets the
   full deck run too. Without the filter, or at 120 C, it stops at the pump's
   sp node or the mid-rail buffer's bd node instead. This is a convergence
   failure of the first step, not a bias that fails to start or rings, and
   the pump and detector decks on the same bias run at slow. The deck now reads both values from an operating point and
   runs no transient.

Whole-loop run time on the build machine
   The lock_tt loop run with the repaired oscillator took 3,485 s of CPU for
   304,192 time points, against 1,436 s for the first loop on a faster
   machine. A 3 ns slice of the whole loop runs at about 15 ms a time point
   with the first oscillator's cells, 17.5 ms with the repaired oscillator,
   and 21.6 ms with the detector's phase test and the repaired pump added,
   so the present whole loop is projected past lock_tt's 70 minutes. No
   whole-loop run of the merged design has been made.

Ten-cycle run stopped in the ptat unit at the slow corner
   At slow the ten-cycle run on transistors stopped at 33.1 ns, on a falling
   edge of the reference, with a time step too small at the internal
   collector of xqv2 in the bias block. The operating point showed why: the
   ptat diode (4 um) needed 0.75 V of source-gate voltage at ss, 1.14 V and
   125 C, so pv sat at 0.39 V with the bases at 0.62 V, and both ptat copies
   ran with their base-collector junctions 0.23 V forward. The supply kick at
   each reference edge pushed them further. The diode is now three times
   wider (12 um) and its output mirror with it (36 um), which keeps the ratio
   and lifts pv to 0.58 V at slow, 0.66 V at typ and 0.77 V at fast (operating
   points of the bias block alone). The oscillator tail current rises by 1.1
   to 1.5% through the copies' Early effect. The same ten-cycle deck then runs
   past the point where it stopped.

Halving stages loaded the detector's inputs
   The tspc_div2 stages that halve ref and fb for the control logic were
   clocked straight from the ref and fb nets. Their clock input load depends
   on their state, so the edges reaching the detector alternated from one
   reference cycle to the next (about 1.7 ps either way in the slow settling
   run, bench loop). Each halving stage is now clocked through a two-inverter
   buffer whose first stage matches the detector's own input stage, so ref
   and fb see the same load every cycle.

Pump charge lost to its switch node
   After a phase step at fast the schematic settling run settles 25% more
   slowly than the loop model (bench loop at revision 2287997), against the
   20% allowed. In the loop each pump pulse lifts vtune by its charge over
   C2, and the up source's switch node (its drain and gate overlap, about 0.1 pF)
   follows vtune while the switch is on and carries that charge to the dummy
   branch when it opens. Only 0.71 of the pump's charge stays on the filter at
   fast, 0.79 at typ and 0.78 at slow (model.pump_filter_share, bench model at
   revision cacc280), while the pump deck,
   with its output held, sees none of it. A larger capacitor on the dummy node
   recovered only a small part of it. Bench model now measures the share and
   the model and its linear response use it, which brings the model within
   12% of the schematic after both steps at every corner ("Lock at every corner"), and
   the linear response then missed two rows: 1.85 MHz of bandwidth at slow
   and 1.57 dB of peaking at fast (bench model at revision fc5d1db).

Down current moved by the jump of vtune
   Hand runs of the share deck at fast with a 0 V meter in each switch and
   source branch (outside the repository, on revision 1e953e5) split the
   loss: the up switch passed 70% and the down switch 73% of the charge that
   a longer pulse should add. Holding nbias with an ideal 100 pF raised the
   share at fast from 0.71 to 0.81, and an ideal down sink to 0.83: the
   replica servo sensed vout directly, so each pulse's jump of vtune moved
   nbias, and with it the down current, within the same cycle. The servo
   now senses the filter's integrating node C1 (a new port vsense of the
   pump, the port c1 of the filter), which carries vtune's level without
   the jumps. A 60 kohm and 0.5 pF filter in front of the servo did the
   same, but it hung an RC branch on vtune that the model's four-element
   filter fit could not follow (misses of 5.7 to 7.1%). The share is now
   0.862 at typ, 0.840 at slow and 0.798 at fast (bench model at revision
   c02cbd4). The rest of the loss is the up side: an ideal 286 uA source in
   place of the up transistor gave 0.97 at fast and the same source with
   123 fF on its drain 0.85. A shorter up source (150 um by 0.5 um) removes
   half of that drain capacitance, but its output conductance then drops
   the current at vtune 0.85 V at slow below pump_icp_r_low (about 3.69 V
   against at least 3.72 V, interpolated between the pump deck's 0.75 and
   0.9 V points of that hand run), and a cascode has no headroom there (the up
   source is 10 mV out of triode). Neither is in the design.

Pump charge share at the ends of the tune window
   With the share measured at the lock point and at both ends of the window
   (bench model at revision 114ae75), it fell from 0.866 at the lock point
   to 0.689 at 0.853 V at typ and to 0.628 at 0.881 V at fast, where peaking
   reached 1.636 dB against 1.5 dB, and bandwidth_low read about 1.98 MHz at
   the top of code 14 at typ. These rows had been met only on a share taken
   at 0.6 V. Hand runs of the share deck with a 0 V meter in each branch
   (outside the repository) put the loss on the up side: during each
   make-before-break edge both up switches conduct, and the up current
   divides by the voltage between vout, which jumps about 30 mV on C2, and
   dum, which the dummy buffer cannot follow. At slow with vout at 0.85 V
   the up source also leaves saturation when sp follows the jump (vds
   0.198 V against a vdsat of 0.195 V), and at 0.35 V the sink does the
   same. Three changes now hold the rows. The dummy node carries 4.7 pF in
   place of 0.6 pF. C2 is about 1.0 pF in place of 0.47 pF (0.8 pF of
   cap_cmim, since raised to 1.2 pF, "Peaking at ff and 125 C"; the node
   itself gives about 0.17 pF, not the 0.3 pF assumed),
   so each pulse lifts vtune by half as much. The varactor's pmos slice has
   27 fingers, which raises the gain at the top of the window at slow.
   Putting the up switches' wells on vdd raised the share at typ a little
   more but moved the pump mismatch at 0.35 V at slow to -0.78%, and
   pump_overlap_offset to 4.93 ps against 3 ps (pfd_cp at revision
   95ac1b0 with the pump of 2e2cc07), so the wells stay on the switches'
   sources (1.78 ps). A larger up source or wider switches lowered the share
   at slow (0.56 to 0.64), since they add capacitance on sp.

Testbenches
-----------

Supply line in the block decks
   The decks of bias, buffer, divider, loop_filter, pfd_cp, pump, phase_test
   and vtune_monitor set ``.param vdd=1.2`` after the corner header. Since
   ngspice keeps the last definition, that line alone would hold every
   corner at 1.2 V. The deck that signoff writes repeats the corner's
   ``.param vdd`` after the deck's own lines, however, so these benches ran
   at 1.14 V at slow and 1.26 V at fast (node vdd reads 1.14 V in the slow
   logs). The line is removed, because a run without the repeated line
   would fall back to 1.2 V, and a test keeps ``.param vdd`` out of every
   deck. Runs at revisions d842e6f and e8e0baf agree in every printed figure
   of bias, buffer, divider, loop_filter and vtune_monitor at all three
   corners, and of pump at slow.

Gain at the window's ends from points outside it
   Bench model read the lock bands' tuning on a 0.1 V grid, so the gain at
   the monitor's upper threshold at slow (0.84 V) was the slope from 0.8 to
   0.9 V, which runs 60 mV past the window, where the varactor flattens:
   91.3 MHz/V, and model.bw_min_mhz 1.993 MHz against at least 2 (bench
   model on the tree of revision c02cbd4, before the grid changed). The
   oscillator bench's slope from 0.75 to 0.85 V is 102.0 MHz/V there. The
   grid is now 50 mV, so each end's slope comes from points within 50 mV of
   it: 96.4 MHz/V and 2.105 MHz at slow (bench model at revision c02cbd4).

Edge threshold fixed at 0.6 V
   pfd_cp and phase_test read their edges at a fixed 0.6 V, which is not
   half the supply at slow or fast. They now read them at half the corner's
   supply (``.csparam half={vdd/2}``). At slow this shortens the upb low
   pulse from 638.7 to 630.3 ps and moves pump_overlap_offset from 2.64 to
   2.60 ps, and at fast it lengthens the pulse from 310.5 to 314.3 ps and
   moves the row from 1.07 to 1.09 ps (pfd_cp at revisions d842e6f and
   e8e0baf). At typ half the supply is 0.6 V, so nothing moves there. The
   lead thresholds of the phase test read as before, and the delays of
   phase_ok's edges at slow and fast differ by up to 4 ps from the earlier
   figures.

Settling tail at the slow corner
   With the two-slice varactor and the repaired pump both settling runs lock
   at slow, but the 1.0 us phase-step run ended at -10.29 ps against 10 ps
   (bench loop at revision d842e6f, with the filter fit's tolerance and the
   filter deck's time step relaxed outside the repository so that its block
   measurements passed). After the 110 ps step the error overshoots to
   -13.7 ps and decays with the filter zero, R C1, 0.58 us at slow, and the
   run stopped in that tail. Both settling runs now last 1.6 us; the phase
   step at slow then ends within 5.45 ps (bench loop at revision 2287997).

Whole-loop search run stopped at the fast corner
   In bench loop at fast, the second search run of the ten-cycle part (code
   19, vtune 0.507 V) stopped 0.2 ns after its start with a time step too
   small at the tank. It is the first-cycle collapse of the nqs varactor
   model that the oscillator benches had met before. The whole-loop decks of
   lock_tt and bench loop now use the same remedy, chgtol=1e-16, and the same
   deck then runs through (a hand run of the failed deck).

Oscillator bench crashed once at the slow corner
   In a whole sign-off run on a clean clone of revision c3e7290, with every
   bench sharing the eight cores, the oscillator bench at slow ended with
   ngspice exit code -11 during the transient of the code scan at code 3;
   the kernel log put the segmentation fault inside libc. Every row of that
   bench then had no value, which fails the run. The same bench run alone on
   the same clone (``signoff sim signoff/txpll.toml osc --corner slow``)
   passed all 19 rows, and the earlier whole sign-off run of the same
   oscillator had passed. The cause was not found: the deck's vectors are
   all sized before they are indexed, and the crash did not repeat.


Whole sign-off failed on the project's CI host at revision a127808
   The CI run of revision a127808 ended SIGNOFF FAIL in the spec group after
   2650 s, where two whole runs of the same circuits on a clean clone here
   had ended SIGNOFF OPEN (revisions e64780f and 0eb6924). Only the end of
   its log was kept, so the failing row was not seen. lock_tt measured its
   model parameters in a ``concurrent.futures`` process pool, which needs
   POSIX semaphores in /dev/shm; with /dev/shm read-only here the pool stops
   with ``OSError: [Errno 30]`` at its start, which would end lock_tt with a
   traceback and leave both of its lock rows without a value. lock_tt now
   starts the measurement as a plain child process that exchanges its job
   and answer through files in the run folder, so it needs no shared memory.
   The CI run of the next submission (revision ce6d0d7) passed in 3,476 s,
   and a whole run on a clean clone of the same revision here ended SIGNOFF
   OPEN in 3,655 s with both lock rows measured.


Bank steps missed on the extracted banks
   The first extraction of the drawn banks (revision 237d419) gave
   banks.step_dnl_lsb of 0.33 to 0.36 at the three corners, against 0.25,
   with the worst step from code 15 to 16, where the schematic gave 0.16 to
   0.19. A unit of bit 0 changed the differential capacitance by 10.5 fF and
   a unit of bit 4 by 11.6 fF at typical (bench banks, each bit alone). Every
   switch node carries wiring, a keeper and a pull-down that do not scale
   with its bit, and on the small bits this fixed share is a larger part of
   the node, so less of their units' capacitance is switched. The units of
   bit 0 were made 4.33 um (differential) and 2.19 um (common mode) and those
   of bit 1 4.23 and 2.13 um, which brings the extracted figure to 0.118,
   0.120 and 0.126 at typ, slow and fast (revision 8b9e360).

Drawn wiring moved the band centre
   The extracted banks carried about 60 fF more between the tank nodes and
   70 fF more on each side than the schematic at code 14 (bench banks at
   typical), which would have moved 5.000 GHz about five codes down and the
   common-mode resonance below twice the carrier. The fixed mims were
   trimmed on the extracted netlist until the banks at typical gave the
   schematic's capacitance at code 14 within 0.7 fF (xfd 17.20 um, xfp and
   xfn 2.17 um). The step stays 11% smaller than on the schematic.

Extracted fingers made the oscillator decks three times slower
   Magic extracts every gate stripe as its own transistor, 278 in the banks
   against 45 instances in the schematic, and a 5 ns oscillator deck took
   14.6 s of analysis against 4.5 s. The extracted netlist is now reduced
   by layout/reduce_extracted.py, which writes identical fingers as one
   instance with the kit device's multiplier m (3.9 s, and the banks bench's
   figures unchanged to every printed digit). Merging fingers into one
   device with ng fingers, tried first, moved the banks' common-mode
   capacitance by 45 fF at code 14, because the model treats junctions and
   widths of a multi-finger device differently.

Oscillator bench crashed on the extracted banks
   The osc bench at typical on the extracted banks ended with ngspice exit
   code -11 twice in a row (revision 8b9e360), in the transient of the code
   scan at code 1 and at code 4, and a copy of the deck with Magic's netlist
   crashed at code 16. The faulting instructions compute
   sqrt(fabs(L1 L2)) from two instance pointers, which is the mutual
   inductor's temperature update (MUTtemp). In the ngspice source that
   routine builds lists of coupled inductors, frees them at its end and
   leaves each inductor pointing at the freed list, so every analysis after
   the first writes into freed memory. This is also the likely cause of the
   single crash of the osc bench at slow noted above. coil_diff now writes
   its coupled halves as their T equivalent (0.5 nH legs and -0.16665 nH to
   the centre tap), which has no K element and the same differential and
   common-mode inductance. On the 32-code scan of the osc deck the
   frequencies moved by -0.01 to -1.0 MHz, a difference of the trapezoidal
   integration's error on the two forms of the same network (hand runs of
   the scan at typical, copies of the bench's deck).

Band search kept the farther code on the extracted banks
   With the parameter files from the extracted banks (band step about 1.4 counts
   at W = 128 instead of 1.6), the logic bench's search_ties case kept code
   15 where code 16 lay 0.14 of a step nearer 5.000 GHz: the one-window
   errors read one count apart the wrong way round, which the tie rule did
   not count again. A pair whose errors differ by at most one count in size
   is now counted again and decided by the four-window span (rtl/
   txpll_ctrl.sv), and the search takes its 19.70 us path on such pairs.
   The premise test of the case now asks that the trial code reads a count
   or that the pair lies within a count. The case gap_between_codes also
   failed its last check, because its step back to the code just left
   came at 26.35 us, inside the 15 us of quiet that the case asked for at
   the end of a 40 us run. The run is now 45 us, and its other checks
   (cal_fail, no lock, at most two band changes, one of the two codes)
   are unchanged.

model_lock_tt missed on the extracted banks
   With the banks simulated from their extracted layout, lock_tt's model
   comparison read 20.03% against at most 20% (whole clean-clone run of
   revision e5631f4; 17.34% on the schematic banks). The transistor loop's
   peak after the first zero crossing was -23.72 ps and the model's
   -18.97 ps, while the half-peak times agreed within 3% and the loop gain
   that fits the transistor trace best was the model's own (pump scale
   0.996). The search runs, which set the model's start offset, were read
   while the oscillator was still speeding up: the tail gate, lifted about
   2 mV by the start-up, took some 40 ns to return (Start-state check, below),
   so the transistor oscillator ran faster than the model's start offset
   said for the whole step. With the tail gate started at its onset level,
   a lock_tt run at revision cb009db reads 16.23% (peak -22.47 ps against
   -18.82 ps, half-peak times 139.7 and 146.0 ns, pump scale 1.022, rms
   misfit 2.04 ps) and lock_tt_phase 5.71 ps.

Start-state check missed at fast on the extracted banks
   In the whole run of revision e5631f4 bench model's start_state read
   -0.62 MHz at fast (at most 0.5) and +0.44 MHz at slow. A longer long run
   (450 ns) read the same late frequency and the same check, so the fault
   lay in the short deck's start. Oscillator runs of 300 ns from that start,
   with the averages of every bias node of the core and the varactor in
   windows (revision 3acbef6 decks, run by hand at fast and slow), showed two
   causes. The tail gate (5 kohm and 2 pF) is lifted about 2 mV by the
   start-up and takes some 40 ns to return, and the extra tail current holds
   the frequency 0.6 MHz low at fast over the 2 to 6 ns window. The
   varactor's gate and channel nodes (ga, gc and vc) start up to 9 mV off
   their running levels and return within about 10 ns, which held the window
   0.5 MHz high at slow. Setting ga by .ic does not serve, because the
   operating point then pulls the 10 pF divider node vb, which takes 350 ns
   to return. The tail gate now starts from the level that two onset runs
   find, and short decks are read from 10 to 14 ns. Runs of seed, long run
   and check by hand at revision cb009db read +0.03, +0.06 and +0.00 MHz at
   typ, slow and fast.

Phase sweep in one run
   To cut the CPU of pfd_cp, the five skews of the phase sweep were run in
   one 218 ns transient, with fb made of five chained pulse sources of
   fixed pulse counts (hand run at typical, revision 4488a89, 5 ps steps).
   After each 10 ps change of skew the average pump current took about four
   reference cycles to settle within 0.001 uA again, as long as from the
   operating point, because the dummy node's slow settling sets both. The
   run saved no time over separate runs and was dropped. The sweep now has
   three runs (-20, +20 and 0 ps) at 5 ps steps.

Logic cases in several Icarus processes
   A fresh cocotb runner could not run the cases on the image that another
   runner object had built: its test() stopped on an attribute that only
   build() sets (AttributeError on _vhdl_sources). Each process of the logic
   bench now runs on a copy of the runner that built the image.

Parameter drift read points that were never simulated
   With the lock bands simulated only where the model reads them, the first
   run of bench model at typ read parameter_drift 0.755, set by the gain of
   code 13 from 0.60 to 0.65 V. Code 13 was never simulated at 0.65 V. The
   point came onto the table's grid with code 14's lock segment, and code 13's
   value there was interpolated from 0.60 and 0.80 V, so the comparison measured
   the interpolation against the corner file's simulated point (bench model at
   typ on the tree that followed revision 4488a89). The table now marks its
   simulated points in tuning.measured, and the drift compares a row only at
   points that both tables simulated. The next run read 0.098, set by the charge
   share, which one pair of blocks in the share deck in place of two moves by
   0.2%.

Lock on code 31 lost with a two-point range end
   With codes 0 and 31 simulated at 0.3 and 0.9 V only, the corner files of
   revision 6144785 failed the logic bench's case edge_fail_long_window: the
   reference 22 MHz below code 31's frequency at the preset level asks for a
   lock near 0.37 V on code 31, and lock was not asserted within 12 us. A
   straight row from 0.3 to 0.9 V gives code 31 97 MHz/V below 0.6 V, where
   the point at 0.6 V of the earlier files showed 89 MHz/V. The same file
   with code 31's row through a third point at 0.6 V passed the case (logic
   bench's case run by hand on edited copies of the files). The range ends are
   now simulated at 0.3, 0.6 and 0.9 V, as the band map was before.

Search sweep on a thinner band map
   With codes 10 and 20 left out of bench model's band map, the corner file
   of typ from revision 3302152 gave search_far_picks 2 in the logic bench,
   where the files of revision b4bb742 gave 4. The sweep builds its band grid
   from the table's frequency of every code at the preset level, and the codes
   between 0 and 13 and between 14 and 31 were then interpolated with 1/f^2
   linear in the code, which smooths the bank's uneven steps out of the grid.
   The same file with codes 10 and 20 of the earlier file put back read 3 (the
   case run by hand). Codes 10 and 20 are simulated again, from the long
   run's levels, so that the row is not met by a thinner table.

Restart from a settled state read as drift
   Runs of the tuning bench that start from a recorded state at slow drifted
   by -0.22 MHz/us 60 ns after the start and still by -0.03 MHz/us at
   300 ns, while the run that recorded the state (code 9, 800 ns from the
   kick) read -0.02 MHz/us at its end (hand runs of the bench's decks at
   revision 4488a89). The first guess of the start offsets, each switch node
   moved with its tank side by the kick, left the nodes of bit 4 5 to 7 mV
   above their running level, and that error decays with the keepers' time
   constant of about 130 ns. The two onset runs of each state now also fit
   the offset of every switch node whose 10 to 14 ns average follows its
   start, on the same line as the tail gate's. A restart of code 9 then read
   -0.02 to +0.01 MHz/us from 60 ns on. Fitting every node failed at first,
   because the nodes of bits 0 and 1 settle within the onset window whatever
   their start (an average moving -0.08 V per volt of start), so they keep
   the first guess.

Bit lines from a logic cell moved the frequency
   Driving the band bits from sg13g2_buf_2 through 50 ohm raised the
   frequency of code 9 at slow by about 6 MHz against ideal sources
   (4994.70 against 4988.74 MHz at 760 to 800 ns), because the cell's output
   resistance lets the switch gates follow the swing through their
   overlap capacitance. The runs that recorded a state and the short decks
   started from it then disagreed by 6 MHz. Every oscillator deck now drives
   the bits from ideal sources, and the band steps ramp them over 100 ps.
   The dip of the step from code 15 to 16 at slow was 0.321 V with the cell
   and is 0.305 V with the ideal source.

Drift after a bit turns off
   A step that turns a bit off leaves its switch nodes at 0 V, and the weak
   keeper recharges them from vbank over hundreds of nanoseconds. After the
   step from code 9 to 8 at slow (bit 0 off) the frequency rose by 0.3 to
   0.5 MHz/us for 300 ns, against 0.02 MHz/us on a settled code, and after
   the step from 15 to 16 (bits 0 to 3 off) vbank fell by 66 mV and the
   frequency still rose by 1.4 MHz/us 420 ns later (bench tuning at slow).
   The drift of a second lock band is therefore read in a run started from
   the lock code's state, not after the band step.

A coarser time step for the long runs
   A long run with a maximum step of 10 ps in place of 4 ps (code 9 at slow,
   800 ns from the kick) took 148,263 time points and 566 s of CPU against
   200,019 and 600 s, because the truncation error held the step near 5 ps.
   The long runs keep the 4 ps step.

Settling runs at 7 ms a time step
   The two settling runs of bench loop took 7 ms of CPU a time step, as much
   as the whole-loop deck with three times their transistors. In a 200 ns
   slice at typ (revision 4488a89) the detector's and pump's edges took about
   150 accepted and 50 rejected time points in every reference cycle at
   trtol=1, with 3.7 Newton iterations a point. The default trtol halved the
   points but moved the phase error by up to 6 ps within 30 cycles against a
   run at a 5 ps step, and neither a 50 or 100 ps maximum step nor a phase
   node started at zero (its offset moved into the divider) took points away.
   The frequency-step run, which only the model comparison reads, now ends at
   0.4 us, after its peak near 130 ns, and the lock rows read the phase-step
   run, which still runs 1.6 us.

Whole-loop run length and the wall time of the sign-off
   The loop run of lock_tt is the longest single simulation of the sign-off,
   about 8 ms of CPU a time step at 4 ps (1,618 s for 201,624 points), so
   with its long run and search it set the whole run's wall time (44.6
   minutes for the bench at revision 4488a89 beside the other workers'
   simulations). Its error still carries the filter zero's tail at the end: a
   fit to the 1.0 us run of 4488a89 gives a static error of -3.68 ps and a
   tail of -22.6 ps times exp(-t / 0.375 us), and the worst error over the last
   16 cycles read 9.6 ps at 0.6 us, 7.2 ps at 0.8 us and 5.7 ps at 1.0 us. The
   run now ends at 0.8 us, the long run loads the tank with the divider's input
   stage alone (257 s of CPU against 325 s with the whole chain, and the search
   found 0.619484 V against 0.619488 V), the first search runs go side by side,
   and the loop run asks for a raised scheduling priority, so that the benches
   beside it on a full machine do not stretch it. In the next clean-clone run
   (revision f76cc31) the loop run kept its pace (1,680 s of wall time for
   1,672 s of CPU), but the long run ahead of it took 633 s of wall time for
   307 s of CPU beside the other benches, so the long run, its onset runs and
   the search runs now take the same priority.

The flow under a parallel make
   The flow bench failed in a whole CI run (the stock flow stopped with no
   rule to make 2_1_floorplan.sdc), although it passed when run alone. The
   project's test target runs the sign-off under ``make -j`` with
   ``--output-sync``, and the flags and job server of that make reached the
   stock flow's own make through MAKEFLAGS, which then ran its floorplan
   steps out of order. The flow script now starts the stock make without
   MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES, and the flow passed under
   ``MAKEFLAGS="-j3 -Oline" MAKELEVEL=1`` in 5 minutes.

A met row left on the pending list
   The clean-clone CI run of revision ef747c5 ended SIGNOFF FAIL with every
   row met or pending: the alignment sweep gave 1 far pick of 160 on the
   corner files written at revision 2b6f72b, and signoff fails a pending row
   under which nothing fails ("remove the row"). The corner files had been
   written again (revision 8f3225d) without the logic bench being run whole on
   them, and its figure was read from the sign-off only. The row has left
   signoff/pending. ``make corners`` now ends by running the logic bench on
   the new files and asks for its figures to be compared with signoff/pending
   before the files are committed.

The layout recipe without PYTHON_EXE
   Both commands of the README stopped with error 126 on a machine without
   PYTHON_EXE. The recipe ran ``$(PYTHON_EXE) layout/tank_banks.py``, which
   then tried to execute the script itself, a file with neither a shebang nor
   a run bit, and klayout was not among the venv's packages. klayout 0.30.12
   is now pinned in requirements.txt with psutil, which the kit's PCell
   library reads and without which it prints twelve warnings, one for each
   PCell module with conditional code. The recipe runs on PYTHON_EXE where it is set and on build/venv
   otherwise, and stops with a message naming klayout when the interpreter
   lacks it. A clean clone of revision e056dab with PYTHON_EXE unset drew
   the same layout, shape by shape, as $PYTHON_EXE did at revision d77a745.

Phase-step comparison blind to the loop gain
   model_phase_step compared settling times, which move by a whole ringing
   cycle when a peak crosses the settling band. On the typical corner file a
   model with 3.3 and 4 times the pump current read 18.8% and 6.3% against
   the unscaled model and passed. The phase step is now compared on the peak
   error after the first zero crossing and the half-peak time, which read
   more than 90% at 4 times on every corner file.

Frequency-step comparison cut before a slow model's peak
   With a quarter of the pump current, the model's peak after the frequency
   step falls at 390 to 461 ns on the corner files, past the end of the
   0.4 us settling run. The model's trace, cut at the same length, ended on
   its largest error and the comparison gave no figure. The model now runs
   1.6 us after either step, since it costs well under a second, and the
   settling run keeps its length.

Share table left out of parameter_drift
   The drift read only pump.filter_share, the lock point's share, so the
   typical table scaled by 0.9 at both window ends read no drift, although
   those points set the least bandwidth at typical and the peaking at fast.
   Its tests gave the share as a list, a format that the parameter check
   rejects. The drift now passes both sets through that check and compares
   the share at every point of either table, as the model reads it.

Figures that named the schematic
   After the tank banks were drawn, lock_tt's model part still wrote its
   parameter source as the schematic and printed schematic_peak_ps, bench
   model wrote "on the schematic" over its parameter file's origin, and the
   model's summary wrote "(schematic)" into its captions, while every deck
   that holds the oscillator included the extracted banks. Each name was a
   constant. One function (``netlist_source`` in benches/decks.py) now reads
   the files that a deck includes, follows its instances through them and
   names every drawn block that the deck reaches. Parameter files, the
   captions and ``make corners`` take their text from it, and the figures of
   lock_tt's comparison are named transistor_peak_ps and
   transistor_half_time_ns.

The settling runs' oscillator on vtune
   The behavioural oscillator of bench loop's settling runs read its curve at
   vtune, while the model tunes from the upper varactor slice's gate behind
   its 5 kohm feed, so every pump pulse reached the settling run's frequency
   at once and the model's late. It now reads the gate of the varactor that
   the deck holds (xvar.gc). At typ the phase step's settling time moved from
   96.0 to 102.4 ns, the model's own, and phase_step_error_pct from 6.67 to
   0.00% (bench loop, revision e08f0d5).
