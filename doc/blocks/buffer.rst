cml_buffer
==========

The output buffer takes the 5.000 GHz carrier from the tank and drives the clock pins of the serializer's 2:1 multiplexer. It is two CML stages in series, each an NMOS differential pair with rppd loads to vdd and an NMOS tail mirrored from ``ib`` (the ``ib_buf`` output of the bias block). The inputs connect directly to the tank nodes, so they sit at a common mode of vdd and carry the 10 GHz common-mode component of the class-F2 oscillator.

The input stage is kept small because every femtofarad on the tank detunes it and counts in the common-mode capacitance budget (txpll architecture, section Tank and bands). It limits hard on the tank swing and gives about 0.5 V single-ended at 5 GHz into the gates of the output stage. The output stage carries most of the current and drives the serializer clock load of 90 fF on each side.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - inp, inn
     - input
     - tank nodes (``tankp``, ``tankn``), DC coupled, common mode at vdd
   * - outp, outn
     - output
     - CML clock to the serializer, ``outp`` in phase with ``inp``
   * - ib
     - input
     - gate of the 50 uA unit reference in the bias block

When the bias block pulls ``ib`` to vss (pd high), both tails turn off and both outputs rise to vdd.

Devices
-------

Every tail mirrors the unit reference (``sg13_lv_nmos`` w=2u l=0.5u at 50 uA) with the same length and a whole number of units.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pair
     - Tail
     - Load
   * - input
     - 6u/0.13u, 3 fingers
     - 40 units, 2.0 mA nominal
     - 330 ohm rppd, w=4u l=4.8u
   * - output
     - 30u/0.13u, 15 fingers
     - 90 units, 4.5 mA nominal
     - 170 ohm rppd, w=8u l=4.96u

The tails load the ``ib`` node with 260 um of gate at l=0.5u, about 1.8 pF at 1 GHz (hand AC run of the bench deck at typical, schematic). The load resistors are drawn at four times the area that their value needs, because resistor mismatch in the input stage shifts the crossing of the output stage.

The output stage's gates can rise no higher than vdd, so its common source node sits near 0.2 V and the tail mirror runs close to the edge of saturation. At typical the stages draw 1.84 mA and 3.75 mA against 2.0 mA and 4.5 mA nominal (hand run of the bench deck, schematic). The tail current therefore follows the corner more than a mirror would, which the supply current in the results shows.

The estimated wire loads are 2 fF on each input (20 um from the tank taps) and 3 fF on each inter-stage node (30 um).

Testbench
---------

``benches/buffer.sp`` drives the buffer from a tank stand-in: each input is fed through 50 ohm from a 5.000 GHz sine of 0.35 V peak (0.7 V peak differential) in antiphase, on a common mode of vdd with a 10 GHz component of 0.1 V peak. The 10 GHz component is phased to peak at the differential zero crossings, because that phase moves the duty cycle most when mismatch converts it to a differential signal. Each output is loaded by 90 fF of ``cparasitic``. ``ib`` is the ``ib_buf`` output of the bias block, which has a supply source of its own, so the tails follow the bias block's unit at each corner and the supply current is that of the buffer alone.

The deck first runs two AC points at the operating point, then a 6 ns transient with steps of at most 2 ps (100 a cycle). Figures are taken from 1.6 ns onward. Against steps of 0.5 ps the duty cycle moves by less than 0.001 points, the edges by 0.01 ps and the swing by 0.05%, at a quarter of the CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``cin_ff``
     - input capacitance per side at 5 GHz, differential drive
   * - ``cin_cm_ff``
     - input capacitance per side at 10 GHz, common-mode drive
   * - ``swing_vpp_diff``
     - peak-to-peak of v(outp) - v(outn), in volts
   * - ``rise_ps``, ``fall_ps``
     - 20 to 80% of the differential peak-to-peak swing
   * - ``i_buf_ma``
     - average supply current of the buffer
   * - ``duty_pct``
     - share of the period with v(outp) > v(outn), summed over 20 successive periods from the zero crossings

Every measure starts from a value that it can't return, and the deck prints its figures only when every measure has replaced that value, the 20-period span is 200 ps a period within 1 ps, and the swing exceeds 0.2 V. Otherwise it prints ``buffer measures failed`` and no figure. A dead output is caught by the period and swing checks, because it crosses zero on numerical noise. The duty measure was checked by hand against pulse waveforms of 60% and 40% duty with 20 ps edges, which it read as 60.0% and 40.0% with 12 ps edges.

Results
-------

All figures are from the schematic (the buffer is not drawn), with junction areas and estimated wire loads. The first table is the nominal run, from ``signoff sim signoff/txpll.toml buffer --corner CORNER --samples 0`` at revision fc7d120, each corner at its own supply (1.2, 1.14 and 1.26 V), with the buffer fed from the bias block.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Aim
   * - ``cin_ff`` (fF)
     - 13.6
     - 12.9
     - 14.2
     - 15 or less
   * - ``cin_cm_ff`` (fF)
     - 8.2
     - 9.4
     - 8.0
     -
   * - ``swing_vpp_diff`` (V)
     - 1.22
     - 0.94
     - 1.34
     - 1.6
   * - ``rise_ps``
     - 35.5
     - 38.6
     - 32.6
     - 25
   * - ``fall_ps``
     - 35.5
     - 38.6
     - 32.6
     - 25
   * - ``i_buf_ma``
     - 5.57
     - 4.39
     - 6.60
     - 6.0 at typical
   * - ``duty_pct``
     - 50.0
     - 50.0
     - 50.0
     - 50 +- 2

The duty cycle under mismatch comes from ``signoff sim signoff/txpll.toml buffer --corner CORNER`` at revision fc7d120, which runs the row's 20 samples in about 60 s of CPU, with the kit's mismatch models and 20 fixed seeds, untrimmed. The mismatch models apply to every device of the deck, so each sample draws the bias block's mismatch as well as the buffer's. The specification's row (Specification: 5 GHz transmit-clock PLL on IHP SG13G2, Binding rows) holds it to 50 +- 2% at the slow corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (%)
     - Greatest (%)
     - Sigma (%)
     - Worst sample
   * - slow
     - 49.07
     - 51.12
     - 0.53
     - 51.12, sample 10
   * - typ
     - 49.10
     - 50.93
     - 0.46
     - 50.93, sample 10
   * - fast
     - 49.10
     - 50.81
     - 0.44
     - 49.10, sample 2

The row is met at the slow corner with about 0.9% to spare. At steps of 0.5 ps (revision 4488a89) the slow samples gave the same 49.07 to 51.12% for 256 s of CPU. With the earlier ideal 50 uA unit the same seeds gave 49.13 to 50.93% at the slow corner (revision e8e0baf). Over the same samples the supply current spans 5.32 to 5.87 mA at typical.

Offset budget
-------------

Hand runs of the bench at the slow corner without mismatch, with a 5 mV offset source or a 2 nm longer channel on one device at a time, give the duty sensitivities below (schematic, exploratory, not part of the bench).

.. list-table::
   :header-rows: 1

   * - Cause
     - Duty shift
     - Sigma from the kit's mismatch
   * - 5 mV at the input pair
     - 0.29%
     - 0.37% (4.4 mV a device)
   * - 5 mV at the output pair
     - 0.38%
     - 0.21% (2.0 mV a device)
   * - 2 nm of length, output pair
     - 0.08%
     - 0.12%
   * - 2 nm of length, input pair
     - 0.02%
     - below 0.03%

The input pair dominates. Its threshold spread falls only as the square root of its gate area, while its load on the tank grows with that area, so a pair sized for half the spread would load the tank with about four times the capacitance. The output pair comes second because the first stage's output edge is slower than the tank's.

Limitations
-----------

The swing and edge aims are not met. Each output carries 48 fF of its own (pair drains, overlap and load resistor, hand AC run at the typical operating point, schematic) on top of the 90 fF load, so 170 ohm gives a time constant near 23 ps and a 20-80% edge of at least 1.39 times that. Meeting both 0.8 V single-ended and 25 ps would take about 6 mA in the output stage alone with an ideal input edge, and the input stage needs another 1.5 to 2 mA to drive the output pair, which does not fit the 6.0 mA budget. A sweep of both stages' currents, loads and pair widths within the budget and the 15 fF input aim gave no point faster than about 31 ps. This point was chosen for its larger swing.

A hand run at the slow corner with the tank amplitude at its lowest (0.25 V peak a side) gave 0.81 V peak-to-peak differential and 39.5 ps edges, without mismatch (schematic). The mismatch run at that amplitude was not made.

At the fast corner with 0.4 V peak a side and the 10 GHz component, the largest gate-to-source voltage on the input pair is 1.17 V, below the 1.32 V oxide limit (hand run, schematic). That figure holds up to 0.4 V a side only. The tank swings further on the low codes (up to 0.898 V peak differential, 0.45 V a side, at fast in the tuning bench, clean-clone CI run of revision efc557b), and there the input pair comes closer to the limit. At ff and 125 C with 1.26 V, on code 0 with vtune at 0 V, the input pair exceeds 1.32 V. The lock bands swing less and stay below the limit. The other crossings (ss at -40 C, ff at 125 C and 1.14 V, and the passive extremes) were not run.
