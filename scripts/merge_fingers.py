#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, keeping every capacitor.

Magic writes each finger of a multi-finger MOSFET as its own device: the first OTA's 74-finger input pair
becomes 74 instances, and the extracted OTA holds 321 MOSFETs against the schematic's 30. Model evaluation is
most of a transient's cost, so the simulated netlist merges fingers that share drain and source (in either
order), gate, bulk, model, width and length into one instance with m = N and the mean junction geometry. The
wiring capacitors, resistors and MIM units are copied unchanged.

    merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with its scale letter, as a float."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOSFET line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"unparsed parameter {item!r} in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    if "m" in params:
        raise ValueError(f"a device already multiplied: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The netlist's lines with parallel fingers merged, in the order of each group's first finger."""
    out, groups = [], {}
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, params = mos
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY))
        key = (frozenset((d, s)), g, b, model, rest)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(mos)
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        fingers = groups[item]
        name, d, g, s, b, model, params = fingers[0]
        count = len(fingers)
        fields = [name, d, g, s, b, model]
        # a finger drawn the other way round brings its source junction to this drain
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        for key, val in params.items():
            if key in GEOMETRY:
                total = sum(value(f[6][key] if f[1] == d else f[6][swap[key]]) for f in fingers)
                val = f"{total / count:.6g}"
            fields.append(f"{key}={val}")
        if count > 1:
            fields.append(f"m={count}")
        text.append(" ".join(fields))
    return text


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"error: no .subckt in {argv[1]}")
    if any(line.startswith("+") for line in lines):
        sys.exit(f"error: continuation lines in {argv[1]} are not read")
    before = sum(parse_mos(line) is not None for line in lines)
    merged = merge(lines)
    after = sum(1 for line in merged if " m=" in line or parse_mos(line) is not None)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers merged by scripts/merge_fingers.py: "
                     f"{before} MOSFETs into {after}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{argv[2]}: {before} MOSFETs into {after}")


if __name__ == "__main__":
    main(sys.argv)
