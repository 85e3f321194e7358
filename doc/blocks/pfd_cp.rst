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
     - unit bias voltage, one w=2u l=0.5u receiver for the pump and one for each OTA tail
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
     - 250.8 / 251.9
     - 239.8 / 240.4
     - 265.1 / 266.1
     - 250
   * - iup / idn at vout = 0.6 V (uA)
     - 249.5 / 249.6
     - 237.9 / 237.7
     - 263.7 / 264.2
     - 250
   * - iup / idn at vout = 0.85 V (uA)
     - 242.2 / 242.6
     - 217.8 / 216.6
     - 258.0 / 258.6
     - 250
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - -0.43 / -0.07 / -0.17
     - -0.24 / 0.07 / 0.57
     - -0.37 / -0.19 / -0.24
     - none
   * - Reset delay (ps)
     - 149
     - 218
     - 102
     - about 150 at typical
   * - Overlap, upb low (ps)
     - 444
     - 637
     - 309
     - none
   * - Overlap times largest mismatch (ps)
     - 1.9
     - 3.6
     - 1.1
     - below 3
   * - Static offset, refd to fbd (ps)
     - 1.9
     - -2.8
     - 1.7
     - none
   * - Gain (uA/ps)
     - 0.0408
     - 0.0384
     - 0.0432
     - Icp / 6.4 ns (0.0390 at typical)
   * - Detector supply (uA / uW)
     - 63.9 / 76.7
     - 60.0 / 68.4
     - 68.6 / 86.4
     - 0.2 mW
   * - Pump supply (uA)
     - 437.5
     - 418.4
     - 459.7
     - 600

The pump meets its current and supply budgets, and the detector uses well under its power budget. The mismatch stays below 0.6% over the window at all three corners, and the static offset stays within 3 ps.

The overlap product misses 3 ps at the slow corner. The overlap grows to 637 ps there, and the mismatch at vout = 0.85 V rises to 0.57% because the up source is close to triode at 1.14 V (iup falls by 8% from 0.6 V to 0.85 V), where a small servo offset changes the current more. At vout = 0.6 V the product is 0.4 ps. Shortening the logic after the reset gate and widening the up source are the two ways to recover it.

The gain is about 5% above the up current divided by the reference period at every corner. The fit spans ±20 ps at the pins, and the cause of the excess has not been traced.
