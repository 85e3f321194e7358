# txpll

txpll is a 5.000 GHz transmit-clock PLL for the half-rate serializer of a 10 Gb/s SerDes transmitter on IHP SG13G2. It multiplies a 156.25 MHz reference by 32 with a loop bandwidth near 3 MHz, and runs from 1.2 V +-5% between -40 and 125 C. The oscillator is a class-F2 LC oscillator: a common-mode tank resonates at twice the carrier, and differential and common-mode cap_cmim banks step together at the capacitance ratio that the two coils set, so the second-harmonic resonance follows every band code. Every analog block is hand-written SPICE on the kit's devices and is simulated in ngspice.

## Block diagram

```
                 +-----+  up/dn  +----+        +-------------+ vtune  +------------------------------+
 ref 156.25M --->| pfd |-------->| cp |------->| loop_filter |------->| vco: vco_core, tank_banks,   |---> tankp/tankn
        |        +-----+         +----+        +-------------+   |    | varactor, coil_diff, coil_cm,|       |
        |           ^ fb                                          |    | cm_decap                     |       |
        |           |                                             |    +------------------------------+       |
        |   +-----------------------------------------------+     +--> vtune_monitor --> vt_low, vt_high      |
        |   | fb_divider: cml_div2, cml_to_cmos, tspc_div2 x4 |<-------------------------------------------------+
        |   +-----------------------------------------------+                                               |
        |           | fb                                          cml_buffer --> outp/outn (90 fF each) <---+
        v           v
   tspc_div2    tspc_div2          bias: bandgap current in rppd, mirrored as ib_cp, ib_vco, ib_cml, ib_buf, vref_mid
   clk_ref2     clk_fb2   ---> control logic (not built yet)
```

The top level is circuits/txpll.spice. The oscillator assembly (circuits/vco.spice) and the divider chain (circuits/fb_divider.spice) are included by the benches. The block designs and their bench results are in doc/blocks/.

## Results

Figures from `signoff run signoff/txpll.toml`, each from the bench named beside it, all on the schematic. Rows not listed here are open: their benches (the loop model, the two-run loop bench, the tuning bench on drawn banks, the spur bench, the control logic and its flow) are not built yet.

| Row | Limit | Result | Corner | Bench | Status |
|---|---|---|---|---|---|
| lock_tt_phase: residual phase after 1.2 us, whole loop on transistors | at most 10 ps | 3.89 ps | typ | lock_tt | met |
| lock_tt_frequency: feedback frequency error, whole loop on transistors | at most 100 ppm | 5.02 ppm | typ | lock_tt | met |
| duty_cycle: buffer output into 90 fF, 20 mismatch samples, untrimmed | 48 to 52% | 49.13 to 50.93% | slow | buffer | met |
| power: supply power in lock | at most 36 mW | 13.4 mW in lock_tt (the row's loop bench is not built) | typ | lock_tt | open |
| icp_r (own): pump current times the filter's rppd | 3.72 to 4.28 V | 3.99 to 4.05 V | all three | bias | met |
| oxide_pair, oxide_varactor, oxide_bank (own): largest gate-oxide voltage | at most 1.32 V | 1.02, 1.19 and 1.29 V | fast (worst) | osc | met |
| alignment (own): f_cm / (2 f_dm) - 1 at codes 0, 15 and 31, both window edges | within 5% | -2.75 to +0.94% | all three | osc | met |
| pump_overlap_offset (own): pump mismatch times up and down overlap | at most 3 ps | 1.14 to 3.60 ps | slow (worst) | pfd_cp | open |

The whole loop locks at typical from a 98 ps phase error, 0.09 MHz from 5.000 GHz at the start, on band code 13 (doc/lock_tt.rst, doc/plots/lock_tt.png). The block benches and their figures at each corner are in doc/blocks/.

Every figure above comes from the schematic with estimated wire loads. Nothing is drawn or extracted yet. Rows that are not met or not built yet are listed with their reasons in signoff/pending, which CI prints.

## Running

Two commands set up and run everything on a fresh machine of this kind (ngspice 45, the ihp-sg13g2 kit under $PDK_ROOT and the signoff command installed):

```
make lock     # the main job: the whole loop on transistors, locking at typical
make test     # every test: the measurement tests, then signoff run on each configuration
```

Both create a Python venv in build/venv with the packages of requirements.txt first. CI runs `.ci/run`, which installs make and then runs `make setup` and `make test`. One bench at one corner runs with `make bench BENCH=osc CORNER=slow`.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows (signoff/txpll.toml includes the locked signoff/txpll.limits.toml). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/blocks/ | design and bench results of each block |
| doc/lock_tt.rst | the whole-loop lock bench at typical, its procedure and results |
| doc/plots/ | tuning curves and lock transient, with the scripts that draw them |
| doc/design_review.rst | findings of the plan's review, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix |
| doc/simulation_rates.rst | measured ngspice rates and the bench budgets set from them |
| doc/control_logic.rst | rules for the control logic, which is not built yet |
| doc/records/ | recorded design attempts at rows that are still open |
