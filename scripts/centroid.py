#!/usr/bin/env python3
"""Centroids of the first integrator's matched groups, from the placement that layout/int1.py writes."""

import argparse
import math
import sys
from pathlib import Path

# Members of a group must share one centroid. The single Cdac1 unit of each side sits beside the array's centre
# and has no partner, so it is left out.
GROUPS = {
    "ota1": {
        "pair": ["xm1", "xm2"],
        "loads": ["xm3ap", "xm3bp", "xm3an", "xm3bn"],
    },
    "sc1": {
        "capacitors": ["xcin_p", "xcin_n", "xci_p", "xci_n"],
    },
}
# half the 5 nm drawing grid
TOLERANCE_UM = 0.0025


class CentroidError(Exception):
    pass


def read_placement(path):
    """{name: [(x, y), ...]} of every placed part, from a kind,name,x_um,y_um table."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "kind,name,x_um,y_um":
        raise CentroidError(f"{path} does not start with kind,name,x_um,y_um")
    parts = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != 4 or words[0] not in ("mos", "cap") or not words[1]:
            raise CentroidError(f"{path}:{number} is not a placed part: {line[:60]!r}")
        try:
            x, y = float(words[2]), float(words[3])
        except ValueError:
            raise CentroidError(f"{path}:{number} has no coordinates: {line[:60]!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise CentroidError(f"{path}:{number} has no coordinates: {line[:60]!r}")
        parts.setdefault(words[1], []).append((x, y))
    return parts


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def group_offsets(parts, groups):
    """{group: largest distance between two members' centroids, um}."""
    offsets = {}
    for group, members in groups.items():
        missing = [name for name in members if name not in parts]
        if missing:
            raise CentroidError(f"group {group}: {', '.join(missing)} not placed")
        centres = [centroid(parts[name]) for name in members]
        offsets[group] = max(math.dist(first, second) for first in centres for second in centres)
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(GROUPS))
    parser.add_argument("placement", help="the .placement.csv beside the cell's GDS")
    arguments = parser.parse_args(argv)
    try:
        offsets = group_offsets(read_placement(arguments.placement), GROUPS[arguments.cell])
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for group, offset in offsets.items():
        print(f"centroid_offset_{group}_um = {offset:.4f}")
    off = [group for group, offset in offsets.items() if offset > TOLERANCE_UM]
    if off:
        print(f"centroid: {arguments.cell}: {', '.join(off)} off centre", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
