Simulation rates
================

Every transistor run of the loop uses trap integration with a maximum step of 4 ps (50 steps in a 5 GHz cycle) and one ngspice thread. At that step the rate of a deck is set by its device count, and the 5 GHz waveform keeps the step at its maximum for the whole run. The figures below were measured on the schematic (nothing is extracted yet) at the typical corner (tt, 1.2 V, 25 C) on the project's build machine. The bench budgets in signoff/txpll.toml are set from them.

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
     - RATE_OSC_STEPS
     - RATE_OSC_CPU
     - RATE_OSC_RATE
   * - Whole loop, open (lock_tt search deck)
     - 255 MOS, 9 npn13G2, 27 rppd, 155 cap_cmim, coil pi models
     - 10 ns
     - RATE_TOP_STEPS
     - RATE_TOP_CPU
     - RATE_TOP_RATE
   * - Whole loop, closed (lock_tt loop run)
     - as above
     - 1200 ns
     - RATE_LOOP_STEPS
     - RATE_LOOP_CPU
     - RATE_LOOP_RATE

Device counts are kit devices after flattening. MOS counts one instance for each ``sg13_lv_nmos`` or ``sg13_lv_pmos`` line whatever its finger count, and the whole loop includes the reference buffer (``sg13g2_buf_2``) of the testbench.

How each figure was made
------------------------

The oscillator slice is the deck below, saved in benches/ and run there with ``ngspice -b`` beside the kit's ``.spiceinit`` (with ``set num_threads=1`` added). The divider and buffer inputs are represented by 25 fF on each tank node, as in the oscillator bench. The CPU time is the process time reported by the shell, and the time points come from ``rusage all``.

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

The whole-loop slice is the first search deck of lock_tt (``search1.sp`` in build/signoff/txpll.sim.lock_tt/spec/lock_tt/typ/ after ``signoff sim signoff/txpll.toml lock_tt --corner typ``) with its ``tran`` stop time changed to 10 ns and run with ``ngspice -b`` under the same start-up file. The loop with the pump enabled runs at the same rate, because the device count and the step are the same.

The closed-loop figures are printed by the bench itself as ``loop_cpu_s`` and ``loop_timepoints`` (CPU time of the ngspice process of the loop run, from the operating system's accounting of child processes).

Budget of lock_tt
-----------------

LOCK_BUDGET
