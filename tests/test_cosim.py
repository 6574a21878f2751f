import json
import math
from pathlib import Path

import pytest

from licspine import cosim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "logic" / "fixture"
PLAN = ROOT / "tests" / "cases" / "model_plan_tt.json"
TREF = cosim.TREF


@pytest.fixture
def fixture_rtl(monkeypatch):
    monkeypatch.setenv("LICSPINE_RTL", str(FIXTURE))


# lock delay

def test_lock_delay_first_rise_after_start():
    rises = [0.5e-6, 1.4e-6, 2.0e-6]
    assert cosim.lock_delay(1.0e-6, rises, 4e-6) == pytest.approx(0.4e-6)
    assert cosim.lock_delay(0.2e-6, rises, 4e-6) == pytest.approx(0.3e-6)


def test_lock_delay_past_limit_or_missing_is_inf():
    assert cosim.lock_delay(1e-6, [1.5e-6], 0.4e-6) == math.inf
    assert cosim.lock_delay(1e-6, [0.5e-6], 4e-6) == math.inf
    assert cosim.lock_delay(1e-6, [], 4e-6) == math.inf


def test_lock_delay_needs_a_start():
    with pytest.raises(cosim.CosimError):
        cosim.lock_delay(None, [1e-6], 4e-6)


# results file

def write_results(path, body):
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_results_pass_and_fail(tmp_path):
    path = write_results(tmp_path / "results.xml",
                         '<testcase name="ratio_12"/>'
                         '<testcase name="late_release"><failure message="no lock&#10;assert x"/></testcase>'
                         '<testcase name="ratio_13"><error message="boom"/></testcase>')
    assert cosim.read_results(path) == [("ratio_12", True, ""), ("late_release", False, "no lock"),
                                        ("ratio_13", False, "boom")]


def test_results_missing_empty_or_garbled_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_results(tmp_path / "none.xml")
    with pytest.raises(cosim.CosimError):
        cosim.read_results(write_results(tmp_path / "empty.xml", ""))
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        cosim.read_results(garbled)


# measurements through Icarus on the fixture

def test_cold_lock_from_the_lock_edge(fixture_rtl, tmp_path):
    delay = cosim.cold_lock(PLAN, 16, 0.0, tmp_path)
    assert 99 * TREF < delay <= 101 * TREF


def test_cold_lock_phases_move_the_start(fixture_rtl, tmp_path):
    delays = [cosim.cold_lock(PLAN, 14, phase, tmp_path) for phase in (0.0, 0.5)]
    assert all(99 * TREF < delay <= 101 * TREF for delay in delays)
    assert delays[0] != delays[1]


def test_relock_counts_reference_cycles(fixture_rtl, tmp_path):
    assert 19 < cosim.relock(PLAN, 16, 0.0, tmp_path) <= 21


def test_no_lock_gives_inf(fixture_rtl, tmp_path):
    assert cosim.cold_lock(PLAN, 13, 0.0, tmp_path) == math.inf
    assert cosim.relock(PLAN, 13, 0.0, tmp_path) == math.inf


def test_garbled_params_raise(fixture_rtl, tmp_path):
    values = json.loads(PLAN.read_text())
    del values["cap"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(values))
    with pytest.raises(cosim.CosimError):
        cosim.cold_lock(broken, 16, 0.0, tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.cold_lock(tmp_path / "none.json", 16, 0.0, tmp_path)


def test_crashed_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("LICSPINE_RTL", str(FIXTURE.with_name("fixture_fatal")))
    with pytest.raises(cosim.CosimError):
        cosim.cold_lock(PLAN, 16, 0.0, tmp_path)


def test_broken_rtl_raises(monkeypatch, tmp_path):
    source = tmp_path / "rtl"
    source.mkdir()
    (source / "licspine_ctrl.sv").write_text("module licspine_ctrl(input logic a;\nendmodule\n")
    monkeypatch.setenv("LICSPINE_RTL", str(source))
    with pytest.raises(cosim.CosimError):
        cosim.cold_lock(PLAN, 16, 0.0, tmp_path / "work")


def test_lock_times_match_the_separate_runs(fixture_rtl, tmp_path):
    for ratio in (16, 14):
        cold, relock = cosim.lock_times(PLAN, ratio, 0.5, tmp_path)
        assert cold == cosim.cold_lock(PLAN, ratio, 0.5, tmp_path)
        assert relock == cosim.relock(PLAN, ratio, 0.5, tmp_path)
        assert 99 * TREF < cold <= 101 * TREF
        assert 19 < relock <= 21


def test_lock_times_without_lock_are_inf(fixture_rtl, tmp_path):
    assert cosim.lock_times(PLAN, 13, 0.0, tmp_path) == (math.inf, math.inf)


def test_lock_times_garbled_params_raise(fixture_rtl, tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.lock_times(tmp_path / "none.json", 16, 0.0, tmp_path)
