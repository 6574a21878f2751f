"""Reset check of the control logic: unknown output bits of licspine_ctrl after presetn."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path("tests/logic/reset_tb.sv")
RESULT = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class ResetCheckError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetCheckError("%s is not installed" % name)
    return path


def reset_unknowns(workdir, root=ROOT) -> int:
    """Build and run the reset bench on root's rtl/ in workdir, and return how many
    output bits were x or z. Raises when Icarus fails or prints no figure."""
    root = Path(root)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = sorted((root / "rtl").glob("*.sv"))
    if not any(path.name == "licspine_ctrl.sv" for path in sources):
        raise ResetCheckError("no rtl/licspine_ctrl.sv under %s" % root)
    bench = root / BENCH
    if not bench.is_file():
        raise ResetCheckError("missing %s" % bench)

    image = workdir / "reset_tb.vvp"
    build = subprocess.run(
        [_tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image)]
        + [str(path) for path in sources] + [str(bench)],
        capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetCheckError("iverilog failed:\n%s" % build.stderr)

    run = subprocess.run([_tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, cwd=workdir)
    (workdir / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetCheckError("vvp failed (%d):\n%s" % (run.returncode, run.stderr))
    found = RESULT.findall(run.stdout)
    if len(found) != 1:
        raise ResetCheckError("the reset bench printed %d reset_unknowns lines" % len(found))
    return int(found[0])
