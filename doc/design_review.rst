Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and the design was reviewed again after the first
loop on transistors and after the control logic, the loop model and the loop
at every corner had landed. Each finding below comes with its failing case,
its severity, the fix carried in the design, and the test or run that covers
it. The findings keep the numbers of the reviews themselves. Cases found by a
second reading of the plan are numbered S1 to S3.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search counted one edge of clk_fb2, so one count was 39 MHz
       against a 29.5 MHz band step. Searches ended up to 69 MHz high, lock
       was asserted on a railed loop, and a near-miss calibration reported
       lock without cal_fail.
     - high
     - Both edges of clk_fb2 are counted (19.5 MHz a count at W = 128). The
       search keeps the nearer of the found code and its neighbour.
       vtune_monitor adds comparators at 0.35 and 0.85 V, lock needs vtune
       inside the window, and cal_fail is set when a step would pass code 0
       or 31.
     - Logic bench cases cal_fail_above_code_0, cal_fail_below_code_31 and
       supply_drift (RTL against the loop model at each corner's parameters).
       The model sweep over band-grid offsets at every corner has not been
       run.
   * - 2
     - The transistor loop runs started at the mid-rail preset, up to half a
       band step off frequency, and the step size made the oscillator read
       0.13% slow. lock_tt was 13 to 19 ps from lock at 1.2 us.
     - high
     - lock_tt first finds the vtune that gives 5.000 GHz on the preset code
       with the loop open (detector held in reset), on the same netlist,
       corner and time step, within 0.5 MHz. It then sets the filter nodes,
       the tank and the divider states by .ic and applies a 100 ps phase
       error.
     - lock_tt prints start_freq_error_mhz and start_phase_error_ps beside
       its rows, in every CI run.
   * - 3
     - Icp times R followed the voltage across the bias resistor. A Vbe
       reference loses 24% at 125 C, which gives 1.70 MHz bandwidth and
       1.59 dB peaking at the slow corner. The vtune node's own capacitance
       was left out of C2.
     - medium
     - The bias is a bandgap-derived voltage across rppd of the filter
       resistor's sheet. C2 is 0.6 pF in all, counting the vtune node.
     - The row icp_r of the project's own (bias bench, every corner) holds
       5 x I_unit times an rppd of the filter's geometry to 4.0 V within 7%.
       The pump bench's rows pump_icp_r_low and pump_icp_r_high hold the
       pump's output current, fed by the real bias, times the filter rppd at
       every corner. The model's bandwidth rows read the measured pump and
       filter with the share of the pump's charge that stays on the filter
       (0.80 to 0.86 since the pump's servo senses the filter's C1 node):
       2.10 to 2.88 MHz with at most 1.46 dB of peaking (bench model, every
       corner, revision c02cbd4), so bandwidth_low, bandwidth_high and
       peaking are met at every corner.
   * - 4
     - The varactor gate sat on the tank at vdd plus half the swing with its
       channel at vtune, so 1.0 V amplitude put 1.35 to 1.41 V across the
       oxide.
     - medium
     - Amplitude at most 0.8 V peak differential at the fast corner. The
       1.32 V limit applies to every gate oxide.
     - The rows oxide_pair, oxide_varactor and oxide_bank of the project's
       own (tuning bench, every corner).
   * - 5
     - Nothing disabled the pump during START and SEARCH, so the detector
       pushed about 125 uA into the preset path and moved the search
       threshold.
     - medium
     - The detector has an en input that holds it in reset while low. The
       sequencer raises it with the release of the preset at SETTLE.
     - The detector bench shows en holding up and dn low. Every case of
       the logic bench checks pd, preset and pfd en against the state.
   * - 6
     - The single-ended capacitance budget left out the differential bank's
       switch nodes and the common-mode bank when off. The central estimate
       broke the alignment by 3.6% at every code or pulled the top band
       below 5.10 GHz at the slow corner.
     - medium
     - Lcm is 0.15 nH, so L_CM = 0.233 nH, C_cm = 543 fF at 5 GHz and
       457 fF at the top band, with a step ratio of 1.37. Every capacitance
       from a drain to ground is in the budget.
     - The oscillator bench, with the real divider and buffer input stages
       on the tank, prints the alignment at codes 0, 15 and 31 at both window
       edges. Six alignment rows of the project's own hold it within 5% at
       every corner. The tuning bench on the extracted banks gives range
       and overlap at every corner (least overlap 25.2 MHz at slow,
       revision d6237af).
   * - 7
     - A varactor from each drain to vtune loads only the common mode at
       10 GHz, and alignment reached -5.8% and +6.2% at the capacitor
       corners.
     - low
     - The varactor's common node is fed from vtune through about 2 kohm of
       rppd, so it loads the differential mode only.
     - As finding 6.
   * - 8
     - The detector buffered ref but not fb, so pump mismatch times a 210 ps
       overlap added 6 to 10 ps of static offset.
     - medium
     - Matched buffers on ref and fb inside pfd. The residual phase is
       measured at the flip-flop inputs.
     - The row pump_overlap_offset of the project's own (detector and pump
       bench, every corner), met with 1.38, 2.60 and 1.09 ps at typ, slow
       and fast (pfd_cp at revision e8e0baf, schematic). The bench also
       prints static_offset_ps. lock_tt measures at the flip-flop inputs.
   * - 9
     - The CPU budgets disagreed with one another and with the rate of the
       simulator.
     - medium
     - Each deck's rate is measured on a 10 ns slice and the bench budgets
       are set from it.
     - "Simulation rates", bench budgets.
   * - 10
     - C1 = 30 pF as one cap_cmim is 20,000 um2, above the 5,625 um2 that
       one MIM may have.
     - low
     - Repeated 7.5 pF instances, eight since C1 became 60 pF.
     - The loop_filter netlist. Its layout is not drawn.
   * - S1
     - TRACK stepped the band under a healthy, locked link. A slow supply
       rise from 1.14 to 1.26 V carries vtune above 0.85 V, and the step
       moves the output by 29.5 MHz with a 350 ps phase excursion.
     - high
     - The band is stepped automatically only before lock is first
       asserted. After lock, TRACK reports vt_low and vt_high and steps
       only with auto_recal set (Control logic, band steps in TRACK).
     - Logic bench case supply_drift: lock at 1.14 V half a band step low,
       then a slow rise to 1.26 V, with band and lock unchanged.
   * - S2
     - The common-mode tank closed through the supply, which had no
       decoupling. A 0.5 nH supply connection moves f_cm to about 5.6 GHz,
       so there is no second-harmonic resonance, while benches on an ideal
       supply show perfect alignment. A hand run of the oscillator's
       common-mode resonance (schematic, typical, code 14, vtune 0.6 V,
       0.5 nH and 0.2 ohm supply connection) gave 5.63 GHz with cm_decap
       deleted from a copy of the assembly, against 9.90 GHz with it.
     - high
     - cm_decap, 50 pF of cap_cmim in eight repeated units, returns the
       common-mode current from coil_cm's vdd end to the banks' vss locally.
       Oscillator benches and lock_tt feed vdd through a stated supply
       connection of 0.5 nH and 0.2 ohm.
     - The alignment rows of the project's own (tuning bench, codes 0, 15 and
       31 at both window edges, every corner) and lock_tt, both fed through
       0.5 nH.
   * - S3
     - A wrong override band or a failed calibration leaves vtune near 0 V
       for as long as the mode lasts, which holds the varactor oxide at
       1.66 V at the fast corner. A hand run of the varactor bench at the
       fast corner with the gates wired straight to the tank (no coupling,
       no gate bias) gave 1.658 V with vtune at a rail.
     - medium
     - The varactor gates are coupled to the tank through 500 fF of cap_cmim
       and biased at 0.71 vdd from an rppd divider, so the oxide peak stays
       at 1.18 V at the fast corner with vtune at either rail. The varactor
       gains a vdd port for the divider.
     - The row oxide_varactor of the project's own (tuning bench, vtune at 0 V
       and at vdd included, every corner).

Review of the first loop on transistors
---------------------------------------

The first loop on transistors was read as at a design review (netlists, bench results and the lock transient), and the revised plan was read once more by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The varactor's gain was 190 MHz/V where lock_tt locked and under
       35 MHz/V above vtune 0.7 V, so a band holding lock near the top of
       the window gave 0.9 MHz of bandwidth with 2.4 dB of peaking.
     - high
     - Two varactor slices, an NMOS slice with its gate at 0.63 vdd and a
       PMOS slice with its gate on vtune, give an even gain across the
       window. The PMOS slice's channel is clamped for the oxide.
     - Rows osc_gain_min and osc_gain_max of the project's own (the
       osc bench then, now the tuning bench; every corner; 102.0 to
       126.0 MHz/V then, 106.8 to 130.6 MHz/V in the clean-clone CI run of
       revision ef747c5). The model's bandwidth
       and peaking rows (bench model, every corner, on the tree of revision
       c02cbd4), whose points include both ends of the window on every lock
       band: 2.10 to 2.88 MHz and at most 1.46 dB, met at every corner
       (model figures on the schematic's parameters).
   * - 12
     - At the slow corner code 31 reached 0.077 V after 20 ns and the
       start-up margin at code 13 was 1.32, on an ideal 50 uA unit while
       the real bias gave 44.4 uA.
     - high
     - The oscillator benches are fed by the bias block. The tail follows
       a PTAT unit copied from the bandgap's bipolar branch, and the pair
       is 2 x 100 um.
     - Rows startup_margin_c0, startup_margin_c31, startup_margin_all,
       startup_margin_lock, amplitude_lock_low, amplitude_lock_high and
       amplitude_floor of the project's own (tuning bench, every corner).
   * - 13
     - A loop left open after SETTLE, or railed 10 MHz off, read a count
       error of 0 or 1 and was reported locked.
     - high
     - pfd gains phase_ok from two lead flags behind a kit delay, held
       over two reference cycles. Lock needs phase_ok in both lock
       windows, and a run of phase_ok low sets loss of lock.
     - Rows phase_threshold_ref and phase_threshold_fb (phase_test bench,
       every corner). Logic bench cases open_loop_enable_low,
       open_loop_dead_pump, railed_off_frequency and railed_count_only.
   * - 14
     - At slow the band step is about 34 MHz and the window spanned 44.5
       MHz at the 90 MHz/V floor, so a step of 1.5 mean steps opened a
       gap between codes.
     - medium
     - Gain floor 100 MHz/V, and the window at the gain floor exceeds the
       largest band step by 10%.
     - Row window_over_step of the project's own (tuning bench, every
       corner, 1.33 at slow). Row bank_steps on the extracted banks
       (bench banks of the tank banks' configuration, every corner, 0.126
       at fast). Rows range_low, range_high and range_overlap (tuning bench
       on the extracted banks, every corner, revision d6237af: 4.37 GHz,
       5.33 GHz and 25.2 MHz at slow).
   * - 15
     - When 5.000 GHz falls between two codes, steps before first lock
       cycled between them for ever.
     - medium
     - A step back to the code just left sets cal_fail and keeps the code
       with the smaller count error in its last window.
     - Logic bench case gap_between_codes.
   * - 16
     - A lost reference froze the logic with lock asserted.
     - medium
     - A watchdog on clk_fb2 clears lock, sets loss of lock and drops pfd
       en after 16 of its cycles without a clk_ref2 edge.
     - Logic bench case reference_stopped.
   * - 17
     - The pump's output current times R was 13% low at slow at vtune
       0.85 V.
     - medium
     - The up source is 300 um wide, the reference receiver is cascoded,
       and the dummy buffer has two stages.
     - Rows pump_icp_r_low and pump_icp_r_high of the project's own (pump
       bench, every corner, 3.82 to 4.13 V).

Review of the logic, model and corners
--------------------------------------

The landed control logic, loop model and three-corner loop were read as at a design review, with short runs of the reviewers' own, and the revised plan was then read by one more reviewer who had only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The switch nodes of the banks' off bits had no DC path. They were
       pumped up by the swing, so the oscillator drifted about 2 MHz/us at
       fixed vtune and the whole loop followed the ramp with a standing
       error of 13 to 15 ps, which was lock_tt's 16.57 ps.
     - high
     - A pmos keeper on every switch node, gated by its bit, holds an off
       node at vbank (0.685 vdd from the bias block, on its own 5 pF
       cap_cmim). The keepers raised the bands by about 20 MHz, so code
       14 is now the typical lock code, and the varactor's pmos slice was
       made 4% larger to hold the gain floor at the top of the window at
       slow.
     - lock_tt_phase, met with 6.85 ps at the end of a 0.8 us loop run
       (lock_tt at typical, clean-clone CI run of revision ef747c5). Row
       osc_drift of the project's own, met with 0.0011, 0.023 and 0.0007
       MHz/us at typ, slow and fast (tuning bench, the same run; records,
       "Oscillator drift attempts").
   * - 19
     - The frequency-step comparison of model and settling run used the
       settling time, which the filter zero's tail sets, so a model with
       twice the loop gain passed.
     - medium
     - The frequency step is compared on its peak phase error and on the
       time at which the error first reaches half that peak (finding 30).
       The phase step is now compared the same way (finding 42).
     - model_frequency_step (bench loop, every corner), and
       tests/test_model_comparison.py (finding 42).
   * - 20
     - The model's tuning table sat about 3 MHz below the whole-loop
       oscillator at the same code and vtune, because the two decks started
       from different kicks, and no transistor step response of the whole
       loop was compared with the model.
     - medium
     - One start state for every oscillator deck: the operating point with
       25 mV each way on the tank, and the off-bit nodes, vbank and the
       core's tail gate at the running levels of a long oscillator-only run
       on the same code (the tail gate less its start-up lift, from two
       onset runs). Short decks are read from 10 to 14 ns. lock_tt runs the
       model from its own start.
     - Rows start_state and table_offset of the project's own (bench
       model, every corner; +0.064 and -0.060 MHz at slow, revision
       cb009db). Rows tuning_start_state and tuning_start_reach of the
       project's own (tuning bench, every corner, at most 0.103 and
       0.745 MHz, revision d6237af). model_lock_tt (lock_tt at typical),
       met at 16.2% on the extracted banks (revision cb009db; records,
       "Whole-loop model comparison attempts").
   * - 21
     - The logic bench closed its loops on parameter files written outside
       CI, so it passed on 16 kohm with the planted filter fault applied.
     - medium
     - The files are test inputs in tests/cases/corners, written by
       ``make corners`` from bench model and naming their revision. Bench
       model holds its fresh parameters against them (finding 31).
     - Row parameter_drift of the project's own (bench model, every
       corner, 0 on the present files). On those files the logic bench
       met every check once the tie of finding 22 was repaired (logic bench
       at revision 90611f6).
   * - 22
     - On a count tie the band search kept the code with the low bit set,
       whichever was farther.
     - high
     - Each candidate of a tie, or of a pair whose errors differ by one
       count, is measured again over W, and the four windows of the pair
       are read as one count against 8W + 48. Exactly on target the higher
       code is kept. On a zero error the neighbour is taken on the side whose
       bracketing trial read the smaller error.
     - Logic bench at revision 7ca07cb on the extracted banks' parameter
       files (0 failed checks of 29 cases): search_ties and the lock from
       reset at each corner keep the best band, and lock after a tie takes
       19.70 us. The alignment sweep (search_alignment_sweep, 80 placements
       at 100 and at 135 MHz/V) gives 4 far picks of 160 against the row
       search_far_picks of the project's own (at most 2), and the row
       stayed in signoff/pending after three attempts (records, "Band
       search far-pick attempts"). With the corner files written at
       revision 2b6f72b it gives 1 and the row is met (clean-clone CI run
       of revision ef747c5). The logic before the repair gave 7.
   * - 23
     - A comparator dithering at its threshold passed neither the lock test
       nor the step test, and TRACK had no time-out.
     - high
     - A window counts as low when vt_low was seen in any sample and
       vt_high in none, and the converse. 16 TRACK windows without a first
       lock set cal_fail.
     - Logic bench cases vt_low_dithering (vt_low high one cycle in 64
       with vtune 5 mV above its threshold: one band step, then lock) and
       never_locks (phase_ok held low: cal_fail after 16 windows, not
       before 15.5), revision 7ca07cb. Both fail on the logic before the
       repair (no lock within 30 us, and no cal_fail).
   * - 24
     - pfd_cp.sp, buffer.sp and divider.sp fed their blocks from an ideal
       50 uA, where the bias block gives 44.4 uA at slow and 56.7 uA at
       fast.
     - medium
     - Every block bench instantiates the bias block. The divider's
       sensitivity is swept over 4.3 to 5.7 GHz.
     - The benches themselves. duty_cycle (buffer, slow, 20 samples),
       pump_overlap_offset (pfd_cp, every corner) and amplitude_floor
       (tuning bench, every corner, on the divider's swept sensitivity).
   * - 25
     - The oscillator gain left 100 to 135 MHz/V at the crossings of the
       specification's ranges.
     - medium
     - The nmos slice's gate bias tracks its threshold, and the pmos slice
       is made tolerant of the shift (finding 28).
     - Not built yet. The crossings and the varactor that holds its gain
       there come later, as rows run at both crossings.
   * - 26
     - Smaller faults of the logic: the end-of-search cal_fail test in
       counts, a second reference stop during the watchdog's handshake, a
       WINDOW write cutting a window short, no lol on a band step after
       lock, and a falling-edge counter of clock inverters.
     - low
     - cal_fail test in frequency, pfd en gated by a stalled-reference flag,
       WINDOW latched at calibration start, lol on a step after lock, the
       counter clocked by clk_fb2b through a port.
     - Logic bench cases edge_fail_long_window (W = 255, 22 MHz past code
       31: no cal_fail, lock; 50 MHz: cal_fail), reference_stopped_twice
       (pfd_en low 0.24 us after a second stop during the handshake),
       window_write_in_window (no lol, the next search at W = 64) and
       step_after_lock (lol set, no search), revision 7ca07cb. Each fails on
       the logic before the repair. The falling count runs on clk_fb2b, a
       port from the top level's halving stage.
   * - 27
     - The divider's sensitivity was read at 5.45 GHz only, pump_icp_r_low
       had 0.1% of margin at ss and -40 C, and the peaking at fast rested
       on a pump charge share measured at vtune 0.6 V only.
     - low
     - The divider is swept over the band. The share is measured at the
       lock point and at both ends of the window, and the bandwidth and
       peaking rows use the share at each point.
     - The divider and model benches. The crossings record, which is not
       built yet.
   * - 28
     - The revised plan asked both varactor slices to track their
       thresholds, but the pmos slice's channel would then need a level
       above vdd at ss and -40 C.
     - high
     - Only the nmos slice tracks. The pmos channel stays on vdd, and its
       C-V step is widened by sub-slices of different channel length.
     - Not built yet, as finding 25.
   * - 29
     - Reading every oscillator deck only after 300 ns of keeper settling
       would have made bench model 33 CPU-minutes a corner and lock_tt about
       91 minutes alone.
     - high
     - Each bench settles the switch nodes once in a long run on a code
       and starts its short decks from the recorded levels by .ic.
     - Row start_state (bench model, every corner). Simulation rates,
       from a named CI run.
   * - 30
     - The time of the frequency step's peak error moved by -24% to +28%
       for a 1 ps difference between traces.
     - medium
     - The time at which the error first reaches half its peak,
       interpolated between cycles.
     - tests/test_settling.py: a 1 ps shift of the trace moves the
       half-peak time by 3.4%.
   * - 31
     - A deviation of the committed parameter files that was only printed
       gated nothing, while the bank change moved code 13 by about 22 MHz.
     - medium
     - A row of the project's own with stated tolerances.
     - Row parameter_drift (bench model, every corner).
   * - 32
     - Smaller faults of the revision: the tie re-measure over 4W, the
       keeper's settling given as both 100 ns and 300 ns, and a band step
       after lock starting a full search.
     - low
     - Tie re-measure over W added to the first count, one keeper time
       constant with a 400 ns recovery, and only the lock-loss causes start
       a search.
     - lock_time from the model at every corner (bench model). The logic's
       part: step_after_lock (lol set, no START or SEARCH, lock again on the
       next code within 8 us) and the lock from reset at each corner, 19.70
       us with a tie, logic bench at revision 7ca07cb.

Review of the drawn banks, the logic's repairs and its flow
-----------------------------------------------------------

The landed tank-bank layout, keepers, start state, logic repairs and flow were read as at a design review, with a clean-clone CI run of revision 4488a89 (83.3 min wall and 437 CPU-minutes on 8 cores). Each finding names the test or run that covers it. The CI budget of finding 34 is not met and stays in signoff/pending, and the cause of the static offset of finding 44 is not found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - A reference that stops during the band search is not seen: the
       watchdog is armed only in SETTLE and TRACK, so a 1 us stop in a
       search window can keep the wrong bit 4 and end in cal_fail with the
       loop never locked.
     - high
     - Arm the watchdog in SEARCH too.
     - Logic bench cases reference_stopped_in_search and
       reference_stopped_in_tie, which fail on the logic before the repair
       and pass on the logic of revision a5ef954 (Control logic, Results).
   * - 34
     - CI cost 437 CPU-minutes and 83 minutes on 8 cores: long oscillator
       runs repeated inside one bench, osc and tuning each settling three
       long runs a corner on nearby codes, bench model's 51 short decks
       repeated by bench loop and by the filter fault at every corner, and
       settling runs at 7 ms a time step.
     - high
     - One tuning bench on shared settled states replaces osc and tuning;
       bench model and bench loop take their long runs once a code and
       corner and simulate only the decks that a row or the model reads;
       the frequency-step settling run ends at 0.4 us; lock_tt's long run
       loads the tank with the divider's input stage alone and its loop
       run ends at 0.8 us; block benches on coarser steps; the logic cases
       share their Icarus processes and the loop model's event step runs
       in scalar arithmetic; the unit tests run in four processes beside
       the sign-off. The filter fault still reruns bench model at every
       corner.
     - doc/simulation_rates.rst, table "CPU by bench, corner and fault",
       from the clean-clone run of revision ef747c5: 306 CPU-minutes and
       40.5 minutes on 8 cores; the run of revision 4ff3f93 took 318 and
       41.9. Both bars are missed (240 CPU-minutes and 40 minutes); the limit
       stays in signoff/pending as ci_cpu_budget, with four attempts in the
       records ("CI budget attempts").
   * - 35
     - The far-pick row's reason is wrong: one count of the span is
       4.66 MHz, 0.207 of a step at 100 MHz/V, not 0.22, and the analysis
       rules out only a longer span.
     - medium
     - Correct the reason; a fourth attempt on timing the phase crossings
       once the rest of the specification stands.
     - The reason's figures are corrected in Control logic, "Band
       search". A span that reads on target is decided by timing the
       running count's crossings at the two band changes. search_far_picks
       reads 0 of 160 on the corner files of revision 7e05731 and with
       their typical preset moved by -20 to +40 uV (logic bench, revision
       e14f474, and the clean-clone CI run of revision efc557b).
   * - 36
     - Both commands of the README fail on a machine without PYTHON_EXE,
       and the README names neither klayout, the OpenROAD flow nor Icarus.
     - medium
     - The project's venv interpreter with klayout from the package
       registry; the README lists every tool and variable.
     - klayout 0.30.12 and psutil in requirements.txt, the layout script
       on build/venv unless PYTHON_EXE is set, and make's own check of every
       tool that the project does not install; the README's table of tools
       and variables. A clean clone of revision e056dab with PYTHON_EXE and
       PDK unset ran ``make setup layout`` and ended SIGNOFF PASS in
       ``signoff run signoff/tank_banks.toml``, with the layout, extracted
       netlist, DRC, LVS and bank figures of the run on $PYTHON_EXE at
       revision d77a745. ``make lock`` and ``make test`` were not run whole
       on it; the next whole CI run covers them.
   * - 37
     - The planted layout fault skips one unit on a four-way condition, a
       slip no designer makes.
     - medium
     - A slip of the layout script's own kind.
     - layout_keeper_drain_open: the keeper's drain stack deleted from
       keeper(), caught by lvs (50 nets in the layout against 30) on the
       clean clone of revision e056dab. DRC does not see it, and the
       extraction stops on it before bank_steps.
   * - 38
     - A band step on transistors was not simulated: a differential bit
       that turns on starts with its switch nodes near the switch's
       threshold, and bit 4 may load the tank with about 420 ohm
       differential while its pull-downs discharge.
     - medium
     - The tuning bench steps the code by one in the middle of the lock
       bands and across bit 4 from a settled run at every corner, and
       prints the amplitude through the step and the time until the
       frequency is within one count of its new value.
     - Rows band_step_settle (at most 410 ns, a quarter of SETTLE) and
       band_step_amplitude (at least 0.3 V) of the tuning bench at every
       corner, schematic with the extracted tank banks, clean-clone run of
       revision ef747c5: 11.9, 23.4 and 7.2 ns and 0.355, 0.305
       and 0.391 V at typ, slow and fast, the worse of the two steps each
       time being the step across bit 4. Both rows are met, the amplitude
       with 2% of margin at slow.
   * - 39
     - Smaller faults of the logic and flow: a tie ends 142 of 160
       searches; lock and cal_fail can be set together; the flow's power
       comes from activity 0.1 on every input and ABC's speed script.
     - low
     - Lock requires cal_fail clear or the document says both can be set;
       power from the locked run's activity and the area script.
     - Lock requires cal_fail clear (case cal_fail_blocks_lock, and a check
       in every case that lock and cal_fail are never set together). The
       tie is documented as the normal case, 143 of 160 sweep searches on
       the corner files of revision 2b6f72b. The flow maps with ABC's area
       script and takes its power from the locked run replayed on the routed
       netlist: 2.87 mW at revision cdb2d68 against 0.5 mW in the
       architecture's power table (Control logic, Flow results).
   * - 40
     - Stale or false text in several documents, and a divider bench that
       no row runs.
     - low
     - Rewrite each from the last whole run, naming it.
     - doc/simulation_rates.rst, the README's results, the oscillator's
       results and band steps, the control logic's results, lock_tt's
       results and the status of finding 18 are rewritten from the
       clean-clone run of revision ef747c5, and bench loop's results from
       its runs at revision 16090c8. The corner files' tables in the loop
       model document name revision 2b6f72b. vbank is documented at 0.685
       vdd with no droop, the varactor's clamp as a diode into a follower,
       and no document says that nothing is extracted. lock_tt.png and
       loop_settling.png carry their revisions (d77a745, 16090c8). The
       divider's sweep is the make target divider, recorded in Feedback
       divider, Bench, whose run amplitude_floor's reason names.
   * - 41
     - parameter_drift reads only the lock-point charge share, so a table
       scaled by 0.9 at both window ends reads no drift.
     - high
     - Compare the share at every point of the table.
     - Row parameter_drift (bench model, every corner), which now reads
       pump.share_table as the model does. tests/test_model_drift.py uses
       the corner files' own format: the typical, slow and fast tables
       scaled by 0.9 at both window ends read 5.0 tolerances, and each
       committed file against itself reads 0. Bench model was not rerun.
   * - 42
     - model_phase_step cannot see a large gain error: a loop with 3.3 to
       4 times the pump current passes.
     - high
     - Compare the peak error after the first zero crossing and the
       half-peak time, as lock_tt does.
     - tests/test_model_comparison.py: on each committed corner file the
       row's own function reads more than 20% at 0.25, 0.5, 2 and 4 times
       the pump current, on both steps, and grows with the error. The
       frequency step needed the model to run past the 0.4 us settling run
       (design notes, "Frequency-step comparison cut before a slow model's
       peak"). Bench loop at revision 16090c8, with the settling runs'
       oscillator tuned from the varactor gate as the model is, reads
       model_phase_step 2.39, 9.48 and 5.82% at typ, slow and fast (Lock at
       every corner, "Results").
   * - 43
     - Figures name the schematic where the tank banks are extracted.
     - medium
     - One function names the netlist a deck used.
     - netlist_source in benches/decks.py reads the deck's includes and
       names each extracted block that the deck reaches; the parameter
       files, lock_tt's model part, the model's summary captions and make
       corners take their text from it, and lock_tt prints
       transistor_peak_ps where it printed schematic_peak_ps.
       tests/test_netlist_source.py builds cells files with the schematic
       and with the extracted banks and checks the name of each deck.
   * - 44
     - lock_tt's settled error exceeds the model's by a static offset of
       1.7 ps that no bench looks for.
     - low
     - Print the steady current into vtune at the lock point and carry it
       in the model.
     - Bench model prints vtune_current_na from a DC sweep of the filter
       deck (+0.083 nA at the lock point at typ), the model carries it, and
       lock_tt prints the model's static phase error beside the
       transistor's (-1.499 and -3.248 ps, lock_tt at revision 67624ad).
       The current moves the model by 0.002 ps, so the 1.75 ps offset has
       another cause, not found yet (records, "Static phase offset of
       lock_tt"). The settling runs' oscillator tunes from the varactor
       gate, as the model does.
   * - 45
     - After a 20 us supply ramp with pd low, 2 of 10 mismatch samples
       rest at the bias core's false point.
     - high
     - Start-up holds until the bipolar share of the core current passes
       0.1.
     - Rows ramp_start_unit and ramp_start_vref_mid (bench bias_ramp).
   * - 46
     - Peaking reached 1.8 to 1.9 dB at ff, 125 C, where gain and pump
       share are lowest.
     - medium
     - C1 60 pF, C2's MIM 1.2 pF.
     - Rows peaking_fast_hot and bandwidth_*_fast_hot (bench model).
   * - 47
     - At ff and 125 C the phase test fails (1.26 V) or is marginal
       (1.14 V) at the settled loop, so lock may fail or drop.
     - high
     - None yet; stated in the detector and lock sections.
     - Open: signoff/pending, crossings.
