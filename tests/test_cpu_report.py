import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_report  # noqa: E402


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
