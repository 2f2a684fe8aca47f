#!/usr/bin/env python3
"""Bitstream figures of the modulator benches: ones density, a sine-fit SNDR, a whole-period spectrum
and the comparison of two solver settings."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load_trace(path, names):
    """Read an ngspice wrdata file (time and value for each vector) into {name: (time, value)}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    widths = {len(row) for row in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path} has rows of {sorted(widths)} columns, expected {2 * len(names)} for {names}")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: (time, table[:, 2 * index + 1]) for index, name in enumerate(names)}


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, by linear interpolation."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, clock, data, threshold, delay):
    """The data's logic level a fixed delay after each rising clock edge."""
    edges = rising_edges(time, clock, threshold) + delay
    edges = edges[edges <= time[-1]]
    return (np.interp(edges, time, data) > threshold).astype(int), edges


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("no bits to count")
    return float(bits.mean())


def sinc3(bits, length):
    """A cascade of three moving sums of the given length on the +/-1 bitstream, normalised to unit dc gain."""
    levels = 2.0 * np.asarray(bits, float) - 1.0
    box = np.ones(length) / length
    filtered = np.convolve(np.convolve(np.convolve(levels, box, "valid"), box, "valid"), box, "valid")
    if filtered.size < 8:
        raise MeasureError(f"{levels.size} bits leave only {filtered.size} filtered samples")
    return filtered


def sinc3_gain(cycles_per_sample, length):
    """Magnitude of the sinc3 filter's response at a frequency given in cycles per sample."""
    if cycles_per_sample == 0:
        return 1.0
    angle = math.pi * cycles_per_sample
    return abs(math.sin(angle * length) / (length * math.sin(angle))) ** 3


def ideal_tone_amplitude(level_db, input_gain, cycles_per_sample, length):
    """The tone's amplitude in the filtered +/-1 bitstream of an ideal loop."""
    return input_gain * 10 ** (level_db / 20) * sinc3_gain(cycles_per_sample, length)


def sine_fit_sndr(samples, cycles_per_sample):
    """Fit offset and a sine of known frequency; return (SNDR in dB, amplitude)."""
    samples = np.asarray(samples, float)
    phase = 2 * math.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    error = float(np.mean(residual ** 2))
    if amplitude == 0:
        raise MeasureError("no tone in the record")
    if error == 0:
        return math.inf, amplitude
    return 10 * math.log10(amplitude ** 2 / 2 / error), amplitude


def whole_period_spectrum(samples, cycles_per_sample, band, length):
    """SNDR over the band and the second and third harmonics, from an FFT over whole tone periods.

    The samples are the sinc3 output at the modulator's rate. The harmonics are corrected for the
    filter's droop, so they are referred to the modulator input. The SNDR is that of the filtered
    samples in the band, without droop correction of the noise.
    """
    period = 1 / cycles_per_sample
    if abs(period - round(period)) > 1e-6:
        raise MeasureError(f"the tone's period of {period} samples is not whole")
    period = int(round(period))
    periods = len(samples) // period
    if periods < 1:
        raise MeasureError(f"{len(samples)} samples hold no whole period of {period}")
    record = np.asarray(samples[-periods * period:], float)
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    tone_bin = periods
    last_bin = int(math.floor(band * periods * period))
    if last_bin < 3 * tone_bin:
        raise MeasureError("the band holds fewer than three harmonics of the tone")
    in_band = power[1:last_bin + 1].sum()
    signal = power[tone_bin]
    if signal == 0:
        raise MeasureError("no tone in the record")
    noise = in_band - signal
    sndr = math.inf if noise <= 0 else 10 * math.log10(signal / noise)
    harmonics = []
    for order in (2, 3):
        droop = sinc3_gain(order * cycles_per_sample, length) / sinc3_gain(cycles_per_sample, length)
        ratio = power[order * tone_bin] / signal / droop ** 2
        harmonics.append(-math.inf if ratio == 0 else 10 * math.log10(ratio))
    return sndr, harmonics[0], harmonics[1], periods


def solver_difference(first, second, threshold, delay, before):
    """Bits and y1 of two runs of one deck: the count of differing bits and the largest y1 difference.

    Bits are read a fixed delay after each rise of p2, y1 (y1p - y1n) a fixed time before each fall.
    """
    results = []
    for trace in (first, second):
        time, clock = trace["clock"]
        bits, _ = sample_bits(time, clock, trace["bit"][1], threshold, delay)
        below = clock < threshold
        index = np.nonzero(~below[:-1] & below[1:])[0]
        fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
        falls = time[index] + fraction * (time[index + 1] - time[index]) - before
        falls = falls[falls > time[0]]
        y1 = np.interp(falls, time, trace["y1p"][1] - np.interp(time, *trace["y1n"]))
        results.append((bits, y1))
    (bits_a, y1_a), (bits_b, y1_b) = results
    cycles = min(bits_a.size, bits_b.size, y1_a.size, y1_b.size)
    if cycles == 0 or abs(bits_a.size - bits_b.size) > 1 or abs(y1_a.size - y1_b.size) > 1:
        raise MeasureError(f"the runs hold {bits_a.size} and {bits_b.size} cycles")
    differing = int(np.sum(bits_a[:cycles] != bits_b[:cycles]))
    return differing, float(np.max(np.abs(y1_a[:cycles] - y1_b[:cycles]))), cycles


def calibration_events(trace, edges, threshold):
    """The short line and trim code at each sampling instant, kept where either changes."""
    events = []
    for moment in edges:
        short = int(np.interp(moment, *trace["short"]) > threshold)
        code = sum(int(np.interp(moment, *trace[f"t{bit}"]) > threshold) << bit for bit in range(5))
        if not events or events[-1][1:] != (short, code):
            events.append((moment, short, code))
    return events


def bits_from_trace(arguments):
    trace = load_trace(Path(arguments.folder) / arguments.trace, arguments.names.split(","))
    time, clock = trace["clock"]
    _, data = trace["bit"]
    bits, edges = sample_bits(time, clock, data, arguments.threshold, arguments.delay)
    first = 0
    if "done" in trace:
        _, done = trace["done"]
        finished = rising_edges(time, done, arguments.threshold)
        if finished.size == 0:
            raise MeasureError("the calibration never finished")
        first = int(np.searchsorted(edges, finished[0]))
        if "short" in trace:
            for moment, short, code in calibration_events(trace, edges, arguments.threshold):
                print(f"calibration: at {moment * 1e6:.2f} us short {short} trim {code:05b}")
            print(f"calibration: done at {finished[0] * 1e6:.2f} us")
    if arguments.cycles is None:
        raise MeasureError(f"{arguments.figure} needs --cycles")
    first += arguments.skip
    chosen = bits[first:first + arguments.cycles]
    if chosen.size != arguments.cycles:
        raise MeasureError(f"only {chosen.size} of {arguments.cycles} cycles were simulated")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["density", "tone", "spectrum", "solver"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--trace", required=True, help="wrdata file of clock, bit and optionally done")
    parser.add_argument("--names", default="clock,bit", help="the vectors in the file, in order")
    parser.add_argument("--threshold", type=float, required=True, help="logic threshold in volts")
    parser.add_argument("--delay", type=float, default=50e-9, help="sampling delay after the clock's rise")
    parser.add_argument("--skip", type=int, default=0, help="cycles left out at the start")
    parser.add_argument("--cycles", type=int, help="cycles counted; needed by all but solver")
    parser.add_argument("--ideal", type=float, help="density expected of an ideal loop")
    parser.add_argument("--tone", type=float, help="tone frequency over sampling frequency")
    parser.add_argument("--length", type=int, default=100, help="sinc3 length")
    parser.add_argument("--level", type=float, default=-2.0, help="input level in dBFS, for the tone's amplitude")
    parser.add_argument("--input-gain", type=float, default=0.8, help="input gain over DAC gain of the loop")
    parser.add_argument("--band", type=float, default=0.005, help="signal band over sampling frequency")
    parser.add_argument("--other", help="solver: the second run's wrdata file")
    parser.add_argument("--before", type=float, default=0.5e-9, help="solver: y1 read this long before p2 falls")
    arguments = parser.parse_args(argv)
    try:
        if arguments.figure == "solver":
            names = arguments.names.split(",")
            if arguments.other is None or sorted(names) != sorted(["clock", "bit", "y1p", "y1n"]):
                raise MeasureError("solver needs --other and --names with clock, bit, y1p and y1n")
            folder = Path(arguments.folder)
            first = load_trace(folder / arguments.trace, names)
            second = load_trace(folder / arguments.other, names)
            differing, largest, cycles = solver_difference(first, second, arguments.threshold, arguments.delay,
                                                           arguments.before)
            print(f"solver_cycles = {cycles}")
            print(f"solver_bits_differing = {differing}")
            print(f"solver_y1_difference_uv = {largest * 1e6:.3f}")
            return 0
        bits = bits_from_trace(arguments)
        if arguments.figure == "density":
            if arguments.ideal is None:
                raise MeasureError("density needs --ideal")
            value = density(bits)
            print(f"density = {value:.6f}")
            print(f"density_error = {abs(value - arguments.ideal):.6f}")
        else:
            if arguments.tone is None:
                raise MeasureError("tone needs --tone")
            samples = sinc3(bits, arguments.length)
            if arguments.figure == "spectrum":
                sndr, hd2, hd3, periods = whole_period_spectrum(samples, arguments.tone, arguments.band,
                                                                arguments.length)
                print(f"periods = {periods}")
                print(f"hd2_dbc = {hd2:.2f}")
                print(f"hd3_dbc = {hd3:.2f}")
                print(f"sndr_db = {sndr:.3f}")
                return 0
            sndr, amplitude = sine_fit_sndr(samples, arguments.tone)
            ideal = ideal_tone_amplitude(arguments.level, arguments.input_gain, arguments.tone, arguments.length)
            print(f"tone_amplitude = {amplitude:.6f}")
            print(f"amplitude_ratio = {amplitude / ideal:.5f}")
            print(f"sndr_db = {sndr:.3f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
