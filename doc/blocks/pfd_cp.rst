Phase-frequency detector and charge pump
========================================

The detector compares the 156.25 MHz reference with the feedback clock from the divider and drives a current-steering charge pump of 250 uA into the loop filter. Both blocks are hand-written SPICE on the kit's low-voltage devices (``circuits/pfd.spice`` and ``circuits/cp.spice``). Neither block is drawn, so every figure below comes from the schematic with estimated wire loads, and each names the run that made it.

Detector
--------

ref and fb each pass through two inverters of identical size and load before they clock the flip-flops. The buffered nets are ``refd`` and ``fbd``, and the lock benches measure the residual phase between their rising edges (``xpfd.refd`` and ``xpfd.fbd`` in the top level). Because the two paths are the same circuit, the edges at the flip-flop inputs differ only by the phase at the pins.

Each flip-flop is a TSPC stage with D tied high. A rising clock edge discharges the dynamic node (``yu`` or ``yd``), which raises the request ``ua`` or ``da``. When both requests are high, a NAND gate starts the reset path: an inverter loaded with a 3 fF MIM capacitor, a second inverter, and a NAND gate with ``en`` that drives ``rst``. This delay of about 150 ps keeps both pumps on long enough to remove the dead zone. The reset path also holds both flip-flops in reset while ``en`` is low, and the input buffers keep running in that state.

The pump switches come in complementary pairs, and a pair must never have both switches off, otherwise the source or sink node floats and its charge is dumped at the next edge. The up pair is driven by two cross-coupled NOR gates and the dn pair by two cross-coupled NAND gates. Neither output of a pair can move to the off level before the other has moved to the on level, so one switch of each pair is always close to fully on and the steering nodes do not float. An always-on pass gate stands in for one inverter in each pair, so that the up and dn pumps switch at the same logic depth. The series PMOS devices of the upb NOR are 2.5 um wide instead of 4 um, which trims the up pulse against the dn pulse.

The dynamic node of each flip-flop floats while it waits for a clock edge with the flip-flop out of reset, and it has no defined DC value. ``en`` must therefore be low at power-up, which the sequencer does in its OFF state, and a bench that starts with ``en`` high must hold it low for the first few hundred picoseconds.

.. list-table:: pfd ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - ref, fb
     - input
     - rail-to-rail 156.25 MHz reference and feedback clocks
   * - en
     - input
     - high enables the detector, low holds up and dn low
   * - up, upb
     - output
     - gate of the dummy and of the output switch of the up pump
   * - dn, dnb
     - output
     - gate of the output and of the dummy switch of the dn pump
   * - phase_ok
     - output
     - high when neither request led the other by more than the phase-test threshold in the last two reference cycles, low while en is low. At ff and 125 C the threshold for fb leading collapses: at 1.26 V phase_ok stays low with ref and fb in step (bench model's lock-test deck, schematic, read by hand at revision 8840834), and at 1.14 V it fails with fb only slightly ahead, far below the thresholds under Results, which hold at typ, slow and fast at their own supplies and temperatures. No bench prints the test's thresholds at ff and 125 C, where bench model skips its lock test (signoff/pending, crossings)

Charge pump
-----------

One 50 uA unit of ``ib`` flows through an NMOS receiver (w=2u, l=0.5u) into a PMOS diode, which is mirrored 1:5 to the up source (w=300u, l=1u). The receiver's drain is held near 0.6 V by an NMOS cascode, whose gate is ``ib`` lifted by a PMOS source follower. Without it the drain sat at the diode's gate, which rises with the supply, and the pump gave 4% more than five units at the fast corner. The bias block states the unit at a receiver drain of 0.6 V. At the slow corner the cascode runs in triode, which is harmless there because the diode's gate is already near 0.67 V.

The up source is wide so that its overdrive stays low. At the slow corner, with 1.14 V and vtune at 0.85 V, only about 0.21 V remains across it, and its current then falls 3% from its value at 0.6 V. The up current is steered by two PMOS switches either to vout or to a dummy node ``dum``, and the down sink (w=10u, l=1u) is steered by two NMOS switches in the same way.

The down sink does not mirror ``ib`` directly. Its gate ``nbias`` is set by a replica servo. A one-fifth replica of the whole up and down path (source, switch held on, switch held on, sink) has its midpoint ``rep`` compared with the pump's input ``vsense`` by an NMOS-input OTA, which drives ``nbias`` until rep equals vsense. In the loop vsense is the filter's integrating node C1, which follows vtune's level but not the jump of each pump pulse; when the OTA read vout itself, that jump moved nbias and the down current within the same cycle, and only 0.71 to 0.79 of the pump's charge reached the filter (0.80 to 0.86 with C1, bench model at revisions fc5d1db and c02cbd4; Design notes, "Down current moved by the jump of vtune"). The benches that hold the output tie vsense to it. The sink therefore carries the up current at the loop's tune voltage, and the pump matches over the tune window. The absolute pump current follows the up source alone. The sink is sized for a gate voltage near 0.65 V so that the OTA output stays above its tail node at vout = 0.85 V and 1.14 V. The servo is Miller compensated with 2 pF and about 4 kohm of rppd across the replica sink, because 2 kohm left it ringing at the slow corner.

A two-stage buffer holds ``dum`` at vout with 4.7 pF on the node, so the current steered off the output keeps the same drain voltage and little charge is shared at a switching edge. With 0.6 pF the dummy node moved about 20 mV against vout's jump during a 60 ps lead, and during each make-before-break edge the up current divided by that voltage, so less of the pump's charge stayed on the filter at the ends of the window (Design notes, "Pump charge share at the ends of the tune window"). Its first stage is the servo's NMOS pair with a PMOS mirror. Its second stage is a PMOS common-source device twice the mirror diode's size, loaded by one 50 uA unit, so the first stage's output sits at the diode's level at every vout and the buffer has no systematic offset to speak of. It is Miller compensated like the servo. A single-stage follower sat 10 to 17 mV off vout at the edges of the window, and each millivolt moved the static offset by about 1 ps with the wide up source. The buffer sources much more than 50 uA but sinks only its 50 uA unit. On a one-sided dn pulse longer than several nanoseconds (frequency acquisition) dum therefore rises towards vdd, the up source leaves saturation and kicks its gate, and the pump needs some tens of nanoseconds to recover. Near lock the dummy node moves by a few millivolts per cycle and this does not occur.

.. list-table:: cp ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - ib
     - input
     - unit bias voltage, one w=2u l=0.5u receiver each for the pump reference, the two OTA tails and the dummy buffer's sink
   * - up, upb, dn, dnb
     - input
     - switch gates from the detector
   * - vout
     - output
     - pump output, vtune
   * - vsense
     - input
     - the replica servo's reference: the filter's C1 node in the loop, vout itself in the benches that hold the output

Testbenches
-----------

``benches/pfd_cp.sp`` (bench ``pfd_cp``) drives ref and fb from 156.25 MHz pulse sources with 40 ps edges through 100 ohm and holds vout with a voltage source that serves as the ammeter. The pump's ``ib`` is the ``ib_cp`` output of the bias block, so its currents follow the bias block's own unit at each corner. The detector, the pump and the bias block have separate supply sources.

* Pump currents: one input is delayed past the end of the run, so one output stays on. The current is averaged from 80 to 96 ns, because the dummy node rails on such a pulse and the up source's gate must return first (the dn-alone current is still 0.02 uA from its final value at 80 ns, the up-alone current settles by 40 ns). Only the input buffers switch after the first edge, so these runs step at up to 100 ps, which reads the same currents as steps of 10 ps within 0.1 nA. The mismatch is (iup - idn) divided by their mean.
* Phase sweep at vout = 0.6 V: fb is moved by -20, +20 and 0 ps against ref in three runs with steps of at most 5 ps, and after 26 ns of settling the current is averaged over three whole reference cycles. The dummy node needs about four reference cycles to settle to 0.001 uA of average current, from the operating point and equally after a change of skew within one run, so each skew has a run of its own. A straight-line fit of the average current against the skew measured between the rising edges of refd and fbd gives the gain (ua_per_ps) and the skew of zero current (static_offset_ps). A positive offset means that fbd lags refd in lock. At typical the current at -10 and +10 ps lies within 0.01 uA of the line through the three points (hand runs at revision 4488a89), so those two skews are not run.
* Overlap: the width of the upb low pulse at zero skew (reset_pulse_ps), and the reset delay from the NAND of the requests to ``rst`` (reset_delay_ps), both read at half the supply. overlap_offset_ps is the overlap times the largest mismatch of the three tune voltages.

``benches/pump.sp`` (bench ``pump``) feeds the pump from the bias block's ``ib_cp`` and drives the four switch gates from pulse sources with 40 ps edges through 100 ohm. Up alone and dn alone are switched on at 1 ns and held, and the output current is averaged from 80 to 96 ns at vout = 0.35, 0.6 and 0.85 V. The same run reads the current of an rppd of the filter resistor's geometry (w=1u, l=62u) at 0.1 V. icp_r_min_v and icp_r_max_v are the least and greatest product of current and resistance over both currents and the three voltages, each current times the resistor of its own run.

Results
-------

Runs: ``signoff sim signoff/txpll.toml pfd_cp --corner typ``, ``--corner slow`` and ``--corner fast`` at revision fc7d120, schematic, each corner at its own supply (1.2, 1.14 and 1.26 V), with the pump fed from the bias block. Each corner took 110 to 123 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Budget or target
   * - iup / idn at vout = 0.35 V (uA)
     - 253.3 / 254.3
     - 221.5 / 222.1
     - 288.0 / 289.0
     - 250
   * - iup / idn at vout = 0.6 V (uA)
     - 251.9 / 252.0
     - 220.2 / 220.2
     - 286.2 / 286.7
     - 250
   * - iup / idn at vout = 0.85 V (uA)
     - 245.8 / 246.1
     - 212.9 / 212.7
     - 279.7 / 280.3
     - 250
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - -0.39 / -0.06 / -0.11
     - -0.28 / -0.01 / 0.12
     - -0.36 / -0.17 / -0.21
     - none
   * - Reset delay (ps)
     - 149.1
     - 213.9
     - 103.9
     - about 150 at typical
   * - Overlap, upb low (ps)
     - 445.4
     - 630.1
     - 314.7
     - none
   * - Overlap times largest mismatch (ps)
     - 1.72
     - 1.78
     - 1.12
     - at most 3
   * - Static offset, refd to fbd (ps)
     - -2.21
     - -6.35
     - -0.86
     - none
   * - Gain (uA/ps)
     - 0.0424
     - 0.0368
     - 0.0481
     - Icp / 6.4 ns (0.0394 at typical)
   * - Detector supply (uA / uW)
     - 90.5 / 108.5
     - 84.5 / 96.3
     - 97.6 / 123.0
     - 0.2 mW
   * - Pump supply (uA)
     - 498
     - 434
     - 566
     - 600

Before the phase sweep was cut to three runs and the steps were widened (revision 4488a89, five skews at 2 ps steps, pump-current runs at 10 ps steps, 460 to 506 s of CPU a corner), the same bench read identical pump currents, overlap products of 1.720, 1.784 and 1.120 ps, static offsets of -2.20, -6.34 and -0.88 ps, and gains of 0.04248, 0.03683 and 0.04838 uA/ps at typ, slow and fast. The gain at fast moves by -0.5%, because the fit no longer holds the points at -10 and +10 ps, the static offsets by at most 0.02 ps, and every other figure by less than 0.2%.

Runs: ``signoff sim signoff/txpll.toml pump --corner typ``, ``--corner slow`` and ``--corner fast`` at revision fc7d120, schematic, each corner at its own supply, with the bias block's own unit current. The switch gates are held after 1 ns, so the runs step at up to 100 ps. Each corner took about 7 s of CPU, against 41 to 56 s at 10 ps steps (revision 4488a89), with the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - iup / idn at vout = 0.35 V (uA)
     - 253.3 / 254.3
     - 221.5 / 222.1
     - 288.0 / 289.0
     - none
   * - iup / idn at vout = 0.6 V (uA)
     - 251.9 / 252.0
     - 220.2 / 220.2
     - 286.2 / 286.7
     - none
   * - iup / idn at vout = 0.85 V (uA)
     - 245.8 / 246.1
     - 212.9 / 212.7
     - 279.7 / 280.3
     - none
   * - Filter rppd (kohm)
     - 15.99
     - 17.94
     - 14.27
     - none
   * - icp_r_min_v (V)
     - 3.932
     - 3.816
     - 3.991
     - at least 3.72
   * - icp_r_max_v (V)
     - 4.066
     - 3.985
     - 4.125
     - at most 4.28

The pump's output current times the filter's rppd stays between 3.82 and 4.12 V over both currents, the three tune voltages and the three corners, inside 4.0 V within 7%. The pump current falls by about 3% from 0.6 V to 0.85 V at every corner, where the up source's headroom is least, and the spread between corners comes mostly from the bias block (3.98 to 4.05 V for five units) and from the receiver's remaining drain-voltage error.

On the bias block the pump current follows the bias unit, 220.2 uA at the slow corner and 286.2 uA at the fast corner at vout = 0.6 V, because the bias holds Icp times R rather than Icp (pump bench above). The pump meets its supply budget and the detector uses well under its power budget. The mismatch stays below 0.4% over the window at every corner, and the overlap product meets 3 ps at every corner, with 1.78 ps at the slow corner as its largest. With the earlier ideal 50 uA unit the slow corner gave 2.60 ps (revision e8e0baf). The design attempts at that product are recorded in Pump overlap offset attempts.

The static offset at the slow corner is -6.3 ps on the bias block (revision fc7d120), against -9.1 ps with the ideal 50 uA unit (revision e8e0baf). With that unit and without the phase test it was -6.7 ps, and -2.8 ps with the earlier 100 um up source. The wider source raised it, the two-stage dummy buffer recovered part of that, and the phase test's taps add about -2.5 ps. The static offset adds directly to the residual phase in lock, so the loop benches must allow for it.

The gain is 7 to 8% above the up current divided by the reference period at every corner. The fit spans ±20 ps at the pins, and the cause of the excess has not been traced.

Phase test
----------

The phase test tells the control logic whether the loop is locked in phase. It flags every reference cycle in which one request led the other by more than a kit delay, so that an open loop (en stuck low, a dead pump) or a loop slipping cycles is never reported as locked, while the residual error of a locked loop stays far below the threshold.

Circuit
~~~~~~~

Each pump request is tapped at up and at dn by a minimum inverter and restored by a second inverter. One sg13g2_dlygate4sd3_1 after a request rises, a TSPC flip-flop samples whether that request is still high while the other is low. A failing sample sets that side's flag (``lu`` when ref leads, ``ld`` when fb leads), and the next rising edge of the same request clears it again if that cycle passes. A request that never gets its partner (a dead feedback path, or a loop far off frequency) gives no later edge to sample it, so the present state of both requests (``uin`` and ``din``) enters the result beside the two flags. The result ``fail`` is high while either flag is set, either request is high alone, or en is low.

The schematic of the phase test, with the ref side drawn and the fb side the same with up and dn exchanged:

.. code-block:: text

   up --[min inv]-- uab --[inv]-- uat --[dlygate4sd3]-- cku ------------+
                     |             |                                    |
   dn --[min inv]-- dab            +--[nand: uat, dab]-- uin --[TSPC D, clk cku]-- lu
                                                          |
   lu, ld --[nor]-- nolead --[nand: nolead, uin, din, en]-- fail
                                                             |
   refd --[min inv]--[inv]--[inv]-- refr           [TSPC D, clk refr]-- ok1 --[TSPC D, clk refr]-- fail2
   fbd  --[min inv]--[inv] (dummy)                                       |
                                          phase_ok = ok1 and en and not fail2

``fail`` is sampled on every falling edge of ref by a third TSPC flip-flop (``ok1``, high when the latest cycle passed), and a fourth keeps the sample of the cycle before (``fail2``). phase_ok is ok1 and not fail2, gated by en. The retiming clock ``refr`` is taken from ``refd`` through a minimum inverter and two larger stages, and ``fbd`` carries the same minimum inverter and second stage as a dummy, so both flip-flop clocks keep equal loads.

The taps sit on up and dn rather than on ua and da, because any load on ``da`` lengthens the dn pulse (the dn nand pair releases dn only after da has fallen) and moves the static offset. The taps are about 3% of the pump gate and wire load on up and dn, and they load both requests equally. The two flags and the retiming flip-flops are dynamic, and they hold their state for at most a reference period in normal operation. If ref stops, phase_ok is not defined, and the reference watchdog of the control logic covers that case.

Timing
~~~~~~

Apart from its fall when en falls, every edge of phase_ok follows a falling edge of ref, whatever the timing of fb, so phase_ok is stable around each rising edge of ref. The logic may rely on the following.

.. list-table::
   :header-rows: 1

   * - Property
     - Value
   * - Edges of phase_ok
     - only between 225 ps (fast) and 475 ps (slow) after a falling edge of ref at the pin
   * - Stable window
     - from 475 ps after a falling edge of ref to 225 ps after the next one, which holds each rising edge of ref with at least 2.7 ns before it and 3.4 ns after it (duty cycle of ref 50%)
   * - Failing cycle
     - a lead above the threshold at rising edge n of ref, in either direction, clears phase_ok from the falling edge of cycle n to the falling edge of cycle n + 2, so phase_ok is low at rising edges n + 1 and n + 2
   * - en low
     - phase_ok low within a gate delay, and it rises at the earliest at the second falling edge of ref after en rises, when the reference cycle before that edge passed
   * - Request alone
     - a request still high alone at a falling edge of ref fails that cycle, so a missing fb or ref edge keeps phase_ok low for as long as it is missing

clk_ref2 rises a TSPC delay after a rising edge of ref and samples one of every two of them, so one of the two low rising edges after a failing cycle is always sampled.

Testbench
~~~~~~~~~

``benches/phase_test.sp`` (bench ``phase_test``) drives ref and fb with 156.25 MHz pulses with 40 ps edges through 100 ohm, raises en at 0.3 ns, and loads up, upb, dn and dnb with 20 fF each (a pump switch gate and 30 um of wire) and phase_ok with 5 fF. The leading input always starts at 1.2 ns. Every run steps at most 10 ps. Apart from the hold runs, every run reads phase_ok at 13 ns, after the samples of the first two reference cycles, and a level between 10% and 90% of the supply fails the bench.

* Zero skew: phase_ok must be high at 13 ns and stay above 80% of the supply from 11.8 ns. This is read in the first hold run, whose inputs stay in step until fb is held back at 14 ns.
* en held low: phase_ok must stay below 10% of the supply.
* Thresholds: in each direction, a lead of 800 ps must clear phase_ok, and seven halvings of the bracket from 0 to 800 ps follow. The threshold printed is the middle of the last bracket, within 3.1 ps of the true value. The skew is set at the pins, where it equals the skew at refd and fbd because the input buffers are matched.
* Hold: fb (and in a second run ref) is held back by 1 ns in reference cycle 2 only. phase_ok must be high at the rising edge of ref in cycles 2 and 5 and low in cycles 3 and 4. The delays of its falling and rising edges after the falling edges of ref in cycles 2 and 4 are printed, each edge read at half the supply.

Results
~~~~~~~

Runs: ``signoff sim signoff/txpll.toml phase_test --corner typ``, ``--corner slow`` and ``--corner fast`` at revision fc7d120, schematic, each corner at its own supply. Each corner took 70 to 77 s of CPU, against 124 to 132 s at 5 ps steps with a zero-skew run of its own (revision 4488a89), which gave the same thresholds and edge delays 0.1 to 0.9 ps shorter. The rows of the project's own on the two thresholds hold them between 100 ps, ten times the residual phase error allowed in lock, and 1000 ps, less than a third of half the reference period.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Bound
   * - Threshold, ref leading (ps)
     - 403.1
     - 578.1
     - 290.6
     - 100 to 1000
   * - Threshold, fb leading (ps)
     - 284.4
     - 403.1
     - 209.4
     - 100 to 1000
   * - Falling edge of phase_ok after ref falls, ref / fb leading (ps)
     - 338.0 / 337.5
     - 475.5 / 474.8
     - 245.7 / 245.3
     - none
   * - Rising edge of phase_ok after ref falls, ref / fb leading (ps)
     - 315.9 / 315.9
     - 446.9 / 446.9
     - 227.6 / 227.6
     - none
   * - Highest phase_ok with en low (mV)
     - 7.0
     - 6.7
     - 8.0
     - below 10% of the supply

Both thresholds lie well inside their bounds at every corner, and phase_ok held low over the two rising edges of ref after a failing cycle in both directions at every corner. The ref-lead threshold is about 40% above the fb-lead threshold at every corner. The tap on the up side sits on up, the gate of the dummy switch, which rises only after upb has fallen through the NOR pair, while dn is the gate of the output switch of the dn pump. The clock of the ref-lead flag starts from up and its data is released by dn, and the reverse holds for the fb-lead flag, so the lag counts twice. The lag itself was not measured on its own. Tapping upb instead would balance the two thresholds, at the cost of one more inversion on one side.

Before the repaired pump was merged, ``signoff sim signoff/txpll.toml pfd_cp --corner typ`` and ``--corner slow`` (schematic, first pump, edges read at 0.6 V) gave the figures below with and without the phase test. The Results table above holds the merged design at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ without / with
     - slow without / with
   * - Static offset, refd to fbd (ps)
     - 1.92 / 0.17
     - -2.8 / -5.33
   * - Overlap times largest mismatch (ps)
     - 1.89 / 1.89
     - 3.60 / 3.61
   * - Reset delay (ps)
     - 149.0 / 149.0
     - 218 / 218.3
   * - Overlap, upb low (ps)
     - 443.6 / 444.3
     - 637 / 637.5
   * - Gain (uA/ps)
     - 0.0408 / 0.0409
     - 0.0384 / 0.0385
   * - Detector supply (uA)
     - 63.9 / 90.4
     - 60.0 / 84.4

The static offset moves by -1.75 ps at typical and -2.5 ps at the slow corner, from the small difference that the taps make between the up and dn pulse widths. The overlap product and the reset pulse are unchanged within 1 ps of overlap. The detector stays well under its 0.2 mW budget.
