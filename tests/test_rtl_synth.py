"""Synthesis of the control logic with Yosys: no error and no latch."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LATCH = re.compile(r"Latch inferred|\$_DLATCH|\$dlatch", re.IGNORECASE)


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


def test_synthesis_has_no_latch(tmp_path):
    log = synthesise(ROOT, tmp_path)
    assert latches(log) == []


def test_planted_latch_is_found(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    (root / "rtl" / "latch_probe.sv").write_text(
        "module latch_probe(input logic g, d, output logic q);\n"
        "  always_latch if (g) q = d;\n"
        "endmodule\n")
    top = root / "rtl" / "licspine_ctrl.sv"
    text = top.read_text()
    text = text.replace("  assign lock  = lock_seq && !lost;",
                        "  logic probe;\n  latch_probe probe_latch (.g(early), .d(wide), .q(probe));\n"
                        "  assign lock  = lock_seq && !lost && !probe;")
    top.write_text(text)
    assert latches(synthesise(root, tmp_path))


def test_broken_rtl_fails(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    top = root / "rtl" / "licspine_ctrl.sv"
    top.write_text(top.read_text().replace("endmodule", ""))
    with pytest.raises(SynthError):
        synthesise(root, tmp_path)
