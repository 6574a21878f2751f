"""Logic bench cases: licspine_ctrl in Icarus with the model as its analog loop."""

import os

import cocotb
import numpy as np

from licspine.cosim import (AUTO_TRIM, BAND, CAL_FAIL, CTRL, ENABLE, LOR, RATIO, RATIO_ERR, STANDBY,
                            STATUS, TREF, Bench, derived_params, now)
from licspine import model

COLD_LOCK_CYCLES = 625
RELOCK_CYCLES = 40
STANDBY_CYCLES = 313
SEARCH_CYCLES = 4 * 64
RUN = ENABLE | AUTO_TRIM


def params():
    return model.Params.from_json(os.environ["COSIM_PARAMS"])


def preset_shape(base):
    # each band's tuning curve over vctrl relative to its value at the preset
    rows = np.asarray(base.tuning_freq, float)
    at_preset = np.array([np.interp(base.vpreset, base.tuning_vctrl, row) for row in rows])
    return rows / at_preset[:, None], at_preset


def offset_params(base, ratio, offset):
    """Bands moved so that the one nearest the target at the preset sits `offset` off it.

    Steps wider than twice the offset keep that band the nearest, so the search must land there.
    """
    shape, centres = preset_shape(base)
    step = max(float(np.exp(np.mean(np.diff(np.log(centres))))), (1 + abs(offset)) / (1 - abs(offset)) * 1.02)
    target = ratio / TREF
    ladder = target * (1 + offset) * step ** (np.arange(16) - 8)
    return derived_params(base, tuning_freq=shape * ladder[:, None])


def worst_residual_params(base, ratio):
    # target halfway between bands 7 and 8 at the preset, half a step from either
    _, centres = preset_shape(base)
    scale = (ratio / TREF) / np.sqrt(centres[7] * centres[8])
    return derived_params(base, tuning_freq=np.asarray(base.tuning_freq, float) * scale)


async def started(dut, case_params, ratio=16, **options):
    bench = await Bench(dut, case_params, ratio=ratio, **options).start()
    await bench.write(RATIO, ratio)
    return bench


async def status(bench):
    return await bench.read(STATUS)


def recent_state(bench, count=128):
    slots = bench.analog.slots[-count:]
    codes = []
    for entry in slots:
        if not codes or codes[-1] != entry["outputs"]["trim"]:
            codes.append(entry["outputs"]["trim"])
    wide = sum(entry["slot"].wide for entry in slots)
    return f"last {len(slots)} cycles: trim {codes}, wide on {wide}"


async def cold_lock(bench, limit=COLD_LOCK_CYCLES):
    await bench.write(CTRL, RUN)
    cycles = await bench.cycles_until(bench.lock, limit)
    assert cycles is not None, f"no lock within {limit} reference cycles of enable ({recent_state(bench)})"
    return cycles


def assert_no_lost(bench, since=0.0):
    lost = bench.lost_slots(since)
    if lost:
        error = bench.analog.slots[lost[0]]["slot"].error
        raise AssertionError(f"the model's ring lost or swallowed an edge in {len(lost)} slots from slot {lost[0]}, "
                             f"first error {error * 1e12:+.1f} ps")


def assert_on_target(bench, ratio):
    slot = bench.last_slot()
    assert slot["outputs"]["nsel"] == ratio - 12, f"nsel {slot['outputs']['nsel']} at N = {ratio}"
    frequency = slot["slot"].frequency
    assert abs(frequency * TREF / ratio - 1) < 0.005, f"ring at {frequency / 1e9:.3f} GHz at lock, N = {ratio}"


def search_slots(bench, since):
    # slots with the ring running free and the loop idle, as in a band search
    return sum(1 for entry in bench.analog.slots if entry["time"] >= since and entry["outputs"]["en"]
               and not (entry["outputs"]["rst"] or entry["outputs"]["injen"] or entry["outputs"]["track"]))


async def power_up(dut, ratio, case_params):
    bench = await started(dut, case_params, ratio)
    await cold_lock(bench)
    await bench.cycles(16)
    assert not bench.flag_rises["lor"], f"lor during acquisition at {bench.flag_rises['lor'][:3]}"
    value = await status(bench)
    assert not value & (LOR | CAL_FAIL), f"STATUS 0x{value:x} after lock"
    assert_no_lost(bench)
    assert_on_target(bench, ratio)


# power-up off target

@cocotb.test()
async def power_up_n12_worst_residual(dut):
    await power_up(dut, 12, worst_residual_params(params(), 12))


@cocotb.test()
async def power_up_n16_worst_residual(dut):
    await power_up(dut, 16, worst_residual_params(params(), 16))


def offset_case(ratio, offset):
    async def case(dut):
        await power_up(dut, ratio, offset_params(params(), ratio, offset))
    sign = "fast" if offset > 0 else "slow"
    case.__name__ = case.__qualname__ = f"power_up_n{ratio}_{sign}{round(abs(offset) * 100)}"
    return cocotb.test()(case)


power_up_n12_fast3 = offset_case(12, 0.03)
power_up_n12_slow3 = offset_case(12, -0.03)
power_up_n12_fast6 = offset_case(12, 0.06)
power_up_n12_slow6 = offset_case(12, -0.06)
power_up_n16_fast3 = offset_case(16, 0.03)
power_up_n16_slow3 = offset_case(16, -0.03)
power_up_n16_fast6 = offset_case(16, 0.06)
power_up_n16_slow6 = offset_case(16, -0.06)


# every ratio

def ratio_case(ratio):
    async def case(dut):
        await power_up(dut, ratio, params())
    case.__name__ = case.__qualname__ = f"ratio_{ratio}"
    return cocotb.test()(case)


ratio_12 = ratio_case(12)
ratio_13 = ratio_case(13)
ratio_14 = ratio_case(14)
ratio_15 = ratio_case(15)
ratio_16 = ratio_case(16)


# ratio changes

@cocotb.test()
async def ratio_change_running(dut):
    bench = await started(dut, params(), 16)
    await cold_lock(bench)
    changed, _ = await bench.write(RATIO, 13)
    cycles = await bench.cycles_until(lambda: not bench.lock(), 8)
    assert cycles is not None, "lock held after the ratio changed"
    assert await bench.cycles_until(bench.lock, COLD_LOCK_CYCLES) is not None, "no relock at N = 13"
    assert search_slots(bench, changed) >= SEARCH_CYCLES, "no band search after the ratio changed"
    assert_on_target(bench, 13)
    assert_no_lost(bench, changed)


@cocotb.test()
async def ratio_change_in_standby(dut):
    bench = await started(dut, params(), 16)
    await cold_lock(bench)
    await bench.write(CTRL, RUN | STANDBY)
    await bench.cycles(STANDBY_CYCLES)
    await bench.write(RATIO, 12)
    woken, _ = await bench.write(CTRL, RUN)
    assert await bench.cycles_until(bench.lock, COLD_LOCK_CYCLES) is not None, "no lock at N = 12 after standby"
    assert search_slots(bench, woken) >= SEARCH_CYCLES, "the band kept from N = 16 was used at N = 12"
    assert_on_target(bench, 12)
    assert_no_lost(bench, woken)


# standby

@cocotb.test()
async def standby_relock(dut):
    bench = await started(dut, params(), 16)
    await cold_lock(bench)
    band = await bench.read(BAND)
    await bench.write(CTRL, RUN | STANDBY)
    await bench.cycles(STANDBY_CYCLES)
    woken, _ = await bench.write(CTRL, RUN)
    cycles = await bench.cycles_until(bench.lock, 4 * RELOCK_CYCLES)
    assert cycles is not None, f"no relock within {4 * RELOCK_CYCLES} cycles of the wake"
    dut._log.info("relock %d cycles after the wake", cycles)
    assert cycles <= RELOCK_CYCLES, f"relock took {cycles} cycles against {RELOCK_CYCLES}"
    assert search_slots(bench, woken) < 64, "a band search ran on a wake with the ratio unchanged"
    assert await bench.read(BAND) == band, "band moved across standby"
    assert_no_lost(bench, woken)


# band search

@cocotb.test()
async def search_cannot_succeed(dut):
    base = params()
    slow = derived_params(base, tuning_freq=np.asarray(base.tuning_freq, float) * 0.4)
    bench = await started(dut, slow, 16)
    await bench.write(CTRL, RUN)
    await bench.cycles(COLD_LOCK_CYCLES)
    value = await status(bench)
    assert value & CAL_FAIL, f"no cal_fail with every band too slow (STATUS 0x{value:x})"
    assert not bench.lock_rises, "lock asserted with every band too slow"


@cocotb.test()
async def div_stops_in_search(dut):
    bench = await started(dut, params(), 16)
    await bench.write(CTRL, RUN)
    await bench.cycles(40)
    bench.analog.div_running = False
    await bench.cycles(COLD_LOCK_CYCLES)
    value = await status(bench)
    assert value & CAL_FAIL, f"no cal_fail with div stopped during the search (STATUS 0x{value:x})"
    assert not bench.lock_rises, "lock asserted with div stopped"


# reference loss

async def lose_reference(dut, stop_high):
    bench = await started(dut, params(), 16)
    await cold_lock(bench)
    await bench.cycles(8)
    if stop_high:
        # the next edge rises inside its window and the reference stays high from there
        bench.analog.stop_high = True
        await bench.cycles(1)
    bench.analog.reference = False
    stopped = now()
    await bench.cycles(100)
    missing = next(entry["time"] for entry in bench.analog.slots if entry["time"] >= stopped)
    assert bench.flag_rises["lor"], "no lor with the reference stopped"
    delay = (bench.flag_rises["lor"][0] - missing) / TREF
    assert not bench.lock(), "lock held with the reference stopped"

    # the bound flag rises on the div edge that ends the first empty window and is taken on the next
    falls = [fall for fall in bench.lock_falls if fall >= missing]
    assert falls and (falls[0] - missing) / TREF <= 3, "lock not cleared within 3 cycles of the first missing edge"

    bench.analog.stop_high = False
    bench.analog.reference = True
    returned = now()
    await bench.write(STATUS, LOR)
    cycles = await bench.cycles_until(bench.lock, COLD_LOCK_CYCLES)
    assert cycles is not None, "no relock after the reference returned"
    value = await status(bench)
    assert not value & LOR, f"lor not cleared by its write (STATUS 0x{value:x})"
    assert_no_lost(bench, returned)
    dut._log.info("lor %.1f cycles after the first missing edge, relock %d cycles after the return", delay, cycles)


@cocotb.test()
async def reference_lost_and_returning(dut):
    await lose_reference(dut, stop_high=False)


@cocotb.test()
async def reference_stops_in_window(dut):
    await lose_reference(dut, stop_high=True)


@cocotb.test()
async def enable_without_reference(dut):
    bench = await started(dut, params(), 16)
    bench.analog.reference = False
    await bench.write(CTRL, RUN)
    await bench.cycles(200)
    value = await status(bench)
    assert value & LOR, f"no lor with enable and no reference (STATUS 0x{value:x})"
    assert not bench.lock_rises, "lock asserted without a reference"
    assert bench.analog.slots[-1]["outputs"]["en"], "en dropped without a reference"


# trim before lock

@cocotb.test()
async def untrimmed_offset_beyond_wide(dut):
    base = params()
    margin = 3
    offset = float(base.wide_late) + margin * abs(float(base.trim_lsb))
    shifted = derived_params(base, pump_error=np.asarray(base.pump_error, float) + offset)
    bench = await started(dut, shifted, 16)
    await cold_lock(bench, limit=4 * COLD_LOCK_CYCLES)

    # the zero-charge point sits at offset + trim * trim_lsb, so the trim must pull it back
    trim = bench.last_slot()["outputs"]["trim"]
    pulled = -trim * np.sign(float(base.trim_lsb)) * np.sign(offset)
    assert pulled >= margin, f"trim {trim} at lock, against at least {margin} codes toward the offset"
    await bench.cycles(32)
    assert bench.lock(), "lock lost after the trim settled"
    error = bench.last_slot()["slot"].error
    assert base.wide_early < error < base.wide_late, f"settled error {error * 1e12:+.1f} ps inside wide"


# registers

@cocotb.test()
async def ratio_out_of_range(dut):
    bench = await started(dut, params(), 14)
    for value in (11, 17, 0, 31):
        _, error = await bench.write(RATIO, value)
        assert not error, f"RATIO write of {value} raised pslverr"
        flags = await status(bench)
        assert flags & RATIO_ERR, f"no ratio_err after RATIO = {value}"
        kept = await bench.read(RATIO)
        assert kept & 0x1F == 14, f"RATIO reads {kept} after a refused {value}"
    await bench.write(RATIO, 15)
    flags = await status(bench)
    assert not flags & RATIO_ERR, "ratio_err held after a valid write"


# aligned start released late

@cocotb.test()
async def late_release(dut):
    bench = await started(dut, params(), 16)
    bench.analog.release = 1.2e-9
    await cold_lock(bench)
    await bench.cycles(16)
    assert bench.lock(), "lock lost after a late release"
    assert_no_lost(bench)
