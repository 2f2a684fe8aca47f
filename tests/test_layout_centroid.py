import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import centroid  # noqa: E402

LAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")


def draw(script, cell, folder, netlist=None):
    """Runs a copy of the drawing script in its own TMPDIR and returns its exit, output and placement file."""
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    gds = folder / f"{cell}.gds"
    command = [LAYOUT_PYTHON, str(script), cell, str(gds), str(netlist or ROOT / "cells" / f"{cell}.sp")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, TMPDIR=str(scratch)))
    return result, folder / f"{cell}.placement.csv"


def check(cell, placement):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "centroid.py"), cell, str(placement)],
                          capture_output=True, text=True)


# the drawing as committed

@pytest.mark.parametrize("cell", ["ota1", "sc1"])
def test_every_matched_group_shares_one_centroid(tmp_path, cell):
    result, placement = draw(ROOT / "layout" / "int1.py", cell, tmp_path)
    assert result.returncode == 0, result.stderr[-600:]
    offsets = centroid.group_offsets(centroid.read_placement(placement), centroid.GROUPS[cell])
    assert set(offsets) == set(centroid.GROUPS[cell])
    assert all(offset <= centroid.TOLERANCE_UM for offset in offsets.values()), offsets
    assert check(cell, placement).returncode == 0


def test_an_a_a_b_b_pair_is_seen(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = subprocess.run(["git", "apply", "-p1", str(CASES / "centroid_pair_aabb.patch")], cwd=copy,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stderr
    result, placement = draw(copy / "layout" / "int1.py", "ota1", tmp_path)
    assert result.returncode == 0, result.stderr[-600:]
    offsets = centroid.group_offsets(centroid.read_placement(placement), centroid.GROUPS["ota1"])
    # the halves of each device sit one device pitch apart instead of interleaved
    assert offsets["pair"] > 10.0
    assert offsets["loads"] <= centroid.TOLERANCE_UM
    outcome = check("ota1", placement)
    assert outcome.returncode == 1
    assert "pair" in outcome.stderr


def test_an_odd_finger_count_is_refused(tmp_path):
    netlist = (ROOT / "cells" / "ota1.sp").read_text().splitlines()
    changed = []
    for line in netlist:
        words = line.split()
        if words[:1] == ["xm1"]:
            fingers = next(int(word.split("=")[1]) for word in words if word.startswith("ng="))
            line = line.replace(f"ng={fingers}", f"ng={fingers + 1}")
        changed.append(line)
    assert changed != netlist, "cells/ota1.sp has no xm1 line with ng="
    odd = tmp_path / "ota1_odd.sp"
    odd.write_text("\n".join(changed) + "\n")
    result, placement = draw(ROOT / "layout" / "int1.py", "ota1", tmp_path, odd)
    assert result.returncode != 0
    assert "xm1" in result.stderr and "fingers" in result.stderr
    assert not placement.exists()


# the centroid arithmetic

def write(tmp_path, rows):
    path = tmp_path / "placement.csv"
    path.write_text("kind,name,x_um,y_um\n" + "".join(f"mos,{name},{x},{y}\n" for name, x, y in rows))
    return path


def test_abba_is_centred_and_aabb_is_two_pitches_off(tmp_path):
    abba = centroid.read_placement(write(tmp_path, [("a", 0, 0), ("b", 1, 0), ("b", 2, 0), ("a", 3, 0)]))
    assert centroid.group_offsets(abba, {"pair": ["a", "b"]}) == {"pair": 0.0}
    aabb = centroid.read_placement(write(tmp_path, [("a", 0, 0), ("a", 1, 0), ("b", 2, 0), ("b", 3, 0)]))
    assert centroid.group_offsets(aabb, {"pair": ["a", "b"]})["pair"] == pytest.approx(2.0)
    assert centroid.group_offsets(aabb, {"pair": ["b", "a"]})["pair"] == pytest.approx(2.0)


def test_an_offset_in_y_counts(tmp_path):
    parts = centroid.read_placement(write(tmp_path, [("a", 0, 0), ("a", 0, 3), ("b", 0, 1), ("b", 0, 1)]))
    assert centroid.group_offsets(parts, {"pair": ["a", "b"]})["pair"] == pytest.approx(0.5)


def test_a_missing_member_or_a_garbled_file_fails(tmp_path):
    parts = centroid.read_placement(write(tmp_path, [("a", 0, 0), ("a", 1, 0)]))
    with pytest.raises(centroid.CentroidError, match="b not placed"):
        centroid.group_offsets(parts, {"pair": ["a", "b"]})
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("kind,name,x_um,y_um\nmos,a,1.0\n")
    with pytest.raises(centroid.CentroidError):
        centroid.read_placement(garbled)
    garbled.write_text("kind,name,x_um,y_um\nmos,a,one,2\n")
    with pytest.raises(centroid.CentroidError):
        centroid.read_placement(garbled)
    with pytest.raises(centroid.CentroidError, match="missing"):
        centroid.read_placement(tmp_path / "none.csv")
    assert check("ota1", tmp_path / "none.csv").returncode == 1
