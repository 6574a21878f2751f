"""The control logic in Icarus with the edge-by-edge model as its analog loop, through cocotb."""

import dataclasses
import heapq
import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from licspine import model

ROOT = Path(__file__).resolve().parent.parent
TREF = 3.2e-9
PCLK = 10e-9
RELEASE = 40e-12
SAMPLERS = 1.6e-9
FS = 1e-15

CTRL, RATIO, BAND, TRIM, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10
ENABLE, STANDBY, RECAL, AUTO_TRIM, MANUAL_BAND = 1, 2, 4, 8, 16
LOCK, LOL, LOR, CAL_FAIL, RATIO_ERR = 1, 2, 4, 8, 16

COLD_LIMIT = 1250
STANDBY_CYCLES = 313
RELOCK_LIMIT = 200

TOP = "licspine_ctrl"
LOGIC_PARAMS = ROOT / "tests" / "cases" / "model_tt_0p70v_25c.json"
CASES_MODULE = "cases"
CASES_DIR = ROOT / "tests" / "logic"


class CosimError(RuntimeError):
    pass


class UnknownOutput(AssertionError):
    pass


def rtl_sources():
    # tests point LICSPINE_RTL at a fixture in place of rtl/
    override = os.environ.get("LICSPINE_RTL")
    sources = sorted(Path(override).glob("*.sv")) if override else sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError(f"no RTL sources in {override or ROOT / 'rtl'}")
    return sources


# time helpers

def now():
    return get_sim_time("fs") * FS


async def until(time):
    steps = round((time - now()) / FS)
    if steps > 0:
        await Timer(steps, "fs")


def to_fs(seconds):
    return round(seconds / FS)


# APB

class Apb:
    def __init__(self, dut):
        self.dut = dut

    async def start(self, offset):
        dut = self.dut
        for name in ("psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.pclk.value = 0
        dut.presetn.value = 0
        cocotb.start_soon(self.clock(offset))
        for _ in range(3):
            await self.edge()
        dut.presetn.value = 1
        await self.edge()

    async def clock(self, offset):
        if to_fs(offset) > 0:
            await Timer(to_fs(offset), "fs")
        half = to_fs(PCLK / 2)
        while True:
            self.dut.pclk.value = 1
            await Timer(half, "fs")
            self.dut.pclk.value = 0
            await Timer(half, "fs")

    async def edge(self):
        await RisingEdge(self.dut.pclk)
        await FallingEdge(self.dut.pclk)

    async def transfer(self, address, data=None):
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await self.edge()
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        done = now()
        value = dut.prdata.value.to_unsigned() if data is None else None
        error = int(dut.pslverr.value)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return done, value, error

    async def write(self, address, data):
        done, _, error = await self.transfer(address, data)
        return done, error

    async def read(self, address):
        _, value, error = await self.transfer(address)
        return value, error


# analog loop

class Analog:
    """Plays the model's loop one reference slot at a time against the RTL."""

    def __init__(self, dut, loop, params, start):
        self.dut = dut
        self.loop = loop
        self.params = params
        self.start = start
        self.reference = True
        self.stop_high = False
        self.div_running = True
        self.release = RELEASE
        self.slots = []
        self.events = []
        self.order = 0
        self.rst = False
        self.failure = None
        self.trace = open_trace()

    def push(self, time, action, value=None):
        self.order += 1
        heapq.heappush(self.events, (to_fs(time), self.order, action, value))

    def read(self):
        dut = self.dut
        values = {}
        names = ("en", "rst", "injen", "track", "preset", "lock", "lol", "lor", "band", "trim", "nsel")
        unknown = [name for name in names if not set(str(getattr(dut, name).value)) <= {"0", "1"}]
        if unknown:
            raise UnknownOutput(f"logic outputs unknown: {', '.join(unknown)}")
        for name in names[:8]:
            values[name] = str(getattr(dut, name).value) == "1"
        values["band"] = dut.band.value.to_unsigned()
        values["trim"] = dut.trim.value.to_signed()
        values["nsel"] = dut.nsel.value.to_unsigned()
        return values

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        for name in ("early", "wide", "bound"):
            getattr(dut, name).value = 0
        index = 0
        try:
            while True:
                edge = self.start + index * TREF
                if self.reference and not self.stop_high and str(dut.ref_clk.value) == "1":
                    self.push(edge - TREF / 2, "ref_clk", 0)
                await self.drain(edge)
                await until(edge)
                reference = self.reference
                if reference and self.buffer_on():
                    dut.ref_clk.value = 1
                    if not self.stop_high:
                        self.push(edge + TREF / 2, "ref_clk", 0)
                else:
                    reference = False

                # logic settles on its own edge before the slot is stepped
                await until(edge + FS)
                outputs = self.read()
                release = None
                if self.rst and not outputs["rst"]:
                    release = self.release
                controls = model.Controls(ratio=outputs["nsel"] + 12, band=outputs["band"], trim=outputs["trim"],
                                          en=outputs["en"], rst=self.rst or outputs["rst"], release=release,
                                          injen=outputs["injen"], track=outputs["track"], preset=outputs["preset"],
                                          ref=reference)
                self.rst = outputs["rst"]
                slot = self.loop.step(controls)
                self.check_slot(slot)
                self.slots.append({"index": index, "time": edge, "controls": controls, "slot": slot, "outputs": outputs})
                if self.trace:
                    self.trace.write(trace_line(index, controls, slot, outputs))

                # divider and sampler edges of this slot
                rises = slot.div_rises if self.div_running else []
                high = 0.5 * controls.ratio / slot.frequency if slot.frequency > 0 else TREF / 2
                for number, rise in enumerate(rises):
                    rise_time = max(edge + rise, edge + 2 * FS)
                    following = rises[number + 1] - rise if number + 1 < len(rises) else high * 2
                    self.push(rise_time, "div_clk", 1)
                    self.push(rise_time + min(high, following / 2), "div_clk", 0)
                self.push(edge + SAMPLERS, "samplers", (slot.early, slot.wide))
                if slot.bound:
                    bound_time = edge + rises[0] + FS if rises else edge + self.params.bound_delay
                    self.push(bound_time, "bound", 1)
                elif rises:
                    self.push(edge + rises[0] + FS, "bound", 0)
                index += 1
        except UnknownOutput as error:
            self.failure = UnknownOutput(f"slot {index}: {error}")
        except Exception as error:
            self.failure = CosimError(f"analog loop stopped: {type(error).__name__}: {error}")
            crashes = os.environ.get("COSIM_CRASHES")
            if crashes:
                with open(crashes, "a") as handle:
                    handle.write(f"slot {index}: {error}\n")
            raise

    def buffer_on(self):
        return bool(int(self.dut.en.value))

    def check_slot(self, slot):
        if any(not 0 <= rise < TREF for rise in slot.div_rises):
            raise CosimError(f"model gave div edges outside the slot: {slot.div_rises}")
        if list(slot.div_rises) != sorted(slot.div_rises):
            raise CosimError(f"model gave unordered div edges: {slot.div_rises}")

    async def drain(self, limit):
        while self.events and self.events[0][0] < to_fs(limit):
            time, _, action, value = heapq.heappop(self.events)
            await until(time * FS)
            if action == "samplers":
                self.dut.early.value = int(value[0])
                self.dut.wide.value = int(value[1])
            else:
                getattr(self.dut, action).value = value


TRACE_COLUMNS = ("slot", "ratio", "band", "trim", "en", "rst", "release_ps", "injen", "track", "preset", "ref",
                 "div_rises_ps", "error_ps", "early", "wide", "bound", "vctrl", "ghz", "lost", "lock", "lor")
traces = 0


def open_trace():
    """A slot-by-slot CSV for each case when COSIM_TRACE names a folder."""
    global traces
    folder = os.environ.get("COSIM_TRACE")
    if not folder:
        return None
    traces += 1
    handle = open(Path(folder) / f"trace_{traces:02d}.csv", "w", buffering=1)
    handle.write(",".join(TRACE_COLUMNS) + "\n")
    return handle


def trace_line(index, controls, slot, outputs):
    release = "" if controls.release is None else f"{controls.release * 1e12:.1f}"
    rises = " ".join(f"{rise * 1e12:.1f}" for rise in slot.div_rises)
    values = (index, controls.ratio, controls.band, controls.trim, int(controls.en), int(controls.rst), release,
              int(controls.injen), int(controls.track), int(controls.preset), int(controls.ref), rises,
              f"{slot.error * 1e12:.2f}", int(slot.early), int(slot.wide), int(slot.bound), f"{slot.vctrl:.4f}",
              f"{slot.frequency / 1e9:.4f}", int(slot.lost), int(outputs["lock"]), int(outputs["lor"]))
    return ",".join(str(value) for value in values) + "\n"


class Bench:
    """One case: reset, clocks, the analog loop and the lock output's edges."""

    def __init__(self, dut, params, ratio=16, phase=0.0, vctrl=None, band=8, trim=0, pump=1.0):
        self.dut = dut
        self.params = params
        # phase is a share of the reference period: the ring's first edge and pclk both move by it
        loop = model.Loop(params, ratio=ratio, band=band, vctrl=vctrl, trim=trim, phase=phase * TREF, pump=pump)
        self.apb = Apb(dut)
        self.phase = phase
        self.analog = None
        self.loop = loop
        self.lock_rises = []
        self.lock_falls = []
        self.flag_rises = {"lor": [], "lol": []}

    async def start(self):
        for name in ("ref_clk", "div_clk", "early", "wide", "bound"):
            getattr(self.dut, name).value = 0
        await self.apb.start(self.phase * TREF)
        # reference edges sit on a fixed grid, so the phase moves pclk and the writes against them
        self.analog = Analog(self.dut, self.loop, self.params, (math.floor(now() / TREF) + 2) * TREF)
        self.task = cocotb.start_soon(self.analog.run())
        cocotb.start_soon(self.watch("lock"))
        cocotb.start_soon(self.watch("lor"))
        cocotb.start_soon(self.watch("lol"))
        return self

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            high = str(signal.value) == "1"
            if name == "lock":
                (self.lock_rises if high else self.lock_falls).append(now())
            elif high:
                self.flag_rises[name].append(now())

    def healthy(self):
        # unknown logic outputs fail the case, anything else in the loop is a crash
        if self.analog.failure:
            raise self.analog.failure

    async def cycles(self, count):
        await until(now() + count * TREF)
        self.healthy()

    async def cycles_until(self, condition, limit):
        for cycle in range(limit):
            if condition():
                return cycle
            await self.cycles(1)
        return None

    async def write(self, address, data):
        done, error = await self.apb.write(address, data)
        self.healthy()
        return done, error

    async def read(self, address):
        value, error = await self.apb.read(address)
        return value

    def lock(self):
        return str(self.dut.lock.value) == "1"

    def lost_slots(self, since=0.0):
        return [entry["index"] for entry in self.analog.slots if entry["time"] >= since and entry["slot"].lost]

    def last_slot(self):
        return self.analog.slots[-1]


def lock_delay(start, rises, limit):
    """Time from start to the first rise of lock at or after it, inf past limit or without one."""
    if start is None or not math.isfinite(start):
        raise CosimError("no start time for the lock measurement")
    later = [rise for rise in rises if rise >= start]
    if not later or later[0] - start > limit:
        return math.inf
    return later[0] - start


def derived_params(params, **changes):
    # a new Params, so its own checks run on the changed fields
    return dataclasses.replace(params, **changes)


# measurements for the model bench

async def lock_measurement(dut):
    settings = json.loads(os.environ["COSIM_SETTINGS"])
    params = model.Params.from_json(settings["params"])
    bench = await Bench(dut, params, ratio=settings["ratio"], phase=settings["phase"]).start()
    record = {"kind": settings["kind"]}
    await bench.write(RATIO, settings["ratio"])
    record["enable"], _ = await bench.write(CTRL, ENABLE | AUTO_TRIM)
    await bench.cycles_until(bench.lock, COLD_LIMIT)
    if settings["kind"] == "relock" and bench.lock():
        await bench.cycles(16)
        await bench.write(CTRL, ENABLE | AUTO_TRIM | STANDBY)
        await bench.cycles(STANDBY_CYCLES)
        record["wake"], _ = await bench.write(CTRL, ENABLE | AUTO_TRIM)
        await bench.cycles_until(bench.lock, RELOCK_LIMIT)
    record["lock_rises"] = bench.lock_rises
    record["lost"] = len(bench.lost_slots())
    Path(settings["result"]).write_text(json.dumps(record))


# cocotb collects it only when a measurement asks for it
if os.environ.get("COSIM_SETTINGS"):
    lock_measurement = cocotb.test()(lock_measurement)


# runner

def build(workdir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build_dir = Path(workdir) / "build"
    log = Path(workdir) / "build.log"
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=("1ps", "1fs"), log_file=log)
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise CosimError(f"Icarus build failed, see {log}") from error
    return runner, build_dir


def simulate(workdir, module, name, environment=None, testcase=None):
    runner, build_dir = build(workdir)
    test_dir = Path(workdir) / name
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(CASES_DIR), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = dict(environment or {})
    for key in ("COSIM_TRACE",):
        if key in os.environ:
            env[key] = os.environ[key]
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=test_dir,
                    results_xml=str(results), extra_env=env, testcase=testcase,
                    log_file=test_dir / "sim.log")
    except (subprocess.CalledProcessError, RuntimeError, SystemExit) as error:
        raise CosimError(f"simulator failed in {test_dir}, see sim.log") from error
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved
    return read_results(results)


def read_results(path):
    """Each testcase of a cocotb results file as (name, passed, message)."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"no results file {path}: the simulation ended abnormally")
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        problems = case.findall("failure") + case.findall("error")
        message = "; ".join((problem.get("message") or problem.text or "failed").strip().splitlines()[0]
                            for problem in problems)
        cases.append((case.get("name"), not problems, message))
    if not cases:
        raise CosimError(f"no test cases in {path}")
    return cases


def measure(kind, params_path, ratio, phase, workdir):
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise CosimError(f"no Params file {params_path}")
    name = f"{kind}_n{ratio}_p{phase:.3f}"
    result = Path(workdir) / name / "record.json"
    result.unlink(missing_ok=True)
    settings = {"kind": kind, "params": str(params_path), "ratio": ratio, "phase": phase, "result": str(result)}
    cases = simulate(workdir, "licspine.cosim", name, {"COSIM_SETTINGS": json.dumps(settings)})
    failed = [case for case in cases if not case[1]]
    if failed or not result.is_file():
        raise CosimError(f"{kind} measurement did not finish in {Path(workdir) / name}: {failed}")
    return json.loads(result.read_text())


def cold_lock(params_path, ratio, phase, workdir):
    record = measure("cold", params_path, ratio, phase, workdir)
    return lock_delay(record["enable"], record["lock_rises"], COLD_LIMIT * TREF)


def relock(params_path, ratio, phase, workdir):
    return relock_cycles(measure("relock", params_path, ratio, phase, workdir))


def relock_cycles(record):
    if "wake" not in record:
        return math.inf
    return lock_delay(record["wake"], record["lock_rises"], RELOCK_LIMIT * TREF) / TREF


def lock_times(params_path, ratio, phase, workdir):
    """Cold lock (s) and relock (cycles) from one relock run.

    A relock run is a cold lock up to its first lock, so both figures come from the
    same edges as two separate runs would give.
    """
    record = measure("relock", params_path, ratio, phase, workdir)
    return lock_delay(record["enable"], record["lock_rises"], COLD_LIMIT * TREF), relock_cycles(record)


def logic_cases(workdir, params_path=LOGIC_PARAMS):
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise CosimError(f"no Params file {params_path}")
    crashes = Path(workdir) / "logic" / "crashes.txt"
    crashes.unlink(missing_ok=True)
    cases = simulate(workdir, CASES_MODULE, "logic", {"COSIM_PARAMS": str(params_path), "COSIM_CRASHES": str(crashes)})
    if crashes.is_file():
        raise CosimError(f"the model or harness crashed: {crashes.read_text().strip()}")
    return cases


def run_logic_bench(workdir):
    cases = logic_cases(workdir)
    return sum(not passed for _, passed, _ in cases), len(cases)
