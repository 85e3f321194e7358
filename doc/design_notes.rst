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
   switched off. The R1 on the vb side is 5% shorter, so the amplifier always
   raises the current from that state. The core now starts at every corner
   and at the crossings tried by hand, and R1/R2 was tuned again afterwards.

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
