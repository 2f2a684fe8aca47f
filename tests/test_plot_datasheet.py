import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet as plots  # noqa: E402

CASES = Path(__file__).parent / "cases"


# ac and transient traces

def test_ac_trace_of_a_single_pole():
    frequency, response = plots.read_ac(CASES / "datasheet_ota1_ac_c16.txt")
    assert frequency.size == 9
    assert 20 * math.log10(abs(response[0])) == pytest.approx(60.0, abs=0.01)
    pole = np.argmin(abs(frequency - 1e3))
    assert np.degrees(np.angle(response[pole])) == pytest.approx(-45.0, abs=1e-6)
    assert 20 * math.log10(abs(response[pole])) == pytest.approx(60 - 10 * math.log10(2), abs=1e-6)


def test_ac_trace_refuses_a_short_row_and_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_ac(CASES / "datasheet_ota1_ac_garbled.txt")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_ac(tmp_path / "ota1_ac_c16")


def test_transient_trace_refuses_text_and_time_running_backwards(tmp_path):
    text = tmp_path / "text"
    text.write_text("0 1\n1e-9 volts\n")
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_transient(text)
    backwards = tmp_path / "backwards"
    backwards.write_text("0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_transient(backwards)


def test_settling_of_an_exponential_takes_tau_times_ln_1000():
    tau, t_rise = 5e-9, 100e-9
    time = np.arange(0, 200e-9, 0.01e-9)
    value = np.where(time < t_rise, -0.1, 0.2 - 0.3 * np.exp(-(time - t_rise) / tau))
    start, final, band, settled = plots.settling(time, value, t_rise, 199e-9)
    assert start == pytest.approx(-0.1)
    assert final == pytest.approx(0.2, abs=1e-9)
    assert band == pytest.approx(3e-4, rel=1e-6)
    assert (settled - t_rise) == pytest.approx(tau * math.log(1000), abs=0.02e-9)


def test_settling_refuses_a_transfer_outside_the_trace():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.settling(time, np.zeros(100), 0.5e-6, 2e-6)


# figures printed by the benches

def test_step_figures_from_a_run_log():
    figures = plots.read_figures(CASES / "datasheet_int1_step_run.log",
                                 ["t_rise", "t_fall", "settle_ns_c16", "step_mv_c16"])
    assert figures == {"t_rise": 5.10388e-06, "t_fall": 5.201074e-06, "settle_ns_c16": 51.541,
                       "step_mv_c16": 272.925}


def test_step_figures_refuse_a_failed_measure():
    with pytest.raises(plots.PlotError, match="t_fall, settle_ns_c16"):
        plots.read_figures(CASES / "datasheet_int1_step_truncated.log", ["t_rise", "t_fall", "settle_ns_c16"])


def test_sample_figures_by_sample_number(tmp_path):
    for sample, value in ((1, 0.5), (2, -0.25), (10, 1.0)):
        folder = tmp_path / "cal" / f"slow_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 15\noffset_before_mv = {value}\noffset_after_mv = 0.1\n")
    (tmp_path / "cal" / "slow_cold").mkdir()
    samples = plots.sample_figures(tmp_path, "cal", "slow_cold", ["offset_before_mv", "offset_after_mv"])
    assert sorted(samples) == [1, 2, 10]
    assert samples[2]["offset_before_mv"] == -0.25


def test_sample_figures_refuse_a_sample_without_its_figure_and_a_corner_without_samples(tmp_path):
    folder = tmp_path / "cal" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_bench: ngspice stopped on int1_offset (exit 1)\n")
    with pytest.raises(plots.PlotError, match="offset_after_mv"):
        plots.sample_figures(tmp_path, "cal", "tt", ["offset_after_mv"])
    with pytest.raises(plots.PlotError, match="no samples"):
        plots.sample_figures(tmp_path, "cal", "fast_hot", ["offset_after_mv"])


# model parameters, calibration trace and sweep

def test_parameter_file():
    parameters = plots.read_parameters(CASES / "datasheet_parameters.svh", ["OFFSET", "STEP4"])
    assert parameters["CIN1"] == 2.4128e-12
    assert parameters["OFFSET"] == -1.25e-3
    assert parameters["NOISE"] == 0
    assert parameters["SEED"] == 3


def test_parameter_file_refuses_a_garbled_line_and_a_missing_parameter():
    with pytest.raises(plots.PlotError, match="not a parameter"):
        plots.read_parameters(CASES / "datasheet_parameters_garbled.svh")
    with pytest.raises(plots.PlotError, match="STEP5"):
        plots.read_parameters(CASES / "datasheet_parameters.svh", ["STEP5"])


def test_calibration_trace():
    cycle, short, trim, done = plots.read_calibration_trace(CASES / "datasheet_calibration_trace.txt")
    assert list(cycle) == [1, 2, 3, 4, 5, 6, 7]
    assert list(trim) == [16, 16, 8, 12, 14, 15, 15]
    assert list(short) == [1, 1, 1, 1, 1, 1, 0]
    assert list(done) == [0, 0, 0, 0, 0, 0, 1]


def test_calibration_trace_refuses_a_code_outside_the_trim_and_a_trace_without_done(tmp_path):
    with pytest.raises(plots.PlotError, match="outside 0 to 31"):
        plots.read_calibration_trace(CASES / "datasheet_calibration_trace_garbled.txt")
    unfinished = tmp_path / "trace.txt"
    unfinished.write_text("1 1 16 0\n2 1 16 0\n")
    with pytest.raises(plots.PlotError, match="before done"):
        plots.read_calibration_trace(unfinished)


def test_sweep_table():
    resistance, sndr = plots.read_sweep(CASES / "datasheet_sweep.csv")
    assert list(resistance) == [0, 20, 1000]
    assert list(sndr) == [82.5, 81.3, 70.125]


def test_sweep_table_refuses_a_garbled_row_and_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="not two numbers"):
        plots.read_sweep(CASES / "datasheet_sweep_garbled.csv")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_sweep(tmp_path / "sndr_sweep.csv")


def test_level_table():
    level, sndr, snr = plots.read_levels(CASES / "datasheet_level.csv")
    assert list(level) == [-100, -40, -2]
    assert list(sndr) == [-14.25, 45.5, 80.125]
    assert list(snr) == [-14.1, 45.75, 81.0]


def test_level_table_refuses_a_short_row_a_positive_level_and_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="-40,45.5"):
        plots.read_levels(CASES / "datasheet_level_garbled.csv")
    above = tmp_path / "above.csv"
    above.write_text("level_dbfs,sndr_db,snr_db\n-10,70,70\n3,60,61\n")
    with pytest.raises(plots.PlotError):
        plots.read_levels(above)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_levels(tmp_path / "sndr_level.csv")


# netlist kind and spectrum

def test_netlist_kind_names_the_extracted_cells(tmp_path):
    assert plots.netlist_kind(CASES / "datasheet_cells.spice") == "extracted ota1, sc1, other cells schematic"
    two = tmp_path / "cells.spice"
    two.write_text("* The cells of bench ota1_ac\n* ota1, extracted by the project\n* ota1\n* bias\n")
    assert plots.netlist_kind(two) == "extracted ota1, schematic bias"
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt bias a b\n.ends bias\n")
    with pytest.raises(plots.PlotError, match="names no cells"):
        plots.netlist_kind(empty)


def test_full_scale_sine_reads_0_db_at_its_bin():
    cycles, tone = 8192, 37
    levels = np.sin(2 * math.pi * tone * np.arange(cycles) / cycles + 0.3)
    frequency, level = plots.spectrum_dbfs((levels + 1) / 2)
    assert frequency[tone - 1] == pytest.approx(tone * plots.F_CLK / cycles)
    assert level[tone - 1] == pytest.approx(0.0, abs=1e-4)
    assert plots.tone_bin((levels + 1) / 2, 100) == tone


def test_spectrum_refuses_a_short_record():
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs(np.ones(100))
