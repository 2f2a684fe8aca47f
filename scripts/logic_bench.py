#!/usr/bin/env python3
"""Logic bench of the offset calibration: the model bench and the reset bench in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"([a-z_]+) = (\d+)")


class BenchError(Exception):
    pass


@dataclass
class Bench:
    top: str
    testbench: str
    sources: list
    count: str          # failed cases or unknown checks
    total: str          # cases or checks
    note: str           # lines that name a failed case or an unknown check start with this
    notes_limit: int    # the bench prints at most this many of them, 0 for all


BENCHES = [
    Bench("offset_cal_tb", "tb/offset_cal_tb.sv", ["rtl/modulator_model.sv", "rtl/offset_cal.sv"],
          "failures", "cases", "FAIL ", 0),
    Bench("offset_cal_reset_tb", "tb/offset_cal_reset_tb.sv", ["rtl/offset_cal.sv"],
          "reset_unknowns", "reset_checks", "unknown in ", 20),
]


def parse(text, bench):
    """The two figures of a bench's output and its note lines; anything else in it is an error."""
    figures = {}
    notes = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(bench.note):
            notes.append(line)
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in (bench.count, bench.total):
            raise BenchError(f"{bench.top} printed an unparsable line: {line.strip()[:200]!r}")
        if match.group(1) in figures:
            raise BenchError(f"{bench.top} printed {match.group(1)} twice")
        figures[match.group(1)] = int(match.group(2))

    missing = [name for name in (bench.count, bench.total) if name not in figures]
    if missing:
        raise BenchError(f"{bench.top} printed no {', '.join(missing)}")
    count, total = figures[bench.count], figures[bench.total]
    if total == 0 or count > total:
        raise BenchError(f"{bench.top} printed {bench.count} {count} of {total} {bench.total}")
    expected_notes = min(count, bench.notes_limit) if bench.notes_limit else count
    if len(notes) != expected_notes:
        raise BenchError(f"{bench.top} printed {len(notes)} lines for {count} {bench.count}")
    return figures, notes


def run(bench, folder, root=ROOT, timeout=600):
    """Compiles and runs one bench in folder; returns its figures and note lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench.top}.vvp"
    command = ["iverilog", "-g2012", "-s", bench.top, "-o", str(image)]
    command += [str(Path(root) / source) for source in bench.sources + [bench.testbench]]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench.top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog stopped on {bench.top} (exit {result.returncode}): {result.stderr.strip()[:400]}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    (folder / f"{bench.top}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped on {bench.top} (exit {result.returncode}): {output.strip()[-400:]}")
    return parse(output, bench)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        results = [run(bench, folder) for bench in BENCHES]
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for bench, (figures, notes) in zip(BENCHES, results):
        for line in notes:
            print(line)
        print(f"{bench.count} = {figures[bench.count]}")
        print(f"{bench.total} = {figures[bench.total]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
