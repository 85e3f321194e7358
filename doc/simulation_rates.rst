Simulation rates
================

Every transistor run of the loop uses trap integration with a maximum step of 4 ps (50 steps in a 5 GHz cycle) and one ngspice thread. At that step the rate of a deck is set by its device count, and the 5 GHz waveform keeps the step at its maximum for the whole run. The figures below were measured on the schematic (nothing is extracted yet) at the typical corner (tt, 1.2 V, 25 C) on the project's build machine. The minutes given to each bench in the sign-off configuration are set from these rates.

Measured rates
--------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Simulated
     - Time points (accepted, rejected)
     - CPU
     - Rate
   * - Oscillator assembly alone
     - 32 MOS, 140 cap_cmim, 6 rppd, coil pi models
     - 10 ns
     - 2,539 and 20
     - 1.6 s
     - 375 ns per CPU minute
   * - Whole loop, open (lock_tt search deck)
     - 269 MOS, 9 npn13G2, 27 rppd, 155 cap_cmim, coil pi models
     - 10 ns
     - 2,555 and 22
     - 13.2 s
     - 45 ns per CPU minute
   * - Whole loop, closed (lock_tt loop run)
     - as above
     - 1,200 ns
     - 303,968 and 23
     - 1,375 s
     - 52 ns per CPU minute
   * - Long oscillator-only run of the start state (lock_tt, code 13, vtune 0.6 V), beside seven other simulations, revision 7b6af77
     - the oscillator assembly with the bias block, the whole divider chain into 5 fF and the output buffer into 90 fF a side
     - 400 ns
     - 100,026 and 1
     - 283 s
     - 85 ns per CPU minute
   * - Oscillator-only run on the osc bench's loads (bench model's deck, code 14, vtune 0.624 V), beside five other simulations, revision 6cdc9e4
     - the oscillator assembly with the bias block, the divider input stage and the output buffer into 90 fF a side
     - 800 ns
     - 200,019 and 1
     - 348 s
     - 138 ns per CPU minute

The tank banks are simulated from their extracted layout (doc/blocks/tank_banks.rst). Magic's netlist holds every gate stripe as its own transistor, and a 5 ns slice of the oscillator assembly at typical took 14.6 s of analysis on it against 4.5 s on the schematic banks. The netlist that the benches simulate writes identical fingers as one instance with the kit device's multiplier, and the same slice then took 3.9 s (hand runs beside other simulations, revision 8b9e360).

Device counts are kit devices after flattening. MOS counts one instance for each ``sg13_lv_nmos`` or ``sg13_lv_pmos`` line whatever its finger count, and the whole loop includes the reference buffer (``sg13g2_buf_2``) of the testbench.

How each figure was made
------------------------

The oscillator slice is the deck below, run by hand with ``ngspice -b`` from a copy placed in benches/ (so that its relative includes resolve) beside the kit's ``.spiceinit`` with ``set num_threads=1`` added. The copy is not kept in the repository. The divider and buffer inputs are represented by 25 fF on each tank node, as in the first oscillator bench. The CPU time is the process time reported by the shell, and the time points come from ``rusage all``.

.. code-block:: spice

   oscillator assembly alone, 10 ns slice
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
   .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
   .include ../circuits/vco_core.spice
   .include ../circuits/tank_banks.spice
   .include ../circuits/varactor.spice
   .include ../circuits/coil_diff.spice
   .include ../circuits/coil_cm.spice
   .include ../circuits/cm_decap.spice
   .include ../circuits/vco.spice
   .param vdd=1.2
   vdd sup 0 {vdd}
   lsup sup sup1 0.5n
   rsup sup1 vdd 0.2
   vbias bsup 0 {vdd}
   ibias bsup ib 50u
   xref ib ib 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
   vtune vtune 0 0.6
   xvco vdd 0 outp outn vtune ib 0 vdd 0 vdd vdd 0 vco
   xlp outp 0 cparasitic c=25f
   xln outn 0 cparasitic c=25f
   .ic v(outp)=1.4 v(outn)=1.0
   .options method=trap
   .control
   set num_threads=1
   save v(outp) v(outn)
   tran 4p 10n 0 4p
   rusage all
   .endc
   .end

The whole-loop slice is the first search deck of lock_tt (``search1.sp`` in build/signoff/txpll.sim.lock_tt/spec/lock_tt/typ/ after ``signoff sim signoff/txpll.toml lock_tt --corner typ``) with its ``tran`` stop time changed to 10 ns and run with ``ngspice -b`` and SPICE_USERINIT_DIR set to build/signoff/txpll.sim.lock_tt/spice (the start-up file that signoff writes). The loop with the pump enabled runs at the same rate, because the device count and the step are the same.

The closed-loop figures are printed by the bench itself as ``loop_cpu_s`` and ``loop_timepoints`` (CPU time of the ngspice process of the loop run, from the operating system's accounting of child processes).

Budget of lock_tt
-----------------

The bench makes up to six open-loop search runs of 30 ns and one closed-loop run of 1.2 us. From the whole-loop slice the loop run was projected at 1,200 ns / 45 ns per minute = 27 minutes, and with the first oscillator it measured 23 minutes (1,375 s). The present whole loop (two-slice varactor, repaired pump, the detector's phase test and buffered halving stages) took 1,897 s of CPU for 302,660 time points, and the whole bench 34.5 minutes of wall time with three search runs, while five other simulations shared the machine (revision cacc280). An earlier run of the loop on a more heavily loaded machine took 3,485 s. With the pump's servo on the filter's C1 node (revision b244939) the loop run took 2,128 s for 302,655 time points and the whole bench 39 minutes, alone on the machine. ``minutes = 90`` leaves about 2.3 times that for the full sign-off load.

The loop figures come from the schematic in ``signoff sim signoff/txpll.toml lock_tt --corner typ``.

Bench budgets
-------------

Each bench's ``minutes`` in the sign-off configuration is about two to three
times its measured run at the slowest corner, rounded up. The run times below
are wall times of each bench in one whole ``.ci/run`` on a clean clone of
revision e64780f on the schematic, with the benches sharing the eight cores of
the build machine, and from the block runs of ``signoff sim`` where no row
uses the bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Measured run (one corner or sample)
     - minutes
   * - lock_tt
     - 41 min at typical (a 400 ns long run of 296 s of CPU, three search runs, a loop run of 1.0 us and 1,905 s, and the model's parameters in a process beside the loop run)
     - 90
   * - model
     - 18 min at slow beside other simulations (the seed and lock-point long runs with their onset runs, three share decks, and about 60 short decks of 14 ns at 8 to 11 s each; revision cb009db)
     - 45
   * - loop
     - 31 to 33 min a corner (block measurements, two 1.6 us settling runs of 269 to 320 s, a long run of about 300 s, two search runs and the ten-cycle run)
     - 60
   * - pfd_cp
     - 8 min a corner
     - 25
   * - osc
     - 24 min at typical and at slow and 26 at fast, three settled runs of 920 ns a corner (block runs at revision 1cd3f91 beside other simulations)
     - 60
   * - divider
     - 10 to 11 min a corner with the sensitivity bisected over 4.3 to 5.7 GHz (block runs at revision afffee8; no row uses the bench)
     - 30
   * - buffer
     - 10 to 17 s a sample, 20 mismatch samples at slow (block runs at revision ba69013)
     - 2
   * - tuning
     - 9 to 18 min a corner with two or three ngspice children (three long runs of 400 ns at 240 to 260 s of CPU each at slow, then 64 short runs, 1,400 to 1,900 CPU-s in all; revision d6237af)
     - 60
   * - logic
     - 6.7 min on one core alone (29 cases in Icarus, the alignment sweep about 1 min of it, then the reset test; revision 7ca07cb)
     - 20
   * - flow
     - 4.2 min on 3 cores alone (the stock flow, 208 s of it in the detailed router at revision afb0c4e, then three timing sessions side by side; revision 5c61c42)
     - 20
   * - bias, loop_filter, vtune_monitor, tank, varactor
     - under 20 s each
     - 2

CI wall time
------------

The whole ``.ci/run`` on a clean clone of revision e64780f, with an empty
HOME on the 8-core build machine, took 3,382 s (56.4 minutes) from start to
its verdict: set-up and the project's tests about 3 minutes (pytest 149 s),
the spec check 2,486 s (41.4 minutes, set by lock_tt, the longest bench,
whose loop run is the longest single simulation), and the two planted faults
701 s. The faults take three times their former 224 s because
filter_resistor_length reruns bench model at every corner, and bench model
now makes two long oscillator runs and three share decks a corner. A second whole ``.ci/run`` on a clean clone of revision 0eb6924, whose circuits,
benches and model are those of e64780f (it changes the pending list, one
test file and documents), took 2,883 s (48.1 minutes)
to its SIGNOFF OPEN verdict: the spec check 2,134 s (35.6 minutes, with no
other simulation on the machine), the faults 603 s and pytest 124 s, with
the same figures.

The latest whole ``.ci/run``, on a clean clone of revision ce6d0d7 (the
repaired banks with their keepers, the settled osc bench and the band
search's tie rule), took 3,655 s (60.9 minutes) to its SIGNOFF OPEN verdict:
pytest 454 s (the osc deck tests alone take about 7 minutes), the spec check
2,532 s and the faults 644 s. In its spec check lock_tt took 2,449 s
(40.8 minutes), bench loop 31 to 33 minutes a corner, the osc bench 31
minutes a corner (started after bench model, beside lock_tt and loop), bench
model 10 to 11 minutes and pfd_cp 7 to 10 minutes a corner, so lock_tt is
still the longest bench. A whole ``.ci/run`` on a clean clone of revision e5631f4, the first with
the tank banks simulated from their extracted layout and with the drawn
banks' own configuration, took 4,244 s (70.7 minutes) to its verdict:
pytest 542 s, the banks' configuration under a minute, the PLL's spec check
2,853 s and its faults 808 s. A whole ``.ci/run`` on a clean clone of
revision 60dd784, which adds the tuning bench and reads every short deck
from 10 to 14 ns, took about 99 minutes to its SIGNOFF OPEN verdict (started
at 02:41 and ended at 04:20 by the machine's clock): pytest 470 s, the banks'
configuration under a minute, the PLL's spec check 4,114 s and its faults
1,257 s. The tuning bench's ngspice children share the machine with lock_tt,
loop and osc, so every bench ran slower than alone, and the fault
filter_resistor_length reruns bench model at every corner, which now takes
16 to 19 minutes a corner. The budget is 120 minutes and the aim 30. The aim
is missed by lock_tt (41 minutes alone with its loop run shortened to
1.0 us), by the osc bench's settled runs and the tuning bench beside it, and
by the fault's reruns of bench model after them.

The latest whole ``.ci/run``, on a clean clone of revision a7d1ce5 (the
repaired control logic with its new cases and the flow bench), took 5,500 s
(91.7 minutes, from 07:18 to 08:50 by the machine's clock) to its SIGNOFF
OPEN verdict: pytest 483 s, the banks' configuration under a minute, the
PLL's spec check 3,869 s and its faults 1,111 s. In its spec check lock_tt
took 48.9 minutes, bench loop up to 46 minutes a corner, the logic bench
5.9 minutes and the flow bench 5.6 minutes. The flow started 25 minutes after
lock_tt and ended 18 minutes before it, so it added no wall time. The budget
is 120 minutes and the aim 30, which is still missed for the reasons above.
