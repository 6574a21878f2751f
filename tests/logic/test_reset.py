"""Reset check of licspine_ctrl, with a planted unknown and broken inputs."""
import shutil
import subprocess
from pathlib import Path

import pytest

from licspine.reset_check import ROOT, ResetCheckError, reset_unknowns

FAULT = ROOT / "tests" / "faults" / "ctrl_rst_unreset.patch"


def copy_design(target):
    for folder in ("rtl", "tests/logic", "tests/faults"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def test_no_unknown_after_reset(tmp_path):
    count = reset_unknowns(tmp_path)
    print("reset_unknowns = %d" % count)
    assert count == 0


def test_planted_unknown_is_counted(tmp_path):
    root = copy_design(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True)
    assert reset_unknowns(tmp_path / "run", root=root) == 1


def test_missing_rtl_fails(tmp_path):
    root = copy_design(tmp_path / "copy")
    (root / "rtl" / "licspine_ctrl.sv").unlink()
    with pytest.raises(ResetCheckError):
        reset_unknowns(tmp_path / "run", root=root)


def test_broken_rtl_fails(tmp_path):
    root = copy_design(tmp_path / "copy")
    top = root / "rtl" / "licspine_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", ""))
    with pytest.raises(ResetCheckError):
        reset_unknowns(tmp_path / "run", root=root)


def test_bench_without_figure_fails(tmp_path):
    root = copy_design(tmp_path / "copy")
    bench = root / "tests" / "logic" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("reset_unknowns = %0d", unknowns);', ""))
    with pytest.raises(ResetCheckError):
        reset_unknowns(tmp_path / "run", root=root)


def test_bench_that_never_ends_fails(tmp_path):
    root = copy_design(tmp_path / "copy")
    bench = root / "tests" / "logic" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace("    $finish;\n", ""))
    with pytest.raises(ResetCheckError):
        reset_unknowns(tmp_path / "run", root=root)
