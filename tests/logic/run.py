#!/usr/bin/env python3
import argparse
import json
import logging
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python3"

CASES = [
    "lock_from_reset_typ", "lock_from_reset_slow", "lock_from_reset_fast",
    "cal_fail_above_code_0", "cal_fail_below_code_31",
    "override_lock", "override_unreachable",
    "power_down_wake", "loss_of_lock_reference_step", "railed_off_frequency", "railed_count_only",
    "reset_in_search", "supply_drift", "open_loop_enable_low", "open_loop_dead_pump",
    "gap_between_codes", "search_ties", "reference_stopped", "registers",
    "search_alignment_sweep", "vt_low_dithering", "never_locks", "step_after_lock", "tune_margin_clear",
    "window_write_in_window", "lock_config", "reference_stopped_twice", "edge_fail_long_window",
    "go_back_keeps_nearer",
]
# figures of the alignment sweep, printed for the project's own row
SWEEP_FIGURES = {"search_far_picks": "{:d}", "search_worst_step": "{:.3f}"}
SOURCES = ["rtl/txpll_sync.sv", "rtl/txpll_reset_sync.sv", "rtl/txpll_fb_clock.sv", "rtl/txpll_ctrl.sv"]
TOP = "txpll_ctrl"


class BenchError(RuntimeError):
    pass


def arguments():
    parser = argparse.ArgumentParser(description="logic bench of txpll_ctrl, closed around the loop model")
    parser.add_argument("--case", help="run one case (lock_from_reset takes --parameters)")
    parser.add_argument("--parameters", help="parameter file for --case lock_from_reset")
    parser.add_argument("--corners", help="folder of corner parameter files (default tests/cases/corners)")
    return parser.parse_args()


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def read_results(results, record, cases):
    """Cases run and failed checks from the xUnit file and the check record.

    A case that fails without a recorded failed check (a crash or a time-out) counts one.
    """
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
    missing = [case for case in cases if case not in outcome or outcome[case] == "skipped"]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")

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


def run(cases, folder, environment):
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

    record = folder / "checks.jsonl"
    results = folder / "results.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)
    environment = dict(environment, LOGIC_RECORD=str(record))
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, test_filter=f"(^|\\.)({'|'.join(cases)})$", build_dir=build, test_dir=folder,
                    extra_env=environment, results_xml=str(results), log_file=folder / "run.log",
                    timescale=("1ps", "1ps"))
    except Exception as error:
        raise BenchError(f"simulation failed ({error}); see {folder / 'run.log'}") from None
    return read_results(results, record, cases)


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
    if options.case:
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
        cases = CASES

    try:
        count, failures, figures, notes = run(cases, work_folder(), environment)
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
