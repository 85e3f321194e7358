Control logic
=============

txpll_ctrl (rtl/txpll_ctrl.sv) sequences the loop from reset or power-down to
lock, chooses the oscillator's band, judges lock and loss of lock, and holds a
small register block. It is synthesisable SystemVerilog with one clock edge per
flip-flop, no initial blocks and no delays, and it is meant for the kit's
sg13g2_stdcell flow.

Most of the logic runs on clk_ref2, the reference halved by a tspc_div2 stage
(78.125 MHz, 12.8 ns). Two Gray counters count the feedback halved, one on
the rising edge of clk_fb2 and one on the rising edge of clk_fb2b, its
complement from the same tspc_div2 stage, so together they count every
feedback edge. The library has no negative-edge flip-flop, and an inverter in
the logic would make an unconstrained generated clock, so the complement comes
in as a port. Each counter is read in the clk_ref2 domain through a two-stage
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
while the sequencer is in SEARCH, SETTLE or TRACK. ref_lost clears lock and
pfd_en at the outputs directly. It is held until the clk_ref2 domain has
acknowledged it (a four-phase handshake), so the returning reference always
sees it and sets lol. A stop during SEARCH starts a new calibration, because
the window it fell in went on counting feedback edges while its timer stood
still. A stop in SETTLE or TRACK restarts SETTLE on the same band, or starts a
new calibration when auto_recal is set. A reference that stops again while
the acknowledge is high would freeze it high, and ref_lost could not rise
again. A second flag, ref_stalled, is therefore raised whenever the count has
not moved for 16 cycles, whatever the handshake, and gates lock and pfd_en
too.

The edge total is registered behind its synchroniser, so a count that holds
the stop's edges reaches the sequencer one cycle after ref_lost does. A window
that ends in the first two cycles after the reference returns is therefore
judged on the edges counted before the stop, and no decision is taken on a
count that includes it. A stop shorter than the watchdog's 16 clk_fb2 cycles
(0.2 us in lock) is not seen, and a search window it falls in reads up to 32
counts high.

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
rising count                clk_fb2         clk_ref2        10-bit Gray count, one bit moves at a time
falling count               clk_fb2b        clk_ref2        10-bit Gray count, one bit moves at a time
ref_lost                    clk_fb2         clk_ref2        level, held until acknowledged
ref_alive                   clk_ref2        clk_fb2         2-bit Gray count
arm, ack                    clk_ref2        clk_fb2         levels
vt_low, vt_high, phase_ok   analog          clk_ref2        levels
==========================  ==============  ==============  ========================================

lock and pfd_en are each a clk_ref2 flip-flop gated by ref_lost and
ref_stalled, so they carry both clocks to the outputs.

Ports
-----

==========  =========  =====  ==========================================================
Port        Direction  Width  Function
==========  =========  =====  ==========================================================
clk_ref2    in         1      reference halved, clock of the sequencer and register bus
clk_fb2     in         1      feedback halved, clock of the rising count and the watchdog
clk_fb2b    in         1      complement of clk_fb2, clock of the falling count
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
4        STATUS     3       0      r       cal_fail: calibration can't reach 5.000 GHz or can't lock
4        STATUS     4       0      r/w1c   tune margin: a window counted low or high, sticky
4        STATUS     7:5     0      r       state (0 OFF, 1 START, 2 SEARCH, 3 SETTLE, 4 TRACK)
5        BAND       4:0     16     r       band code in use
5        BAND       5       0      r       vt_low, synchronised
5        BAND       6       0      r       vt_high, synchronised
6        COUNT_ERR  7:0     0      r       count error of the last window, two's complement, saturated
7        ID         7:0     0x32   r       block identifier
=======  =========  ======  =====  ======  ===========================================================

Changes of override, BAND_OVR and WINDOW are applied by the next calibration
(restart, wake-up from pd, or a new search after loss of lock). The window
length in use is copied from WINDOW in OFF and START only, where no window
runs, so a write never cuts a window in progress short.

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

The neighbour lies on the side that the trial code's count error gives. An
error of zero leaves the side open, since a window can read one count off.
The earlier trials bracket the last one between the code below it, whose
count read above target, and the code above it, which read at or below, and
the search takes the neighbour on the side whose bracketing code read the
smaller error. Without this rule the alignment sweep below kept the farther
code when 5.000 GHz lay beyond the trial code's other neighbour (7 far picks
of 160, against 4 with it).

A band step is only about 1.2 to 1.7 counts at W = 128, so the two errors are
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
nearer. Below the target the lower code is kept. The count reads on target
only when 5.000 GHz lies within one count of the span of the pair's midpoint:
one count of the span is 5 GHz / (8W + 48) = 4.66 MHz, 0.207 of a step at
100 MHz/V and 0.153 at 135 MHz/V, where the count cannot tell the codes apart.
A reading one count off target already has the sign of the true count, which
lies within one count of it, so only a reading exactly on target is decided
from the crossings below.

The edge total is read every cycle, so the running count (the edge total less
two counts for each cycle of the span) follows the feedback phase against the
reference in whole counts. Over the span the phase climbs on the code that runs
fast, falls on the other, and turns at each of the two band changes (after the
first and after the third window). When the running count steps across a level
before a band change and back across the same level after it, both codes moved
the phase by the same amount, so the code with the shorter time between its
crossing and the change has the steeper ramp. If that is the fast code, the
pair's mean frequency lies above 5.000 GHz and the higher code is kept, as for
a count above target. Otherwise the lower code is kept. At each change the
crossings nearest to it are used, and when both changes give a pair, the fast
code's two times are added, and so are the slow code's, before they are
compared. Equal sums, or no pair at either change, keep the higher code.

The count sees a band change 2.5 to 3 cycles late (two synchroniser stages, the
edge total's register, and up to half a cycle until the next feedback edge),
and the comparison takes the change 2.75 cycles after the band moved. The
crossing times are whole cycles, so any delay in that range gives the same
decision on a lone pair, and with a pair at both changes the delay cancels. A
step of the count that is undone in the next cycle is a toggle at a sampling
edge rather than a crossing, and both steps are dropped. Every crossing is
therefore seen one cycle late, and the band change is placed a cycle later to
match. The timing takes 31 flip-flops and adds no cycle to the search.

In the alignment sweep (``python3 tests/logic/run.py --case
search_alignment_sweep`` at revision e14f474, the RTL against a frequency per
code) this rule gives 0 far picks of 160, on the present corner files and with
their typical preset moved by -20 to +40 uV, where the span count alone gave 3
on each (Results, and the records, "Band search far-pick attempts").

If the kept code is 31 and runs fast, or 0 and runs slow, by two counts at
W = 128 (39 MHz, more than the band's reach from vref_mid within the window),
the target lies beyond the bank and cal_fail is set. The test scales with the
window (a count error of at least W / 64 in size), so a longer window does not
fail a code that the loop can still pull in. The band is then held and TRACK
only reports.

Lock and loss of lock
---------------------

Windows in TRACK follow each other without a gap. While cal_fail is clear,
lock is asserted at the end of the second of two windows in a row that each
have:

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

At ff and 125 C the detector's phase test fails (1.26 V) or is marginal
(1.14 V) with the loop settled, so lock may not be asserted or held there, and
with auto_recal set each loss of lock starts a new calibration (Detector, port
table).

vtune outside the window after lock is not a loss of lock, since the loop
still holds the frequency there (a supply rising from 1.14 to 1.26 V moves
vtune by about 0.1 V). A window counted low or high (below) sets the sticky
tune-margin flag once lock has been asserted, in override, or after cal_fail.

Band steps in TRACK
-------------------

A window counts as low when vt_low was seen in any of its samples and vt_high
in none, and as high for the converse. A comparator that dithers at its
threshold then still steps the band, where a test on every sample would leave
the loop neither locked nor stepping. Two low windows in a row step the band
one code up (more capacitance), and two high windows step it one code down.
The sequencer then returns to SETTLE with pfd_en high. Steps are automatic
until lock is first asserted. After that they need auto_recal, because a step
moves the 5 GHz output by about 29.5 MHz (5900 ppm) and breaks the serial
link. A step taken after lock sets lol for that reason, but it starts no
search. Only the lock-loss causes above start one. In override and after
cal_fail the band never steps.

Sixteen windows in TRACK without a first lock set cal_fail, so a loop that
never passes the lock test is reported. The count runs over the whole
calibration, band steps included.

cal_fail is set, and the step not taken, when a step would pass code 0 or 31,
or when it would return to the code just left while no lock has been asserted
since that step. The second case is 5.000 GHz in a gap between two codes. The logic keeps
the code whose last window had the smaller count error, because with vtune
railed that code's frequency, and so its tune voltage, ended nearer the
window. The vtune monitor gives only the side, so the count error is the
logic's measure of the distance. It then reports from TRACK.

Lock is never asserted while cal_fail is set, so STATUS never reads the two
together. A loop that would pass the lock test only after cal_fail is not
reported as locked, and software then restarts the calibration (CTRL.restart)
or powers the loop down. With auto_recal set after lock, a step that would
pass code 0 or 31 sets cal_fail, clears lock and sets lol, since the band can
no longer follow the drift.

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
tie at the end of SEARCH adds 272 cycles (3.48 us, 19.70 us in all), and a tie
is the normal case. In the alignment sweep on the corner files of revision
2b6f72b, 143 of the 160 searches measured their pair again (logic bench at
revision a5ef954, against 142 on the files of revision b4bb742), and the lock
from reset ties at all three corners, so lock from reset takes 19.70 us on
almost every start, 0.3 us inside the stretch figure of 20 us. Each further
window adds 1.64 us. A band step before lock adds SETTLE and two windows
(4.92 us).

Testbench
---------

The bench (tests/logic/) runs the RTL in Icarus Verilog through cocotb's runner
and closes the loop around the edge-by-edge loop model (model.loop.Loop). The
model is advanced one reference period (6.4 ns) at a time. Before each step its
band, preset, enable and power_down inputs are taken from the RTL's outputs.
Its ref and fb edges toggle clk_ref2 and clk_fb2, the two halved clocks, at
their own times, and clk_fb2b with the complement of clk_fb2. After each step vt_low, vt_high and phase_ok are driven from
the model, with a failing phase_ok held low for the next two reference edges as
the detector holds it. Every case also checks pd, preset and pfd_en against the
sequencer state throughout, that no output is unknown after reset, and that
lock and cal_fail are never set together.

Each case is a separate cocotb test and the checks in it are soft, so a case
runs to its end and every failed check is counted. A case that stops without a
verdict (an exception or a time-out) counts as one failed check.
``python3 tests/logic/run.py`` runs every case and prints failed_checks and
cases_run. ``python3 tests/logic/run.py --case lock_from_reset --parameters
FILE`` runs one lock from reset and prints lock_time_us and band. Unless noted,
a case uses the typical corner's parameters (tests/cases/corners/typ.json).

The RTL is compiled once, and the cases are shared out between four Icarus
processes side by side (``--processes`` sets the number). Each case carries
its CPU seconds in one process in the CASES table of run.py, and the cases are
handed out longest first to the process with the least CPU so far, so that
the four finish close together. Every case starts from reset with its own
bench, so a case gives the same checks in any process and in any company. The
results and check records of all processes are read as one run. A case that
did not run in any process, a case run in two, and a process that crashed or
wrote no results each stop the bench.

The alignment sweep (search_alignment_sweep) needs 160 searches, too many for
the loop model, so it drives the clocks from a frequency per code instead
(tests/logic/search_sweep.py). The preset holds vtune during the search, so
the band alone sets the feedback rate, and the fed-back phase runs on without
a break across band changes, as the oscillator's would. The grid is the
typical table at vref_mid, scaled about the best band by the ratio of the
sweep's gain to the table's, since the band steps and the varactor gain both
follow df/dC of the same tank. Its steps are then 22.5 MHz (1.15 counts at
W = 128) at 100 MHz/V and 30.4 MHz (1.56 counts) at 135 MHz/V. Each gain has
80 placements of 5.000 GHz spread evenly over the step between the best band
and the code below it, and each search starts from reset. A far pick is a
kept code that is the farther of the two codes around 5.000 GHz while
5.000 GHz lies more than a tenth of a step from their midpoint, or any other
code. The sweep prints search_far_picks and search_worst_step (the largest
distance of a kept code from 5.000 GHz, in steps of its pair), and
search_ties_measured_again, the number of its searches that counted their pair
again. Each far pick is named in a note with its gain, placement and code.

``python3 tests/logic/run.py --stimulus FILE`` runs one more case,
locked_activity, which is not part of the bench. It locks from reset on the
typical corner file, holds lock for 0.5 us and four windows more, and writes
every input change of the run to FILE, one ``time_ps port value`` line each,
with the lock time, the band and the four windows' span beside it in
FILE.json. The flow takes the power figure from this run (Implementation).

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
       range, 5.000 GHz midway between the reaches of codes 15 and 16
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
   * - search_alignment_sweep
     - 80 placements of 5.000 GHz over one step at 100 and at 135 MHz/V, on a
       frequency per code
     - every search ends, the kept code is one of the two around 5.000 GHz,
       and the figures search_far_picks and search_worst_step
   * - vt_low_dithering
     - after the search the oscillator drifts until the loop holds vtune 5 mV
       above vt_low's threshold, and vt_low is high for one cycle in 64 while
       vtune lies within 20 mV of it
     - lock asserted, exactly one band step after the search (one code up),
       lock held 4 us, no cal_fail or lol
   * - never_locks
     - phase_ok held low by the bench throughout
     - TRACK reached, cal_fail clear after 15.5 windows and set after 17,
       still in TRACK with pfd_en high, band held, lock never asserted
   * - step_after_lock
     - after lock, auto_recal set and vtune pushed over 4 us to 30 mV below
       the window
     - a step one code up, lol set by it, lock again within 8 us, no START or
       SEARCH, one band change
   * - tune_margin_clear
     - after lock without auto_recal, vtune pushed 30 mV below the window and
       back
     - tune margin set with lock held and no lol, still set back in the
       window, cleared by writing 1 with lock and lol unchanged, clear for
       four more windows
   * - window_write_in_window
     - after lock, WINDOW written with 64 at cycle 96 of a window of 128
     - lock held and no lol for four windows, count error within one, then
       after a restart a search at W = 64 (at most 8 x 72 cycles) and lock
   * - lock_config
     - after lock, phase_ok forced low for n cycles at LOCK_CFG 4, 8 and 0
     - lock held over LOCK_CFG - 1 cycles (0 acting as 1) and lost over
       LOCK_CFG, with lol, then lock again
   * - reference_stopped_twice
     - reference stopped until ref_lost rises, restarted, and stopped again
       as soon as the acknowledge rises
     - pfd_en and lock low within 0.5 us of the second stop, then lol and
       lock again after the reference returns
   * - edge_fail_long_window
     - W = 255, 5.000 GHz placed 22 MHz and then 50 MHz below code 31 at
       vref_mid
     - 22 MHz: code 31 kept, no cal_fail at the search's end, and lock
       without cal_fail within 16 us of the search's end (four windows of
       W = 255; the loop with 60 pF of C1 locks after 12.6 us); 50 MHz:
       cal_fail at the search's end
   * - go_back_keeps_nearer
     - bands squeezed to 0.2 of the smallest step and their spacing doubled,
       5.000 GHz 0.15 and then 0.85 of the gap from code 15's reach toward
       code 16's
     - cal_fail set, and code 15 and then code 16 kept
   * - reference_stopped_in_search
     - slow corner file (best band 9), reference stopped for 1 us from cycle
       72 of the first search window, on code 16
     - lock again within 30 us of the return, then lock held 4 us, lol set,
       cal_done without cal_fail, band equal to model.tuning.best_band
   * - reference_stopped_in_tie
     - 5.000 GHz 0.2 of a step from the midpoint of codes 13 and 14 toward
       code 13, so that the pair ties and a count holding the stop's edges
       keeps code 14. The reference is stopped for 1 us from cycle 72 of the
       neighbour's second window, and after a new reset in the last cycle of
       the span
     - for each stop, a tie measured again, then the checks of
       reference_stopped_in_search with code 13 as the best band
   * - cal_fail_blocks_lock
     - phase_ok held low until 17 windows into TRACK and then released, then a
       restart. After a new reset, 5.000 GHz 10 MHz below code 31 at
       vref_mid, lock, auto_recal set and vtune pushed 30 mV below the window
     - cal_fail after 16 windows, no lock over 8 windows after the release,
       lock after the restart with cal_fail clear; lock on code 31, then
       cal_fail set, lock cleared and lol set

The reset test (``python3 tests/logic/reset.py``, tests/logic/reset_tb.sv) is a
plain Icarus testbench. It asserts rst_n, releases it at a time unrelated to
either clock, runs clk_fb2 only while pd is low as the oscillator would, and
samples every output at each rising edge of both clocks from two clk_ref2
cycles after the release for 2000 cycles. It prints unknown_outputs, the number
of output ports that were x or z at any sample.

Both scripts run as the command bench logic in signoff/txpll.toml, which gives
the figures logic.failed_checks, logic.cases_run, logic.unknown_outputs,
logic.search_far_picks, logic.search_worst_step and
logic.search_ties_measured_again. The row search_far_picks of the project's
own holds the far picks at 2 of 160 at most. The planted fault
lock_without_phase_test (tests/faults/) drops the phase_ok term from the lock
test, and the open-loop cases and cal_fail_blocks_lock catch it.

Results
-------

The figures below come from ``signoff sim signoff/txpll.toml logic --corner
typ`` (the commands ``python3 tests/logic/run.py`` and ``python3
tests/logic/reset.py``) on the tree of revision e14f474. The loop model's
corner files are those written by ``make corners`` from bench model at
revision 7e05731, on the schematic with the tank banks from their extracted
layout (tests/cases/corners/, each naming its run in generated_by). They are
figures of the RTL against the model, not of transistors. Each corner file
carries the phase_ok threshold that bench model measured on the detector, and
a file without one stops the bench.

================================  =====  ===================================
Figure                            Value  Limit
================================  =====  ===================================
logic.failed_checks               0      at most 0
logic.cases_run                   32     at least 6
logic.unknown_outputs             0      at most 0
logic.search_far_picks            0      at most 2 (row of the project's own)
logic.search_worst_step           0.494  none
logic.search_ties_measured_again  141    none
================================  =====  ===================================

search_far_picks is met with 0 far picks of 160, and the worst step of 0.494
puts every kept code within half a step of 5.000 GHz. The same command at
revision d6aa9a2, whose close pairs were decided by the span count alone, gave
3 far picks (placements 48, 49 and 52 at 100 MHz/V, code 14 kept 0.606, 0.619
and 0.656 of a step from 5.000 GHz, each after the pair was measured again), a
worst step of 0.656 and 136 ties measured again. Every other figure and check
was the same, but for gap_between_codes, which kept code 15 where it now keeps
code 16. The sweep builds its band grid from the typical file's frequency of
every code and its gain at the preset level, so the count moves with that file.
With only the typical preset moved by -20, -10, +10, +20 and +40 uV, the sweep
run alone (``python3 tests/logic/run.py --case search_alignment_sweep
--corners`` with a copy of the files) gives 0 far picks on every file, against
3 on each with the span count alone. Earlier corner files gave 1 to 4 with the
span count alone (Design notes, "Search sweep on a thinner band map"). The
attempts and the count-level reasons are in the records ("Band search far-pick
attempts").

Lock from reset, W = 128:

======  ===========  ====  ==========================  ===============
Corner  Lock time    Band  model.tuning.best_band      Lock bands
======  ===========  ====  ==========================  ===============
typ     19.70 us     14    14                          13, 14
slow    19.70 us     9     9                           8, 9
fast    19.70 us     20    20                          19, 20, 21
======  ===========  ====  ==========================  ===============

At every corner the search ties and measures its pair again, the loop
settles within SETTLE and the first two windows in TRACK pass, so the lock
time is the fixed sequence with a tie (19.70 us, against the stretch figure of
20 us). In supply_drift the search keeps code 14, which sits half a step
above 5.000 GHz at 1.14 V by the case's construction, and locks with vtune at
0.713 V. The rise to 1.26 V carries vtune to 0.802 V with the band, lock and
lol unchanged. In railed_off_frequency the lock flag falls 5.3 us into the
pull, when vtune reaches 1.12 V and the loop starts to slip. With the phase
test held high (railed_count_only) the running count difference clears lock
4.4 us after vtune reaches the rail. In vt_low_dithering the loop locks on
code 15 9.8 us after the search ends, and in reference_stopped_twice pfd_en
falls 0.24 us after the second stop. In reference_stopped_in_search and at the
first stop of reference_stopped_in_tie the loop locks 19.70 us after the
reference returns, which is a whole calibration with a tie. The stop in the
span's last cycle leaves the pair decision to the counts taken before it, and
the loop locks 4.96 us after the return, SETTLE and two windows on the same
band.

Every new case was also run on the logic before these repairs (revision
a8bd3c4, with the bench at 7ca07cb), and on three single-line changes of the
repaired logic made in a copy for the purpose:

==========================  =================================================
Case                        Result on the logic before the repairs
==========================  =================================================
search_alignment_sweep      7 far picks, worst 0.756 of a step
vt_low_dithering            no lock within 30 us, no band step
never_locks                 cal_fail never set
step_after_lock             lol not set by the step
window_write_in_window      lol set by the shortened window
reference_stopped_twice     pfd_en high after the second stop
edge_fail_long_window       cal_fail at the search's end at 22 MHz, then lock
                            with cal_fail set
tune_margin_clear           passes (unchanged); fails with the clear taken
                            from bit 3
lock_config                 passes (unchanged); fails with a run one longer
go_back_keeps_nearer        passes (unchanged); fails with the comparison of
                            the two codes reversed
==========================  =================================================

The three cases added with the watchdog and cal_fail repairs were run on the
logic before them, rtl/txpll_ctrl.sv of revision d77a745 in a copy of the
tree at revision a5ef954:

===========================  =================================================
Case                         Result on the logic before the repairs
===========================  =================================================
reference_stopped_in_search  no lol, and no lock within 30 us of the return,
                             with the band at code 13 against a best band of 9
                             (4 failed checks)
reference_stopped_in_tie     first stop: code 14 kept and locked, no lol;
                             stop in the last cycle: lock on code 13, no lol
                             (3 failed checks)
cal_fail_blocks_lock         lock asserted with cal_fail set 49.3 us into
                             the run; on code 31, lock held beside cal_fail
                             after the step past the bank's end (4 failed
                             checks)
===========================  =================================================

With the planted fault lock_without_phase_test applied to a copy of revision
7ca07cb, run.py gives failed_checks = 4: open_loop_enable_low,
open_loop_dead_pump and never_locks all assert lock, and never_locks then
never sets cal_fail. The same fault applied to a copy of revision 89ea43b,
whose bench shares the cases out between processes, gives the same four
failed checks.

At revision 925126f the same fault gives failed_checks = 6: the same four,
and in cal_fail_blocks_lock the loop locks before the 16-window limit, so
cal_fail is never set and lock is asserted while phase_ok is held low.

The 29 cases of revision ef747c5 take about 2.6 minutes of CPU, the
alignment sweep 49 s of it.
Before the loop model's event step was rewritten in scalar arithmetic (the
same operations in the same order, with the last state, phase and frequency
kept, since each event asks for them more than once), they took about 6
minutes. The rewritten model was run beside the one before it, each on a
clean clone of revision 9cbf044 on a machine that also ran the other:
run.py took 2.62 minutes of CPU and 1.1 minutes of wall time in four
processes, against 6.34 and 1.65 minutes before, and printed the same
figures; the check records of every process are byte for byte the same, and
the run logs differ only in times and paths. The fault
lock_without_phase_test applied to a copy of the rewritten model gives the
same four failed checks. The CASES table holds each case's seconds from that
run; the alignment sweep alone takes 49 of the 144, so the bench ends about
50 seconds after its build.

The run of revision a5ef954 took 3.3 minutes of CPU and 1.2 minutes of wall
time in four processes on a machine running other work (load average about
14). There the 29 earlier cases took 225 s against their 146 s in the table,
and the three new ones 2.0, 5.8 and 12.6 s. The table holds the new cases at
those times scaled by 146/225 (1, 4 and 8 s), so the 32 cases come to about
2.7 minutes of CPU, and the alignment sweep still sets the bench's length.

Implementation
--------------

txpll_ctrl and its three submodules go through the kit's stock OpenROAD flow
(ORFS in $FLOW_HOME, platform ihp-sg13g2), set up in flow/config.mk, with the
SystemVerilog read by slang. ``python3 flow/run_flow.py`` runs the flow into
build/flow/, times the routed layout, estimates its power in lock, and prints
the figures of the bench flow (``make flow``).

Synthesis maps with ABC's area script (ABC_AREA). The speed script gave 2,820
cells and 3.80 ns of setup slack at slow, and the area script gives 2,492
cells with 3.03 ns, so the slack still holds.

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

Power
~~~~~

The power figure is the typical session's report_power with the activity of
every pin taken from the routed netlist in lock. run_flow.py first runs the
logic bench's case locked_activity (``tests/logic/run.py --stimulus``), which
locks from reset on the typical corner file and writes every input change.
flow/activity_tb.sv replays those changes into the routed netlist (6_final.v)
in Icarus and writes a VCD of every pin over four whole windows in lock,
starting 0.5 us after the lock. The bus, reset and analog inputs are static
there, as they are in lock, and both halved clocks run at 78.125 MHz.

The cells are simulated from functional models that yosys writes from the
typical Liberty. Icarus rejects the specify blocks of the kit's Verilog
models, and their flip-flops switch in zero time through primitives, so the
clock tree's buffers would race the data. The Liberty models update their
registers the way RTL does.

The replay must lock within one clk_ref2 cycle of the bench's lock time, on
the bench's band, and hold lock through the window, or the bench stops. The
typical session reads the VCD and stops the bench when any signal pin of the
netlist is left without an activity. OpenSTA takes the activity of the clock
network's pins from the clocks and not from the VCD, so that session sets
clk_fb2 and clk_fb2b to their period in lock (12.8 ns) before it reads the
VCD, and a clock whose rate in the VCD differs from its own by more than 10%
stops the bench too.

Flow results
~~~~~~~~~~~~

The figures below come from ``make flow`` (``signoff sim signoff/txpll.toml
flow --corner typ``) on the files of revision e14f474, on the routed layout
with its extracted parasitics. Two runs gave the same figures. The earlier
figures are those of revision cdb2d68, before the band search timed its
crossings (revision d6aa9a2 gave the same), and of revision 5c61c42, with
ABC's speed script and the power at an activity of 0.1 on every input.

=========================  ========  ========  ========  ==========
Figure                     e14f474   cdb2d68   5c61c42   Limit
=========================  ========  ========  ========  ==========
flow.setup_slack_slow_ns   3.910     3.032     3.803     at least 0
flow.hold_slack_slow_ns    0.304     0.300     0.308     at least 0
flow.setup_slack_fast_ns   5.123     5.017     5.031     at least 0
flow.hold_slack_fast_ns    0.099     0.097     0.100     at least 0
flow.derate_pct            5         5         5         at least 5
flow.route_violations      0         0         0         at most 0
flow.area_um2              41758     37634     42863
flow.cells                 2805      2492      2820
flow.power_mw              3.17      2.87      5.04
=========================  ========  ========  ========  ==========

The worst setup path at slow runs from the register bus (addr[2], arriving
4.0 ns after clk_ref2) through the sequencer's next-state logic to the
count_err register (lower_err at revision cdb2d68). The worst hold path at
both corners is the two-bit ref_alive count that the watchdog samples, one
register into the next, and it sits on the flow's 0.1 ns hold margin at fast.
Nine endpoints of each Gray bus are timed against their bound, with at least
11.17 ns of slack at slow. The cell count leaves out the fillers. The crossing
timing of the band search adds 31 flip-flops, 313 cells, 4124 um2 and 0.30 mW.

The power is an estimate for the logic alone at typical, over four windows in
lock with every clock at 78.125 MHz. The Sequential, Combinational and Clock
groups give 1.61, 0.10 and 1.46 mW. In lock only the counters, the
synchronisers and the window's timer switch, so nearly all of it is the
internal power of the 348 flip-flops on each clock edge and the clock tree
that drives them (97 clock buffers and 26 clock inverters). The crossing
timing's registers hold still outside SEARCH, so its share is their clock
load. An OpenROAD session by hand on the layout of revision cdb2d68 with the
old estimate (SDC clock rates, activity 0.1 on every input) gives 4.80 mW, so
the area script saves about 0.24 mW and the activity of lock about 1.9 mW.
The figure is still well above the 0.5 mW that the architecture's power table
gives the logic, and it is added to the loop's power in "Lock at every
corner", Power at typical. The bench took 3.2 to 3.8 minutes of wall time and
6.4 to 7.4 minutes of CPU (the flow on 3 cores), about 20 s of it for the
locked run and its replay.
