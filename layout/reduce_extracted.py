import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


# Magic extracts every gate stripe as a device of its own, which makes the oscillator
# decks three times slower. Fingers with the same nodes and the same parameters are
# written back as one instance with m set to their count, which the kit's device
# passes on as its multiplier, so the netlist simulates exactly as before. Merging
# them into one device with ng fingers would not: the model then moves the junction
# and width terms by up to 20%.
def device(line):
    fields = line.split()
    if not all("=" in field for field in fields[6:]):
        raise ValueError(f"unreadable device line: {line.strip()}")
    params = dict(field.split("=", 1) for field in fields[6:])
    if "w" not in params or "l" not in params or params.get("m", "1") != "1":
        raise ValueError(f"device without w and l, or already multiplied: {line.strip()}")
    return fields[0], fields[1:5], fields[5], params


def reduce(lines):
    counts = {}
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device(line)

        # fingers drawn with drain and source exchanged
        if drain > source:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                params[a], params[b] = params.get(b, "0"), params.get(a, "0")

        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        if key not in counts:
            counts[key] = [name, 0]
            out.append(key)
        counts[key][1] += 1

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        name, count = counts[item]
        params = " ".join(f"{k}={v}" for k, v in item[5])
        text.append(f"{name} {' '.join(item[:5])} {params} m={count}\n")
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not read")
    with open(target, "w") as handle:
        handle.write(f"* written by layout/reduce_extracted.py from {source}, fingers as multipliers\n")
        handle.writelines(reduce(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: reduce_extracted.py EXTRACTED REDUCED")
    main(sys.argv[1], sys.argv[2])
