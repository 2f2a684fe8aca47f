import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report as report  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "flow"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# a known run

def test_known_run_figures():
    result = report.figures(RUN, RUN)
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(98.5531, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.13163, abs=1e-5)
    assert result["recovery_slack_ns"] == pytest.approx(197.811, abs=1e-3)
    assert result["removal_slack_ns"] == pytest.approx(0.18312, abs=1e-5)


def test_known_run_printed(capsys):
    assert report.main(["--logs", str(RUN), "--reports", str(RUN)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "setup_slack_ns = 98.5531", "hold_slack_ns = 0.1316",
        "recovery_slack_ns = 197.8108", "removal_slack_ns = 0.1831"]


def test_corner_slacks_in_ns():
    slacks = report.corner_slacks(RUN / "6_corner_slack.rpt")
    assert slacks["slow", "hold"] == pytest.approx(0.39054, abs=1e-5)
    assert slacks["fast", "setup"] == pytest.approx(99.4426, abs=1e-4)
    assert slacks["slow", "removal"] == pytest.approx(0.55518, abs=1e-5)
    assert slacks["fast", "recovery"] == pytest.approx(199.0293, abs=1e-4)


def test_density_markers_left_out():
    assert report.drc_markers(RUN / "6_drc.lyrdb") == 3


def test_route_violations_add_antenna_nets():
    assert report.route_violations(RUN / "5_2_route.json") == 3


# worst over the corners

@pytest.mark.parametrize("check", report.CHECKS)
@pytest.mark.parametrize("slow, fast", [(0.42, -0.07), (-0.07, 0.42)])
def test_worst_of_unequal_corners(check, slow, fast):
    slacks = {("slow", check): slow, ("fast", check): fast}
    assert report.worst(slacks, check) == -0.07


def test_worst_needs_every_corner():
    with pytest.raises(report.ReportError, match="fast"):
        report.worst({("slow", "setup"): 3.0}, "setup")


# missing or garbled reports

def test_missing_report_fails(run):
    (run / "6_corner_slack.rpt").unlink()
    with pytest.raises(report.ReportError, match="cannot read"):
        report.figures(run, run)


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError):
        report.corner_slacks(CASES / "flow_slack_garbled.rpt")


def test_untimed_check_fails(run):
    (run / "6_corner_slack.rpt").write_text("slow setup 1e+30\nslow hold 1e-10\nfast setup 1e-7\nfast hold 1e-10\n")
    with pytest.raises(report.ReportError, match="no setup path"):
        report.figures(run, run)


def test_untimed_removal_fails(run):
    path = run / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("fast removal 1.8312008853715867e-10", "fast removal 1e30"))
    with pytest.raises(report.ReportError, match="no removal path timed at fast"):
        report.figures(run, run)


def test_report_without_recovery_fails(run):
    path = run / "6_corner_slack.rpt"
    lines = [line for line in path.read_text().splitlines() if " recovery " not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(report.ReportError, match="no recovery slack for the corner slow, fast"):
        report.figures(run, run)


def test_repeated_line_fails(run):
    path = run / "6_corner_slack.rpt"
    path.write_text(path.read_text() + "slow removal 9e-10\n")
    with pytest.raises(report.ReportError, match="second removal slack at slow"):
        report.corner_slacks(path)


def test_truncated_drc_database_fails():
    with pytest.raises(report.ReportError, match="report database"):
        report.drc_markers(CASES / "flow_drc_truncated.lyrdb")


def test_missing_route_metric_fails(run):
    (run / "5_2_route.json").write_text('{"detailedroute__route__drc_errors__iter:0": 204}')
    with pytest.raises(report.ReportError, match="drc_errors"):
        report.figures(run, run)


def test_disagreement_with_flow_metric_fails(run):
    (run / "6_report.json").write_text('{"finish__timing__setup__ws": 98553.1, "finish__timing__hold__ws": 0.131634}')
    with pytest.raises(report.ReportError, match="setup"):
        report.figures(run, run)


def test_failure_prints_no_figure(run, capsys):
    (run / "6_drc.lyrdb").unlink()
    assert report.main(["--logs", str(run), "--reports", str(run)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "6_drc.lyrdb" in output.err
