#!/usr/bin/env python3
import argparse
import copy
import json
import logging
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python3"

# every case, with its CPU seconds in one Icarus process, which sets how the cases are shared out
CASES = {
    "lock_from_reset_typ": 2, "lock_from_reset_slow": 2, "lock_from_reset_fast": 2,
    "cal_fail_above_code_0": 3, "cal_fail_below_code_31": 2,
    "override_lock": 1, "override_unreachable": 4,
    "power_down_wake": 2, "loss_of_lock_reference_step": 5, "railed_off_frequency": 5, "railed_count_only": 4,
    "reset_in_search": 2, "supply_drift": 5, "open_loop_enable_low": 1, "open_loop_dead_pump": 2,
    "gap_between_codes": 6, "search_ties": 7, "reference_stopped": 2, "registers": 1,
    "search_alignment_sweep": 49, "vt_low_dithering": 2, "never_locks": 4, "step_after_lock": 2,
    "tune_margin_clear": 5, "window_write_in_window": 3, "lock_config": 3, "reference_stopped_twice": 2,
    "edge_fail_long_window": 3, "go_back_keeps_nearer": 15, "reference_stopped_in_search": 1,
    "reference_stopped_in_tie": 4, "cal_fail_blocks_lock": 8,
}
PROCESSES = 4
# figures of the alignment sweep, printed for the project's own row
SWEEP_FIGURES = {"search_far_picks": "{:d}", "search_worst_step": "{:.3f}", "search_ties_measured_again": "{:d}"}
SOURCES = ["rtl/txpll_sync.sv", "rtl/txpll_reset_sync.sv", "rtl/txpll_fb_clock.sv", "rtl/txpll_ctrl.sv"]
TOP = "txpll_ctrl"


class BenchError(RuntimeError):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="logic bench of txpll_ctrl, closed around the loop model")
    parser.add_argument("--case", help="run one case (lock_from_reset takes --parameters)")
    parser.add_argument("--parameters", help="parameter file for --case lock_from_reset")
    parser.add_argument("--corners", help="folder of corner parameter files (default tests/cases/corners)")
    parser.add_argument("--stimulus", help="run the case locked_activity and write its input changes to this file")
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help=f"Icarus processes side by side (default {PROCESSES})")
    return parser.parse_args()


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def share_out(cases, processes):
    """Groups of cases of about equal CPU, longest first, each group in the order of CASES."""
    groups = [[] for _ in range(max(1, min(processes, len(cases))))]
    loads = [0] * len(groups)
    for case in sorted(cases, key=lambda case: -CASES.get(case, 0)):
        index = loads.index(min(loads))
        groups[index].append(case)
        loads[index] += CASES.get(case, 0)
    return [sorted(group, key=cases.index) for group in groups]


def read_outcomes(results):
    if not results.is_file():
        raise BenchError(f"{results}: no results written")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"{results}: {error}") from None
    outcome = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if name is None:
            raise BenchError(f"{results}: a testcase without a name")
        failed = any(child.tag in ("failure", "error") for child in testcase)
        skipped = any(child.tag == "skipped" for child in testcase)
        outcome[name] = "skipped" if skipped else "failed" if failed else "passed"
    return outcome


def read_record(record):
    entries = []
    if record.is_file():
        for number, line in enumerate(record.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
            except ValueError:
                raise BenchError(f"{record}:{number}: garbled record") from None
            if not isinstance(entry, dict) or "case" not in entry:
                raise BenchError(f"{record}:{number}: garbled record")
            entries.append(entry)
    return entries


def read_results(parts, cases):
    """Cases run and failed checks from the xUnit file and the check record of each process.

    A case that fails without a recorded failed check (a crash or a time-out) counts one.
    """
    outcome = {}
    entries = []
    for results, record in parts:
        for name, result in read_outcomes(results).items():
            if result == "skipped":
                outcome.setdefault(name, result)
            elif outcome.get(name, "skipped") != "skipped":
                raise BenchError(f"{name}: run in two processes")
            else:
                outcome[name] = result
        entries += read_record(record)
    missing = [case for case in cases if case not in outcome or outcome[case] == "skipped"]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")

    failures = []
    figures = {}
    notes = sorted({entry["note"] for entry in entries if "note" in entry})
    for case in cases:
        own = [entry for entry in entries if entry["case"] == case]
        failed = [entry for entry in own if "check" in entry and not entry["passed"]]
        passed = [entry for entry in own if "check" in entry and entry["passed"]]
        failures += [f"{case}: {entry['check']} ({entry['detail']})" for entry in failed]
        if outcome[case] == "failed" and not failed:
            failures.append(f"{case}: stopped without a verdict")
        elif outcome[case] == "passed" and (failed or not passed):
            raise BenchError(f"{case}: passed with {len(failed)} failed and {len(passed)} passed checks")
        for entry in own:
            if "figure" in entry:
                figures[entry["figure"]] = entry["value"]
    return len(cases), failures, figures, notes


def run_group(runner, cases, build, folder, environment):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    record = folder / "checks.jsonl"
    results = folder / "results.xml"
    environment = dict(environment, LOGIC_RECORD=str(record))
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, test_filter=f"(^|\\.)({'|'.join(cases)})$", build_dir=build,
                    test_dir=folder, extra_env=environment, results_xml=str(results), log_file=folder / "run.log",
                    timescale=("1ps", "1ps"))
    except (Exception, SystemExit) as error:
        raise BenchError(f"simulation failed ({error!r}); see {folder / 'run.log'}") from None
    return results, record


def run(cases, folder, environment, processes=PROCESSES):
    os.environ.setdefault("COCOTB_LOG_LEVEL", "WARNING")
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOP, build_dir=build,
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"build failed ({error}); see {folder / 'build.log'}") from None

    for stale in folder.glob("process_*"):
        shutil.rmtree(stale)
    groups = share_out(cases, processes)
    with ThreadPoolExecutor(len(groups)) as pool:
        # each process gets a copy of the runner that built the image, since test() keeps its settings on it
        futures = [pool.submit(run_group, copy.copy(runner), group, build, folder / f"process_{index}", environment)
                   for index, group in enumerate(groups, 1)]
        errors = []
        parts = []
        for future in futures:
            try:
                parts.append(future.result())
            except BenchError as error:
                errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))
    return read_results(parts, cases)


def main():
    options = arguments()
    try:
        import cocotb_tools  # noqa: F401
    except ImportError:
        # the project's venv, when this interpreter is another one
        if VENV_PYTHON.is_file() and not os.environ.get("LOGIC_VENV"):
            os.environ["LOGIC_VENV"] = "1"
            os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])
        print("cocotb is not installed (make setup)", file=sys.stderr)
        return 2

    environment = {}
    if options.corners:
        environment["LOGIC_CORNERS"] = str(Path(options.corners).resolve())
    if options.stimulus:
        if options.case:
            print("--stimulus runs its own case", file=sys.stderr)
            return 2
        environment["LOGIC_STIMULUS"] = str(Path(options.stimulus).resolve())
        cases = ["locked_activity"]
    elif options.case:
        if options.case == "lock_from_reset":
            if not options.parameters:
                print("--case lock_from_reset needs --parameters FILE", file=sys.stderr)
                return 2
            environment["LOGIC_PARAMETERS"] = str(Path(options.parameters).resolve())
        elif options.case not in CASES:
            print(f"unknown case {options.case}", file=sys.stderr)
            return 2
        cases = [options.case]
    else:
        cases = list(CASES)

    try:
        count, failures, figures, notes = run(cases, work_folder(), environment, options.processes)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for failure in failures:
        print(f"failed check: {failure}".replace("=", ":"))
    if "search_alignment_sweep" in cases:
        missing = [name for name in SWEEP_FIGURES if not isinstance(figures.get(name), (int, float))]
        if missing:
            print(f"logic bench: the alignment sweep gave no {', '.join(missing)}", file=sys.stderr)
            return 1
        for name, form in SWEEP_FIGURES.items():
            print(f"{name} = {form.format(figures[name])}")
    if options.case == "lock_from_reset":
        if "lock_time_us" not in figures:
            print("logic bench: no lock from reset", file=sys.stderr)
            return 1
        print(f"lock_time_us = {figures['lock_time_us']:.3f}")
        print(f"band = {figures['band']}")
    print(f"failed_checks = {len(failures)}")
    print(f"cases_run = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
