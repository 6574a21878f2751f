"""Verilator lint of the control logic with every warning on."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def lint(root):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    sources = sorted(str(path) for path in (Path(root) / "rtl").glob("*.sv"))
    assert sources, "no rtl/*.sv"
    return subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "licspine_ctrl"] + sources,
                          capture_output=True, text=True)


def test_lint_is_clean():
    run = lint(ROOT)
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr

