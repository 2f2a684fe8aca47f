import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


# spectrum

def tone(amplitude, tone_bin, cycles=65536, phase=0.4):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(cycles) / cycles + phase)


def noise(sigma, cycles=65536, seed=3):
    return sigma * np.random.default_rng(seed).standard_normal(cycles)


def tone_with_noise(amplitude, sigma, cycles=65536, tone_bin=32, seed=3):
    return tone(amplitude, tone_bin, cycles) + noise(sigma, cycles, seed)


def direct_power(samples, bins):
    """Power of a Hann-windowed record in the given bins, summed bin by bin from the DFT's definition."""
    samples = np.asarray(samples, dtype=float) * np.hanning(len(samples))
    index = np.arange(len(samples))
    return sum(abs(np.sum(samples * np.exp(-2j * math.pi * k * index / len(samples)))) ** 2 for k in bins)


def test_sndr_of_a_known_tone_and_noise():
    # the expected value from the same noise vector: tone bins 30 to 34, noise bins 3 to 327 less those
    signal = direct_power(tone(0.5, 32), range(30, 35))
    in_band = direct_power(noise(0.01), [k for k in range(3, 328) if not 30 <= k <= 34])
    expected = 10 * math.log10(signal / in_band)
    assert bench.sndr_db(tone_with_noise(0.5, 0.01), 32, 327) == pytest.approx(expected, abs=0.02)


def test_sndr_counts_the_band_edge_bin_and_not_the_next():
    # a spur on bin 327 puts its own bin and the lower neighbour (1 + 1/4) in the band, on bin 328 only 1/4
    ratio = 10 * math.log10(1.5 * 0.5 ** 2 / 0.01 ** 2)
    on_edge = bench.sndr_db(tone(0.5, 32) + tone(0.01, 327, phase=1.1), 32, 327)
    beyond = bench.sndr_db(tone(0.5, 32) + tone(0.01, 328, phase=1.1), 32, 327)
    assert on_edge == pytest.approx(ratio - 10 * math.log10(1.25), abs=0.02)
    assert beyond == pytest.approx(ratio - 10 * math.log10(0.25), abs=0.02)


def test_sndr_keeps_the_tone_in_its_own_five_bins():
    # three bins off the tone, the spur leaks a quarter into the tone's bins; four bins off, nothing
    ratio = 10 * math.log10(0.5 ** 2 / 0.01 ** 2)
    three_off = bench.sndr_db(tone(0.5, 32) + tone(0.01, 35, phase=1.1), 32, 327)
    four_off = bench.sndr_db(tone(0.5, 32) + tone(0.01, 36, phase=1.1), 32, 327)
    assert three_off == pytest.approx(ratio + 10 * math.log10(1.5 / 1.25), abs=0.02)
    assert four_off == pytest.approx(ratio, abs=0.02)


def test_tone_and_band_bins_of_the_bench():
    arguments = bench.argparse.Namespace(cycles=262144, tone=2441.40625, level=-2.0, skip=1024)
    tone_bin, plusargs = bench.tone_conversion(arguments, "bits.txt")
    assert tone_bin == 128
    assert "frequency=2.441406250e+03" in plusargs
    assert f"amplitude={0.6 * 10 ** (-2 / 20):.9e}" in plusargs
    # an off-bin tone moves to the nearest bin
    arguments.tone = 2500.0
    tone_bin, plusargs = bench.tone_conversion(arguments, "bits.txt")
    assert tone_bin == 131
    assert f"frequency={131 * 5e6 / 262144:.9e}" in plusargs
    # the band's last bin lies at or below 25 kHz and the next one above it
    for cycles in (65536, 262144):
        edge = bench.band_bin(cycles)
        assert edge * 5e6 / cycles <= 25e3 < (edge + 1) * 5e6 / cycles
    assert bench.band_bin(262144) == 1310


def test_snr_leaves_out_the_harmonics_and_sndr_keeps_them():
    record = tone_with_noise(0.5, 0.01) + tone(0.02, 64, phase=0.3) + tone(0.01, 96, phase=2.0)
    signal, in_band, distortion = bench.tone_powers(record, 32, 327, harmonics=True)
    assert distortion == pytest.approx(direct_power(tone(0.02, 64, phase=0.3) + tone(0.01, 96, phase=2.0),
                                                    list(range(62, 67)) + list(range(94, 99))), rel=0.05)
    # the same noise without the harmonics gives the same SNR
    plain_signal, plain_noise, _ = bench.tone_powers(tone_with_noise(0.5, 0.01), 32, 327, harmonics=True)
    assert 10 * math.log10(signal / in_band) == pytest.approx(10 * math.log10(plain_signal / plain_noise), abs=0.02)
    assert bench.sndr_db(record, 32, 327) == pytest.approx(
        10 * math.log10(signal / (in_band + distortion)), abs=0.02)


def test_pooled_sndr_sums_powers_not_decibels():
    assert bench.pooled_sndr_db([(1.0, 0.01), (1.0, 0.03)]) == pytest.approx(10 * math.log10(2 / 0.04))
    assert bench.pooled_sndr_db([(1.0, 0.03), (1.0, 0.01)]) == pytest.approx(10 * math.log10(2 / 0.04))
    with pytest.raises(bench.BenchError):
        bench.pooled_sndr_db([])


def test_dynamic_range_from_the_low_levels():
    rows = [(level, min(level + 85.0, 82.0), min(level + 85.0, 83.0)) for level in (-100, -80, -60, -40, -20, -2)]
    assert bench.dynamic_range_db(rows) == pytest.approx(85.0)
    with pytest.raises(bench.BenchError):
        bench.dynamic_range_db([row for row in rows if row[0] > -60])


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


# the chosen code's deck

OFFSET_DECK = (Path(__file__).resolve().parents[1] / "benches" / "int1_offset.sp").read_text()


def test_code_deck_holds_each_bit_of_the_code():
    lines = bench.code_deck(OFFSET_DECK, 0b10101).splitlines()
    sources = {line.split()[0]: " ".join(line.split()[3:]) for line in lines if line.startswith("vt")}
    assert sources == {"vt0": "pwl(0 0 1u {vdd})", "vt1": "0", "vt2": "pwl(0 0 1u {vdd})", "vt3": "0",
                       "vt4": "pwl(0 0 1u {vdd})"}
    swapped = bench.code_deck(OFFSET_DECK, 0b01010).splitlines()
    assert [line for line in swapped if line.startswith("vt1")] == ["vt1 st1 0 pwl(0 0 1u {vdd})"]
    assert [line for line in swapped if line.startswith("vt4")] == ["vt4 st4 0 0"]


def test_code_deck_keeps_every_device_line():
    before = [line for line in OFFSET_DECK.split(".control")[0].splitlines() if not line.startswith(("vt", ".tran"))]
    after = [line for line in bench.code_deck(OFFSET_DECK, 3).split(".control")[0].splitlines()
             if not line.startswith(("vt", ".tran"))]
    assert before == after
    assert 'echo "offset_at_code_mv = $&offset_at_code_mv"' in bench.code_deck(OFFSET_DECK, 3)


def test_code_deck_refuses_a_bad_code_or_deck():
    with pytest.raises(bench.BenchError):
        bench.code_deck(OFFSET_DECK, 32)
    with pytest.raises(bench.BenchError):
        bench.code_deck(OFFSET_DECK.replace("vt3 st3", "vx3 st3"), 5)
    with pytest.raises(bench.BenchError):
        bench.code_deck(OFFSET_DECK.replace(".control", "* no control"), 5)
    with pytest.raises(bench.BenchError):
        bench.code_deck(OFFSET_DECK.replace(".tran", "* no tran"), 5)


def test_code_deck_stops_after_its_reading_with_the_same_step_ceiling():
    (line,) = [line for line in bench.code_deck(OFFSET_DECK, 16).splitlines() if line.startswith(".tran")]
    (original,) = [line for line in OFFSET_DECK.splitlines() if line.startswith(".tran")]
    assert line.split()[2] == "2.82u"
    assert line.split()[3:] == original.split()[3:]
