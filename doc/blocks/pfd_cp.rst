Phase-frequency detector and charge pump
========================================

The detector compares the 156.25 MHz reference with the feedback clock from the divider and drives a current-steering charge pump of 250 uA into the loop filter. Both blocks are hand-written SPICE on the kit's low-voltage devices (``circuits/pfd.spice`` and ``circuits/cp.spice``). Every figure below comes from the schematic with estimated wire loads (nothing is extracted yet) and names the run that made it.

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

Charge pump
-----------

One 50 uA unit of ``ib`` flows through an NMOS receiver (w=2u, l=0.5u) into a PMOS diode, which is mirrored 1:5 to the up source (w=300u, l=1u). The receiver's drain is held near 0.6 V by an NMOS cascode, whose gate is ``ib`` lifted by a PMOS source follower. Without it the drain sat at the diode's gate, which rises with the supply, and the pump gave 4% more than five units at the fast corner. The bias block states the unit at a receiver drain of 0.6 V. At the slow corner the cascode runs in triode, which is harmless there because the diode's gate is already near 0.67 V.

The up source is wide so that its overdrive stays low. At the slow corner, with 1.14 V and vtune at 0.85 V, only about 0.21 V remains across it, and its current then falls 3% from its value at 0.6 V. The up current is steered by two PMOS switches either to vout or to a dummy node ``dum``, and the down sink (w=10u, l=1u) is steered by two NMOS switches in the same way.

The down sink does not mirror ``ib`` directly. Its gate ``nbias`` is set by a replica servo. A one-fifth replica of the whole up and down path (source, switch held on, switch held on, sink) has its midpoint ``rep`` compared with vout by an NMOS-input OTA, which drives ``nbias`` until rep equals vout. The sink therefore carries the up current at the present vout, and the pump matches over the tune window. The absolute pump current follows the up source alone. The sink is sized for a gate voltage near 0.65 V so that the OTA output stays above its tail node at vout = 0.85 V and 1.14 V. The servo is Miller compensated with 2 pF and about 4 kohm of rppd across the replica sink, because 2 kohm left it ringing at the slow corner.

A two-stage buffer holds ``dum`` at vout with 0.6 pF on the node, so the current steered off the output keeps the same drain voltage and little charge is shared at a switching edge. Its first stage is the servo's NMOS pair with a PMOS mirror. Its second stage is a PMOS common-source device twice the mirror diode's size, loaded by one 50 uA unit, so the first stage's output sits at the diode's level at every vout and the buffer has no systematic offset to speak of. It is Miller compensated like the servo. A single-stage follower sat 10 to 17 mV off vout at the edges of the window, and each millivolt moved the static offset by about 1 ps with the wide up source. The buffer sources much more than 50 uA but sinks only its 50 uA unit. On a one-sided dn pulse longer than about 1 ns (frequency acquisition) dum therefore rises towards vdd, the up source leaves saturation and kicks its gate, and the pump needs some tens of nanoseconds to recover. Near lock the dummy node moves by a few millivolts per cycle and this does not occur.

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

Testbenches
-----------

``benches/pfd_cp.sp`` (bench ``pfd_cp``) drives ref and fb from 156.25 MHz pulse sources with 40 ps edges through 100 ohm and holds vout with a voltage source that serves as the ammeter. The bias is a 50 uA ideal current into a diode-connected unit device, so its pump figures assume the nominal unit current. The detector and the pump have separate supply sources.

* Pump currents: one input is delayed past the end of the run, so one output stays on. The current is averaged from 80 to 96 ns, because the dummy node rails on such a pulse and the up source's gate must return first. The mismatch is (iup - idn) divided by their mean.
* Phase sweep at vout = 0.6 V: fb is moved by -20, -10, 0, +10 and +20 ps against ref, and after 26 ns of settling the current is averaged over three whole reference cycles. A straight-line fit of the average current against the skew measured between the rising edges of refd and fbd gives the gain (ua_per_ps) and the skew of zero current (static_offset_ps). A positive offset means that fbd lags refd in lock.
* Overlap: the width of the upb low pulse at zero skew (reset_pulse_ps), and the reset delay from the NAND of the requests to ``rst`` (reset_delay_ps). overlap_offset_ps is the overlap times the largest mismatch of the three tune voltages.

``benches/pump.sp`` (bench ``pump``) feeds the pump from the bias block's ``ib_cp`` and drives the four switch gates from pulse sources with 40 ps edges through 100 ohm. Up alone and dn alone are switched on at 1 ns and held, and the output current is averaged from 80 to 96 ns at vout = 0.35, 0.6 and 0.85 V. The same run reads the current of an rppd of the filter resistor's geometry (w=1u, l=62u) at 0.1 V. icp_r_min_v and icp_r_max_v are the least and greatest product of current and resistance over both currents and the three voltages, each current times the resistor of its own run.

Results
-------

Runs: ``signoff sim signoff/txpll.toml pfd_cp --corner typ``, ``--corner slow`` and ``--corner fast``, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Budget or target
   * - iup / idn at vout = 0.35 V (uA)
     - 255.0 / 255.8
     - 247.3 / 246.3
     - 260.2 / 261.1
     - 250
   * - iup / idn at vout = 0.6 V (uA)
     - 253.6 / 253.7
     - 245.8 / 245.6
     - 258.6 / 259.1
     - 250
   * - iup / idn at vout = 0.85 V (uA)
     - 247.5 / 247.7
     - 236.5 / 235.7
     - 252.6 / 253.2
     - 250
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - -0.31 / -0.05 / -0.10
     - 0.41 / 0.07 / 0.36
     - -0.35 / -0.20 / -0.24
     - none
   * - Reset delay (ps)
     - 149
     - 218
     - 102
     - about 150 at typical
   * - Overlap, upb low (ps)
     - 445
     - 638
     - 310
     - none
   * - Overlap times largest mismatch (ps)
     - 1.38
     - 2.63
     - 1.07
     - at most 3
   * - Static offset, refd to fbd (ps)
     - -1.2
     - -6.7
     - 0.2
     - none
   * - Gain (uA/ps)
     - 0.0420
     - 0.0407
     - 0.0427
     - Icp / 6.4 ns (0.0396 at typical)
   * - Detector supply (uA / uW)
     - 63.9 / 76.7
     - 60.1 / 68.5
     - 68.6 / 86.5
     - 0.2 mW
   * - Pump supply (uA)
     - 501
     - 483
     - 511
     - 600

Runs: ``signoff sim signoff/txpll.toml pump --corner typ``, ``--corner slow`` and ``--corner fast``, schematic, with the bias block's own unit current.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - iup / idn at vout = 0.35 V (uA)
     - 253.4 / 254.2
     - 221.9 / 221.7
     - 288.0 / 289.0
     - none
   * - iup / idn at vout = 0.6 V (uA)
     - 252.0 / 252.1
     - 220.6 / 220.5
     - 286.3 / 286.8
     - none
   * - iup / idn at vout = 0.85 V (uA)
     - 245.9 / 246.2
     - 213.3 / 213.0
     - 279.7 / 280.3
     - none
   * - Filter rppd (kohm)
     - 15.99
     - 17.94
     - 14.27
     - none
   * - icp_r_min_v (V)
     - 3.934
     - 3.822
     - 3.992
     - at least 3.72
   * - icp_r_max_v (V)
     - 4.065
     - 3.981
     - 4.125
     - at most 4.28

The pump's output current times the filter's rppd stays between 3.82 and 4.13 V over both currents, the three tune voltages and the three corners, inside 4.0 V within 7%. The pump current falls by about 3% from 0.6 V to 0.85 V at every corner, where the up source's headroom is least, and the spread between corners comes mostly from the bias block (3.99 to 4.05 V for five units) and from the receiver's remaining drain-voltage error.

The pump meets its current and supply budgets, and the detector uses well under its power budget. The mismatch stays below 0.42% over the window at all three corners, and the overlap product meets 3 ps with 2.63 ps at the slow corner. The design attempts at that product are recorded in Pump overlap offset attempts.

The static offset at the slow corner is -6.7 ps, against -2.8 ps with the earlier 100 um up source. The wider source raised it, and the two-stage dummy buffer recovered part of that. The static offset adds directly to the residual phase in lock, so the loop benches must allow for it.

The gain is about 6% above the up current divided by the reference period at every corner. The fit spans ±20 ps at the pins, and the cause of the excess has not been traced.
