Control logic
=============

txpll_ctrl (rtl/txpll_ctrl.sv) sequences the loop from reset or power-down to
lock, chooses the oscillator's band, judges lock and loss of lock, and holds a
small register block. It is synthesisable SystemVerilog with one clock edge per
flip-flop, no initial blocks and no delays, and it is meant for the kit's
sg13g2_stdcell flow.

Most of the logic runs on clk_ref2, the reference halved by a tspc_div2 stage
(78.125 MHz, 12.8 ns). Two Gray counters run on clk_fb2, the feedback halved,
one on its rising and one on its falling edge, so together they count every
feedback edge. Each counter is read in the clk_ref2 domain through a two-stage
synchroniser, converted to binary and summed. Over a window of W clk_ref2
cycles the target count is 2W, so one count is 5 GHz / 2W (19.5 MHz at
W = 128). The count error of a window is its count less 2W.

vt_low, vt_high (from vtune_monitor) and phase_ok (from pfd) are sampled once
per clk_ref2 cycle through two-stage synchronisers. The detector holds a
failing cycle's low phase_ok until the next-but-one reference edge, so every
failing cycle is seen by at least one sample.

A reference watchdog (rtl/txpll_fb_clock.sv) runs on clk_fb2, because every
other part of the logic stops with the reference. The clk_ref2 domain drives a
two-bit Gray count that advances every cycle. The watchdog samples it through a
synchroniser and raises ref_lost when it has not moved for 16 clk_fb2 cycles
while the sequencer is in SETTLE or TRACK. ref_lost clears lock and pfd_en at
the outputs directly. It is held until the clk_ref2 domain has acknowledged it
(a four-phase handshake), so the returning reference always sees it and sets
lol. The sequencer then restarts SETTLE on the same band, or starts a new
calibration when auto_recal is set.

rst_n is asserted asynchronously and released through a two-flip-flop reset
synchroniser in each clock domain (rtl/txpll_reset_sync.sv). The clk_fb2
domain leaves reset only once the oscillator runs. Every output is a
flip-flop, or the AND of two flip-flops for lock and pfd_en, and each has a
defined level in reset.

clk_ref2 and clk_fb2 are unrelated clocks, and every signal that crosses
between them passes a two-flip-flop synchroniser:

==========================  ==============  ==============  ========================================
Signal                      From            To              Form
==========================  ==============  ==============  ========================================
rising and falling counts   clk_fb2         clk_ref2        10-bit Gray counts, one bit moves at a time
ref_lost                    clk_fb2         clk_ref2        level, held until acknowledged
ref_alive                   clk_ref2        clk_fb2         2-bit Gray count
arm, ack                    clk_ref2        clk_fb2         levels
vt_low, vt_high, phase_ok   analog          clk_ref2        levels
==========================  ==============  ==============  ========================================

lock and pfd_en are each a clk_ref2 flip-flop gated by ref_lost, so they
carry both clocks to the outputs.

Ports
-----

==========  =========  =====  ==========================================================
Port        Direction  Width  Function
==========  =========  =====  ==========================================================
clk_ref2    in         1      reference halved, clock of the sequencer and register bus
clk_fb2     in         1      feedback halved, clock of the counters and the watchdog
rst_n       in         1      reset, asserted low asynchronously
vt_low      in         1      vtune below the window (vtune_monitor, asynchronous)
vt_high     in         1      vtune above the window (vtune_monitor, asynchronous)
phase_ok    in         1      detector phase test, high while in phase (pfd, asynchronous)
addr        in         3      register address
wdata       in         8      write data
we          in         1      write enable, sampled on the rising clk_ref2 edge
rdata       out        8      read data of the address presented one cycle earlier
band        out        5      band code to tank_banks, code 0 the highest band
preset      out        1      holds both filter nodes at vref_mid
pfd_en      out        1      detector enable, low holds pfd in reset
pd          out        1      power-down of bias, oscillator and dividers
lock        out        1      lock flag, cleared directly by the watchdog
==========  =========  =====  ==========================================================

Registers
---------

The bus is synchronous to clk_ref2. A write takes effect on the rising edge with
we high. rdata is registered, so it shows the register at addr one cycle later.
Writes to read-only registers and bits are ignored. Reset values hold from
rst_n low.

=======  =========  ======  =====  ======  ===========================================================
Address  Register   Bits    Reset  Access  Function
=======  =========  ======  =====  ======  ===========================================================
0        CTRL       0       0      rw      pd: power-down, the sequencer goes to OFF
0        CTRL       1       0      rw      override: the next calibration applies BAND_OVR
0        CTRL       2       0      rw      auto_recal: loss of lock starts a new search, band steps after lock
0        CTRL       3       0      w       restart: writing 1 starts a new calibration, reads 0
1        BAND_OVR   4:0     16     rw      band code for override and for OFF
2        WINDOW     7:0     128    rw      window W in clk_ref2 cycles, values below 16 act as 16
3        LOCK_CFG   3:0     4      rw      phase_ok low samples in a row that set lol, 0 acts as 1
4        STATUS     0       0      r       lock
4        STATUS     1       0      r/w1c   lol: loss of lock, sticky, cleared by writing 1
4        STATUS     2       0      r       cal_done: the band is chosen or applied
4        STATUS     3       0      r       cal_fail: calibration can't reach 5.000 GHz
4        STATUS     4       0      r/w1c   tune margin: vtune outside the window for a whole window, sticky
4        STATUS     7:5     0      r       state (0 OFF, 1 START, 2 SEARCH, 3 SETTLE, 4 TRACK)
5        BAND       4:0     16     r       band code in use
5        BAND       5       0      r       vt_low, synchronised
5        BAND       6       0      r       vt_high, synchronised
6        COUNT_ERR  7:0     0      r       count error of the last window, two's complement, saturated
7        ID         7:0     0x32   r       block identifier
=======  =========  ======  =====  ======  ===========================================================

Changes of override, BAND_OVR and WINDOW are applied by the next calibration
(restart, wake-up from pd, or a new search after loss of lock). WINDOW should
only be changed with a restart, because a window in progress is judged against
the new length.

Sequence
--------

After reset release CTRL.pd is low, so the sequencer passes through OFF to
START and calibrates without any register access.

======  =========================================================  =====  ======  ======  ======================
State   Action                                                     pd     preset  pfd_en  Length (clk_ref2)
======  =========================================================  =====  ======  ======  ======================
OFF     band from BAND_OVR, lock low                               1      1       0       while CTRL.pd
START   bias and oscillator start, filter held at vref_mid         0      1       0       64
SEARCH  binary search, then the nearer of two codes                0      1       0       6 x (W + 8), 8 after a tie
SETTLE  preset released and detector enabled together              0      0       1       128
TRACK   windows judged for lock, loss of lock and band steps       0      0       1       until pd or restart
======  =========================================================  =====  ======  ======  ======================

The outputs pd, preset and pfd_en are registered from the state, so they
follow it by one cycle.

Band search
-----------

A higher code adds capacitance and lowers the frequency. The search starts at
code 16 and decides one bit a step from the MSB. Each step waits 8 cycles for
the band and the synchronisers to settle and then counts one window. A count
above 2W means the band runs fast, so the bit is kept. After five steps the
last trial code and its neighbour on the other side of 5.000 GHz straddle the
target. The sixth step counts that neighbour, and the code whose count error is
smaller is kept.

A band step is only about 1.4 to 1.6 counts at W = 128, so the two errors are
often equal in size (+1 and -1) or one count apart. On such a close pair
(errors within one count in size) the neighbour is counted again over W, in
place, and then the trial code. Errors one count apart are treated as close
because each window can read one count off, so with the smaller step of the
extracted banks a pair 0.14 of a step past its midpoint read one count
the wrong way round and the farther code was kept. The four windows of the pair and the
guards between them are then read as one count from the trial code's first
mark to the end of its second window, 4W + 24 cycles with a target of
8W + 48. The quantisation of that count is one count in all, not one per
window, so its error has the sign of the two codes' summed errors unless it
reads exactly on target. When the count lies above its target, the pair's
midpoint lies above 5.000 GHz and the higher code (the one running slow) is
nearer. Below the target the lower code is kept. Exactly on target the higher
code is kept. The count reads on target only when 5.000 GHz lies within about
0.15 of a step of the pair's midpoint, where the count cannot tell the codes
apart.

If the kept code is 31 with a count error of +2 or more in its first window,
or 0 with -2 or less, the target lies beyond the bank and cal_fail is set. The
band is then held and TRACK only reports.

Lock and loss of lock
---------------------

Windows in TRACK follow each other without a gap. Lock is asserted at the end
of the second of two windows in a row that each have:

- a count error of -1, 0 or +1,
- vt_low and vt_high low in every sample,
- phase_ok high in every sample.

The phase test is what tells a locked loop from an open or slipping one. A
loop left open after SETTLE (pfd_en stuck low, or a dead pump) free-runs within
a count of 2W with vtune held inside the window, and only phase_ok shows it.

Once lock is asserted, any of these clears it and sets the sticky lol flag:

- phase_ok low in LOCK_CFG samples in a row (4 by default),
- a count error of 2 or more in one window,
- a running count difference of 2 or more, summed over the windows since lock,
- the reference watchdog.

With auto_recal set, loss of lock starts a new calibration from START. Without
it the sequencer stays in TRACK, keeps the band, and asserts lock again after
two good windows. lol stays set until it is written with 1.

vtune outside the window after lock is not a loss of lock, since the loop
still holds the frequency there (a supply rising from 1.14 to 1.26 V moves
vtune by about 0.1 V). A window with vt_low or vt_high in every sample sets
the sticky tune-margin flag once lock has been asserted, in override, or after
cal_fail.

Band steps in TRACK
-------------------

Two windows in a row with vt_low in every sample step the band one code up
(more capacitance), and two with vt_high step it one code down. The
sequencer then returns to SETTLE with pfd_en high. Steps are automatic until
lock is first asserted. After that they need auto_recal, because a step moves
the 5 GHz output by about 29.5 MHz (5900 ppm) and breaks the serial link. In
override and after cal_fail the band never steps.

cal_fail is set, and the step not taken, when a step would pass code 0 or 31,
or when it would return to the code just left while no lock has been asserted
since that step. The second case is 5.000 GHz in a gap between two codes. The logic keeps
the code whose last window had the smaller count error, because with vtune
railed that code's frequency, and so its tune voltage, ended nearer the
window. The vtune monitor gives only the side, so the count error is the
logic's measure of the distance. It then reports from TRACK.

Override and power-down
-----------------------

With CTRL.override set, a calibration skips SEARCH. START applies BAND_OVR,
sets cal_done and goes to SETTLE, and TRACK then judges lock and reports
vt_low, vt_high (BAND register) and the tune margin without stepping.

CTRL.pd moves every state to OFF at once. The band returns to BAND_OVR, lock
is cleared and lol is left as it was, since power-down is not a loss of lock.
Clearing pd starts a new calibration.

Timing from reset
-----------------

At W = 128 the lock flag rises 2 cycles of reset synchroniser, 1 cycle in OFF,
64 in START, 816 in SEARCH, 128 in SETTLE and two windows of 128 after the
release, 1267 cycles or 16.22 us, when the loop has settled within SETTLE. A
tie at the end of SEARCH adds 272 cycles (3.48 us, 19.70 us in all). Each
further window adds 1.64 us. A band step before lock adds SETTLE and two
windows (4.92 us).

Testbench
---------

The bench (tests/logic/) runs the RTL in Icarus Verilog through cocotb's runner
and closes the loop around the edge-by-edge loop model (model.loop.Loop). The
model is advanced one reference period (6.4 ns) at a time. Before each step its
band, preset, enable and power_down inputs are taken from the RTL's outputs.
Its ref and fb edges toggle clk_ref2 and clk_fb2, the two halved clocks, at
their own times. After each step vt_low, vt_high and phase_ok are driven from
the model, with a failing phase_ok held low for the next two reference edges as
the detector holds it. Every case also checks pd, preset and pfd_en against the
sequencer state throughout, and that no output is unknown after reset.

Each case is a separate cocotb test and the checks in it are soft, so a case
runs to its end and every failed check is counted. A case that stops without a
verdict (an exception or a time-out) counts as one failed check.
``python3 tests/logic/run.py`` runs every case and prints failed_checks and
cases_run. ``python3 tests/logic/run.py --case lock_from_reset --parameters
FILE`` runs one lock from reset and prints lock_time_us and band. Unless noted,
a case uses the typical corner's parameters (tests/cases/corners/typ.json).

.. list-table::
   :header-rows: 1

   * - Case
     - Condition
     - Checks
   * - lock_from_reset_typ, _slow, _fast
     - each corner's parameter file
     - lock within 20 us, band equal to model.tuning.best_band, lock held
       4 us, STATUS, frequency within 100 ppm, every state visited
   * - cal_fail_above_code_0, cal_fail_below_code_31
     - reference 3% above code 0 at vtune 1.2 V, or 3% below code 31 at 0 V
     - cal_fail set, lock never asserted, band held at 0 or 31, no wrap
   * - override_lock
     - BAND_OVR set to the best band, override and restart
     - band applied, SEARCH skipped, no step, lock within 10 us
   * - override_unreachable
     - BAND_OVR set 5 codes from the best band, which can't reach 5.000 GHz
     - band applied, SEARCH skipped, no step, lock never asserted, vt_low or
       vt_high in BAND, tune margin set
   * - power_down_wake
     - CTRL.pd in lock, then cleared
     - OFF levels and band 16, no lol, new lock within 20 us on the best band
   * - loss_of_lock_reference_step
     - reference stepped half a band step beyond the band's reach, then a
       restart, then a second step with auto_recal
     - lock cleared and lol set, no new search without auto_recal, lol
       cleared by writing 1, then a new search and lock on the best band
   * - railed_off_frequency
     - after lock, an offset pulls the loop over 6 us to vtune at the rail
       10 MHz below 5.000 GHz
     - lock cleared, lol set, vtune railed, output 10 MHz low
   * - railed_count_only
     - as railed_off_frequency, with phase_ok held high by the bench
     - vtune reaches the rail, then lock cleared by the running count
       difference alone, lol set
   * - reset_in_search
     - rst_n asserted 3 us into SEARCH for 200 ns
     - reset levels at once, then lock within 20 us on the best band
   * - supply_drift
     - at 1.14 V the best band's window centre half a step below
       5.000 GHz, lock, then 1.14 to 1.26 V over 24 us, both through
       frequency_offset_hz and the corner's pushing
     - band unchanged, lock held, no lol, tune margin set exactly when vtune
       left the window
   * - open_loop_enable_low
     - the model's detector enable held low throughout
     - TRACK reached, lock never asserted
   * - open_loop_dead_pump
     - pump current zero from SETTLE, oscillator 5 MHz from 5.000 GHz
     - TRACK reached, lock never asserted
   * - gap_between_codes
     - every band squeezed to half the smallest step over the whole tune
       range, 5.000 GHz midway between codes 15 and 16
     - cal_fail set, lock never asserted, one of the two codes kept, at most
       two band changes after SEARCH, none in the last 15 us of a 45 us run
   * - search_ties
     - for the two pairs beside the best band whose lower code is odd (the
       search's last trial code), 5.000 GHz placed 0.14, 0.16, 0.18, 0.20
       and 0.22 of a step from the pair's midpoint at vref_mid toward the
       upper code through frequency_offset_hz. The first search runs from
       reset and the others after a restart
     - band equal to model.tuning.best_band after each search, and at least
       one search measuring a tie again (8 windows). Over these placements
       the trial code reads at least one count, or the pair's true errors lie
       within one count and the pair is counted again, so a rule that keeps
       the trial code on a tie fails here
   * - reference_stopped
     - reference stopped for 3 us in lock
     - lock and pfd_en dropped within 0.5 us, lol set when the reference
       returns, lock again within 12 us on the same band
   * - registers
     - bus accesses from reset
     - reset values and ID, written values and their widths, writes to ID,
       BAND and COUNT_ERR ignored, STATUS unchanged by a write of ones, restart
       self-clearing, lock within 12.5 us at W = 64

The reset test (``python3 tests/logic/reset.py``, tests/logic/reset_tb.sv) is a
plain Icarus testbench. It asserts rst_n, releases it at a time unrelated to
either clock, runs clk_fb2 only while pd is low as the oscillator would, and
samples every output at each rising edge of both clocks from two clk_ref2
cycles after the release for 2000 cycles. It prints unknown_outputs, the number
of output ports that were x or z at any sample.

Both scripts run as the command bench logic in signoff/txpll.toml, which gives
the figures logic.failed_checks, logic.cases_run and logic.unknown_outputs.
The planted fault lock_without_phase_test (tests/faults/) drops the phase_ok
term from the lock test, and the open-loop cases catch it.

Results
-------

The figures below come from ``signoff sim signoff/txpll.toml logic --corner
typ`` (the bench logic, run.py then reset.py) on the RTL and bench at
revision 90611f6, with the loop model's corner files written from bench model
on the schematic at revision adcb103 (tests/cases/corners/, each naming its
run in generated_by). They are figures of the RTL against the model, not of
transistors. Each corner file carries the phase_ok threshold that bench model
measured on the detector, and a file without one stops the bench.

=======================  =====  ===================================
Figure                   Value  Limit
=======================  =====  ===================================
logic.failed_checks      0      at most 0
logic.cases_run          19     at least 6
logic.unknown_outputs    0      at most 0
=======================  =====  ===================================

Lock from reset, W = 128:

======  ===========  ====  ==========================  ===============
Corner  Lock time    Band  model.tuning.best_band      Lock bands
======  ===========  ====  ==========================  ===============
typ     16.21 us     14    14                          13, 14
slow    16.21 us     9     9                           9
fast    19.70 us     20    20                          19, 20
======  ===========  ====  ==========================  ===============

At every corner the loop settles within SETTLE and the first two windows in
TRACK pass, so the lock time is the fixed sequence. At fast the search ties,
which adds the two windows of the second count. The ties that decided a
failing case before the second count was built are these (count errors of
each window, span count against its target of 1072):

=================================  ============  ============  ============  ====
Search                             Trial code    Neighbour     Span count    Kept
=================================  ============  ============  ============  ====
lock_from_reset_fast               19: +1, +1    20: -1, -1    1072 (on)     20
loss_of_lock_reference_step, 2nd   11: -1, -1    10: +1, 0     1071 (below)  10
=================================  ============  ============  ============  ====

In lock_from_reset_fast 5.000 GHz lies 0.065 of a step from the midpoint of
codes 19 and 20 at vref_mid, too close for the count, and the rule for a count
on target keeps code 20. search_ties measured 5 of its 10 searches again and
kept the best band in all of them. In supply_drift the search ties between
codes 13 and 14, which sit half a step either side of 5.000 GHz at 1.14 V by
the case's construction. It keeps code 14, locks with vtune at 0.72 V, and
the rise to 1.26 V carries vtune to 0.80 V with the band, lock and lol
unchanged. In railed_off_frequency the lock flag falls 5.3 us into the pull,
when vtune reaches 1.12 V and the loop starts to slip. With the phase test
held high (railed_count_only) the running count difference clears lock 4.4 us
after vtune reaches the rail.

With the planted fault lock_without_phase_test applied to a copy of revision
90611f6, run.py gives failed_checks = 2: open_loop_enable_low and
open_loop_dead_pump both assert lock. The full bench takes about 2.5 minutes
on one core, nearly all of it in the loop model.

Implementation
--------------

txpll_ctrl and its three submodules go through the kit's stock OpenROAD flow
(ORFS in $FLOW_HOME, platform ihp-sg13g2), set up in flow/config.mk, with the
SystemVerilog read by slang. ``python3 flow/run_flow.py`` runs the flow into
build/flow/, times the routed layout, and prints the figures of the bench
flow (``make flow``).

The flow repairs at the slow and fast Liberty corners together, with setup and
hold margins of 0.1 ns. Timing repair waits until the clock tree is built and
the SDC is read again (flow/post_cts.tcl), so that the port delays count from
the tree's mean arrival. Liberty's fanout limit of 8 holds on the clock nets
too, so each leaf of the tree drives at most 8 sinks and its buffers are
placed at most 100 um apart. The routing tracks lie on the cells' grid
(flow/tracks.tcl), the global router's layer adjustment is 0.3, the core is
30% utilised, and no decap cell is used as a filler.

Constraints
~~~~~~~~~~~

flow/txpll_ctrl.sdc holds these constraints:

=====================================  ===============================================
Item                                   Constraint
=====================================  ===============================================
clk_ref2                               12.8 ns (78.125 MHz)
clk_fb2                                11.628 ns (86 MHz, the band search's fastest)
clk_fb2b                               as clk_fb2, shifted by half a period
uncertainty                            0.2 ns setup, 0.05 ns hold
derate                                 0.95 early, 1.05 late, on cells and nets
addr, wdata, we                        arrive 0.5 to 4.0 ns after clk_ref2
band, preset, pfd_en, pd, lock, rdata  needed 4.0 ns before the next clk_ref2 edge
vt_low, vt_high, phase_ok, rst_n       at most 12.8 ns to the synchroniser, no hold check
feedback clocks to clk_ref2            at most 11.63 ns, no hold check
clk_ref2 to the feedback clocks        at most 11.63 ns, no hold check
ports                                  driven by sg13g2_buf_4, 10 fF load, fanout 8
=====================================  ===============================================

The feedback clocks and clk_ref2 are declared as asynchronous clock groups
with -allow_paths. A plain asynchronous group removes the crossings from
OpenSTA's timing altogether, their set_max_delay included, and report_checks
from the gray_rise registers then finds no path. With -allow_paths each crossing is
timed against its set_max_delay bound without clock latency, and
set_false_path -hold removes its hold check. The bound is set from clock to
clock because synthesis merges the top bit of each Gray count with the top bit
of its binary count (fb_clock.count_rise[9] and count_fall[9]), so no
register of that bit keeps the gray_rise or gray_fall name. The same bound
holds the path from ref_lost through the output gates to lock and pfd_en.

Timing
~~~~~~

After the flow, one OpenROAD session for each Liberty corner
(flow/timing.tcl) reads that corner's Liberty alone, the routed layout, the
SPEF that the flow extracted with OpenRCX, and the SDC with its derate. The
bench reads the worst setup and hold slack from that report, the derate from
the constraints as OpenSTA writes them back, and the router's violation count
from the flow's detailed-route metrics. Each session must also report both
Gray buses under their max_delay bound and a clean check_setup. A missing,
empty or unreadable section stops the bench. A third session at typical gives
the area, the cell count and the power.

Note that the kit's OpenRCX rules hold one corner, so the slow and fast
sessions both see nominal parasitics.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/txpll.toml flow --corner
typ`` at revision afb0c4e, on the routed layout with its extracted parasitics.

=========================  =======  ==========
Figure                     Value    Limit
=========================  =======  ==========
flow.setup_slack_slow_ns   3.589    at least 0
flow.hold_slack_slow_ns    0.300    at least 0
flow.setup_slack_fast_ns   5.091    at least 0
flow.hold_slack_fast_ns    0.098    at least 0
flow.derate_pct            5        at least 5
flow.route_violations      0        at most 0
flow.area_um2              39703
flow.cells                 2604
flow.power_mw              4.15
=========================  =======  ==========

The worst setup path at slow runs from the sequencer's mark register to
last_err. Nine endpoints of each Gray bus are timed, with 11.16 ns of slack at
slow. The cell count leaves out the fillers. The power is an estimate for the
logic alone at typical, with the clocks at their SDC rates (clk_fb2 at 86 MHz
rather than the 78.125 MHz of lock) and the inputs at an activity of 0.1. It
is well above the 0.5 mW that the architecture's power table gives the logic.
The bench took about 5 minutes on 3 cores, 208 s of it in the detailed router.
