import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
RESULTS = WORK / "results" / PLATFORM / "txpll_ctrl" / "base"
LOGS = WORK / "logs" / PLATFORM / "txpll_ctrl" / "base"
ACTIVITY = WORK / "activity"
LOGIC_BENCH = ROOT / "tests" / "logic" / "run.py"
# the netlist's lock may differ from the bench's by the bench's sampling, well within one clk_ref2 cycle
LOCK_TOLERANCE_PS = 12800

# Liberty of each corner, loaded one at a time
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
    "typ": "sg13g2_stdcell_typ_1p20V_25C",
}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# report sections
def sections(text):
    found = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"== (\w+)", line.strip())
        if match:
            current = match.group(1)
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"no {name} section")
    lines = [line.strip() for line in found[name] if line.strip()]
    if not lines:
        raise FlowError(f"empty {name} section")
    return lines


def library(found, corner):
    names = section(found, "library")
    if names != [LIBRARIES[corner]]:
        raise FlowError(f"the {corner} report was timed with {', '.join(names)}")


def worst_slack(found, name, side):
    lines = section(found, name)
    if len(lines) != 1:
        raise FlowError(f"{name}: one line expected, found {len(lines)}")
    match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", lines[0])
    if not match:
        raise FlowError(f"{name}: unreadable line: {lines[0]}")
    if match.group(1) != side:
        raise FlowError(f"{name}: a {match.group(1)} slack where {side} was expected")
    return float(match.group(2))


def derate_pct(found):
    # a line without -cell_delay or -net_delay sets both, and one without -clock or -data sets both
    factors = {}
    for line in section(found, "constraints"):
        words = line.split()
        if words[0] != "set_timing_derate" or not re.fullmatch(NUMBER, words[-1]):
            raise FlowError(f"constraints: unreadable line: {line}")
        flags = set(words[1:-1])
        if flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}:
            raise FlowError(f"constraints: unreadable line: {line}")
        sides = flags & {"-early", "-late"}
        if len(sides) != 1:
            raise FlowError(f"constraints: neither early nor late in: {line}")
        side = sides.pop()
        kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-clock", "-data"} or {"-clock", "-data"}
        edges = flags & {"-rise", "-fall"} or {"-rise", "-fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(side, kind, path, edge)] = float(words[-1])
    margins = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            for path in ("-clock", "-data"):
                for edge in ("-rise", "-fall"):
                    key = (side, kind, path, edge)
                    if key not in factors:
                        raise FlowError(f"constraints: no {' '.join(key)} derate")
                    margins.append(1 - factors[key] if side == "-early" else factors[key] - 1)
    return round(100 * min(margins), 3)


def check_setup(found):
    lines = section(found, "check_setup")
    if lines != ["end of check_setup"]:
        raise FlowError(f"check_setup: {lines[0]}")


def gray_endpoints(found, name):
    # the bus is timed only if OpenSTA reports its paths under the max_delay bound
    lines = section(found, name)
    if any(line.startswith("No paths found") for line in lines):
        raise FlowError(f"{name}: the Gray bus is not timed")
    if not any(line.startswith("max_delay/setup") for line in lines):
        raise FlowError(f"{name}: the Gray bus is not timed by its max_delay")
    endpoints = [line for line in lines if re.search(r"\((MET|VIOLATED)\)$", line)]
    if not endpoints:
        raise FlowError(f"{name}: no endpoint read")
    return len(endpoints)


def design(found):
    area = None
    usage = {}
    for line in section(found, "design"):
        match = re.fullmatch(rf"Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.", line)
        if match:
            area = float(match.group(1))
            continue
        match = re.fullmatch(rf"([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+{NUMBER}", line)
        if match:
            usage[match.group(1)] = int(match.group(2))
        elif not line.startswith("Cell type report:"):
            raise FlowError(f"design: unreadable line: {line}")
    if area is None:
        raise FlowError("design: no area")
    if "Total" not in usage or "Fill cell" not in usage:
        raise FlowError("design: no cell count")
    # fillers aside
    return area, usage["Total"] - usage["Fill cell"]


def power_mw(found):
    totals = [line for line in section(found, "power") if line.split()[0] == "Total"]
    if len(totals) != 1:
        raise FlowError("power: no single Total row")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", totals[0])
    if not match:
        raise FlowError(f"power: unreadable line: {totals[0]}")
    return 1000 * float(match.group(4))


def activity_pins(found):
    """Pins annotated from the VCD, and clock pins, whose activity comes from clocks at the VCD's rates.

    Every other signal pin of the netlist must be annotated.
    """
    counts = {}
    names = []
    for line in section(found, "activity"):
        match = re.fullmatch(r"(Annotated|clock pins|unannotated) (\d+)(?: pin activities\.)?", line)
        if match and match.group(1) not in counts:
            counts[match.group(1)] = int(match.group(2))
        elif line.startswith("unannotated pin "):
            names.append(line.split()[-1])
        elif line.startswith("[WARNING STA-1452]"):
            raise FlowError(f"activity: the VCD's clock rate differs from the power report's: {line}")
        else:
            raise FlowError(f"activity: unreadable line: {line}")
    if len(counts) != 3:
        raise FlowError("activity: no pin count")
    if counts["unannotated"] or not counts["Annotated"]:
        raise FlowError(f"activity: {counts['unannotated']} pins without activity from the VCD ({', '.join(names)})")
    return counts["Annotated"], counts["clock pins"]


def route_violations(metrics):
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics: no violation count ({error})") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics: violation count {value!r}")
    return value


def figures(reports, metrics):
    found = {corner: sections(text) for corner, text in reports.items()}
    result = {}
    for corner in ("slow", "fast"):
        library(found[corner], corner)
        gray_endpoints(found[corner], "gray_rise")
        gray_endpoints(found[corner], "gray_fall")
        check_setup(found[corner])
        result[f"setup_slack_{corner}_ns"] = worst_slack(found[corner], "setup", "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack(found[corner], "hold", "min")
    derates = {derate_pct(found[corner]) for corner in ("slow", "fast")}
    result["derate_pct"] = min(derates)
    result["route_violations"] = route_violations(metrics)
    library(found["typ"], "typ")
    activity_pins(found["typ"])
    result["power_mw"] = power_mw(found["typ"])
    result["area_um2"], result["cells"] = design(found["typ"])
    return result


# flow and timing sessions
def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]
    # the stock flow's make runs its steps one at a time: a parallel make above it (make -j in the
    # project's test target) must not hand it -j and its job server, under which the floorplan
    # step is asked for before synthesis has written it
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(WORK / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped (exit {done.returncode}), see {WORK / 'flow.log'}")


# activity of the routed netlist in lock
def replay_figures(log, summary):
    """Checks the netlist's replay against the bench's run: the same lock and band, and lock held."""
    found = {}
    for name in ("lock_rise_ps", "lock_low_in_window", "band"):
        values = re.findall(rf"^{name} = (-?\d+)$", log, re.M)
        if len(values) != 1:
            raise FlowError(f"replay: expected one {name} line, found {len(values)}")
        found[name] = int(values[0])
    if found["lock_rise_ps"] < 0:
        raise FlowError("replay: the netlist never locked")
    if abs(found["lock_rise_ps"] - summary["lock_ps"]) > LOCK_TOLERANCE_PS:
        raise FlowError(f"replay: the netlist locked at {found['lock_rise_ps']} ps, the bench at {summary['lock_ps']} ps")
    if found["band"] != summary["band"]:
        raise FlowError(f"replay: band {found['band']} in the netlist, {summary['band']} in the bench")
    if found["lock_low_in_window"]:
        raise FlowError(f"replay: lock low in {found['lock_low_in_window']} cycles of the window")
    return found


def run_logged(command, log, failure):
    done = subprocess.run(command, cwd=ACTIVITY, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"{failure} (exit {done.returncode}), see {log}")
    return done.stdout


def activity():
    """VCD of the routed netlist over whole windows in lock, replaying the logic bench's locked run."""
    shutil.rmtree(ACTIVITY, ignore_errors=True)
    ACTIVITY.mkdir(parents=True)
    stimulus = ACTIVITY / "stimulus.txt"
    output = run_logged([sys.executable, str(LOGIC_BENCH), "--stimulus", str(stimulus)], ACTIVITY / "stimulus.log",
                        "the logic bench's locked run stopped")
    if "failed_checks = 0" not in output.splitlines() or not stimulus.is_file():
        raise FlowError(f"the logic bench's locked run failed, see {ACTIVITY / 'stimulus.log'}")
    summary = json.loads(stimulus.with_suffix(".json").read_text())

    # The kit's Verilog models use specify forms that Icarus rejects, and their zero-delay flip-flops
    # would race along the clock tree. Models read from the Liberty update like RTL registers.
    models = ACTIVITY / "cells.v"
    liberty = FLOW_HOME / "platforms" / PLATFORM / "lib" / f"{LIBRARIES['typ']}.lib"
    run_logged(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {liberty}; write_verilog -noattr {models}"],
               ACTIVITY / "models.log", "the cell models were not written")

    image = ACTIVITY / "replay.vvp"
    run_logged(["iverilog", "-g2012", "-o", str(image), str(FLOW / "activity_tb.sv"), str(RESULTS / "6_final.v"),
                str(models)], ACTIVITY / "build.log", "the replay did not compile")
    vcd = ACTIVITY / "locked.vcd"
    start, end = summary["window_ps"]
    output = run_logged(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+vcd={vcd}", f"+window_start={start}",
                         f"+window_end={end}"], ACTIVITY / "replay.log", "the replay stopped")
    replay_figures(output, summary)
    return vcd


def time_corners(vcd):
    """One OpenROAD session for each Liberty corner, run side by side; the typical one gives the power."""
    sessions = {}
    for corner, name in LIBRARIES.items():
        environment = dict(
            os.environ,
            TXPLL_RESULTS=str(RESULTS),
            TXPLL_LIB=str(FLOW_HOME / "platforms" / PLATFORM / "lib" / f"{name}.lib"),
            TXPLL_SDC=str(FLOW / "txpll_ctrl.sdc"),
            TXPLL_WRITTEN_SDC=str(WORK / f"timing_{corner}.sdc"),
        )
        if corner == "typ":
            environment["TXPLL_VCD"] = str(vcd)
        report = WORK / f"timing_{corner}.rpt"
        output = open(report, "w")
        process = subprocess.Popen(["openroad", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                                   cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
        sessions[corner] = (process, output, report)

    reports = {}
    for corner, (process, output, report) in sessions.items():
        code = process.wait()
        output.close()
        if code:
            raise FlowError(f"timing at {corner} stopped (exit {code}), see {report}")
        reports[corner] = report.read_text()
    return reports


def main():
    try:
        run_flow()
        reports = time_corners(activity())
        metrics = LOGS / "5_2_route.json"
        if not metrics.exists():
            raise FlowError(f"no {metrics}")
        result = figures(reports, metrics.read_text())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("note: power at typical from the VCD of the routed netlist replaying the logic bench's locked run "
          "(tests/logic/run.py --stimulus) over four windows in lock; the clock network's pins take the clocks, "
          "all at 78.125 MHz as in lock")
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
