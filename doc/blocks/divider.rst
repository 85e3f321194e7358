Feedback divider
================

The feedback divider divides the 5.000 GHz tank signal by 32 and gives the detector a rail-to-rail 156.25 MHz clock on fb. A CML divide-by-two (cml_div2) takes its clock directly from the tank, a converter (cml_to_cmos) turns its 2.5 GHz output into a CMOS clock, and four TSPC divide-by-two stages (tspc_div2) follow in a ripple chain. The chain is the subcircuit fb_divider, which is a level above the cells and holds the instances xcml, xconv, xt1, xt2, xt3 and xt4 together with estimated wire loads at about 0.1 fF/um. Two further tspc_div2 instances at the top level halve ref and fb for the control logic.

Every figure below comes from the schematic (nothing is extracted yet) with estimated wire loads, and names the run that made it.

.. list-table:: Ports
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - cml_div2
     - vdd vss inp inn outp outn ib
     - 5 GHz differential clock from the tank in, 2.5 GHz CML pair out
   * - cml_to_cmos
     - vdd vss inp inn out ib
     - 2.5 GHz CML pair in, rail-to-rail clock out
   * - tspc_div2
     - vdd vss clk q qb
     - divides clk by two on its rising edge, q static, qb dynamic
   * - fb_divider
     - vdd vss inp inn ib fb
     - the chain, tank in, 156.25 MHz feedback out

Both CML blocks take their bias from ib_cml, the gate of a unit device carrying 50 uA, and mirror it with l=0.5u devices of N times 2u.

CML divide-by-two
-----------------

Two CML latches in a master-slave loop make the divider. Each latch has an NMOS tail of 12 units (0.6 mA), a clock pair, a track pair, a cross-coupled hold pair and 810 ohm rppd loads. The master is transparent while inn is high and the slave while inp is high, so the output changes after each rising crossing of inp minus inn. The master and slave outputs are the nodes mp, mn and outp, outn.

The tank sits at vdd, and a clock pair with its gates at vdd would leave no headroom for the tail under the three-high stack. The clock is therefore AC coupled through 97 fF cap_cmim capacitors and re-biased through 10 kohm of rppd at vc = 0.75 vdd (0.90 V at typical), which a 32 kohm rppd divider sets at 37 uA. The tail keeps about 0.2 V, and each latch draws about 0.5 mA while the clock swings. The hold pair is 10 um wide so that the latch keeps a loop gain above one with half the tail current, which a narrower pair did not. The 10 GHz common-mode component of the tank reaches both clock gates equally and is rejected by the tail.

The divider loads each tank node with about 23 fF, and the 80 um tap wire within fb_divider adds 8 fF. The AC estimate at 5 GHz (cin_ff below, wire included) agrees within about 2 fF with the fundamental of the input current in a large-signal hand run at 5 GHz (not a registered bench).

CML to CMOS converter
---------------------

An NMOS pair with a 4-unit tail (0.2 mA) and a PMOS mirror load turns the CML pair into one node x, which swings about 0.25 to 1.1 V. The level of x does not sit at an inverter threshold at every corner, so x is AC coupled through 55 fF into an inverter that a 20 kohm rppd from its output holds at its own threshold. A second inverter drives the first TSPC stage. The output is high while inp is above inn.

TSPC divide-by-two
------------------

Each stage is a nine-transistor positive-edge TSPC flip-flop whose inverting output node qb is fed back to its input, followed by a static inverter that makes q. qb is the dynamic storage node and floats while clk is low, so it must only see light loads. q drives the next stage's clock, and q of xt4 is fb. The internal nodes are a (input latch) and b (precharged stage). One size serves all six stages. It divides an ideal rail-to-rail clock up to 7 GHz at typical and 5 GHz at the slow corner (hand runs, not a registered bench), against the 2.725 GHz that the first stage sees at the top band.

Start state
-----------

The lock bench sets the chain state by .ic. The state below holds the slave output low with the master ready to set it, and every TSPC stage with q low and qb high. The first rising crossing of inp minus inn after t = 0 then sets the slave, the converter output rises and the edge ripples through all four TSPC stages to a rising fb. Nodes are named as seen from the top level instance xdiv of fb_divider.

.. list-table:: Start state
   :header-rows: 1

   * - Nodes
     - Value
   * - xdiv.xcml.mp, xdiv.d2n
     - vdd
   * - xdiv.xcml.mn, xdiv.d2p
     - vdd - 0.4 V
   * - xdiv.q1b, xdiv.q2b, xdiv.q3b, xdiv.q4b
     - vdd
   * - xdiv.xt1.b to xdiv.xt4.b
     - vdd
   * - xdiv.xt1.a to xdiv.xt4.a
     - 0
   * - xdiv.xconv.x
     - 0.57 vdd
   * - xdiv.xconv.g
     - 0.5 vdd

The last two set the charge of the converter's coupling capacitor to its running value. Without them x starts at one extreme and the first fb period slips by 0.4 to 6.6 input cycles, depending on the corner. With them the first period is 32.02 input periods at typical. If the tank starts away from its common mode, the clock coupling capacitors must also start at their running charge, so that xdiv.xcml.ckp is set to 0.75 vdd plus (tankp minus vdd) and xdiv.xcml.ckn to 0.75 vdd plus (tankn minus vdd).

Bench
-----

The deck benches/divider.sp drives fb_divider from a tank stand-in: two sine sources in antiphase at 0.35 V peak each side around vdd, a common-mode sine of 0.1 V peak at twice the input frequency, and 50 ohm on each side. fb is loaded with 5 fF for the detector input. The deck starts from the state above with the input at a rising zero crossing at t = 0, and runs at 5.000 GHz and at the band edges 5.45 and 4.55 GHz with 50 steps a cycle. A second copy of the chain, built from the same cells and wire loads on three separate supplies, gives the current of each block type.

The division ratio is the second fb period over the input period. The delay is taken on the third fb edge and walks back stage by stage to the input crossing that caused it. The duty cycle is that of the converter output. The sensitivity run steps the amplitude down at 5.45 GHz (0.25, 0.15, 0.10, 0.07, 0.05 V peak each side), and the frequency run steps the input up at 0.35 V peak each side (6.5 to 10.5 GHz in 1 GHz steps). Each stops at the first run whose second fb period is not 32 input periods within 0.01.

Results
~~~~~~~

Runs: ``signoff sim signoff/txpll.toml divider --corner typ``, ``--corner slow`` and ``--corner fast`` at revision e8e0baf, schematic, each corner at its own supply (1.2, 1.14 and 1.26 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Budget or target
   * - fb_freq_mhz at 5.000 GHz
     - 156.250
     - 156.251
     - 156.250
     - 156.25
   * - ratio at 5.000, 5.45, 4.55 GHz
     - 32.0000
     - 31.9999
     - 32.0000
     - 32
   * - ratio_first, first fb period after the start state
     - 32.022
     - 32.009
     - 32.019
     -
   * - fb_first_ns, first fb rising edge after t = 0
     - 0.516
     - 0.712
     - 0.394
     -
   * - delay_ps at 5.000 GHz (5.45, 4.55 GHz)
     - 519 (520, 517)
     - 712 (710, 713)
     - 396 (397, 395)
     -
   * - duty_pct of the converter at 5.000 GHz
     - 50.1
     - 49.9
     - 50.0
     - near 50
   * - i_cml_div2_ma
     - 1.07
     - 0.91
     - 1.15
     - 2.0 at typical
   * - i_cml_to_cmos_ma
     - 0.27
     - 0.24
     - 0.29
     - 0.8 at typical
   * - p_tspc_mw, four stages
     - 0.112
     - 0.100
     - 0.126
     - 1.0 for six at typical
   * - i_fb_divider_ma, whole chain
     - 1.44
     - 1.24
     - 1.54
     -
   * - cin_ff per side, wire included
     - 31.0
     - 31.1
     - 30.6
     -
   * - sensitivity_mv, peak differential at 5.45 GHz
     - 200
     - 200
     - 200
     - below 500
   * - fmax_ghz
     - 9.5
     - 6.5
     - 10.5
     - above 5.45

The delay is the total from the input crossing to the fb edge and is more than two input periods, so the model must carry it as a time and not as a phase. Duty cycles at the band edges are within 0.2% of those at 5.000 GHz. The two extra tspc_div2 stages at the top level run at 156.25 MHz and are not in the power figure, and at half the clock rate of xt4 they add little to it. At the slow corner the chain divides at 6.5 GHz and not at 7.5 GHz, so at least 19% is left above the top band. At the fast corner it divides at 10.5 GHz, the last point of the sweep.

The bench's bias stand-in is an ideal 50 uA into a unit diode at every corner, so the slow-corner currents do not include the bias block's own spread.
