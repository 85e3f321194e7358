Pump overlap offset attempts
============================

The row pump_overlap_offset (figure ``pfd_cp.overlap_offset_ps``) takes the overlap of the up and dn pulses (the width of the upb low pulse at zero skew) times the largest pump mismatch at vout = 0.35, 0.6 and 0.85 V, and it must be at most 3 ps at every corner. The starting design misses it at the slow corner (ss, 1.14 V, 125 C). Every figure below comes from the schematic (nothing is extracted yet) and from the runs ``signoff sim -j 1 signoff/txpll.toml pfd_cp --corner slow``, ``--corner typ`` and ``--corner fast``.

Starting point
--------------

The overlap is the reset delay (about 150 ps at typical, from the NAND of the requests to ``rst``) plus the logic that follows it: the flip-flop reset, the yu and yd inverters, and the cross-coupled gates that drive the pump switches. In exploratory runs at the slow corner the two last stages of the up drive took the largest share after the reset delay, about 130 ps for the fall of up and 175 ps for the rise of upb, because upb can only rise once up has fallen below the threshold of the series PMOS device. The mismatch at 0.85 V comes from a servo error of about 5 mV between rep and vout, which the up source turns into current error because it is near triode there (sp at 0.94 V, 0.2 V across the source).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - overlap_offset_ps
     - 3.60
     - 1.9
     - 1.1
   * - reset_pulse_ps
     - 637
     - 444
     - 309
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - -0.24 / 0.07 / 0.57
     - -0.43 / -0.07 / -0.17
     - -0.37 / -0.19 / -0.24
   * - static_offset_ps
     - -2.8
     - 1.9
     - 1.7

Attempt 1
---------

Both levers were used together.

* Detector: the output stages after the reset were made faster on both sides in the same proportion. The cross-coupled NOR and NAND gates were doubled (the upb NOR series PMOS devices 5 um, keeping their trim against the 8 um of the up NOR), the parallel NMOS devices that pull up low and the series NMOS devices that pull dn low were tripled (6 um and 12 um), the request inverters and pass gates were doubled, xur4 and xdf4 went from 3 um to 5 um, and the reset NAND, the reset gate and the reset discharge devices xur3 and xdf3 were doubled. The reset delay capacitor was left as it was.
* Pump: the up source was doubled to w=200u ng=40 for a lower overdrive at vout = 0.85 V, with its replica at w=40u ng=8 and the reference diode at w=41u ng=8 to bring Icp back to 250 uA at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - overlap_offset_ps
     - 3.30
     - 2.09
     - 1.09
   * - reset_pulse_ps
     - 554
     - 387
     - 270
   * - reset_delay_ps
     - 208
     - 142
     - 98
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - -0.60 / 0.04 / 0.38
     - -0.54 / -0.10 / -0.15
     - -0.40 / -0.21 / -0.25
   * - static_offset_ps
     - -48.5
     - -31.7
     - -24.6
   * - iup at 0.6 V (uA)
     - 240.0
     - 250.0
     - 263.9
   * - pfd_uw
     - 112
     - 126
     - 142

The overlap fell by 13% at the slow corner and the mismatch at 0.85 V fell to 0.38%, but the mismatch at 0.35 V grew to -0.60% and became the largest, so the row still misses at the slow corner (3.30 ps). The static offset grew to several tens of picoseconds, which means the up and dn pulses no longer carry equal charge at zero skew. The larger up source adds drain capacitance on sp, and the two drive chains were not scaled exactly alike, and the share of each was not separated. The attempt was rejected and both circuit files were returned to their starting state.

Attempt 2
---------

The pump was changed alone, for the headroom of the up source at vtune 0.85 V and 1.14 V. The detector is the starting one.

* The up source went from w=100u to w=300u (ng=60, l=1u), with its replica at w=60u and the reference diode at w=60u. At the slow corner the source still has only 0.21 V across it at vtune 0.85 V, but at a third of the current density its overdrive is low enough that, fed by the bias block, its current falls 3.3% from 0.6 V to 0.85 V instead of 6.9% (operating points, not a registered bench).
* The receiver of ib got a cascode that holds its drain near 0.6 V, because pg, where the drain sat before, follows the supply and raised the pump current by 4% at the fast corner.

The record's runs also changed in one respect. With the wider source, the kick that a long one-sided pulse puts on the source's gate takes longer to return, and the dn current at 0.35 V was still 1.5% high in the 48 to 64 ns window. The bench now averages the one-sided currents from 80 to 96 ns, when they agree with the operating point within 0.1%. The figures of the starting point and of attempt 1 were read in the earlier window.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - overlap_offset_ps
     - 2.68
     - 1.35
     - 1.07
   * - reset_pulse_ps
     - 638
     - 444
     - 310
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - 0.42 / 0.07 / 0.35
     - -0.30 / -0.05 / -0.10
     - -0.34 / -0.20 / -0.24
   * - static_offset_ps
     - -9.3
     - -3.7
     - -3.2
   * - iup at 0.6 V (uA)
     - 244.4
     - 252.0
     - 257.0

The row is met at every corner, with 2.68 ps at the slow corner. The mismatch at 0.85 V fell from 0.57% to 0.35% at the slow corner, because the source now has room to keep its output resistance there. The static offset moved by -6.5 ps at the slow corner. Hand runs of the detector and pump at zero skew (not a registered bench) traced most of it to the dummy follower, which sat +6 mV above vout at 0.6 V and +11 mV at 0.35 V at the slow corner: the steering nodes change voltage by that much at every switch, and the larger source puts three times the capacitance on sp. At the slow corner the static offset was -14.2, -9.2 and +3.2 ps at vtune 0.35, 0.6 and 0.85 V in those runs. The attempt was kept for its headroom and taken as the base of attempt 3.

Attempt 3
---------

Attempt 2 with a dummy buffer of less systematic offset. The single-stage follower's offset comes from its pair drains, one at the mirror diode (0.65 to 0.80 V over the corners) and one at vout, and the kit's devices have little intrinsic gain, so doubling or quadrupling the length of the pair and the mirror lowered it by a fifth at most. The follower became a two-stage buffer: the same pair and mirror, with the feedback on the diode side, and a PMOS common-source stage twice the diode's size on a 50 uA unit, Miller compensated with 2 pF and 4 kohm like the servo. Its first stage sees equal drain voltages at every vout, and dum now sits within 3 mV of vout over the window at every corner (operating points). The receiver cascode was also widened from 12 um to 20 um, which raised the pump current by 0.6% to centre the product of current and resistance.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - overlap_offset_ps
     - 2.63
     - 1.38
     - 1.07
   * - reset_pulse_ps
     - 638
     - 445
     - 310
   * - Mismatch at 0.35 / 0.6 / 0.85 V (%)
     - 0.41 / 0.07 / 0.36
     - -0.31 / -0.05 / -0.10
     - -0.35 / -0.20 / -0.24
   * - static_offset_ps
     - -6.7
     - -1.2
     - 0.2
   * - iup at 0.6 V (uA)
     - 245.8
     - 253.6
     - 258.6
   * - cp_ua
     - 483
     - 501
     - 511

The row stays met at every corner, 2.63 ps at the slow corner, and the mismatch is unchanged, as the buffer does not touch the replica servo. The static offset improved at every corner. The attempt was kept.

Result
------

pump_overlap_offset is met at every corner by attempts 2 and 3 together, and the row was removed from the open items. The pump bench on the bias block holds the pump's output current times R between 3.82 and 4.13 V at the three corners.

Open points
-----------

The static offset at the slow corner is -6.7 ps at vtune 0.6 V against -2.8 ps before attempt 2, and it still follows the up source's size: in hand runs of the detector and pump at zero skew (not a registered bench) a 200 um source gave -4.0 ps with the same buffer. Four times the capacitance on pg and on dum moved it by less than 0.5 ps, so it comes neither from the gate kick nor from the dummy node's ripple. A MIM capacitor on sn of 0.22 pF brought it to -3.6 ps in the same runs, but 0.43 pF gave -11.9 ps, so that is no trim to rely on until the mechanism is known. The replica servo keeps its systematic offset (rep is -4 to -14 mV from vout at the typical and fast corners), and a servo of less offset would lower the mismatch at the window edges further.
