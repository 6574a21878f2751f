import shutil
from pathlib import Path

import functools

import pytest

from licspine import flow_measure as fm
from licspine.measure import MeasureError

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

CASES = Path(__file__).parent / "cases" / "flow"


def corners_text():
    return (CASES / "corners.rpt").read_text()


def make_run(tmp_path, corners=None, drc=None, log=None):
    """A WORK_HOME laid out as ORFS leaves it, holding the fixtures or the given texts."""
    reports = tmp_path / "reports" / "asap7" / fm.DESIGN / "base"
    logs = tmp_path / "logs" / "asap7" / fm.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text, fixture in (
            (reports, "6_corners.rpt", corners, "corners.rpt"),
            (reports, "5_route_drc.rpt", drc, "route_drc.rpt"),
            (logs, "5_2_route.log", log, "route.log")):
        if text is None:
            shutil.copy(CASES / fixture, folder / name)
        else:
            (folder / name).write_text(text)
    return tmp_path


# known answers

def test_figures_from_a_run(tmp_path):
    figures = fm.flow_figures(make_run(tmp_path))
    # slow setup and fast hold, not the other corner's figure of each
    assert figures["setup_slack_ps"] == approx(-214.53)
    assert figures["hold_slack_ps"] == approx(23.87)
    assert figures["setup_slack_fast_ps"] == approx(402.117)
    assert figures["hold_slack_slow_ps"] == approx(61.208)
    assert figures["release_setup_slack_ps"] == approx(-214.53)
    assert figures["release_hold_slack_ps"] == approx(71.015)
    assert figures["setup_slack_other_ps"] == approx(812.004)
    assert figures["route_violations"] == 2


def test_slack_sign_and_scale_are_kept():
    slacks = fm.read_corner_slacks(corners_text().replace("hold fast 23.870", "hold fast -46.5"))
    assert slacks[("hold", "fast")] == -46.5
    slacks = fm.read_corner_slacks(corners_text().replace("hold fast 23.870", "hold fast 47.74"))
    assert slacks[("hold", "fast")] == approx(2 * 23.87)


def test_line_order_does_not_matter():
    lines = corners_text().splitlines()
    forward = fm.read_corner_slacks("\n".join(lines))
    backward = fm.read_corner_slacks("\n".join(reversed(lines)))
    assert forward == backward
    assert forward[("setup", "slow")] != forward[("setup", "fast")]
    assert forward[("hold", "slow")] != forward[("hold", "fast")]


# garbled or missing corner report

@pytest.mark.parametrize("old, new", [
    ("hold fast 23.870", "hold fast"),
    ("hold fast 23.870", "hold fast 23.870 ps"),
    ("hold fast 23.870", "hold fast n/a"),
    ("hold fast 23.870", "hold fast nan"),
    ("hold fast 23.870", "hold typical 23.870"),
    ("hold fast 23.870", "holds fast 23.870"),
    ("hold fast 23.870", "setup fast 1.0"),
    ("hold fast 23.870\n", ""),
])
def test_garbled_corner_report_fails(old, new):
    text = corners_text()
    assert old in text
    with pytest.raises(MeasureError):
        fm.read_corner_slacks(text.replace(old, new))


def test_empty_corner_report_fails():
    with pytest.raises(MeasureError):
        fm.read_corner_slacks("")


# route violations

def test_drc_report_counts_entries():
    assert fm.count_drc_report((CASES / "route_drc.rpt").read_text()) == 2
    assert fm.count_drc_report("") == 0
    with pytest.raises(MeasureError):
        fm.count_drc_report("Segmentation fault\n")


def test_route_log_takes_the_last_count():
    log = (CASES / "route.log").read_text()
    assert fm.last_violation_count(log) == 2
    # counts that fall and counts that rise both end on the last one
    assert fm.last_violation_count("[INFO DRT-0199]   Number of violations = 0.\n"
                                   "[INFO DRT-0199]   Number of violations = 7.\n") == 7


def test_route_log_garbled_or_empty_fails():
    with pytest.raises(MeasureError):
        fm.last_violation_count("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(MeasureError):
        fm.last_violation_count("[INFO DRT-0199]   Number of violations = many.\n")


def test_report_and_log_must_agree():
    log = (CASES / "route.log").read_text()
    assert fm.route_violations((CASES / "route_drc.rpt").read_text(), log) == 2
    with pytest.raises(MeasureError):
        fm.route_violations("", log)
    with pytest.raises(MeasureError):
        fm.route_violations((CASES / "route_drc.rpt").read_text(),
                            "[INFO DRT-0199]   Number of violations = 0.\n")


# missing outputs

@pytest.mark.parametrize("missing", [
    "reports/asap7/licspine_ctrl/base/6_corners.rpt",
    "reports/asap7/licspine_ctrl/base/5_route_drc.rpt",
    "logs/asap7/licspine_ctrl/base/5_2_route.log",
])
def test_missing_output_fails(tmp_path, missing):
    run = make_run(tmp_path)
    (run / missing).unlink()
    with pytest.raises(MeasureError):
        fm.flow_figures(run)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        fm.flow_figures(tmp_path)
