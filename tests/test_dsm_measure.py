import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dsm_measure as measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def ideal_loop(inputs, g=6.6e-4):
    """The plan's difference equations of the loop, with ideal integrators."""
    y1 = y2 = 0.0
    bits = []
    for x in inputs:
        v = 1.0 if y2 >= 0 else -1.0
        bits.append(int(v > 0))
        y1, y2 = y1 + 0.20 * x - 0.25 * v - g * y2, y2 + 0.50 * y1 - 0.25 * v
    return np.array(bits)


def write_trace(path, time, *columns):
    with open(path, "w") as stream:
        for index, moment in enumerate(time):
            stream.write(" ".join(f"{moment:.12e} {column[index]:.6e}" for column in columns) + "\n")


def clock_and_bits(bits, period=200e-9, steps=20, vdd=1.2):
    """A square clock and a data line that takes bit k during clock cycle k (changing at the fall)."""
    time = np.arange(len(bits) * steps) * period / steps
    phase = (time % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    data = np.repeat(np.asarray(bits, float) * vdd, steps)
    return time, clock, data


# density

def test_density_counts_ones():
    assert measure.density([1, 1, 0, 1]) == pytest.approx(0.75)
    assert measure.density([0, 1, 0, 0]) == pytest.approx(0.25)


def test_density_of_no_bits_fails():
    with pytest.raises(measure.MeasureError):
        measure.density([])


def test_ideal_loop_density_at_half_scale():
    bits = ideal_loop(np.full(4096, 0.5))
    assert measure.density(bits[64:]) == pytest.approx(0.70, abs=0.005)
    bits = ideal_loop(np.full(4096, -0.5))
    assert measure.density(bits[64:]) == pytest.approx(0.30, abs=0.005)


# sampling of the bit on the clock

def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.rising_edges(time, value, 0.25) == pytest.approx([0.25])


def test_sample_bits_reads_the_cycle_after_the_edge():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clock, data = clock_and_bits(pattern)
    bits, edges = measure.sample_bits(time, clock, data, 0.6, 50e-9)
    # the first rise is at the start of cycle 1, interpolated half a 10 ns step early
    assert list(bits) == pattern[1:]
    assert edges[0] == pytest.approx(195e-9 + 50e-9, rel=1e-3)


# sinc3 and the sine fit

def test_sinc3_has_unit_dc_gain_and_the_right_sign():
    assert measure.sinc3(np.ones(400), 100) == pytest.approx(np.ones(103))
    assert measure.sinc3(np.zeros(400), 100) == pytest.approx(-np.ones(103))
    assert measure.sinc3(np.ones(400), 100).size == 400 - 297


def test_sinc3_of_too_short_a_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.sinc3(np.ones(300), 100)


def test_sine_fit_of_a_known_signal():
    rng = np.random.default_rng(7)
    count, tone, amplitude, sigma = 4000, 1 / 1024, 0.5, 1e-3
    samples = amplitude * np.sin(2 * math.pi * tone * np.arange(count) + 0.3) + 0.01 + rng.normal(0, sigma, count)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    sndr, fitted = measure.sine_fit_sndr(samples, tone)
    assert fitted == pytest.approx(amplitude, rel=1e-2)
    assert sndr == pytest.approx(expected, abs=0.3)
    # twice the noise is 6 dB less
    louder = amplitude * np.sin(2 * math.pi * tone * np.arange(count)) + rng.normal(0, 2 * sigma, count)
    assert measure.sine_fit_sndr(louder, tone)[0] == pytest.approx(expected - 6.02, abs=0.3)


def test_sine_fit_without_a_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit_sndr(np.zeros(100), 1 / 1024)


def test_ideal_loop_tone_estimate():
    """The plan's estimator on ideal bits: 64 start cycles and 512 more give about 88 to 94 dB."""
    tone = 4882.8125 / 5e6
    amplitude = 10 ** (-2 / 20)
    results = []
    for phase in np.linspace(0, 2 * math.pi, 8, endpoint=False):
        inputs = amplitude * np.sin(2 * math.pi * tone * np.arange(576) + phase)
        bits = ideal_loop(inputs)[64:]
        results.append(measure.sine_fit_sndr(measure.sinc3(bits, 100), tone)[0])
    assert 86 < min(results) and max(results) < 97
    # a third of the input's amplitude leaves a tone of a third the size
    inputs = amplitude / 3 * np.sin(2 * math.pi * tone * np.arange(576))
    _, small = measure.sine_fit_sndr(measure.sinc3(ideal_loop(inputs)[64:], 100), tone)
    inputs = amplitude * np.sin(2 * math.pi * tone * np.arange(576))
    _, large = measure.sine_fit_sndr(measure.sinc3(ideal_loop(inputs)[64:], 100), tone)
    assert large / small == pytest.approx(3, rel=0.05)


# trace files and the command

def test_load_trace_reads_pairs(tmp_path):
    path = tmp_path / "trace"
    write_trace(path, [0, 1e-9, 2e-9], [0, 1, 0], [1, 1, 0])
    trace = measure.load_trace(path, ["clock", "bit"])
    assert list(trace["bit"][1]) == [1, 1, 0]


def test_load_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.load_trace(tmp_path / "absent", ["clock", "bit"])


def test_load_trace_refuses_a_garbled_file():
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.load_trace(CASES / "garbled_trace.txt", ["clock", "bit"])


def test_load_trace_refuses_the_wrong_columns(tmp_path):
    path = tmp_path / "trace"
    write_trace(path, [0, 1e-9, 2e-9], [0, 1, 0])
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.load_trace(path, ["clock", "bit"])


def test_density_command_after_done(tmp_path, capsys):
    pattern = [0] * 6 + [1, 1, 1, 0] * 4
    time, clock, data = clock_and_bits(pattern)
    done = np.where(time > 5.2 * 200e-9, 1.2, 0.0)
    write_trace(tmp_path / "trace", time, clock, data, done)
    status = measure.main(["density", "--folder", str(tmp_path), "--trace", "trace", "--names", "clock,bit,done",
                           "--threshold", "0.6", "--cycles", "8", "--ideal", "0.70"])
    assert status == 0
    printed = capsys.readouterr().out
    assert "density = 0.750000" in printed
    assert "density_error = 0.050000" in printed


def test_density_command_fails_when_done_never_rises(tmp_path, capsys):
    time, clock, data = clock_and_bits([1, 0] * 8)
    write_trace(tmp_path / "trace", time, clock, data, np.zeros_like(time))
    status = measure.main(["density", "--folder", str(tmp_path), "--trace", "trace", "--names", "clock,bit,done",
                           "--threshold", "0.6", "--cycles", "4", "--ideal", "0.70"])
    assert status == 1
    assert "never finished" in capsys.readouterr().err


def test_density_command_fails_on_a_short_record(tmp_path):
    time, clock, data = clock_and_bits([1, 0] * 8)
    write_trace(tmp_path / "trace", time, clock, data)
    assert measure.main(["density", "--folder", str(tmp_path), "--trace", "trace", "--threshold", "0.6",
                         "--cycles", "100", "--ideal", "0.70"]) == 1


def test_tone_command_on_ideal_bits(tmp_path, capsys):
    tone = 4882.8125 / 5e6
    bits = ideal_loop(10 ** (-2 / 20) * np.sin(2 * math.pi * tone * np.arange(600)))
    time, clock, data = clock_and_bits(bits)
    write_trace(tmp_path / "trace", time, clock, data)
    status = measure.main(["tone", "--folder", str(tmp_path), "--trace", "trace", "--threshold", "0.6",
                           "--skip", "63", "--cycles", "512", "--tone", str(tone)])
    assert status == 0
    sndr = float(capsys.readouterr().out.split("sndr_db = ")[1])
    assert 84 < sndr < 100


def test_calibration_events_follow_short_and_trim():
    time = np.arange(0, 10, 0.5)
    step = lambda start: np.where(time >= start, 1.2, 0.0)  # noqa: E731
    trace = {"short": (time, step(2) - step(7)), "t4": (time, 1.2 - step(5)), "t3": (time, step(5)),
             "t2": (time, np.zeros_like(time)), "t1": (time, step(7)), "t0": (time, np.zeros_like(time))}
    events = measure.calibration_events(trace, [1.2, 3.2, 4.2, 5.2, 8.2], 0.6)
    assert [(short, code) for _, short, code in events] == [(0, 0b10000), (1, 0b10000), (1, 0b01000), (0, 0b01010)]


# tone amplitude

def test_sinc3_gain_matches_the_filter_itself():
    length, frequency = 100, 4882.8125 / 5e6
    box = np.ones(length) / length
    impulse = np.convolve(np.convolve(box, box), box)
    response = abs(np.sum(impulse * np.exp(-2j * math.pi * frequency * np.arange(impulse.size))))
    assert measure.sinc3_gain(frequency, length) == pytest.approx(response, rel=1e-9)
    assert measure.sinc3_gain(0, length) == 1.0
    assert measure.sinc3_gain(1 / length, length) == pytest.approx(0, abs=1e-12)


def test_amplitude_ratio_of_ideal_bits_and_of_half_the_input(tmp_path, capsys):
    tone = 4882.8125 / 5e6
    ratios = []
    for amplitude in (10 ** (-2 / 20), 10 ** (-2 / 20) / 2):
        bits = ideal_loop(amplitude * np.sin(2 * math.pi * tone * np.arange(600)))
        time, clock, data = clock_and_bits(bits)
        write_trace(tmp_path / "trace", time, clock, data)
        assert measure.main(["tone", "--folder", str(tmp_path), "--trace", "trace", "--threshold", "0.6",
                             "--skip", "63", "--cycles", "512", "--tone", str(tone)]) == 0
        ratios.append(float(capsys.readouterr().out.split("amplitude_ratio = ")[1].split()[0]))
    assert ratios[0] == pytest.approx(1, abs=0.02)
    assert ratios[1] == pytest.approx(0.5, abs=0.01)


# whole-period spectrum

def synthetic_record(periods=2, second=-60.0, third=-70.0, noise=1e-6):
    tone = 1 / 1024
    n = np.arange(periods * 1024 + 37)
    generator = np.random.default_rng(7)
    return (0.5 * np.sin(2 * math.pi * tone * n + 0.3)
            + 0.5 * 10 ** (second / 20) * np.sin(4 * math.pi * tone * n)
            + 0.5 * 10 ** (third / 20) * np.sin(6 * math.pi * tone * n + 1.0)
            + noise * generator.standard_normal(n.size)), tone


def test_spectrum_finds_each_harmonic_in_its_place():
    samples, tone = synthetic_record()
    sndr, hd2, hd3, periods = measure.whole_period_spectrum(samples, tone, 0.005, 1)
    assert periods == 2
    assert hd2 == pytest.approx(-60, abs=0.1)
    assert hd3 == pytest.approx(-70, abs=0.1)
    samples, tone = synthetic_record(second=-70.0, third=-60.0)
    _, hd2, hd3, _ = measure.whole_period_spectrum(samples, tone, 0.005, 1)
    assert hd2 == pytest.approx(-70, abs=0.1) and hd3 == pytest.approx(-60, abs=0.1)
    # the harmonics dominate the band's error: about 59.6 dB
    assert sndr == pytest.approx(-10 * math.log10(1e-6 + 1e-7), abs=0.2)


def test_spectrum_corrects_the_filter_droop():
    tone = 1 / 1024
    samples, _ = synthetic_record(noise=0.0)
    _, plain, _, _ = measure.whole_period_spectrum(samples, tone, 0.005, 1)
    _, corrected, _, _ = measure.whole_period_spectrum(samples, tone, 0.005, 100)
    droop = measure.sinc3_gain(2 * tone, 100) / measure.sinc3_gain(tone, 100)
    assert corrected - plain == pytest.approx(-20 * math.log10(droop), abs=1e-6)
    assert corrected > plain


def test_spectrum_refuses_short_or_broken_records():
    samples, tone = synthetic_record()
    with pytest.raises(measure.MeasureError):
        measure.whole_period_spectrum(samples[:1000], tone, 0.005, 1)
    with pytest.raises(measure.MeasureError):
        measure.whole_period_spectrum(samples, 1 / 1000.5, 0.005, 1)
    with pytest.raises(measure.MeasureError):
        measure.whole_period_spectrum(samples, tone, 0.001, 1)


# solver settings compared

def solver_trace(path, bits, y1, period=200e-9, steps=40):
    time, clock, data = clock_and_bits(bits, period, steps)
    y1p = 0.6 + np.repeat(np.asarray(y1, float), steps) / 2
    y1n = 0.6 - np.repeat(np.asarray(y1, float), steps) / 2
    write_trace(path, time, clock, data, y1p, y1n)


def test_solver_comparison_counts_bits_and_y1(tmp_path, capsys):
    bits = ideal_loop(0.3 * np.ones(30))
    y1 = np.linspace(-0.1, 0.1, 30)
    solver_trace(tmp_path / "base", bits, y1)
    changed_bits = bits.copy()
    changed_bits[11] ^= 1
    changed_y1 = y1.copy()
    changed_y1[20] += 3e-6
    solver_trace(tmp_path / "fast", changed_bits, changed_y1)
    arguments = ["solver", "--folder", str(tmp_path), "--trace", "base", "--other", "fast",
                 "--names", "clock,bit,y1p,y1n", "--threshold", "0.6"]
    assert measure.main(arguments) == 0
    out = capsys.readouterr().out
    assert "solver_bits_differing = 1" in out
    assert float(out.split("solver_y1_difference_uv = ")[1]) == pytest.approx(3, abs=0.01)
    solver_trace(tmp_path / "fast", bits, y1)
    assert measure.main(arguments) == 0
    out = capsys.readouterr().out
    assert "solver_bits_differing = 0" in out and "solver_y1_difference_uv = 0.000" in out


def test_solver_comparison_fails_without_its_second_run(tmp_path):
    solver_trace(tmp_path / "base", [1, 0, 1, 1], [0, 0.1, 0.2, 0.1])
    assert measure.main(["solver", "--folder", str(tmp_path), "--trace", "base", "--other", "missing",
                         "--names", "clock,bit,y1p,y1n", "--threshold", "0.6"]) == 1
    assert measure.main(["solver", "--folder", str(tmp_path), "--trace", "base",
                         "--names", "clock,bit,y1p,y1n", "--threshold", "0.6"]) == 1
