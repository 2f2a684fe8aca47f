import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


# spectrum

def tone_with_noise(amplitude, sigma, cycles=65536, tone_bin=32, seed=3):
    generator = np.random.default_rng(seed)
    phase = 2 * math.pi * tone_bin * np.arange(cycles) / cycles
    return amplitude * np.sin(phase + 0.4) + sigma * generator.standard_normal(cycles)


def expected_sndr(amplitude, sigma, cycles=65536, tone_bin=32, band_bin=327):
    # white noise spreads evenly over cycles / 2 bins; the band counts its bins from 3 up, less the tone's five
    share = (band_bin - 3 + 1 - 5) / (cycles / 2)
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * share))


def test_sndr_of_a_known_tone_and_noise():
    samples = tone_with_noise(0.5, 0.01)
    assert bench.sndr_db(samples, 32, 327) == pytest.approx(expected_sndr(0.5, 0.01), abs=0.5)


def test_sndr_moves_6_db_with_twice_the_amplitude():
    low = bench.sndr_db(tone_with_noise(0.25, 0.01), 32, 327)
    high = bench.sndr_db(tone_with_noise(0.5, 0.01), 32, 327)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_sndr_of_bits_uses_plus_and_minus_one():
    bits = (tone_with_noise(0.5, 0.3) > 0).astype(int)
    levels = 2 * bits - 1
    assert bench.sndr_db(bits, 32, 327) == pytest.approx(bench.sndr_db(levels, 32, 327))


def test_sndr_refuses_a_tone_outside_the_band():
    with pytest.raises(bench.BenchError):
        bench.sndr_db(tone_with_noise(0.5, 0.01), 400, 327)


def test_sndr_refuses_a_short_record():
    with pytest.raises(bench.BenchError):
        bench.sndr_db(np.ones(100), 32, 327)


# bits, figures and netlists

def test_read_bits_refuses_garbled_and_empty_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0\n1\n1\n")
    assert list(bench.read_bits(good)) == [0, 1, 1]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\n1\nx\n")
    with pytest.raises(bench.BenchError):
        bench.read_bits(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(bench.BenchError):
        bench.read_bits(empty)


def test_parse_figures_takes_numbers_and_leaves_the_rest():
    figures = bench.parse_figures("gain = 74.5\nnote = none\nslew_v_us = 2.1e+01\nrandom text\n")
    assert figures == {"gain": 74.5, "slew_v_us": 21.0}


def test_need_names_what_is_missing():
    with pytest.raises(bench.BenchError, match="ugbw"):
        bench.need({"gain": 70.0}, ["gain", "ugbw"], "ota1_ac")
    with pytest.raises(bench.BenchError):
        bench.need({"gain": float("nan")}, ["gain"], "ota1_ac")


def test_capacitor_units_are_found_in_either_order():
    netlist = (CASES / "model_netlist.spice").read_text()
    lines = bench.subcircuit(netlist, "sc1")
    assert bench.mim_units(lines, "top_p", "dinp") == [(20e-6, 20e-6)] * 4
    assert bench.mim_units(lines, "y1n", "s1p") == [(20e-6, 20e-6)] * 2
    assert bench.mim_units(lines, "top_p", "ag_p") == [(2.3e-6, 2.3e-6)]


def test_capacitors_missing_from_the_netlist_fail():
    netlist = (CASES / "model_netlist.spice").read_text()
    with pytest.raises(bench.BenchError):
        bench.mim_units(bench.subcircuit(netlist, "sc1"), "top_p", "da9p")
    with pytest.raises(bench.BenchError):
        bench.subcircuit(netlist, "sc3")


def test_without_subcircuit_drops_only_that_one():
    netlist = (CASES / "model_netlist.spice").read_text()
    text = bench.without_subcircuit(netlist, "ota1")
    assert ".subckt ota1 " not in text
    assert ".subckt sc1 " in text
    assert "xm1 " not in text


def test_spice_numbers():
    assert bench.value_of("20u") == pytest.approx(20e-6)
    assert bench.value_of("1.5meg") == pytest.approx(1.5e6)
    assert bench.value_of("3p") == pytest.approx(3e-12)
    assert bench.value_of("2e-05") == pytest.approx(20e-6)
    with pytest.raises(bench.BenchError):
        bench.value_of("u20")


# trim

STEPS = [1.2e-3, 2.4e-3, 4.8e-3, 9.6e-3, 19.2e-3]


def test_residual_at_mid_code_is_the_offset():
    assert bench.residual_offset(0.5e-3, STEPS, 16) == pytest.approx(0.5e-3)


def test_residual_at_the_end_codes_has_opposite_signs():
    assert bench.residual_offset(0.0, STEPS, 0) == pytest.approx(-19.2e-3)
    assert bench.residual_offset(0.0, STEPS, 31) == pytest.approx(18.0e-3)


def test_residual_counts_each_bit_once():
    # code 17 adds the LSB, code 15 takes off the MSB and adds the four lower steps
    assert bench.residual_offset(-1.0e-3, STEPS, 17) == pytest.approx(0.2e-3)
    assert bench.residual_offset(0.0, STEPS, 15) == pytest.approx(-1.2e-3)


def test_residual_refuses_a_code_outside_the_trim():
    with pytest.raises(bench.BenchError):
        bench.residual_offset(0.0, STEPS, 32)


# transistor bits of the agreement bench

def clocked_trace(pattern, ramp_edge=True, step=1e-9):
    """A p2 waveform with a rise in the supply ramp (1 us) and one rise a cycle from 2.5 us, and a bit that
    takes pattern[n] from the fall of the n-th p2 on (the latch holds 1 before the first decision)."""
    time = np.arange(0, 2.5e-6 + (len(pattern) + 1) * 200e-9, step)
    clock = np.where((time >= 2.5e-6) & ((time - 2.5e-6) % 200e-9 < 100e-9), 1.2, 0.0)
    if ramp_edge:
        clock = np.where((time > 1e-6) & (time < 1.1e-6), 1.2, clock)
    bit = np.full(time.size, 1.2)
    for index, value in enumerate(pattern):
        bit[time >= 2.5e-6 + index * 200e-9 + 100e-9] = 1.2 * value
    return time, clock, bit


def test_decisions_start_with_the_first_p2_decision():
    pattern = [0, 0, 1, 0, 1, 1, 0, 0]
    assert list(bench.decisions(*clocked_trace(pattern), 6)) == pattern[:6]


def test_decisions_leave_out_the_ramp_edge_either_way():
    pattern = [0, 1, 1, 0, 0, 1]
    assert list(bench.decisions(*clocked_trace(pattern, ramp_edge=False), 5)) == pattern[:5]
    assert list(bench.decisions(*clocked_trace(pattern, ramp_edge=True), 5)) == pattern[:5]


def test_decisions_of_a_short_run_fail():
    with pytest.raises(bench.BenchError):
        bench.decisions(*clocked_trace([0, 1, 1]), 8)
