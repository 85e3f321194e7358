Bias, loop filter and tune-voltage monitor
==========================================

These three blocks set the currents of the loop, hold its filter and watch the tune voltage. Every figure below comes from the schematic with estimated wire loads (these blocks have no layout; only the tank banks are drawn and extracted), and names the run that made it.

Bias
----

The bias block is a current-mode bandgap reference on npn13G2 bipolars. Two matched PMOS devices feed 25 uA into two branches. One branch holds a unit bipolar with an rppd resistor R1 across it. The other holds eight unit bipolars behind an rppd resistor R2, with a second R1 across the pair. An NMOS-input amplifier forces both branch nodes to the same voltage, so each branch carries Vbe/R1 plus (kT/q) ln 8 / R2. The ratio R1/R2 is set so that the branch current times any rppd resistor is flat over temperature. Because the pump current is a mirror of this current and the filter resistor is rppd of the same 1 um width, Icp times R follows only a bandgap voltage and the ratio of two rppd lengths.

The core current is mirrored by PMOS devices to three unit outputs (ib_cp, ib_cml, ib_buf). Each output is the gate and drain of its own diode-connected ``sg13_lv_nmos`` (w=2u, l=0.5u) carrying 50 uA. A receiving block mirrors it with devices of l=0.5u and width N times 2u to obtain N times 50 uA. The fourth output, ib_vco, has the same diode but carries a PTAT current of about 55 uA at typical, copied from the bipolar branch of the core for the oscillator tail (Oscillator, Core).

A further 25 uA mirror into 24 kohm of rppd gives 0.6 V, which a unity-gain amplifier (NMOS pair, 50 uA tail) drives onto vref_mid. A 2 pF MIM capacitor on vref_mid keeps the amplifier stable when the filter's preset switches are open.

vbank is the level at which the keepers of the tank banks hold the switch nodes of the bits that are off (Oscillator, Banks). An rppd divider drawn as 14.4 kohm over 33.6 kohm, with the power-down pmos in series at its top, sets it at 0.685 vdd and draws 25 uA (0.8225, 0.7781 and 0.8673 V at typ, slow and fast, operating point of the bias block alone at each corner's supply, revision d77a745). A 5 pF cap_cmim of its own holds vbank against the current that the keepers draw at the carrier, and with the divider's 10 kohm it slows the dip when a bit switches off and its nodes charge from vbank through their keepers. It is kept apart from the varactor's gate bias, so that a bit switching off does not move the tuning curve. A pmos device opens the divider in power-down. While the oscillator runs at a fixed code vbank stays within 3 mV of its operating point (0.8211 V in lock_tt's long run and 0.8234 V in bench loop's at typical, 0.7806 and 0.8662 V in bench loop's at slow and fast; clean-clone CI run of revision ef747c5, schematic with the extracted tank banks).

With both bipolars off, the two branches are plain resistors and any current balances the amplifier. The second R1 is made 5% shorter, so that in this state vb sits below va and the amplifier raises the current. Near va = 0.3 V that imbalance is only about 15 mV, which the amplifier's offset under mismatch can outweigh, so the start-up circuit holds the PMOS gate line low until the bipolars carry their share of the core current. A pmos copy of pv (one sixth of the bipolar branch current) drives an nmos mirror that pulls the start-up node down against a 1/16 copy of the core current and a weak pull-up. The gate line is released when the bipolar share of the core current passes 0.10 to 0.12, against 0.30 to 0.48 in operation. At that share the two branches are 29 to 49 mV apart, close to the largest imbalance they reach, so any amplifier offset that leaves the core an operating point lets it reach that point. These shares and imbalances come from a DC sweep of the gate line with the amplifier's output opened, at typ, slow and fast and at ff, 125 C, 1.14 V and ss, -40 C, 1.14 V, nominal devices (hand run at revision f360b43, schematic).

.. list-table:: Bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - pd
     - input
     - high powers the block down
   * - ib_cp, ib_vco, ib_cml, ib_buf
     - output
     - unit bias voltages, 50 uA per w=2u l=0.5u receiver device
   * - vref_mid
     - output
     - 0.60 V preset voltage for the loop filter
   * - vbank
     - output
     - 0.685 vdd keeper level for the switch nodes of the tank banks

When pd is high the PMOS gate line and pv are pulled to vdd, the start-up node is held low and every ib node is pulled to vss.

Bias results
~~~~~~~~~~~~

Runs: ``signoff sim signoff/txpll.toml bias --corner typ`` (also ``slow`` and ``fast``) at revision f360b43, schematic, each corner at its own supply (1.2, 1.14 and 1.26 V). The unit current is measured in a w=2u l=0.5u receiver with its drain held at 0.6 V. icp_r_v is five unit currents times a 16 kohm rppd of the filter's geometry in the same deck. The supply current includes the four unit diodes. Start-up time is measured from a 1 us supply ramp to 95% of the unit current settled before pd is raised at 5 us, and restart from the release of pd to 95% of the unit current at the end of the run. Either time is printed only when its reference current is at least half a unit (25 uA).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Budget or target
   * - Unit current (uA)
     - 50.16
     - 44.36
     - 56.74
     - 50 at typical
   * - ib_vco current (uA)
     - 55.61
     - 61.38
     - 52.68
     - PTAT, 55 at typical
   * - icp_r_v (V)
     - 4.011
     - 3.980
     - 4.049
     - 4.0, within 7%
   * - vref_mid (V)
     - 0.601
     - 0.598
     - 0.603
     - 0.60
   * - Supply current (uA)
     - 398
     - 371
     - 434
     - 500 at typical
   * - Supply current with pd high (uA)
     - 0.002
     - 0.028
     - 0.002
     - a few uA
   * - Start-up from the supply ramp (us)
     - 0.69
     - 0.82
     - 0.59
     -
   * - Restart after pd (us)
     - 0.06
     - 0.10
     - 0.03
     -

Icp times R therefore holds within -0.8% and +0.9% of its typical value over the three corners. At the crossings ss, -40 C, 1.14 V and ff, 125 C, 1.14 V the same bench gave icp_r_v of 3.981 and 4.047 V, and start-up and restart times of 0.75 and 0.06 us and 0.77 and 0.08 us (``signoff sim`` with ``--at``, revision f360b43). These crossing runs are not part of any registered bench.

Start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/txpll.toml bias_ramp --corner typ`` (also ``slow`` and ``fast``) at revision f360b43, schematic, ten fixed-seed mismatch samples at each corner. The bench ramps the supply from 0 V to the corner's vdd in 20 us with pd low and reads the block 20 us later. Each output drives its receivers as in txpll (the pump's four units, the oscillator tail through its gate filter, the divider's 32 units and the buffer's 130), and the unit current of an output is its receivers' current over their unit count. A core at its false operating point leaves ib_vco near zero, the other units below 17 uA and vref_mid below 0.2 V, so the rows ramp_start_unit and ramp_start_vref_mid require half a unit (25 uA) and half of 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure, least of ten samples
     - typ
     - slow
     - fast
     - Row
   * - Least unit current of the four outputs (uA)
     - 38.61
     - 40.61
     - 36.01
     - at least 25
   * - vref_mid (V)
     - 0.561
     - 0.557
     - 0.565
     - at least 0.3

The least unit is ib_vco at typ and fast and ib_buf at slow. The PTAT current of ib_vco follows the share of the core current in the bipolar branch, which moves with the amplifier's offset, so under mismatch it spreads from 36 to 93 uA over these thirty samples.

Hand runs of the same deck outside signoff, at revision f360b43, took 100 fixed-seed samples (seeds 1 to 100) at typ, slow, fast, ff at 125 C and 1.14 V, and ss at -40 C and 1.14 V. Every one of the 500 started, with vref_mid from 0.546 to 0.692 V and the least unit current 27.5 uA (ss, -40 C). Seeds 1 to 20 at the same five conditions also started in every case of a 10 ns ramp, pd held high through the ramp and released 2 us after it, pd released at 0.6 vdd during the ramp, a 25 ns pd pulse after the ramp, and a supply dip to 0.3, 0.5 or 0.7 V over 10 us, held for 2 us and back over 10 us (700 runs). These hand runs used a maximum time step of 2 ns, because with 10 ns steps ngspice stopped on a time step too small in the bipolar copies on 9 of the 200 runs of the pd pulse and the 0.3 V dip.

Loop filter
-----------

The filter is the passive second-order network of the loop. R is 16 kohm of 1 um wide rppd from vtune to node c1. C1 is 60 pF from c1 to vss, built from eight repeated 7.5 pF cap_cmim instances of 70.7 by 70.7 um, because one MIM may not exceed 5,625 um2. The plan had 30 pF; the damping grows with the square root of C1 while the bandwidth hardly moves, and 30 pF left 1.8 to 1.9 dB of peaking on ff transistors at 125 C (Design notes, "Peaking at ff and 125 C"). C2 is about 1.4 pF in all on vtune, and behind about 3 kohm the gates of the varactor's upper slice add a further 0.85 to 1.07 pF, which the loop sees as capacitance on vtune below their corner of 50 to 63 MHz (C3 and R3 of the corner files in tests/cases/corners, written by ``make corners`` at revision 7e05731; Loop model, "Edge-by-edge model"). The filter holds 1.2 pF of C2 as a cap_cmim, and the rest (about 0.17 pF, bench model's filter fit) is the vtune node's own capacitance (varactor channel and feed, pump output, switches, monitor gates and wiring). The plan had 0.6 pF, with 0.3 pF of the node's own. C2 was raised because each pump pulse lifts vtune by its charge over C2, and the pump keeps less of its charge on the filter at the ends of the window the larger that jump (Design notes, "Pump charge share at the ends of the tune window"); 2.0 pF of MIM lowered the phase margin where the oscillator gain is highest.

Two CMOS transmission gates connect c1 and vtune to vref_mid while preset is high, and an inverter inside the block makes the complement. The c1 gate is 4u/8u (NMOS/PMOS) with about 1.2 kohm of on-resistance at mid-rail, and the vtune gate is 1u/2u. All switch devices have l=0.13u.

.. list-table:: Loop filter ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - supply for the preset switches and inverter
   * - vtune
     - inout
     - pump output and oscillator tune voltage
   * - preset
     - input
     - high connects c1 and vtune to vref_mid
   * - vref_mid
     - input
     - 0.60 V from the bias block
   * - c1
     - output
     - the node between R and C1, the pump's servo reference (vsense); in txpll it is the net vint, which a testbench sets by .ic

Loop filter results
~~~~~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/txpll.toml loop_filter --corner typ`` (also ``slow`` and ``fast``) at revision ea6e65b, schematic, each corner at its own supply. The testbench drives vtune with an AC current and reads the admittance. The low-frequency capacitance gives C1 plus C2, and the admittance at 300 MHz gives C2 and 1/R; the rest of the vtune node is a 0.3 pF cap_cmim in this testbench, so its C2 is not the loop's, and the table gives C2 as bench model's filter fit reads it on the real vtune node (the corner files of revision 7e05731, tests/cases/corners). The preset run starts from vtune at 0.1 V and c1 at 1.0 V, with vref_mid driven by the bias block itself, and reports the time until each node stays within 5 mV of vref_mid, over a 2 us run. Leakage is the current into a filter held at 0.35 V or 0.85 V with preset low.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - R (kohm)
     - 15.91
     - 17.82
     - 14.22
     - 16
   * - C1 (pF)
     - 60.08
     - 66.10
     - 54.07
     - 60
   * - Zero (MHz)
     - 0.166
     - 0.135
     - 0.207
     -
   * - C2 on the vtune node, bench model's fit (pF)
     - 1.386
     - 1.467
     - 1.289
     -
   * - Preset settling of c1 (us)
     - 0.69
     - 1.03
     - 0.44
     - within START and SEARCH (about 11 us)
   * - Preset settling of vtune (us)
     - 0.44
     - 0.67
     - 0.25
     -
   * - Leakage at 0.35 V (nA)
     - 0.004
     - 0.76
     - 0.010
     - below 1 at typical
   * - Leakage at 0.85 V (nA)
     - 0.0002
     - 0.29
     - 0.0002
     -

The zero moves with the rppd and MIM corners as expected. Icp times R is held by the bias block, and C1 and C2 follow the cap_cmim spread.

Tune-voltage monitor
--------------------

The monitor compares vtune with 0.35 V and 0.85 V. A stack of four 1 um wide NMOS devices of l=0.5u on ib draws 5.6 uA, which a PMOS mirror sends into an rppd chain of 62 kohm and 91 kohm. The chain taps are the two thresholds, so they are a bandgap voltage scaled by a ratio of rppd lengths. Narrower stacks were tried first and drifted by up to 8% with process because of narrow-width effects.

The low comparator has a PMOS input pair, because its threshold is too close to vss for an NMOS pair. The high comparator has an NMOS input pair for the opposite reason. Each pair drives a mirror load and a single inverter that gives a rail-to-rail output. The input devices are w=0.5u l=0.5u, which keeps the load on vtune near 2 fF. The low tap is set 9 mV below 0.35 V to cancel the systematic offset of its comparator. The comparators have no deliberate hysteresis.

.. list-table:: Monitor ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - vtune
     - input
     - tune voltage
   * - ib
     - input
     - unit bias from ib_cp
   * - vt_low
     - output
     - high while vtune is below 0.35 V
   * - vt_high
     - output
     - high while vtune is above 0.85 V. At ff and 125 C (1.14 V and 1.26 V) it fails and never rises.

Monitor results
~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/txpll.toml vtune_monitor --corner typ`` (also ``slow`` and ``fast``) at revision e8e0baf, schematic, each corner at its own supply, with ib from the bias block and a 5 fF load on each output. vtune is ramped from 0.2 V to 1.0 V and back at 40 mV/us through 1 kohm. A trip point is the value of vtune when the output crosses half the supply. Supply current, input leakage and input capacitance are taken with vtune at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Target
   * - vt_low trip, rising vtune (V)
     - 0.352
     - 0.348
     - 0.364
     - 0.35, within 15 mV at typical
   * - vt_low trip, falling vtune (V)
     - 0.349
     - 0.344
     - 0.361
     - 0.35, within 15 mV at typical
   * - vt_high trip, rising vtune (V)
     - 0.850
     - 0.840
     - 0.878
     - 0.85, within 15 mV at typical
   * - vt_high trip, falling vtune (V)
     - 0.849
     - 0.840
     - 0.878
     - 0.85, within 15 mV at typical
   * - Supply current (uA)
     - 17.4
     - 14.8
     - 21.1
     - 20 at typical
   * - Input capacitance (fF)
     - 2.2
     - 2.4
     - 1.9
     - a few fF
   * - Input leakage (pA)
     - 0.30
     - 0.09
     - 0.68
     -

The difference of about 3 mV between rising and falling trips is the comparator delay on the ramp, not hysteresis. At the fast corner both thresholds sit 3% to 4% high because the stacked mirror and the comparator offsets shift with process.
