Control logic
=============

The control logic (txpll_ctrl) is not built yet. It is listed in the open items
(signoff/pending), with its bench, its reset test and its flow. This page holds
the rules that it must follow, so that they are designed in from the start.

Clocks and counting
-------------------

txpll_ctrl runs on clk_ref2, the reference halved by a tspc_div2 stage
(78.125 MHz). A Gray counter pair runs on both edges of clk_fb2, the feedback
halved, and is read in the clk_ref2 domain through two-stage synchronisers.
Over a window of W clk_ref2 cycles the target count is 2W, so one count is
5 GHz / 2W (19.5 MHz at W = 128). vt_low and vt_high from vtune_monitor are
synchronised in the same domain.

Sequence
--------

==========  =====================================================  ======================
State       Action                                                 Length (clk_ref2)
==========  =====================================================  ======================
OFF         pd high, detector en low, band from the register       while pd
START       bias and oscillator start, filter preset to vref_mid   64
SEARCH      binary search from the MSB, then the nearer of the     6 x (W + 8)
            found code and its neighbour is kept
SETTLE      preset released and en raised together                192
TRACK       each window checks the count, vt_low and vt_high       until pd or restart
==========  =====================================================  ======================

Lock is asserted after two windows with a count error of at most 1 and vtune
inside the window. Loss of lock is sticky and is set by a count error of 2 or
more, or by vtune outside the window, after lock. cal_fail is set when the
search or a band step would pass code 0 or 31. Band override skips SEARCH and
applies the register's code.

Band steps in TRACK
-------------------

The band is stepped automatically only before lock is first asserted. Two
windows with vtune outside the tune window then step the band one code toward
it and return to SETTLE.

After lock has been asserted, TRACK only reports vt_low and vt_high in STATUS
and never steps the band by itself, unless auto_recal is set. A band step moves
the 5 GHz output by about 29.5 MHz (5900 ppm) with a phase excursion of about
350 ps, which breaks the serial link. vtune follows the supply because the
varactor's tuning node is referred to vdd through the tank, so a slow supply
rise from 1.14 V to 1.26 V on a healthy, locked loop can carry vtune above
0.85 V without any fault. A step in that case would break a working link.

With auto_recal set, a loss of lock starts a new search. In band override TRACK
reports and never steps.

The logic bench must include a supply-drift case: lock at 1.14 V on a band half
a step low, then a slow supply rise to 1.26 V, with the expectation that the
band code does not change and lock stays asserted.
