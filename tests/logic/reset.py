#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from run import SOURCES  # noqa: E402

BENCH = HERE / "reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


class ResetTestError(RuntimeError):
    pass


def work_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    folder = base / "logic_reset"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def unknown_outputs(log):
    """The count printed by the reset bench; exactly one such line is expected."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ResetTestError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    image = folder / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(BENCH),
                       *(str(ROOT / source) for source in SOURCES)]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise ResetTestError(f"iverilog failed; see {folder / 'build.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetTestError(f"vvp failed; see {folder / 'run.log'}")
    return unknown_outputs(ran.stdout)


def main():
    try:
        count = run(work_folder())
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
