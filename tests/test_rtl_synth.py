"""Synthesis of the control logic with Yosys: no error, no latch or loop, every flop reset."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# read_slang turns an incomplete always_comb into a loop rather than a latch cell
LATCH = re.compile(r"Latch inferred|\$_DLATCH|\$dlatch|Breaking loop|\$abcloop", re.IGNORECASE)
FLOP = re.compile(r"\$_[A-Z]*DFF[A-Z]*_[A-Z0-9]+_")
# flops with an asynchronous reset or set, with or without an enable
RESET_FLOP = re.compile(r"\$_DFFE?_[PN]{2}[01][PN]?_")
FAULTS = ROOT / "tests" / "faults"


class SynthError(RuntimeError):
    pass


def synthesise(root, workdir):
    """Log of synth -top licspine_ctrl over root's rtl/*.sv; raises on any failure."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not installed")
    sources = sorted(str(path) for path in (Path(root) / "rtl").glob("*.sv"))
    if not sources:
        raise SynthError("no rtl/*.sv under %s" % root)
    script = "read_slang %s; synth -top licspine_ctrl; stat" % " ".join(sources)
    run = subprocess.run([yosys, "-p", script], capture_output=True, text=True, cwd=workdir)
    log = run.stdout + run.stderr
    (Path(workdir) / "yosys.log").write_text(log)
    if run.returncode != 0 or "ERROR" in log:
        raise SynthError("yosys failed:\n%s" % log[-2000:])
    if "=== licspine_ctrl ===" not in log:
        raise SynthError("yosys printed no statistics for licspine_ctrl")
    return log


def latches(log):
    return LATCH.findall(log)


def flops_without_reset(log):
    return sorted({cell for cell in FLOP.findall(log) if not RESET_FLOP.fullmatch(cell)})


def planted_copy(root, patch):
    shutil.copytree(ROOT / "rtl", root / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=root, check=True)
    return root


def test_synthesis_has_no_latch(tmp_path):
    log = synthesise(ROOT, tmp_path)
    assert latches(log) == []
    assert flops_without_reset(log) == []
    assert "$_DFF_PN0_" in log


def test_planted_latch_is_found(tmp_path):
    root = planted_copy(tmp_path / "copy", "ctrl_enable_latch.patch")
    assert latches(synthesise(root, tmp_path))


def test_planted_flop_without_reset_is_found(tmp_path):
    root = planted_copy(tmp_path / "copy", "ctrl_rst_unreset.patch")
    assert flops_without_reset(synthesise(root, tmp_path))


def test_broken_rtl_fails(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    top = root / "rtl" / "licspine_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", ""))
    with pytest.raises(SynthError):
        synthesise(root, tmp_path)
