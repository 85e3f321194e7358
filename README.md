# txpll

txpll is a 5.000 GHz transmit-clock PLL for the half-rate serializer of a 10 Gb/s SerDes transmitter on IHP SG13G2. It multiplies a 156.25 MHz reference by 32 with a loop bandwidth near 3 MHz, and runs from 1.2 V +-5% between -40 and 125 C. The oscillator is a class-F2 LC oscillator: a common-mode tank resonates at twice the carrier, and differential and common-mode cap_cmim banks step together at the capacitance ratio that the two coils set, so the second-harmonic resonance follows every band code. Every analog block is hand-written SPICE on the kit's devices and is simulated in ngspice.

## Block diagram

```
 ref 156.25 MHz
   |          +-----+ up/dn   +----+      +-------------+  vtune   +------------------------+
   +--------->| pfd |-------->| cp |----->| loop_filter |---+----->| vco: vco_core,         |------+--> tankp/tankn
   |          +-----+         +----+      +-------------+   |      | tank_banks*, varactor, |      |
   |           |   ^                                        |      | coil_diff, coil_cm,    |      |
   |  phase_ok |   | fb                                     |      | cm_decap               |      |
   |           |   |                                        |      +------------------------+      |
   |           |   |                                        v                                      +--> cml_buffer --> outp/outn
   |           |   |                                  vtune_monitor                                |
   |           |   |                                        |                                      v
   |           |   |                                        | vt_low, vt_high   +-----------------------------------+
   |           |   |                                        |                   | fb_divider: cml_div2,             |
   |           |   |                                        |                   | cml_to_cmos, tspc_div2 x4         |
   |           |   |                                        |                   +-----------------------------------+
   |           |   |                                        |                       |
   |           |   |                                        |                       | fb
   |           |   +----------------------------------------|-----------------------+
   v           |   v                                        |
 tspc_div2     | tspc_div2                                  |
   | clk_ref2  |   | clk_fb2, clk_fb2b                      |
   v           v   v                                        v
 +------------------------------------------------------------------------------------------+
 | txpll_ctrl (rtl/): sequencer, band search, lock detection, registers                     |
 +------------------------------------------------------------------------------------------+
   band (b0 to b4), pfd_en (en), preset and pd back to the analog side; lock and the register bus to the host
   bias: bandgap current in rppd, mirrored as ib_cp, ib_vco, ib_cml, ib_buf; vref_mid and the banks' keeper level vbank
```

The block marked * (tank_banks, the differential and common-mode banks) is drawn by layout/tank_banks.py, checked by DRC and LVS in signoff/tank_banks.toml, and simulated from its extracted layout in every bench that holds it; every other block is simulated from its schematic. The top level is circuits/txpll.spice. The oscillator assembly (circuits/vco.spice) and the divider chain (circuits/fb_divider.spice) are included by the benches. The block designs and their bench results are in doc/blocks/.

## Results

Figures by corner, all from one whole run of `.ci/run` (`signoff run signoff/tank_banks.toml`, then `signoff run signoff/txpll.toml`) on a clean clone of revision efc557b, with PYTHON_EXE set to /opt/eda/bin/python3. The tank banks are simulated from their extracted layout in every bench that holds them (tuning, model, loop and lock_tt); every other block is simulated from its schematic, the logic rows come from the RTL against the loop model, and the flow rows from the control logic's routed layout. The tank banks' configuration ended SIGNOFF PASS and the PLL's configuration SIGNOFF OPEN: every row that failed is on the pending list (jitter, oscillator_fom, reference_spur and bandwidth_low_fast_hot). Every row of the specification that is not met, every part not built yet, and the CI budget, which that run missed (459 CPU-minutes and 62.0 minutes against 240 and 40, on a machine that ran the same decks about 1.3 times slower than in the run of revision 5d44205, 357 and 48.3; doc/simulation_rates.rst), are listed with their reasons in signoff/pending, which CI prints.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| bank_steps: largest step deviation of the extracted banks | at most 0.25 of a mean step | 0.118 | 0.120 | 0.126 | banks (extracted banks alone) |
| range_low: lowest frequency of the band map | at most 4.90 GHz | 4.542 | 4.373 | 4.719 | tuning (extracted banks) |
| range_high: highest frequency of the band map | at least 5.10 GHz | 5.479 | 5.333 | 5.616 | tuning (extracted banks) |
| range_overlap: least overlap of adjacent codes in 4.90 to 5.10 GHz | at least 1 MHz | 28.6 | 25.2 | 31.3 | tuning (extracted banks) |
| tuning_start_state, tuning_start_reach (own): short decks against the settled runs | within 0.5 MHz, within 2 MHz | +0.01, +0.33 | +0.01, +0.43 | -0.01, +0.27 | tuning |
| osc_gain_min, osc_gain_max (own): gain over the window on the lock bands | 100 to 135 MHz/V | 112.7 to 130.6 | 109.4 to 125.8 | 106.8 to 128.4 | tuning |
| window_over_step (own) | at least 1.1 | 1.88 | 1.62 | 2.08 | tuning |
| startup margin at codes 0 / 31 (own) | at least 1.5 | 2.94 / 2.04 | 2.43 / 1.60 | 3.40 / 2.47 | tuning |
| startup margin on the lock bands (own) | at least 2 | 2.44 | 2.09 | 2.69 | tuning |
| amplitude on the lock bands (own) | 0.5 to 0.8 V | 0.691 to 0.713 | 0.676 to 0.703 | 0.701 to 0.726 | tuning |
| amplitude_floor (own): every code, 7 ns after the kick | at least 0.3 V | 0.567 | 0.484 | 0.649 | tuning |
| oxide pair / varactor / bank (own) | at most 1.32 V | 0.92 / 1.23 / 1.24 | 0.91 / 1.19 / 1.19 | 0.94 / 1.22 / 1.31 | tuning |
| alignment (own) | within 5% | -1.09 to +1.28 | -0.32 to +1.33 | -1.94 to +1.17 | tuning |
| osc_drift (own) | at most 0.1 MHz/us | 0.0011 | 0.023 | 0.0007 | tuning |
| band_step_settle (own): time to within one count of the new frequency, worse of a step of one code in the lock bands and the step across bit 4 | at most 410 ns | 11.9 | 23.4 | 7.2 | tuning (from a settled run) |
| band_step_amplitude (own): least amplitude from the step on, worse of the two steps | at least 0.3 V | 0.355 | 0.305 | 0.391 | tuning |
| icp_r (own): five bias units times rppd | 3.72 to 4.28 V | 4.011 | 3.980 | 4.049 | bias |
| ramp_start_unit, ramp_start_vref_mid (own): least bias unit and vref_mid 20 us after a 20 us supply ramp with pd low, ten mismatch samples | at least 25 uA, at least 0.3 V | 38.61, 0.561 | 40.61, 0.557 | 36.01, 0.565 | bias_ramp |
| pump_icp_r (own): pump output current times rppd, real bias | 3.72 to 4.28 V | 3.93 to 4.07 | 3.82 to 3.98 | 3.99 to 4.13 | pump |
| pump_overlap_offset (own): overlap times worst pump mismatch, real bias | at most 3 ps | 1.72 | 1.78 | 1.12 | pfd_cp |
| duty_cycle: buffer output, 20 mismatch samples of the buffer and bias, set at slow | 48 to 52% | | 49.34 to 50.43 | | buffer |
| phase_threshold_ref / _fb (own) | 100 to 1000 ps | 403 / 284 | 578 / 403 | 291 / 209 | phase_test |
| bandwidth_low, bandwidth_high: loop bandwidth on every lock band across the window (its ends, the lock point and every 25 mV segment) | 2 to 4 MHz | 2.99 to 3.63 | 2.32 to 3.08 | 2.92 to 3.41 | model (linear model on the measured parameters, with the pump's charge share measured at each point) |
| peaking | at most 1.5 dB | 0.78 | 0.79 | 0.81 | model |
| bandwidth_low_fast_hot, bandwidth_high_fast_hot, peaking_fast_hot (own): the same at ff, bcs passives, 125 C, 1.14 V / 1.26 V | 2 to 4 MHz, at most 1.5 dB | | | 1.88 to 3.01, 1.03 / 1.99 to 2.82, 0.98 (bandwidth_low_fast_hot not met, pending) | model |
| start_state (own): short deck from the recorded levels less the long run | within 0.5 MHz | +0.02 | +0.05 | +0.00 | model |
| table_offset (own): divider deck at the table's 5.000 GHz point | within 1 MHz | -0.09 | -0.07 | -0.03 | model |
| parameter_drift (own): fresh parameters against the logic bench's corner files | at most 1 | 0.000 | 0.000 | 0.000 | model |
| lock_time (stretch) | at most 20 us | 19.70 | 19.70 | 19.70 | model (RTL against the model) |
| logic_bench, logic_cases, logic_reset | 0 failed, at least 6 cases, 0 unknown | 0, 32, 0 (RTL against the model) | | | logic |
| search_far_picks (own): farther code kept, 160 searches over the band grid's alignment | at most 2 | 0 | | | logic (RTL against a frequency per code) |
| logic_setup_slow, logic_hold_slow: slack at the slow Liberty corner, 5% derate | at least 0 ns | 3.910, 0.304 | | | flow (routed layout of txpll_ctrl) |
| logic_setup_fast, logic_hold_fast: slack at the fast Liberty corner, 5% derate | at least 0 ns | 5.123, 0.099 | | | flow |
| logic_derate, logic_routing | at least 5%, 0 violations | 5, 0 | | | flow |
| lock_settle_phase: settling run from a phase step | at most 10 ps | 2.25 | 4.08 | 1.16 | loop (detector, pump, filter, bias on transistors; behavioural oscillator, tuned from the varactor gate, and divider) |
| lock_settle_frequency | at most 100 ppm | 1.57 | 1.72 | 1.86 | loop |
| model_phase_step, model_frequency_step: model against the settling runs, peak and half-peak time | at most 20% | 1.3, 5.7 | 7.5, 5.4 | 10.5, 9.8 | loop |
| lock_count: ten cycles on transistors | 31.99 to 32.01 | 31.9992 | 31.9997 | 31.9989 | loop (whole loop on transistors) |
| lock_correction | at least 1 mV | 21.62 | 21.27 | 20.90 | loop |
| power | at most 36 mW | 14.11 (analog blocks; the logic adds 3.17 by the flow's estimate from the locked run's activity) | | | loop |
| lock_tt_phase, lock_tt_frequency | 10 ps, 100 ppm | 6.75 ps, 3.7 ppm | | | lock_tt (whole loop on transistors, 0.8 us) |
| model_lock_tt: model from lock_tt's start | at most 20% | 8.91 (peak -17.05 ps against -18.72 ps) | | | lock_tt |

Each figure comes from the bench named in its row, at the corner of its column, in that one run; the model rows are model figures computed from parameters that bench model measured at the same corner, and the logic rows come from the RTL against the loop model with the corner files in tests/cases/corners, written by `make corners` at revision 7e05731 (parameter_drift holds them against the present circuits), and the flow rows from `python3 flow/run_flow.py`, which runs the kit's stock OpenROAD flow on txpll_ctrl and times its routed layout at each Liberty corner alone. The open rows, with their reasons and best figures, are in signoff/pending, and the recorded attempts at them in doc/records/.

## Running

Two commands set up and run everything on a fresh machine of this kind:

```
make lock     # the main job: the whole loop on transistors, locking at typical
make test     # every test: the measurement tests, then signoff run on each configuration
make logic    # the control logic's bench and reset test alone (Icarus and cocotb)
make flow     # the control logic through the stock OpenROAD flow, timed at slow and fast
```

Both create a Python venv in build/venv with the packages of requirements.txt first, and draw and extract the tank banks. CI runs `.ci/run`, which installs make and Icarus Verilog and then runs `make setup` and `make test`. One bench at one corner runs with `make bench BENCH=tuning CORNER=slow`. `make corners` writes the logic bench's parameter files (tests/cases/corners/) from bench model at every corner on a clean tree; the row parameter_drift fails when they no longer match the circuits.

The tools and variables below must be present. Make checks every tool that the project does not install before the target that needs it, and stops with a message that names the one missing.

| Tool or variable | Used for | Needed by | Installed by | On the build machine |
|---|---|---|---|---|
| make | every target | both | .ci/run (Debian's package) | /usr/bin/make, GNU Make 4.4.1 |
| python3 with its venv module | the venv in build/venv | both | not installed | Python 3.11.7 on PATH |
| numpy, scipy, pytest, pytest-xdist, matplotlib, cocotb, klayout, psutil | benches, model, measurement tests, logic bench, the layout script | both | `make setup`, into build/venv at the versions of requirements.txt | build/venv |
| ngspice 45 | every analog bench and the measurement tests | both | not installed | /usr/local/bin/ngspice |
| ihp-sg13g2 kit in $PDK_ROOT | device models, standard cells, the PCells of layout/tank_banks.py | both | not installed | PDK_ROOT=/opt/pdk |
| signoff | benches, extraction, DRC and LVS (it runs the kit's KLayout deck, Magic and Netgen) | both | not installed | /usr/local/bin/signoff |
| Icarus Verilog (iverilog, vvp) | logic bench and reset test | make test | `make setup` and .ci/run, Debian's package when iverilog is missing (as root) | /usr/local/bin, version 13.0 |
| Yosys with read_slang built in | synthesis in the flow (SYNTH_HDL_FRONTEND = slang) | make test | not installed | /usr/local/bin/yosys, 0.69 |
| OpenROAD | the flow and its timing sessions | make test | not installed | /usr/local/bin/openroad, 26Q2 |
| OpenROAD-flow-scripts in $FLOW_HOME | the stock flow, default /opt/orfs/flow | make test | not installed | FLOW_HOME=/opt/orfs/flow |
| KLayout application | the flow's final GDS | make test | not installed | /usr/local/bin/klayout, 0.30.8 |
| PYTHON_EXE (optional) | an interpreter with the klayout module that runs the layout script in place of build/venv | neither | not installed | /opt/eda/bin/python3, klayout 0.30.12 |

No file of the project reads PDK. The decks name the kit as ihp-sg13g2 under $PDK_ROOT, and signoff writes a .spiceinit of its own with the kit's paths. A deck run by hand with the kit's own .spiceinit needs PDK=ihp-sg13g2, and note that the build machine sets PDK=sky130A.

The layout script runs on $PYTHON_EXE where that is set and on build/venv otherwise. On a clean clone of revision e056dab with PYTHON_EXE and PDK unset and an empty HOME, `make setup layout` took 24 s and `signoff run signoff/tank_banks.toml` ended SIGNOFF PASS. Its layout equals the one drawn on $PYTHON_EXE at revision d77a745 shape by shape, and the extracted netlist, DRC, LVS (172 devices and 10 ports) and every figure of bench banks at typ, slow and fast are the same. `make lock` and `make test` were not run whole on that clone.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows (signoff/txpll.toml includes the locked signoff/txpll.limits.toml). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/blocks/ | design and bench results of each block |
| doc/lock_tt.rst | the whole-loop lock bench at typical, its procedure and results |
| doc/plots/ | tuning curves, band map, lock transient, loop settling and the banks' layout, with the scripts that draw them |
| doc/design_review.rst | findings of the design reviews, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix |
| doc/simulation_rates.rst | measured ngspice rates, and the CPU of every bench, corner and fault in a whole CI run beside the budget |
| doc/control_logic.rst | the control logic as built, its registers, sequence, bench and its OpenROAD flow |
| doc/model.rst | the loop model's equations, parameters and bench |
| doc/loop.rst | bench loop, its settling runs, the ten-cycle run and the comparison with the model |
| doc/records/ | recorded design attempts at rows and at the CI budget, open or since met |
