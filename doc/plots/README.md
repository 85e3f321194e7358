# Datasheet plots

The plots in this folder are generated files. Each PNG is drawn by the Python script beside it and is committed together with that script. The simulation plots come from the benches named in the table below, with the netlist and corner given there, and the layout view comes from the drawn GDS. A plot must be redrawn with its script, never edited by hand. The simulation scripts run in the project venv (`build/venv/bin/python3`, with matplotlib from requirements.txt), and every script is started from the repository root.

| Plot | Generator | Command | Data source | Netlist and corner |
| --- | --- | --- | --- | --- |
| lock_tt.png | plot_lock.py | `signoff sim signoff/txpll.toml lock_tt --corner typ`, then `build/venv/bin/python3 doc/plots/plot_lock.py build/signoff/txpll.sim.lock_tt/spec/lock_tt/typ/loop.txt --revision REV` | wrdata file of the closed-loop run (loop.txt) | schematic with the tank banks from their extracted layout, typical |
| loop_settling.png | plot_loop.py | `signoff sim signoff/txpll.toml loop --corner C` at typ, slow and fast, then `build/venv/bin/python3 doc/plots/plot_loop.py build/signoff/txpll.sim.loop/spec/loop --revision REV` | phase errors of the settling runs and of the model, written by the bench (phase_step_errors.txt, frequency_step_errors.txt and their model_ counterparts) | schematic detector, pump, filter and bias with the behavioural oscillator and divider, and the model, at typ, slow and fast |
| tank_banks_layout.png | plot_layout.py | `make layout`, then `$PYTHON_EXE doc/plots/plot_layout.py` | build/gds/tank_banks.gds, written by layout/tank_banks.py | drawn layout of tank_banks, no corner |
| tuning_typ.png | plot_tuning.py | `make curves` (bench tuning_curves at typ, slow and fast, then both plot scripts) | tuning_curves.csv, written by bench tuning_curves at typical | schematic with the tank banks from their extracted layout, typical |
| band_map.png | plot_band_map.py | `make curves`, or `build/venv/bin/python3 doc/plots/plot_band_map.py build/signoff/txpll.sim.tuning_curves/spec/tuning_curves` after it | band_map.csv of each corner, written by bench tuning_curves with all 32 codes | schematic with the tank banks from their extracted layout, typ, slow and fast |

lock_tt.png was drawn from the lock_tt run folder of a whole `.ci/run` on a clean clone of revision d77a745, on the schematic with the tank banks from their extracted layout, with `--run "a clean-clone CI run"`. Both simulation plots print the revision given by `--revision` in their footers. loop_settling.png was drawn from `signoff sim` runs of bench loop at typ, slow and fast on the benches, model and circuits of revision 16090c8, their three corner folders copied side by side, with `--run "bench loop"`. tuning_typ.png was drawn from bench tuning_curves at typ, revision 5e600f4. band_map.png was drawn from `signoff sim` runs of the former tuning bench at revision d6237af (slow in one run, typ and fast in another), on the same decks for the map, and has not been redrawn by `make curves`.

## Tank banks layout

The layout view is drawn by KLayout itself, so plot_layout.py runs with $PYTHON_EXE (which has the klayout module) rather than the venv. It shows the drawn layers with the kit's layer colours, from Activ up to TopMetal2, and writes the note that it is generated below the block. The script fails when the GDS is missing or does not hold the cell tank_banks. The plot in this folder was drawn from the layout of revision 8b9e360.

## Lock transient

The upper trace is the phase error at the detector flip-flop inputs (refd and fbd), feedback edge minus reference edge, taken once per reference cycle with the edge finder of benches/edges.py. A positive error means that the feedback lags. The lower trace is vtune, with its mean over each reference cycle drawn over the raw waveform because the pump ripple would otherwise hide the settling. The script fails when the wrdata file is missing, garbled or holds other vectors than the lock_tt loop run writes.

## Tuning curves

Bench tuning_curves, which no row reads and CI does not run, writes the frequency of codes 0, 7, 13, 14, 21 and 31 at vtune 0.2 to 1.0 V in 0.1 V steps, plus the window ends 0.35 and 0.85 V, at typical (tuning_curves.csv). Each point is a short run started from the nearest settled state of the bench and read from 10 to 14 ns (Oscillator, Tuning bench). The plot shades the vtune window (0.35 to 0.85 V) and the 4.90 to 5.10 GHz band. The script fails when any of the 66 points is missing or a line is garbled, and prints the frequencies at 0.35, 0.6 and 0.85 V of every code with the 5 GHz crossing where there is one.

## Band map

The band map draws the span of every code between vtune 0.35 and 0.85 V at slow, typ and fast, from band_map.csv of each corner folder of the tuning bench, over the 4.90 to 5.10 GHz band. The script fails when a corner folder or a code is missing.

## Settling runs against the model

Each panel holds one settling run of bench loop at one corner, the phase step on the left and the frequency step on the right. The dots are the phase error of the schematic run at the detector flip-flop inputs, feedback minus reference, one per reference cycle; the line is the model's error from the same start. The script reads the six error files of each corner folder (typ, slow and fast under the folder given, by default the sign-off run folder of bench loop) and fails when one is missing or is not two columns of numbers. Note that `signoff sim` empties the bench folder at every run, so the three corners must be run one after the other into the same folder, or their folders copied side by side, before the plot is drawn.
