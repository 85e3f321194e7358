Band search far-pick attempts
=============================

The row search_far_picks of the project's own (``logic.search_far_picks``, at
most 2) counts the band searches of the alignment sweep that keep the farther
of the two codes around 5.000 GHz while 5.000 GHz lies more than a tenth of a
step from their midpoint (Control logic, "Testbench"). The sweep has 80
placements over one step at each of 100 and 135 MHz/V, 160 searches in all,
on the typical table at vref_mid. Every figure below comes from
``python3 tests/logic/run.py --case search_alignment_sweep``, the RTL against
a frequency per code, not transistors.

Why a tenth of a step is hard at W = 128
----------------------------------------

At 100 MHz/V a step is 22.5 MHz, 1.15 counts of one window. A tie is decided
by one count over the pair's four windows and the guards between them
(4W + 24 cycles, a target of 8W + 48). That count's quantisation is one count
in all, and one count of it is 4.7 MHz of the pair's mean frequency, 0.21 of
a step at 100 MHz/V and 0.15 at 135 MHz/V. Between a tenth of a step and that
figure the decision rests on the phase at which the span starts. A longer span
would need more windows, and lock from reset with a tie already takes
19.70 us of the 20 us stretch figure (3.48 us for the two extra windows), so
the span can't grow within the budget of the control logic's timing from
reset.

Attempts
--------

=========  ===============================================  ==========  ==========  ==========
Attempt    Change                                           Revision    Far picks   Worst step
=========  ===============================================  ==========  ==========  ==========
1          as built before: neighbour on the side of the    a8bd3c4     7           0.756
           trial code's error sign, zero counted as below,
           a close pair decided by its four-window span
2          on a zero error the neighbour is taken on the    7ca07cb     4           0.656
           side whose bracketing code from the earlier
           trials read the smaller error (kept)
3          as 2, but a close pair is decided by each        not kept    5           0.781
           code's two window counts added and compared in
           size, the comparison of the plan's wording
4          as 2, but a span that reads exactly on target    e14f474     0           0.494
           is decided by the times of the running count's
           level crossings at the two band changes (kept)
=========  ===============================================  ==========  ==========  ==========

Attempts 1 to 3 ran on earlier corner files (attempt 2 on those of revision
b4bb742), and attempt 4 on those of revision 7e05731, where attempt 2 gives 3
far picks (below).

In attempt 1, four far picks came from a trial code that read zero while
5.000 GHz lay beyond its other neighbour (true errors +0.87 and -0.28 counts
for codes 13 and 14, with code 13 compared against code 12), and three from
the span count. Attempt 2 removed the first kind. Its four far picks all lie at
100 MHz/V, 0.12 to 0.16 of a step from the midpoint. For the placement printed
in full (the 50th), the trial code read +1, +1 and its neighbour -1, -1, and
the span read exactly on target where its true value was about -0.6 counts.
Attempt 3 adds the quantisation of four separate windows, so its decisions are
coarser than the span's.

After the three attempts the row stayed in signoff/pending, printed as unmet
with its best figure, 4, on the corner files of revision b4bb742.

Result with the present corner files
------------------------------------

The corner files written by ``make corners`` at revision 2b6f72b (bench model
with codes 10 and 20 simulated from the long run's levels, as for the other
codes) give 1 far pick of 160 and a worst step of 0.606, with the RTL of
attempt 2 unchanged: the clean-clone CI run of revision ef747c5 and a run of
the case alone on the same clone printed the same two figures. The row is
met and has left signoff/pending. The count rests on the typical file's band
grid, so a new corner file can move it by a few picks either way; a miss
after a change of the files fails CI, since the row has been met.

Result with the corner files of revision 7e05731
------------------------------------------------

``make corners`` at revision 7e05731 (the filter of 60 pF and 1.2 pF of C2's
MIM, and bench model's 25 mV table) gives 3 far picks and a worst step of
0.656 (``signoff sim signoff/txpll.toml logic --corner typ``), with the RTL
unchanged. The typical file's preset level is 0.6006313 V, where the files
of 2b6f72b held 0.6006207 V; a fresh typical file of revision af89c82 (bench
model at typ at the start of this work, 50 mV table, the filter of 30 pF)
holds the same 0.6006313 V and gives 2 far picks. The files of 2b6f72b with
only their typical preset changed give 2, 1, 1, 2, 3 and 3 far picks at
-20, -10, -5, +5, +20 and +40 uV, and 3 at +10.6 uV (the present level):
the sweep's typical gain is a 1 mV difference across the table's 0.6 V
point, and a tie at W = 128 rests on one count of the pair's span, so a few
placements 0.1 to 0.16 of a step from the midpoint change sides with a few
microvolts of the preset.

Four changes of the tie decision were run on the same files (the files of
2b6f72b, the new files, and the presets above), none kept:

==================================================  ===========================
Change                                              Far picks over those files
==================================================  ===========================
a span that reads zero decided by the sizes of the  1 to 3, as without it
two first windows where they differ
a span that reads zero counted as short (keep the   1 to 6
lower code)
ties only on errors of equal size                   1 to 9
ties on errors within two counts                    1 to 3, every search a tie
==================================================  ===========================

With the RTL of attempt 2 the row read 3 on the present files. Since the row
had been met, the miss failed CI and was not listed in signoff/pending.
Attempt 4 below holds the count at 0 over these shifts of the preset.

Attempt 4: crossing timing
--------------------------

The edge total is read every cycle, so the running count over the span follows
the feedback phase in whole counts, and the phase turns at each of the span's
two band changes. A crossing of one level before a change and back across it
after the change gives the ratio of the two codes' slopes from the two times.
The times are read to a cycle and run to some 240 cycles (53 in the median, in
the model below), where the span count is quantised to a whole count. Only a
span that reads exactly on target is decided this way, since a reading one
count off already has the true count's sign. The rule is described in Control
logic, "Band search".

A count-level model of the sweep was written first, outside the tree. It
follows the rig edge by edge (feedback half periods set by the band seen at
each feedback edge, the phase carried across band changes) and samples the
edge total as the logic does, two cycles behind the reference edge. Over 32
start phases for each of the 160 placements, on the typical file of revision
7e05731, it gave 2.5 expected far picks of 160 with the span count alone and
none in the 5,120 searches with the crossing timing. Placing the band change
a whole cycle early or late in the comparison gave 0.06 to 0.09 expected far
picks, and deciding spans that read one off target from the crossings as well
gave 0.03. With an rms jitter of 20, 100 and 300 ps added to every feedback
edge, the rule gave 0, 0.19 and 0.38 expected far picks, and without the
toggle filter 0.12, 0.19 and 0.81. A register-level copy of the RTL's timer in
the same model matched its decision on all of 852 recorded spans. The
jitter figures are over 16 start phases for each placement. In a copy of the
tree whose sweep rig added a seeded 100 ps rms of jitter to every feedback
edge, the sweep gave 1 far pick with the crossing timing, 1 without its toggle
filter, and 4 with the span count alone (the RTL of revision d6aa9a2).

Every count below comes from ``python3 tests/logic/run.py --case
search_alignment_sweep``, with ``--corners`` naming a copy of
tests/cases/corners/ (revision 7e05731's files) in which only the typical
preset was moved. The counts of attempt 2 come from the RTL of revision
d6aa9a2, those of attempt 4 from the RTL of revision e14f474.

==============  ==========  ==========  ====================
Typical preset  Attempt 2   Attempt 4   Attempt 4 worst step
==============  ==========  ==========  ====================
-20 uV          3           0           0.494
-10 uV          3           0           0.531
as written      3           0           0.494
+10 uV          3           0           0.494
+20 uV          3           0           0.494
+40 uV          3           0           0.531
==============  ==========  ==========  ====================

With attempt 2 every file gives the far picks at placements 48, 49 and 52 at
100 MHz/V (code 14, 0.606, 0.619 and 0.656 of a step from 5.000 GHz). With
attempt 4 the worst step of 0.531 is a kept code 0.031 of a step past the
pair's midpoint, inside the tenth of a step that the row allows. The whole
logic bench (``signoff sim signoff/txpll.toml logic --corner typ``) at
revision e14f474 gives failed_checks 0, search_far_picks 0 and lock from
reset in 19.70 us at all three corners, as before. Its only other change is
in gap_between_codes, whose search keeps code 16 where it kept code 15, both
codes the case accepts.
