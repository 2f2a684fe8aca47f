#!/usr/bin/env python3
"""The datasheet's plots, each from the run folders of one bench under build/datasheet."""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

GENERATOR = "scripts/plot_datasheet.py"
F_CLK = model_bench.F_CLK
BAND = model_bench.BAND
SIZE = (6, 3.5)
DPI = 100
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SWEEP_LIMIT_OHM = 20
SNDR_ROW_DB = 80
OFFSET_AFTER_LIMIT_MV = 1.5


class PlotError(Exception):
    pass


# reading runs

def read_table(path, columns):
    """Rows of whitespace-separated numbers, each with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise PlotError(f"{path}:{number} has {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: the first column does not rise")
    return table


def read_ac(path):
    """Frequency and complex response from an ngspice wrdata of one complex vector."""
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_transient(path):
    """Time and value from an ngspice wrdata of one real vector."""
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def read_figures(path, names):
    """The named figures of a log's "name = value" lines."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = model_bench.parse_figures(path.read_text(errors="replace"))
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_parameters(path, names=()):
    """Model parameters from a model_parameters.svh of .NAME(value) lines, the named ones required."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*\.([A-Z_][A-Z0-9_]*)\((.*)\),?\s*", line)
        if not match:
            raise PlotError(f"{path}:{number} is not a parameter: {line[:60]!r}")
        value = match.group(2).strip()
        if re.fullmatch(r"1'b[01]", value):
            parameters[match.group(1)] = int(value[-1])
            continue
        try:
            parameters[match.group(1)] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number} is not a number: {value!r}") from None
    missing = [name for name in names if name not in parameters]
    if not parameters or missing:
        raise PlotError(f"{path} has no {', '.join(missing) or 'parameters'}")
    return parameters


def read_calibration_trace(path):
    """Cycle, short, trim and done of each cycle, as model_calibration_tb writes them with +trace."""
    table = read_table(path, 4).astype(int)
    cycle, short, trim, done = table.T
    if np.any((short != 0) & (short != 1)) or np.any((done != 0) & (done != 1)):
        raise PlotError(f"{path}: short and done must be 0 or 1")
    if np.any((trim < 0) | (trim > 31)):
        raise PlotError(f"{path}: a trim code outside 0 to 31")
    if done[-1] != 1:
        raise PlotError(f"{path} ends before done")
    return cycle, short, trim, done


def read_sweep(path):
    """Resistance and SNDR from the sweep bench's sndr_sweep.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "r_ref_ohm,sndr_db":
        raise PlotError(f"{path} does not start with r_ref_ohm,sndr_db")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            resistance, sndr = (float(word) for word in words)
        except ValueError:
            raise PlotError(f"{path}:{number} is not two numbers: {line[:60]!r}") from None
        if resistance < 0 or not math.isfinite(sndr):
            raise PlotError(f"{path}:{number}: {line[:60]!r}")
        rows.append((resistance, sndr))
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two resistances")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: the resistances do not rise")
    return table[:, 0], table[:, 1]


def read_levels(path):
    """Level, SNDR and SNR from the level bench's sndr_level.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "level_dbfs,sndr_db,snr_db":
        raise PlotError(f"{path} does not start with level_dbfs,sndr_db,snr_db")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split(",")]
        except ValueError:
            raise PlotError(f"{path}:{number} is not three numbers: {line[:60]!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row) or row[0] > 0:
            raise PlotError(f"{path}:{number}: {line[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two levels")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: the levels do not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def sample_figures(spec_folder, bench, corner, names):
    """{sample: figures} from each mismatch sample's command.log of one corner."""
    folders = sorted(Path(spec_folder, bench).glob(f"{corner}_sample_*"))
    samples = {}
    for folder in folders:
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            samples[int(match.group(1))] = read_figures(folder / "command.log", names)
    if not samples:
        raise PlotError(f"{spec_folder} holds no samples of {bench} at {corner}")
    return samples


def netlist_kind(cells_path):
    """Which cells a run simulated from their extraction, from the header of its cells.spice."""
    path = Path(cells_path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    cells, extracted = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by the project)?", line.strip())
        if match:
            if match.group(2):
                extracted.append(match.group(1))
            elif match.group(1) not in cells:
                cells.append(match.group(1))
    if not cells:
        raise PlotError(f"{path} names no cells")
    schematic = [cell for cell in cells if cell not in extracted]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    if len(schematic) <= 2:
        return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}"
    return f"extracted {', '.join(extracted)}, other cells schematic"


# measures

def spectrum_dbfs(bits):
    """Frequency and Hann-windowed spectrum of a bitstream in dB, a full-scale sine at 0 dB, dc left out."""
    levels = 2.0 * np.asarray(bits, float) - 1.0
    if levels.size < 1024:
        raise PlotError("too few bits for a spectrum")
    window = np.hanning(levels.size)
    magnitude = np.abs(np.fft.rfft(levels * window)) / (window.sum() / 2)
    frequency = np.arange(magnitude.size) * F_CLK / levels.size
    return frequency[1:], 20 * np.log10(np.maximum(magnitude[1:], 1e-12))


def tone_bin(bits, band_bin, dc_bins=3):
    """The largest bin of the band, above the dc bins."""
    window = np.hanning(len(bits))
    power = np.abs(np.fft.rfft((2.0 * np.asarray(bits, float) - 1.0) * window)) ** 2
    return dc_bins + 3 + int(np.argmax(power[dc_bins + 3:band_bin - 2]))


def settling(time, value, t_rise, t_end):
    """Start, final value, 0.1 % band and settling time of a transfer, by the step bench's rule."""
    if not time[0] <= t_rise < t_end <= time[-1]:
        raise PlotError("the transfer is outside the trace")
    start, final = np.interp([t_rise, t_end], time, value)
    band = 1e-3 * abs(final - start)
    inside = (time >= t_rise) & (time <= t_end)
    moment, error = time[inside], np.abs(value[inside] - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return start, final, band, t_rise
    last = outside[-1]
    if last + 1 >= moment.size:
        raise PlotError("the transfer does not settle within its phase")
    fraction = error[last] / (error[last] - error[last + 1])
    settled = moment[last] + fraction * (moment[last + 1] - moment[last])
    return start, final, band, settled


# figures

def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.set_title(title, fontsize=10)
    return figure, axes


def finish(figure, picture, source):
    lines = textwrap.wrap(source, 140) + [f"Made by {GENERATOR} ({Path(picture).stem}), make datasheet-plots"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def model_spectrum(runs, picture):
    folder = Path(runs, "sndr", "spec", "sndr", "tt")
    bits = model_bench.read_bits(folder / "bits.txt")
    # bits.txt holds the first seed's conversion, the bench's pooled figure all eight
    first = int(read_figures(folder / "command.log", ["sndr_first_seed"])["sndr_first_seed"])
    printed = read_figures(folder / "command.log", [f"sndr_db_seed{first}"])[f"sndr_db_seed{first}"]
    band_bin = model_bench.band_bin(bits.size)
    tone = tone_bin(bits, band_bin)
    sndr = model_bench.sndr_db(bits, tone, band_bin)
    if abs(sndr - printed) > 0.01:
        raise PlotError(f"SNDR {sndr:.3f} dB from bits.txt, {printed:.3f} dB printed by the bench")
    # The bitstream carries the input with Cin1 / (Cin1 + Cdac1), 0.8, so a full-scale input reads 0 dB only
    # after that gain is taken out.
    parameters = read_parameters(folder / "model_parameters.svh", ["CIN1", "CDAC1"])
    input_gain = parameters["CIN1"] / (parameters["CIN1"] + parameters["CDAC1"])
    frequency, level = spectrum_dbfs(bits)
    level -= 20 * math.log10(input_gain)
    tone_hz = tone * F_CLK / bits.size

    figure, axes = new_figure(f"Model output spectrum at tt, {tone_hz / 1e3:.2f} kHz tone at "
                              f"{level[tone - 1]:.1f} dBFS")
    axes.semilogx(frequency, level, linewidth=0.4, color="tab:blue",
                  label=f"bitstream, {bits.size} cycles, Hann window; SNDR {sndr:.1f} dB in 25 kHz")
    axes.axvline(BAND, color="tab:red", linestyle="--", linewidth=0.8, label="25 kHz band edge")
    axes.set_xlim(frequency[0], F_CLK / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB relative to the input full scale")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    finish(figure, picture, f"Bench sndr, corner tt, netlist: model, its parameters from block benches on "
                            f"{netlist_kind(folder / 'cells.spice')}")
    return {"sndr_db": sndr, "tone_hz": tone_hz, "tone_dbfs": float(level[tone - 1]), "input_gain": input_gain}


def ota1_gain_phase(runs, picture):
    folder = Path(runs, "ota1_ac", "spec", "ota1_ac", "tt")
    frequency, response = read_ac(folder / "ota1_ac_c16")
    printed = read_figures(folder / "run.log", ["dc_gain_db_c16", "ugbw_mhz_c16"])
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    falling = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if falling.size == 0:
        raise PlotError("the gain does not cross 0 dB")
    index = falling[0]
    fraction = gain[index] / (gain[index] - gain[index + 1])
    unity = 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))
    phase_at_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    if abs(gain[0] - printed["dc_gain_db_c16"]) > 0.01 or abs(unity / 1e6 / printed["ugbw_mhz_c16"] - 1) > 0.01:
        raise PlotError("the trace does not give the gain and unity-gain frequency that the bench printed")

    figure, axes = new_figure("First OTA open-loop response at code 16 with the integrator load, tt")
    axes.semilogx(frequency, gain, color="tab:blue",
                  label=f"gain, {printed['dc_gain_db_c16']:.1f} dB at 10 Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)", color="tab:blue")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvline(unity, color="0.3", linestyle="--", linewidth=0.8,
                 label=f"unity gain at {printed['ugbw_mhz_c16']:.1f} MHz")
    axes.grid(True, which="major", linewidth=0.3)
    other = axes.twinx()
    other.semilogx(frequency, phase, color="tab:orange", label=f"phase, {phase_at_unity:.0f} degrees at unity gain")
    other.set_ylabel("phase (degrees)", color="tab:orange")
    bottom = 45 * math.floor(phase.min() / 45)
    other.set_ylim(bottom, 45)
    other.set_yticks(range(bottom, 46, 45 if bottom >= -270 else 90))
    lines = axes.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="lower left", fontsize=7)
    finish(figure, picture, f"Bench ota1_ac, corner tt, netlist: {netlist_kind(folder / 'cells.spice')}")
    return {"dc_gain_db": float(gain[0]), "ugbw_mhz": float(unity / 1e6), "phase_at_unity_deg": float(phase_at_unity),
            "phase_at_1ghz_deg": float(phase[-1])}


def int1_step(runs, picture):
    folder = Path(runs, "int1_step", "spec", "int1_step", "tt")
    time, value = read_transient(folder / "int1_step_y1")
    printed = read_figures(folder / "run.log", ["t_rise", "t_fall", "settle_ns_c16", "step_mv_c16"])
    t_rise, t_end = printed["t_rise"], printed["t_fall"] - 0.5e-9
    start, final, band, settled = settling(time, value, t_rise, t_end)
    if abs((final - start) * 1e3 - printed["step_mv_c16"]) > 0.01:
        raise PlotError("the trace does not give the step that the bench printed")
    settle_ns = printed["settle_ns_c16"]

    figure, (whole, near) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    figure.suptitle("First integrator y1 through a full-scale transfer at code 16, tt", fontsize=10)
    shown = time >= t_rise - 800e-9
    whole.plot((time[shown] - t_rise) * 1e9, value[shown] * 1e3, color="tab:blue", linewidth=0.9,
               label="y1 differential")
    whole.axvspan(0, (t_end - t_rise) * 1e9, color="0.9", label="measured transfer (p2)")
    whole.set_xlabel("time from the rise of p2 (ns)")
    whole.set_ylabel("y1 (mV)")
    whole.grid(True, linewidth=0.3)
    whole.legend(loc="lower left", fontsize=7)

    inside = (time >= t_rise) & (time <= t_end)
    near.plot((time[inside] - t_rise) * 1e9, (value[inside] - final) * 1e3, color="tab:blue", linewidth=0.9)
    for sign in (1, -1):
        near.axhline(sign * band * 1e3, color="tab:red", linestyle="--", linewidth=0.8,
                     label="0.1 % of the step" if sign > 0 else None)
    near.axvline(settle_ns, color="0.3", linestyle=":", linewidth=0.9, label=f"settled, {settle_ns:.1f} ns")
    near.set_ylim(-6 * band * 1e3, 6 * band * 1e3)
    near.set_xlabel("time from the rise of p2 (ns)")
    near.set_ylabel("y1 less its final value (mV)")
    near.grid(True, linewidth=0.3)
    near.legend(loc="lower right", fontsize=7)
    finish(figure, picture, f"Bench int1_step, corner tt, netlist: {netlist_kind(folder / 'cells.spice')}; "
                            f"the last transfer of the record, {(final - start) * 1e3:.1f} mV")
    return {"step_mv": float(final - start) * 1e3, "band_mv": float(band) * 1e3, "settle_ns_printed": settle_ns,
            "settle_ns_trace": float(settled - t_rise) * 1e9}


def calibration_sequence(runs, picture, limit=60000):
    source = Path(runs, "cal-tt", "spec", "cal", "tt")
    steps = [f"STEP{bit}" for bit in range(5)]
    parameters = read_parameters(source / "model_parameters.svh", ["OFFSET"] + steps)
    folder = Path(runs, "calibration").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text((source / "model_parameters.svh").read_text())
    figures = model_bench.run_model(folder, "tb/model_calibration_tb.sv",
                                    ["rtl/modulator_model.sv", "rtl/offset_cal.sv"],
                                    [f"limit={limit}", "trace=calibration_trace.txt"], "model_calibration_tb")
    printed = read_figures(source / "command.log", ["code"])
    if figures.get("code") != printed["code"]:
        raise PlotError(f"the model ends on code {figures.get('code')}, the cal bench printed {printed['code']:g}")
    cycle, short, trim, done = read_calibration_trace(folder / "calibration_trace.txt")
    offset = parameters["OFFSET"]
    steps = [parameters[name] for name in steps]
    residual = np.array([model_bench.residual_offset(offset, steps, int(code)) for code in trim]) * 1e3
    moment = cycle / F_CLK * 1e3

    figure, axes = new_figure("Wake-up calibration on the model at tt: trim code and offset at the input")
    axes.step(moment, trim, where="post", color="tab:blue", label="trim code")
    # both axes leave their top third to the legend
    axes.set_ylim(-1, 48)
    axes.set_yticks([0, 8, 16, 24, 31])
    axes.set_xlabel("time from start (ms)")
    axes.set_ylabel("trim code", color="tab:blue")
    changes = np.nonzero(np.diff(trim))[0] + 1
    for index in changes:
        axes.axvline(moment[index], color="0.8", linewidth=0.6)
    end = moment[np.argmax(done == 1)]
    axes.axvline(end, color="0.3", linestyle=":", linewidth=0.9, label=f"done at {end:.2f} ms, short released")
    axes.grid(True, axis="y", linewidth=0.3)
    other = axes.twinx()
    other.step(moment, residual, where="post", color="tab:orange",
               label=f"offset at the input, {offset * 1e3:.2f} mV at code 16, {residual[-1]:+.2f} mV at the end")
    other.axhline(0, color="tab:orange", linewidth=0.4)
    other.set_ylabel("offset at the input (mV)", color="tab:orange")
    low, high = residual.min(), max(residual.max(), 0.0)
    other.set_ylim(low - 0.05 * (high - low), high + 0.55 * (high - low))
    lines = axes.get_legend_handles_labels()
    more = other.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="upper center", fontsize=7)
    finish(figure, picture, f"Bench cal (its parameter file, the model rerun with +trace), corner tt, netlist: model, "
                            f"offset and trim steps from {netlist_kind(source / 'cells.spice')}")
    return {"code": int(trim[-1]), "cycles": int(cycle[-1]), "offset_before_mv": offset * 1e3,
            "offset_after_mv": float(residual[-1]), "trims": [int(trim[0])] + [int(trim[index]) for index in changes]}


def calibration_residual(runs, picture):
    names = ["offset_before_mv", "offset_after_mv"]
    before, after, counts, kinds = {}, {}, {}, set()
    for corner in CORNERS:
        spec = Path(runs, f"cal-{corner}", "spec")
        samples = sample_figures(spec, "cal", corner, names)
        before[corner] = [figures["offset_before_mv"] for figures in samples.values()]
        after[corner] = [figures["offset_after_mv"] for figures in samples.values()]
        counts[corner] = len(samples)
        first = sorted(Path(spec, "cal").glob(f"{corner}_sample_*"))[0]
        kinds.add(netlist_kind(first / "cells.spice"))

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    figure.suptitle("Input offset before and after the wake-up calibration, mismatch samples", fontsize=10)
    colours = [CORNER_COLOURS[corner] for corner in CORNERS]
    labels = [f"{corner} ({counts[corner]})" for corner in CORNERS]
    left.hist([before[corner] for corner in CORNERS], bins=12, stacked=True, color=colours, label=labels)
    left.set_xlabel("offset before, trim at 16 (mV)")
    left.set_ylabel("samples")
    left.legend(fontsize=7)
    top = max(max(values) for values in after.values())
    edges = np.linspace(0, max(OFFSET_AFTER_LIMIT_MV, top) * 1.05, 13)
    right.hist([after[corner] for corner in CORNERS], bins=edges, stacked=True, color=colours, label=labels)
    right.axvline(OFFSET_AFTER_LIMIT_MV, color="tab:red", linestyle="--", linewidth=0.8, label="1.5 mV limit")
    right.set_xlabel("offset after, magnitude (mV)")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(True, axis="y", linewidth=0.3)
    finish(figure, picture, f"Bench cal, corners {', '.join(CORNERS)}, {sum(counts.values())} mismatch samples, "
                            f"netlist: model, offsets from {'; '.join(sorted(kinds))}")
    everything_before = [value for values in before.values() for value in values]
    everything_after = [value for values in after.values() for value in values]
    return {"samples": counts, "before_min_mv": min(everything_before), "before_max_mv": max(everything_before),
            "after_max_mv": max(everything_after),
            "after_max_by_corner_mv": {corner: max(values) for corner, values in after.items()},
            "before_sigma_by_corner_mv": {corner: float(np.std(values, ddof=1)) for corner, values in before.items()}}


def reference_resistance(runs, picture):
    folder = Path(runs, "sweep", "spec", "sweep", "tt")
    resistance, sndr = read_sweep(folder / "sndr_sweep.csv")
    printed = read_figures(folder / "command.log", [f"sndr_db_r{value:g}" for value in resistance])
    if any(abs(printed[f"sndr_db_r{value:g}"] - level) > 1e-3 for value, level in zip(resistance, sndr)):
        raise PlotError("sndr_sweep.csv and the printed figures disagree")

    figure, axes = new_figure("Model SNDR against the references' source resistance, 1 nF decoupling, tt")
    axes.plot(resistance, sndr, "o-", color="tab:blue", markersize=4, label="SNDR, -2 dBFS at 2.44 kHz")
    axes.set_xscale("symlog", linthresh=10)
    axes.axvline(SWEEP_LIMIT_OHM, color="tab:red", linestyle="--", linewidth=0.8,
                 label="20 ohm, the datasheet's largest")
    axes.axhline(SNDR_ROW_DB, color="0.4", linestyle=":", linewidth=0.8, label="80 dB row")
    axes.set_xlim(0, resistance[-1] * 1.3)
    axes.set_xlabel("source resistance of each reference (ohm)")
    axes.set_ylabel("SNDR in 25 kHz (dB)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    finish(figure, picture, f"Bench sweep (model_bench.py), corner tt, one noise seed, netlist: model, parameters from "
                            f"{netlist_kind(folder / 'cells.spice')}")
    return {f"r{value:g}": float(level) for value, level in zip(resistance, sndr)}


def sndr_level(runs, picture):
    figure, axes = new_figure("Model SNDR and SNR against input level, 2.44 kHz tone, 20 ohm references")
    figures, sources = {}, []
    for corner, colour in (("tt", "tab:blue"), ("fast_hot", "tab:red")):
        folder = Path(runs, f"level-{corner}", "spec", "level", corner)
        level, sndr, snr = read_levels(folder / "sndr_level.csv")
        printed = read_figures(folder / "command.log", ["peak_sndr_db", "dynamic_range_db"])
        if abs(printed["peak_sndr_db"] - sndr.max()) > 1e-3:
            raise PlotError(f"{folder}: sndr_level.csv and the printed peak disagree")
        axes.plot(level, sndr, "o-", color=colour, markersize=3, label=f"SNDR, {corner}")
        axes.plot(level, snr, "s--", color=colour, markersize=3, linewidth=0.8, label=f"SNR, {corner}")
        figures[corner] = {"peak_sndr_db": printed["peak_sndr_db"], "dynamic_range_db": printed["dynamic_range_db"]}
        sources.append(f"{corner} {netlist_kind(folder / 'cells.spice')}")
    axes.axhline(SNDR_ROW_DB, color="0.4", linestyle=":", linewidth=0.8, label="80 dB row")
    axes.set_xlim(-105, 5)
    axes.set_ylim(-20, 100)
    axes.set_xlabel("input level (dBFS, 0 dBFS = 0.6 V differential peak)")
    axes.set_ylabel("in 25 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7)
    finish(figure, picture, "Bench level (model_bench.py), one noise seed, netlist: model, parameters from "
                            + ", ".join(sources))
    return figures


PLOTS = {
    "model_spectrum": model_spectrum,
    "ota1_gain_phase": ota1_gain_phase,
    "int1_step": int1_step,
    "calibration_sequence": calibration_sequence,
    "calibration_residual": calibration_residual,
    "reference_resistance": reference_resistance,
    "sndr_level": sndr_level,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the signoff sim runs, one subfolder a bench")
    parser.add_argument("doc", help="folder for the pictures")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="these plots alone")
    arguments = parser.parse_args(argv)
    failed = False
    for name in arguments.only or PLOTS:
        picture = Path(arguments.doc, f"{name}.png")
        try:
            figures = PLOTS[name](arguments.runs, picture)
        except (PlotError, model_bench.BenchError, OSError) as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{picture}: {figures}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
