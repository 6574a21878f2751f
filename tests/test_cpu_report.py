import os
import sys
from pathlib import Path

import functools

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_report  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


def write(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_by_bench_and_corner(tmp_path):
    write(tmp_path, "ring", "tt", "range_low_ghz = 2.5\nbench_cpu_minutes = 1.90\n")
    write(tmp_path, "ring", "ss", "bench_cpu_minutes = 2.50\n")
    write(tmp_path, "loop", "tt", "locked = 1\n")
    table = cpu_report.collect(tmp_path)
    assert table["ring"] == {"tt": 1.9, "ss": 2.5}
    assert table["loop"] == {"tt": None}
    text = cpu_report.report(table)
    assert "not printed" in text
    assert "4.4 CPU minutes" in text


def test_other_figures_are_not_taken(tmp_path):
    write(tmp_path, "loop", "tt", "fast_cpu_minutes = 9.0\nbench_cpu_minutes = 45.0\n")
    assert cpu_report.collect(tmp_path)["loop"]["tt"] == 45.0


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        cpu_report.bench_minutes("bench_cpu_minutes = lots\n")


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError):
        cpu_report.bench_minutes("bench_cpu_minutes = 1\nbench_cpu_minutes = 2\n")


def test_fault_reruns_apart(tmp_path):
    write(tmp_path, "model", "tt", "bench_cpu_minutes = 9.0\n")
    write(tmp_path / "faults" / "filter_cap_low" / "run", "model", "ss", "bench_cpu_minutes = 8.0\n")
    write(tmp_path / "faults" / "filter_cap_low" / "run", "model", "tt", "bench_cpu_minutes = 7.5\n")
    write(tmp_path / "faults" / "ctrl_rst_unreset" / "run", "logic", "tt", "bench_cpu_minutes = 0.1\n")
    assert cpu_report.collect(tmp_path)["model"] == {"tt": 9.0}
    faults = cpu_report.collect_faults(tmp_path)
    assert faults["filter_cap_low"]["model"] == {"ss": 8.0, "tt": 7.5}
    assert "15.5 CPU minutes" in cpu_report.report(faults["filter_cap_low"])
    assert faults["ctrl_rst_unreset"]["logic"] == {"tt": 0.1}


def test_times_known_answer():
    text = "0m1.50s 0m0.50s\n312m30.00s 7m30.00s\n"
    assert cpu_report.times_minutes(text) == approx(320.0)


@pytest.mark.parametrize("text", ["", "0m1.50s 0m0.50s\n", "0m1s 0m1s\n5 minutes 2m0s\n",
                                  "0m1s 0m1s\n1m0s\n"])
def test_times_garbled_fails(text):
    with pytest.raises(ValueError):
        cpu_report.times_minutes(text)


def test_main_prints_whole_run(tmp_path, capsys):
    write(tmp_path, "ring", "tt", "bench_cpu_minutes = 1.0\n")
    (tmp_path / "times.txt").write_text("0m0.1s 0m0.1s\n60m0.00s 0m0.00s\n")
    assert cpu_report.main([str(tmp_path), "--times", str(tmp_path / "times.txt"),
                            "--wall-seconds", "1800"]) == 0
    assert "whole run: 60.0 CPU minutes in 30.0 minutes of wall time" in capsys.readouterr().out


def command(root, bench, corner, start, end):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && true\n")
    (folder / "command.log").write_text("bench_cpu_minutes = 1.0\n")
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_wall_spans_first_start_to_last_end(tmp_path):
    # corners run one after another, listed out of time order
    command(tmp_path, "ring", "ff", 1300.0, 1450.0)
    command(tmp_path, "ring", "tt", 1000.0, 1150.0)
    command(tmp_path, "ring", "ss", 1150.0, 1300.0)
    assert cpu_report.wall_seconds(tmp_path) == approx(450.0)


def test_wall_takes_the_latest_end_not_the_last_start(tmp_path):
    command(tmp_path, "loop", "tt", 1000.0, 1900.0)
    command(tmp_path, "loop", "ss", 1100.0, 1200.0)
    assert cpu_report.wall_seconds(tmp_path) == approx(900.0)


def test_wall_without_command_file_fails(tmp_path):
    command(tmp_path, "ring", "tt", 1000.0, 1100.0)
    write(tmp_path, "ring", "ss", "bench_cpu_minutes = 1.0\n")
    with pytest.raises(ValueError):
        cpu_report.wall_seconds(tmp_path)


def test_wall_of_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_report.wall_seconds(tmp_path)


def test_main_prints_fault_wall(tmp_path, capsys):
    write(tmp_path, "ring", "tt", "bench_cpu_minutes = 1.0\n")
    command(tmp_path / "faults" / "ring_band3_weight" / "run", "ring", "tt", 100.0, 220.0)
    command(tmp_path / "faults" / "ring_band3_weight" / "run", "ring", "ss", 220.0, 400.0)
    assert cpu_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "fault ring_band3_weight" in out
    assert "wall time of its reruns: 5.0 minutes" in out
