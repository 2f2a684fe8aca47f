import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_fingers.py"


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def test_three_fingers_become_one_device_with_their_mean_junctions():
    lines = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    mos = [line for line in lines if "sg13_lv_pmos" in line]
    assert len(mos) == 2
    first = params(mos[0])
    assert mos[0].split()[:6] == ["X0", "a", "g", "vdd", "vdd", "sg13_lv_pmos"]
    assert first["m"] == "3"
    # X1's source sits on a, so its as joins the drain: (1 + 5 + 3) / 3 pF, and its ad the source
    assert float(first["ad"]) == pytest.approx(3e-12)
    assert float(first["as"]) == pytest.approx(2e-12)
    assert float(first["pd"]) == pytest.approx(19e-6 / 3)
    assert float(first["ps"]) == pytest.approx(17e-6 / 3)
    assert first["w"] == "5u" and first["l"] == "0.7u"


def test_other_gate_resistor_and_capacitor_are_kept_as_written():
    lines = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    assert "X3 b h vdd vdd sg13_lv_pmos" in " ".join(lines)
    assert "m=" not in next(line for line in lines if line.startswith("X3"))
    assert "X4 a b rppd l=10u w=0.5u b=0" in lines
    assert "C0 a b 1.5e-15" in lines


def test_the_order_of_unequal_fingers_does_not_change_the_merge():
    text = (CASES / "fingers.spice").read_text().splitlines()
    body = [line for line in text if line.startswith("X")]
    reordered = [text[0], text[1], text[2]] + body[::-1] + [line for line in text[3:] if not line.startswith("X")]
    a = params(next(l for l in merge_fingers.merge(text) if " m=" in l))
    b = params(next(l for l in merge_fingers.merge(reordered) if " m=" in l))
    # the mean is taken at whichever drain the group's first finger names
    assert {a["ad"], a["as"]} == {b["ad"], b["as"]}
    assert a["m"] == b["m"] == "3"


def test_a_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g vdd vdd sg13_lv_pmos w=5u l"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g vdd vdd sg13_lv_pmos ad=1q pd=4u as=3p ps=8u w=5u l=0.7u",
                             "X1 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=5u l=0.7u"])


def test_a_missing_or_empty_netlist_fails(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o.spice")])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    result = subprocess.run([sys.executable, SCRIPT, str(empty), str(tmp_path / "o.spice")])
    assert result.returncode != 0
    assert not (tmp_path / "o.spice").exists()
