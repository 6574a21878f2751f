"""Corner set-up and ngspice runs for the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

DONE = "licspine_done"
ABORTS = ("timestep too small", "run simulation(s) aborted", "simulation(s) aborted",
          "doanalyses:", "fatal error", "error:", "error on line",
          "no such vector", "is not a known", "unknown subckt", "could not find")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    ind_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    workdir: Path
    seed: int = 1

    @classmethod
    def from_env(cls):
        """Read the corner that signoff hands to a command bench."""
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not env.get(k)]
        if missing:
            raise SimError("not run by signoff: %s unset (use 'signoff sim')" % ", ".join(missing))
        header = Path(env["SIGNOFF_HEADER"])
        netlist = Path(env["SIGNOFF_NETLIST"])
        for p in (header, netlist):
            if not p.is_file():
                raise SimError("missing %s" % p)
        seed = env.get("SIGNOFF_SEED") or "1"
        return cls(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS", "tt"),
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                   res_scale=float(env.get("SIGNOFF_RES_SCALE", 1)),
                   cap_scale=float(env.get("SIGNOFF_CAP_SCALE", 1)),
                   ind_scale=float(env.get("SIGNOFF_IND_SCALE", 1)),
                   wire_scale=float(env.get("SIGNOFF_WIRE_SCALE", 1)),
                   header=header, netlist=netlist, workdir=Path(env["SIGNOFF_DIR"]),
                   seed=int(seed))

    def preamble(self, seed=None, mismatch=False, extra=()):
        """Header, cells and upper levels for one deck; the header's seed is replaced by ours."""
        seed = self.seed if seed is None else seed
        text = self.header.read_text()
        text = re.sub(r"(?im)^\.option\s+seed\s*=\s*\S+\s*$", "", text)
        cells = self.netlist.read_text()
        lines = [text.rstrip(), ".option seed=%d" % seed,
                 ".param mismatch=%d" % (1 if mismatch else 0), cells.rstrip()]
        for name in extra:
            lines.append(".include %s" % (ROOT / "circuits" / (name + ".sp")))
        return "\n".join(lines) + "\n"


@dataclass
class Result:
    values: dict = field(default_factory=dict)
    log: Path = None
    text: str = ""
    cpu: float = 0.0

    def get(self, name):
        if name not in self.values:
            raise SimError("%s: no value for '%s'" % (self.log, name))
        return self.values[name]


def run(deck, name, workdir, started=None):
    """Run one deck in batch mode. The deck's .control block must end with 'echo licspine_done'.

    The CPU time of this ngspice process alone is kept in the result, or in the SimError
    of a failed run, so runs made side by side from threads each report their own.
    started, if given, is called with the process once it runs, so that the caller
    can stop it.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise SimError("missing %s" % OSDI)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n" % OSDI)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    with open(log, "w") as handle:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
        if started is not None:
            started(proc)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log_cpu(workdir, name, cpu)
    try:
        result = parse(log.read_text(errors="replace"), log, proc.returncode)
    except SimError as err:
        # a failed run's CPU still counts towards the bench's
        err.cpu = cpu
        raise
    result.cpu = cpu
    return result


def log_cpu(workdir, name, cpu):
    """One line a deck in deck_cpu.tsv of the bench's run folder, where signoff set one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    try:
        where = Path(workdir).resolve().relative_to(Path(folder).resolve())
    except ValueError:
        where = Path(workdir)
    with open(Path(folder) / "deck_cpu.tsv", "a") as handle:
        handle.write("%s\t%s\t%.2f\n" % (where, name, cpu))


def parse(text, log=None, returncode=0):
    """Values printed as 'name = number'; any abort, error or missing end marker fails."""
    lower = text.lower()
    if returncode != 0:
        raise SimError("%s: ngspice exit %d" % (log, returncode))
    for word in ABORTS:
        if word in lower:
            line = next(l for l in text.splitlines() if word in l.lower())
            raise SimError("%s: %s" % (log, line.strip()))
    if DONE not in text:
        raise SimError("%s: run did not reach its end" % log)
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return Result(values=values, log=log, text=text)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors, as (time, v1, v2, ...)."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimError("missing waveform %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimError("%s: expected %d columns, found %s" % (path, 2 * columns, data.shape))
    out = [data[:, 0]] + [data[:, 2 * i + 1] for i in range(columns)]
    return out


NODE_IC = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_node_voltages(path):
    """Node voltages that ngspice's wrnodev wrote, as {node: volts}."""
    path = Path(path)
    if not path.is_file():
        raise SimError("missing node voltages %s" % path)
    values = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        m = NODE_IC.match(line)
        if not m:
            raise SimError("%s: unreadable line %r" % (path, line))
        try:
            value = float(m.group(2))
        except ValueError:
            raise SimError("%s: no number in %r" % (path, line))
        if value != value or abs(value) > 1e3:
            raise SimError("%s: %s = %r" % (path, m.group(1), value))
        values[m.group(1).lower()] = value
    if not values:
        raise SimError("%s holds no node voltage" % path)
    return values


def children_cpu_minutes():
    """CPU minutes of every simulation this process has run and waited for."""
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def read_noise_raw(path):
    """Spectra of an ASCII raw file that ngspice wrote from a noise1 plot with
    `set sqrnoise` and a summary point count, so that every noise source is a vector.

    Returns the frequency grid, every device's whole output noise and its flicker part,
    and the input-referred spectrum where the file has one, in V^2/Hz:
    (frequency, {device: (total, flicker)}, inoise or None).
    """
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimError("missing noise spectra %s" % path)
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in lines if l.startswith("Flags:")).split(":")[1].strip()
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimError("%s: not an ASCII raw file" % path)
    if flags != "real":
        raise SimError("%s: expected real values, found %r" % (path, flags))
    names = []
    for line in lines[first:first + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise SimError("%s: unreadable variable line %r" % (path, line))
        names.append(parts[1].lower())
    numbers = []
    for line in lines[start:]:
        parts = line.split()
        if not parts:
            continue
        try:
            numbers.append(float(parts[-1]))
        except ValueError:
            raise SimError("%s: unreadable value line %r" % (path, line))
    if len(numbers) != count * points or points < 2:
        raise SimError("%s: %d values for %d vectors of %d points" % (path, len(numbers), count, points))
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimError("%s: a value is not a finite number" % path)
    if names[0] != "frequency":
        raise SimError("%s: the first vector is %r, not frequency" % (path, names[0]))
    columns = {name: k for k, name in enumerate(names)}
    devices = {}
    for name, k in columns.items():
        if not name.startswith("onoise_") or name + "_1overf" not in columns:
            continue
        total = table[:, k]
        flicker = table[:, columns[name + "_1overf"]]
        devices[name[len("onoise_"):]] = (total, flicker)
    if not devices:
        raise SimError("%s holds no device's noise (summary points not set?)" % path)
    inoise = table[:, columns["inoise_spectrum"]] if "inoise_spectrum" in columns else None
    return table[:, 0], devices, inoise
