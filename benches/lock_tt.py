#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import edges  # noqa: E402
import lock_model  # noqa: E402
from decks import F_REF, F_TARGET, FBD, REFD, SUPPLY_CURRENT, SUPPLY_NODE, VTUNE  # noqa: E402

# The error still carries the filter zero's tail (time constant about 0.37 us) at the end, so the
# residual depends on this length: 0.8 us leaves about 3.5 ps of tail over the static error.
LOOP_STOP = 0.8e-6
CYCLES = decks.CYCLES


def main():
    folder, includes = decks.environment()

    # start state on the preset code, then the open-loop search from it
    # The tank sees the divider's input stage alone, as in the whole chain, at about three quarters
    # of the chain's cost. Every run ahead of the loop run is on the sign-off's longest chain, so
    # each gets the loop run's raised priority.
    state = decks.long_run(folder, includes, decks.PRESET_CODE, decks.VTUNE_FIRST, decks.corner_supply(), False,
                           "long", critical=True)
    vtune, frequency, data, iterations = decks.search(folder, includes, state, critical=True)
    delay, first_fb, ratio = decks.place_reference(data, frequency)
    in_step, _, _ = decks.place_reference(data, frequency, offset=0.0)

    # closed loop from 100 ps of phase error, reference leading
    vectors = [REFD, FBD, VTUNE, SUPPLY_NODE, SUPPLY_CURRENT]
    text = decks.deck(f"lock_tt loop, vtune {vtune:.6f} V", includes, state, vtune, True, delay, LOOP_STOP, vectors,
                      folder / "loop.txt")
    print(f"loop deck on the {decks.netlist_source(text)}", file=sys.stderr)
    # The model's parameters for the preset code are measured in a process of their own while the
    # loop runs, so that the bench takes no longer. A thread would add their decks to the loop's CPU.
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise decks.SimulationError("SIGNOFF_CORNER not set")
    measuring, answer = lock_model.start_measuring(folder, includes, corner, decks.PRESET_CODE, vtune, state,
                                                    in_step)
    try:
        data, cpu, steps = decks.simulate(folder, "loop", text, vectors, critical=True)
    except BaseException:
        measuring.kill()
        measuring.wait()
        raise

    vdd = decks.supply(data)
    ref_edges = decks.rising(data, REFD, vdd / 2)
    fb_edges = decks.rising(data, FBD, vdd / 2)
    period = 1 / F_REF
    ref_times, errors = edges.phase_errors(ref_edges, fb_edges, period)
    if abs(ref_times[0] - ref_edges[0]) > period / 4:
        raise edges.MeasurementError("the first reference edge of the loop run has no feedback edge")
    if abs(ref_times[0] + errors[0] - first_fb) > 20e-12:
        raise edges.MeasurementError("the first feedback edge of the loop run moved from the search run")
    residual = edges.worst_phase_error(ref_edges, fb_edges, period, CYCLES)
    ratio_error = edges.frequency_error(ref_edges, fb_edges, CYCLES)

    stop = data[REFD][0][-1]
    start = stop - CYCLES * period
    time, current = data[SUPPLY_CURRENT]
    power = -edges.average(time, current * data[SUPPLY_NODE][1], start, stop)
    vtune_final = edges.average(*data[VTUNE], start, stop)

    # The loop model from the same start, and its loop gain fitted to the transistor trace. A model
    # that fails leaves its figures out, so that model_lock_tt fails while the lock rows still report.
    model = {}
    try:
        parameters = lock_model.collect(measuring, answer)
        model = lock_model.model_comparison(parameters, decks.PRESET_CODE, vtune, errors[0], frequency - F_TARGET,
                                            ref_times, errors)
        model |= lock_model.fitted_bandwidth(parameters, decks.PRESET_CODE, vtune, errors[0], frequency - F_TARGET,
                                             ref_times, errors)
        model |= lock_model.static_comparison(parameters, decks.PRESET_CODE, vtune, errors[0], frequency - F_TARGET,
                                              ref_times, errors)
    except edges.MeasurementError as error:
        print(f"no model comparison: {error}", file=sys.stderr)

    # phase errors are fb minus ref, positive when fb lags
    figures = {
        "residual_phase_ps": abs(residual) * 1e12,
        "residual_phase_signed_ps": residual * 1e12,
        "freq_error_ppm": abs(ratio_error) * 1e6,
        "freq_error_signed_ppm": ratio_error * 1e6,
        "start_freq_error_mhz": (frequency - F_TARGET) / 1e6,
        "start_phase_error_ps": errors[0] * 1e12,
        "start_vtune_v": vtune,
        "search_divide_ratio": ratio,
        "vtune_final_v": vtune_final,
        "power_mw": power * 1e3,
        "search_iterations": iterations,
        "loop_cpu_s": cpu,
        "loop_timepoints": steps,
        **decks.start_figures(state, "long"),
        **model,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, edges.MeasurementError) as error:
        print(f"lock_tt failed: {error}", file=sys.stderr)
        sys.exit(1)
