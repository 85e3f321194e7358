"""Tables of doc/model.rst from the corner parameter files: python3 -m model.summary tests/cases/corners/*.json"""
import sys
from pathlib import Path

from . import linear, parameters, pump, tuning

TARGET_HZ = 5.0e9


def points(data, across=False):
    """Each lock band's response at the window ends and the lock point, and with across at the middle
    of every table segment inside the window too, as bench model reads it."""
    for point in linear.window_response(data, TARGET_HZ):
        if across or point["where"] in ("low", "lock", "high"):
            yield (point["band"], point["where"], point["vtune_v"], point["gain_hz_per_v"], point["bandwidth_hz"],
                   point["peaking_db"])


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def parameter_rows(sets):
    def each(label, read):
        return [label] + [read(data) for data in sets]

    current = lambda data, side, vtune: f"{pump.currents(data['pump'], vtune)[side] * 1e6:.1f}"
    threshold = lambda data: ("not measured" if data["detector"]["phase_ok_threshold_s"] is None
                              else f"{data['detector']['phase_ok_threshold_s'] * 1e12:.0f}")
    return [
        each("vdd (V)", lambda data: f"{data['vdd_v']:.2f}"),
        each("R (kohm)", lambda data: f"{data['filter']['r_ohm'] / 1e3:.2f}"),
        each("C1 (pF)", lambda data: f"{data['filter']['c1_f'] * 1e12:.2f}"),
        each("C2 (pF)", lambda data: f"{data['filter']['c2_f'] * 1e12:.3f}"),
        each("R3 (kohm)", lambda data: f"{data['filter']['r3_ohm'] / 1e3:.2f}"),
        each("C3 (pF)", lambda data: f"{data['filter']['c3_f'] * 1e12:.3f}"),
        each("up current at 0.3 / 0.6 / 0.9 V (uA)",
             lambda data: " / ".join(current(data, 0, vtune) for vtune in (0.3, 0.6, 0.9))),
        each("down current at 0.3 / 0.6 / 0.9 V (uA)",
             lambda data: " / ".join(current(data, 1, vtune) for vtune in (0.3, 0.6, 0.9))),
        each("share of the pump's charge on the filter", lambda data: f"{data['pump']['filter_share']:.3f}"),
        each("reset overlap (ps)", lambda data: f"{data['detector']['reset_delay_s'] * 1e12:.0f}"),
        each("static offset (ps)", lambda data: f"{data['detector']['offset_s'] * 1e12:.2f}"),
        each("phase_ok threshold (ps)", threshold),
        each("divider delay (ps)", lambda data: f"{data['divider']['delay_s'] * 1e12:.0f}"),
        each("pushing (MHz/V)", lambda data: f"{data['pushing_hz_per_v'] / 1e6:.0f}"),
        each("monitor thresholds (V)",
             lambda data: f"{data['monitor']['low_v']:.3f} / {data['monitor']['high_v']:.3f}"),
        each("preset level (V)", lambda data: f"{data['preset_v']:.3f}"),
        each("steady current into vtune (nA)", lambda data: ("not measured" if data["vtune_current_a"] is None
                                                             else f"{data['vtune_current_a'] * 1e9:+.2f}")),
        each("measured codes", lambda data: ", ".join(str(code) for code in data["tuning"]["codes"])),
        each("lock bands", lambda data: ", ".join(str(code) for code in tuning.lock_bands(data, TARGET_HZ))),
    ]


def netlists(sets):
    """The netlists that the parameter sets name, each once, in the order of the sets."""
    return "; ".join(dict.fromkeys(data["source"] for data in sets))


def main(paths):
    sets = [parameters.load(path) for path in paths]
    corners = [data["corner"] for data in sets]
    source = netlists(sets)
    print(table(f"Parameters by corner ({source})", ["Parameter"] + corners, parameter_rows(sets)))
    for data in sets:
        print(f"{data['corner']}: {data['generated_by']}\n")

    rows = []
    for data in sets:
        found = list(points(data))
        for band in sorted({point[0] for point in found}):
            mine = [point for point in found if point[0] == band]
            rows.append([data["corner"], str(band), f"{mine[1][2]:.3f}",
                         " / ".join(f"{point[3] / 1e6:.0f}" for point in mine),
                         " / ".join(f"{point[4] / 1e6:.2f}" for point in mine),
                         " / ".join(f"{point[5]:.2f}" for point in mine)])
    print(table("Loop response on the lock bands at the low window end, the lock point and the high window end "
                f"(model, from parameters measured on the {source})",
                ["Corner", "Code", "Lock point (V)", "Gain (MHz/V)", "Bandwidth (MHz)", "Peaking (dB)"], rows))

    rows = []
    for data in sets:
        found = list(points(data, across=True))
        worst = max(found, key=lambda point: point[5])
        rows.append([data["corner"], f"{min(point[4] for point in found) / 1e6:.2f}",
                     f"{max(point[4] for point in found) / 1e6:.2f}", f"{worst[5]:.2f}",
                     f"{worst[0]} at {worst[2]:.4f} V, {worst[3] / 1e6:.0f} MHz/V"])
    print(table("Rows of the loop response across the window (model)",
                ["Corner", "bw_min_mhz (at least 2)", "bw_max_mhz (at most 4)", "peaking_db (at most 1.5)",
                 "Greatest peaking at"], rows))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main([Path(path) for path in sys.argv[1:]])
