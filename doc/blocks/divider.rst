Feedback divider
================

The feedback divider divides the 5.000 GHz tank signal by 32 and gives the detector a rail-to-rail 156.25 MHz clock on fb. A CML divide-by-two (cml_div2) takes its clock directly from the tank, a converter (cml_to_cmos) turns its 2.5 GHz output into a CMOS clock, and four TSPC divide-by-two stages (tspc_div2) follow in a ripple chain. The chain is the subcircuit fb_divider, which is a level above the cells and holds the instances xcml, xconv, xt1, xt2, xt3 and xt4 together with estimated wire loads at about 0.1 fF/um. Two further tspc_div2 instances at the top level halve ref and fb for the control logic.

Every figure below comes from the schematic of the divider with estimated wire loads (the divider has no layout), and names the run that made it.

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

Two CML latches in a master-slave loop make the divider. Each latch has an NMOS tail of 14 units (0.7 mA), a clock pair, a track pair, a cross-coupled hold pair and 810 ohm rppd loads. The master is transparent while inn is high and the slave while inp is high, so the output changes after each rising crossing of inp minus inn. The master and slave outputs are the nodes mp, mn and outp, outn.

The tank sits at vdd, and a clock pair with its gates at vdd would leave no headroom for the tail under the three-high stack. The clock is therefore AC coupled through 97 fF cap_cmim capacitors and re-biased through 10 kohm of rppd at vc = 0.75 vdd (0.90 V at typical), which a 32 kohm rppd divider sets at 37 uA. The tail keeps about 0.2 V, and each latch draws about 0.6 mA while the clock swings. The hold pair is 14 um wide. With 10 um hold pairs and 12-unit tails the latch kept a loop gain above one, but on the bias block's unit at the slow corner (44.4 uA) the divider needed 268 mV of peak differential input at 4.3 GHz and 254 mV at 5.5 GHz (``signoff sim signoff/txpll.toml divider --corner slow`` at revision 1abc60c, schematic). The wider hold pair holds the state against a small clock at the low end of the band, and the larger tail keeps the latch fast enough at the top. The 10 GHz common-mode component of the tank reaches both clock gates equally and is rejected by the tail.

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

The deck benches/divider.sp drives fb_divider from a tank stand-in: two sine sources in antiphase at 0.35 V peak each side around vdd, a common-mode sine of 0.1 V peak at twice the input frequency, and 50 ohm on each side. fb is loaded with 5 fF for the detector input. The deck starts from the state above with the input at a rising zero crossing at t = 0, and runs at 5.000 GHz and at the band edges 5.45 and 4.55 GHz with 50 steps a cycle. A second copy of the chain, built from the same cells and wire loads on three separate supplies, gives the current of each block type. The bias block, on a supply of its own, feeds the chain from ``ib_cml`` and the second copy from ``ib_buf``, which is the same unit mirror. Its operating point for the AC run converges at the slow corner only with a 100 Mohm shunt on every node, which the deck sets for that run alone.

The division ratio is the second fb period over the input period. The delay is taken on the third fb edge and walks back stage by stage to the input crossing that caused it. The duty cycle is that of the converter output. A run passes when its second fb period is 32 input periods within 0.01. The sensitivity is swept over 4.3 to 5.7 GHz in steps of 0.2 GHz. At each frequency the amplitude is bisected six times between 0.025 and 0.25 V peak each side, and the least passing amplitude is kept, so the figure reads at most 7 mV high. When no trial passes, a run at 0.25 V must pass, or the deck prints ``divider sensitivity failed`` and no sensitivity figure. The worst point of the band (the largest amplitude needed, the lower frequency of equal ones) is printed as sensitivity_mv with its frequency sensitivity_ghz. The frequency run steps the input up at 0.35 V peak each side (6.5 to 10.5 GHz in 1 GHz steps) and stops at the first run that does not pass.

Results
~~~~~~~

Runs: ``signoff sim signoff/txpll.toml divider --corner typ``, ``--corner slow`` and ``--corner fast`` at revision afffee8, schematic, each corner at its own supply (1.2, 1.14 and 1.26 V), with the chain fed from the bias block.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Budget or target
   * - fb_freq_mhz at 5.000 GHz
     - 156.250
     - 156.250
     - 156.250
     - 156.25
   * - ratio at 5.000, 5.45, 4.55 GHz
     - 32.0000
     - 31.9999
     - 32.0000
     - 32
   * - ratio_first, first fb period after the start state
     - 32.028
     - 32.027
     - 32.021
     -
   * - fb_first_ns, first fb rising edge after t = 0
     - 0.519
     - 0.718
     - 0.392
     -
   * - delay_ps at 5.000 GHz (5.45, 4.55 GHz)
     - 523 (524, 521)
     - 722 (721, 723)
     - 395 (396, 394)
     -
   * - duty_pct of the converter at 5.000 GHz
     - 50.3
     - 50.1
     - 50.5
     - near 50
   * - i_cml_div2_ma
     - 1.21
     - 0.95
     - 1.44
     - 2.0 at typical
   * - i_cml_to_cmos_ma
     - 0.27
     - 0.23
     - 0.31
     - 0.8 at typical
   * - p_tspc_mw, four stages
     - 0.112
     - 0.100
     - 0.126
     - 1.0 for six at typical
   * - i_fb_divider_ma, whole chain
     - 1.58
     - 1.27
     - 1.85
     -
   * - cin_ff per side, wire included
     - 31.1
     - 31.0
     - 30.8
     -
   * - sensitivity_mv, worst over 4.3 to 5.7 GHz
     - 134
     - 120
     - 155
     - 200 or less
   * - sensitivity_ghz, where the worst occurs
     - 4.3
     - 4.3
     - 4.3
     -
   * - fmax_ghz
     - 9.5
     - 6.5
     - 10.5
     - above 5.7

The sensitivity over the band, in mV peak differential, from the same runs:

.. list-table::
   :header-rows: 1

   * - GHz
     - typ
     - slow
     - fast
   * - 4.3
     - 134
     - 120
     - 155
   * - 4.5
     - 120
     - 99
     - 141
   * - 4.7
     - 113
     - 78
     - 134
   * - 4.9
     - 99
     - 57
     - 120
   * - 5.1
     - 85
     - 57
     - 106
   * - 5.3
     - 64
     - 57
     - 92
   * - 5.5
     - 57
     - 64
     - 85
   * - 5.7
     - 57
     - 113
     - 71

No row reads the divider bench, so CI does not run it. ``make divider`` runs it at the three corners side by side; at revision 13d238e (the circuits and bench of revision d77a745) it printed the same sensitivities at every frequency and corner as the table above, and the same fmax_ghz.

The band search counts the divider output on every code, and the least amplitude over all codes (the oscillator's amplitude_floor row, 0.3 V peak differential) must be at least 1.5 times the worst sensitivity. The worst is 155 mV at 4.3 GHz at the fast corner, so 233 mV would do and the row's 0.3 V holds it with margin. The sensitivity falls towards the top of the band at typical and fast, and at the slow corner it rises again at 5.7 GHz, nearer the corner's top input frequency.

The delay is the total from the input crossing to the fb edge and is more than two input periods, so the model must carry it as a time and not as a phase. Duty cycles at the band edges are within 0.3% of those at 5.000 GHz. The two extra tspc_div2 stages at the top level run at 156.25 MHz and are not in the power figure, and at half the clock rate of xt4 they add little to it. At the slow corner the chain divides at 6.5 GHz and not at 7.5 GHz, so at least 14% is left above 5.7 GHz. At the fast corner it divides at 10.5 GHz, the last point of the sweep.
