import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "flow" / "activity_tb.sv",
           *(ROOT / "rtl" / name for name in ("txpll_sync.sv", "txpll_reset_sync.sv", "txpll_fb_clock.sv",
                                              "txpll_ctrl.sv"))]
HALF_PS = 6400
WINDOW_PS = (1_000_000, 2_000_000)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    image = tmp_path_factory.mktemp("replay") / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    return image


def stimulus(end_ps=2_100_000):
    """Reset released at 100 ns, then both clocks at 78.125 MHz, the feedback 3 ns behind."""
    lines = ["0 clk_ref2 0", "0 clk_fb2 0", "0 clk_fb2b 1", "0 rst_n 0", "0 vt_low 0", "0 vt_high 0",
             "0 phase_ok 1", "0 addr 0", "0 wdata 0", "0 we 0"]
    events = [(100_000, "rst_n", 1)]
    for index, time in enumerate(range(HALF_PS, end_ps, HALF_PS)):
        events.append((time, "clk_ref2", (index + 1) % 2))
        events.append((time + 3000, "clk_fb2", (index + 1) % 2))
        events.append((time + 3000, "clk_fb2b", index % 2))
    return lines + [f"{time} {port} {value}" for time, port, value in sorted(events)]


def replay(image, tmp_path, lines, window=WINDOW_PS):
    path = tmp_path / "stimulus.txt"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run(["vvp", "-n", str(image), f"+stimulus={path}", f"+vcd={tmp_path / 'out.vcd'}",
                           f"+window_start={window[0]}", f"+window_end={window[1]}"],
                          capture_output=True, text=True, cwd=tmp_path)


def test_replay_counts_the_window(image, tmp_path):
    """No lock 2 us after reset: every rising clk_ref2 edge of the window counts, and the band is the first trial."""
    done = replay(image, tmp_path, stimulus())
    assert done.returncode == 0, done.stdout + done.stderr
    rises = sum(1 for time in range(2 * HALF_PS, 2_100_000, 2 * HALF_PS) if WINDOW_PS[0] <= time < WINDOW_PS[1])
    assert f"lock_low_in_window = {rises}" in done.stdout
    assert "lock_rise_ps = -1" in done.stdout
    assert "band = 16" in done.stdout
    assert (tmp_path / "out.vcd").stat().st_size > 0


@pytest.mark.parametrize("change", ["unknown port", "garbled line", "short"])
def test_bad_stimulus_fails(image, tmp_path, change):
    lines = stimulus()
    if change == "unknown port":
        lines[40] = lines[40].replace("clk_ref2", "clk_ref3").replace("clk_fb2 ", "clk_fb3 ")
    elif change == "garbled line":
        lines[40] = "12x00 clk_ref2 1"
    else:
        lines = stimulus(end_ps=1_500_000)
    done = replay(image, tmp_path, lines)
    assert done.returncode != 0 and "lock_low_in_window" not in done.stdout


def test_missing_window_fails(image, tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("\n".join(stimulus()) + "\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+stimulus={path}"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
