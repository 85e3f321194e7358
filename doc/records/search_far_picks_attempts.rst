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
=========  ===============================================  ==========  ==========  ==========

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

The row reads 3 on the present files. Since it has been met, the miss fails
CI and is not listed in signoff/pending; it waits for a change that holds the
count at 2 or below over such shifts of the preset.
