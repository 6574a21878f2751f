"""Directed Icarus cases of the control logic: registers, band search, lock and flags."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path("tests/rtl/ctrl_tb.sv")
FAULT = ROOT / "tests" / "faults" / "ctrl_search_inverted.patch"


class BenchError(RuntimeError):
    pass


def run_bench(root, workdir):
    """Names of the failed checks, and the bench's printed lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s is not installed" % tool)
    root, workdir = Path(root), Path(workdir)
    sources = sorted(str(path) for path in (root / "rtl").glob("*.sv"))
    image = workdir / "ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(image)]
                           + sources + [str(root / BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n%s" % build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=workdir)
    (workdir / "ctrl_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed (%d):\n%s" % (run.returncode, run.stdout[-2000:]))
    checks = re.findall(r"^check (.+): (ok|FAIL)$", run.stdout, re.MULTILINE)
    total = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    if len(total) != 1 or not checks:
        raise BenchError("the bench did not finish its checks")
    failed = [name for name, verdict in checks if verdict == "FAIL"]
    if int(total[0]) != len(failed):
        raise BenchError("failure count %s does not match %d failed checks" % (total[0], len(failed)))
    return failed, run.stdout


def test_directed_cases(tmp_path):
    failed, log = run_bench(ROOT, tmp_path)
    print(log)
    assert failed == []


def test_inverted_search_is_caught(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "tests", root / "tests")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True)
    failed, _ = run_bench(root, tmp_path)
    assert "band 8 picked at N = 16" in failed
    assert "fast ring ends on a low band" in failed


def test_broken_bench_fails(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "tests" / "rtl").mkdir(parents=True)
    text = (ROOT / BENCH).read_text().replace('$display("failures = %0d", failures);', "")
    (root / BENCH).write_text(text)
    with pytest.raises(BenchError):
        run_bench(root, tmp_path)
