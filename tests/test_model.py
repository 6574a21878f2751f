import json
import math
from pathlib import Path

import numpy as np
import pytest

from licspine import model
from licspine.model import Controls, Loop, Params, ParamsError, TREF

SLOPE = 1.0           # relative tuning slope s, 1/V
ICP = 20e-6
CAP = 0.25e-12
OFFSET = 2e-12        # zero-charge error of the pump curve
G = TREF * SLOPE * ICP / CAP


def tt_params(**changes):
    """Small linear Params with the design's tt figures (s 1/V, 20 uA, 0.25 pF)."""
    vctrl = np.linspace(0.1, 0.6, 11)
    centres = 2.97e9 * (7.67 / 2.97) ** (np.arange(16) / 15)
    errors = np.linspace(-400e-12, 400e-12, 81)
    recovery_cycles = np.arange(20)
    values = dict(
        corner="tt_0p70v_25c",
        source="tests/test_model.py, linear curves from the design figures",
        vdd=0.7,
        tref=TREF,
        tuning_vctrl=vctrl,
        tuning_freq=np.outer(centres, 1 + SLOPE * (vctrl - 0.35)),
        cap=CAP,
        vpreset=0.35,
        vrange=[0.1, 0.6],
        pump_trim=0,
        pump_vctrl=[0.2, 0.35, 0.5],
        pump_error=errors,
        pump_charge=np.tile(ICP * (errors - OFFSET), (3, 1)),
        pump_recovery=np.interp(recovery_cycles, [0, 9, 12.5, 15.6, 19],
                                [0.013, 0.03, 0.28, 0.83, 1.0]),
        correction_error=np.linspace(-1.6e-9, 1.6e-9, 321),
        correction_residual=np.zeros(321),
        correction_lost=np.zeros(321),
        release_delay=[-100e-12, 75e-12, 150e-12, 1.5e-9],
        release_error=[0.0, 0.0, 80e-12, 1.43e-9],
        early_threshold=0.0,
        wide_early=-15e-12,
        wide_late=15e-12,
        trim_lsb=-1e-12,
        bound_delay=570e-12,
    )
    values.update(changes)
    return Params(**values)


def vctrl_for(params, band, freq):
    return 0.35 + (freq / params.frequency(band, 0.35) - 1) / SLOPE


def run(loop, slots, **controls):
    values = dict(ratio=loop.ratio, band=loop.band, trim=loop.trim)
    values.update(controls)
    return [loop.step(Controls(**values)) for _ in range(slots)]


# Params

def test_curves_at_known_points():
    p = tt_params()
    assert p.frequency(0, 0.35) == pytest.approx(2.97e9)
    assert p.frequency(15, 0.35) == pytest.approx(7.67e9)
    assert p.frequency(8, 0.45) == pytest.approx(1.1 * p.frequency(8, 0.35))
    assert p.charge(OFFSET + 10e-12, 0.35, 0) == pytest.approx(ICP * 10e-12)
    assert p.charge(OFFSET - 10e-12, 0.35, 0) == pytest.approx(-ICP * 10e-12)
    # the end slope carries on past the table
    assert p.charge(1e-9, 0.35, 0) == pytest.approx(ICP * (1e-9 - OFFSET))
    assert p.current(0.35, late=True) == pytest.approx(ICP)
    assert p.first_error(150e-12) == pytest.approx(80e-12)


def test_trim_moves_zero_charge_by_its_signed_lsb():
    p = tt_params()
    assert p.charge(OFFSET - 3e-12, 0.35, 3) == pytest.approx(0.0, abs=1e-22)
    assert p.charge(OFFSET + 3e-12, 0.35, -3) == pytest.approx(0.0, abs=1e-22)
    assert p.charge(OFFSET, 0.35, 3) == pytest.approx(ICP * 3e-12)


def test_json_round_trip(tmp_path):
    path = tmp_path / "params.json"
    tt_params().to_json(path)
    back = Params.from_json(path)
    assert back.corner == "tt_0p70v_25c"
    assert back.frequency(8, 0.4) == pytest.approx(tt_params().frequency(8, 0.4))
    assert back.tuning_freq.shape == (16, 11)


def broken(tmp_path, edit):
    path = tmp_path / "params.json"
    tt_params().to_json(path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("cap"),
    lambda d: d.pop("pump_recovery"),
    lambda d: d.__setitem__("cap", float("nan")),
    lambda d: d["tuning_freq"][3].__setitem__(2, float("nan")),
    lambda d: d.__setitem__("tuning_freq", d["tuning_freq"][:15]),
    lambda d: d.__setitem__("pump_charge", [row[:-1] for row in d["pump_charge"]]),
    lambda d: d.__setitem__("correction_lost", d["correction_lost"][1:]),
    lambda d: d.__setitem__("vrange", [0.6, 0.1]),
    lambda d: d.__setitem__("pump_error", d["pump_error"][::-1]),
    lambda d: d.__setitem__("bound_delay", "570p"),
    lambda d: d.__setitem__("tref", 3.0e-9),
    lambda d: d.__setitem__("correction_lost", [0.5] * len(d["correction_lost"])),
], ids=["key", "list key", "nan", "nan in table", "bands", "charge shape", "lost shape",
        "vrange order", "descending", "text", "tref", "lost not a flag"])
def test_bad_params_fail(tmp_path, edit):
    with pytest.raises(ParamsError):
        Params.from_json(broken(tmp_path, edit))


def test_params_not_an_object(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("[1, 2]")
    with pytest.raises(ParamsError):
        Params.from_json(path)


# closed loop

def test_error_shrinks_by_one_minus_g():
    p = tt_params()
    g, beta = model.loop_terms(p, 16, 8, 0.366)
    assert g == pytest.approx(G, rel=0.03)
    assert beta == pytest.approx(1.0)

    band = 8
    loop = Loop(p, ratio=16, band=band, vctrl=vctrl_for(p, band, 16 / (TREF + 30e-12)))
    errors = np.array([s.error for s in run(loop, 8, track=True)])
    # cycle 0 meets the ring's start phase, the open loop sets cycle 1
    assert errors[1] == pytest.approx(30e-12 + G * OFFSET, abs=0.3e-12)
    ratios = (errors[2:] - OFFSET) / (errors[1:-1] - OFFSET)
    assert np.allclose(ratios, 1 - g, atol=0.01)


def test_partial_injection_keeps_share_of_error():
    errors = np.linspace(-1.6e-9, 1.6e-9, 321)
    p = tt_params(correction_residual=0.4 * errors)
    band = 8
    vctrl = vctrl_for(p, band, 16 / (TREF + 5e-12))
    drift = 16 / p.frequency(band, vctrl) - TREF
    loop = Loop(p, ratio=16, band=band, vctrl=vctrl, phase=-20e-12)
    got = [s.error for s in run(loop, 3)]
    assert got[0] == pytest.approx(-20e-12)
    assert got[1] == pytest.approx(0.4 * -20e-12 + drift, abs=0.01e-12)
    assert got[2] == pytest.approx(0.4 * got[1] + drift, abs=0.01e-12)
    assert model.loop_terms(p, 16, band, vctrl)[1] == pytest.approx(0.6)


def closed_form_bandwidth(g):
    a = 1 - g
    omega = math.acos((1 + a * a - 2 * g * g) / (2 * a))
    return omega / (2 * math.pi * TREF)


@pytest.mark.parametrize("scale", [1.0, 0.5, 1.76])
def test_bandwidth_against_closed_form(scale):
    p = tt_params(pump_charge=scale * tt_params().pump_charge)
    g, _ = model.loop_terms(p, 16, 8, 0.366)
    assert model.bandwidth(p, 16, 8, 0.366) == pytest.approx(closed_form_bandwidth(g), rel=1e-4)


def test_bandwidth_31_mhz_near_g_045():
    p = tt_params()
    vctrl = vctrl_for(p, 8, 16 / TREF)
    assert model.bandwidth(p, 16, 8, vctrl) == pytest.approx(14.5e6, rel=0.02)
    p = tt_params(pump_charge=0.45 / G * p.pump_charge)
    assert model.bandwidth(p, 16, 8, vctrl) == pytest.approx(30.6e6, rel=0.02)


def test_gain_at_another_ratio_and_band():
    p = tt_params()
    vctrl = vctrl_for(p, 3, 12 / TREF)
    g, beta = model.loop_terms(p, 12, 3, vctrl)
    # relative slope at this point is s * f(0.35) / f
    relative = SLOPE * p.frequency(3, 0.35) / p.frequency(3, vctrl)
    assert g == pytest.approx(TREF * relative * ICP / CAP, rel=0.01)
    gain = abs(model.closed_loop(np.exp(0.3j), g, beta))
    assert gain == pytest.approx(g / abs(np.exp(0.3j) - (1 - g)))


def test_lock_vctrl_on_tuning_curve():
    p = tt_params()
    assert model.lock_vctrl(p, 16, 8) == pytest.approx(vctrl_for(p, 8, 16 / TREF), abs=1e-9)
    assert model.lock_vctrl(p, 12, 3, 5e-12) == pytest.approx(vctrl_for(p, 3, 12 / (TREF + 5e-12)),
                                                               abs=1e-9)
    with pytest.raises(ValueError):
        model.lock_vctrl(p, 16, 15)


def test_unstable_loop_has_no_bandwidth():
    p = tt_params(pump_charge=10 * tt_params().pump_charge)
    assert model.bandwidth(p, 16, 8, 0.35) == math.inf


# ring and divider

@pytest.mark.parametrize("ratio,band,vctrl", [(16, 8, 0.30), (12, 3, 0.45)])
def test_free_running_div_edges(ratio, band, vctrl):
    p = tt_params()
    loop = Loop(p, ratio=ratio, band=band, vctrl=vctrl)
    slots = run(loop, 200, injen=False)
    rises = np.concatenate([np.array(s.div_rises) + k * TREF for k, s in enumerate(slots)])
    period = ratio / p.frequency(band, vctrl)
    assert np.allclose(np.diff(rises), period, rtol=1e-9)
    assert rises.size == pytest.approx(200 * TREF / period, abs=1)
    assert all(0 <= t < TREF for s in slots for t in s.div_rises)
    assert all(math.isnan(s.error) for s in slots)


def test_injected_div_edge_once_a_slot():
    p = tt_params()
    loop = Loop(p, ratio=16, band=8, vctrl=vctrl_for(p, 8, 16 / TREF))
    slots = run(loop, 20, track=True)
    assert [len(s.div_rises) for s in slots] == [1] * 20
    assert slots[-1].div_rises[0] == pytest.approx(TREF / 2, rel=0.01)


@pytest.mark.parametrize("sign", [+1, -1])
def test_slow_ring_charges_up_and_fast_down(sign):
    p = tt_params()
    start = vctrl_for(p, 8, 16 / (TREF + sign * 40e-12))
    loop = Loop(p, ratio=16, band=8, vctrl=start)
    slots = run(loop, 40, track=True)
    assert np.sign(slots[1].error) == sign
    assert np.sign(slots[1].vctrl - slots[0].vctrl) == sign
    # settles where the open loop makes up the pump's zero-charge error
    assert slots[-1].error == pytest.approx(OFFSET, abs=0.1e-12)
    assert slots[-1].vctrl == pytest.approx(vctrl_for(p, 8, 16 / (TREF + OFFSET)), abs=1e-4)
    assert not any(s.lost or s.bound for s in slots)


def test_early_and_wide_flags_both_sides():
    p = tt_params(early_threshold=1e-12, wide_early=-15e-12, wide_late=12e-12)
    cases = [(-16e-12, True, True), (-14e-12, True, False), (0.5e-12, True, False),
             (1.5e-12, False, False), (11e-12, False, False), (13e-12, False, True)]
    for phase, early, wide in cases:
        slot = Loop(p, ratio=16, band=8, phase=phase).step(Controls(16, 8, track=True))
        assert (slot.early, slot.wide) == (early, wide), phase
    slot = Loop(p, ratio=16, band=8, phase=-30e-12).step(Controls(16, 8, track=False))
    assert (slot.early, slot.wide) == (False, False)


def test_missing_reference_raises_bound_and_pumps_down():
    p = tt_params()
    lock = vctrl_for(p, 8, 16 / (TREF + OFFSET))
    loop = Loop(p, ratio=16, band=8, vctrl=lock, phase=OFFSET)
    run(loop, 4, track=True)
    before = loop.vctrl
    period = loop.period()
    edge = loop.next_edge - 4 * TREF
    slot = run(loop, 1, track=True, ref=False)[0]
    assert slot.bound and math.isnan(slot.error) and slot.wide
    # no close reset: the feedback arm runs the pump down to the end of the slot
    assert slot.vctrl - before == pytest.approx(-ICP * (TREF - edge) / CAP, rel=0.01)
    # the ring leaves the window at its bound
    assert loop.next_edge == pytest.approx(4 * TREF + edge - period / 4 + p.bound_delay
                                           + 16 * loop.period(), rel=1e-9)
    after = run(loop, 1, track=True)[0]
    assert not after.bound


def test_missing_reference_without_track_holds_vctrl():
    loop = Loop(tt_params(), ratio=16, band=8, phase=5e-12)
    slot = run(loop, 1, ref=False)[0]
    assert slot.bound and slot.vctrl == loop.params.vpreset


def test_preset():
    loop = Loop(tt_params(), ratio=16, band=8, vctrl=0.48)
    assert run(loop, 1, preset=True)[0].vctrl == pytest.approx(0.35)


def test_vctrl_clipped_to_range():
    p = tt_params()
    loop = Loop(p, ratio=16, band=8, vctrl=0.15, phase=OFFSET)
    slots = run(loop, 6, track=True, ref=False)
    assert min(s.vctrl for s in slots) == pytest.approx(0.1)


def test_en_low_stops_ring_and_holds_vctrl():
    loop = Loop(tt_params(), ratio=16, band=8, vctrl=0.4)
    slots = run(loop, 5, en=False, track=True)
    assert all(s.div_rises == [] and s.frequency == 0 and s.vctrl == 0.4 for s in slots)


def test_rst_follows_reference_and_holds_div():
    p = tt_params()
    vctrl = vctrl_for(p, 8, 16 / (TREF + 25e-12))
    loop = Loop(p, ratio=16, band=8, vctrl=vctrl, phase=700e-12)
    held = run(loop, 3, rst=True)
    assert all(s.error == 0 and s.div_rises == [] for s in held)
    released = run(loop, 1, rst=True, release=40e-12)[0]
    assert len(released.div_rises) == 1
    assert run(loop, 1)[0].error == pytest.approx(25e-12, abs=0.01e-12)


def test_late_release_adds_first_error():
    p = tt_params()
    vctrl = vctrl_for(p, 8, 16 / (TREF + 25e-12))
    loop = Loop(p, ratio=16, band=8, vctrl=vctrl)
    run(loop, 1, rst=True, release=150e-12)
    assert run(loop, 1)[0].error == pytest.approx(25e-12 + 80e-12, abs=0.01e-12)


def test_lost_count_is_flagged_and_shifts_div():
    errors = np.linspace(-1.6e-9, 1.6e-9, 321)
    lost = tt_params(correction_lost=(errors > 50e-12).astype(float))
    clean = tt_params()
    vctrl = vctrl_for(clean, 8, 16 / (TREF + 70e-12))
    results = {}
    for name, p in (("lost", lost), ("clean", clean)):
        loop = Loop(p, ratio=16, band=8, vctrl=vctrl)
        results[name] = run(loop, 3)
    # the shifted count lands past 50 ps again, so the next window loses one too
    assert [s.lost for s in results["lost"]] == [False, True, True]
    assert not any(s.lost for s in results["clean"])
    period = 1 / clean.frequency(8, vctrl)
    assert results["lost"][2].error - results["clean"][2].error == pytest.approx(period, rel=1e-6)
    shift = results["lost"][2].div_rises[0] - results["clean"][2].div_rises[0]
    assert shift == pytest.approx(period, rel=1e-6)


def test_pump_recovers_along_its_curve_after_a_stop():
    p = tt_params()
    vctrl = vctrl_for(p, 8, 16 / (TREF + 20e-12))
    moves = {}
    for name, stop in (("stopped", True), ("settled", False)):
        loop = Loop(p, ratio=16, band=8, vctrl=vctrl)
        if stop:
            run(loop, 3, en=False)
        run(loop, 12, rst=True)
        run(loop, 1, rst=True, release=40e-12)
        before = loop.vctrl
        loop.step(Controls(16, 8, track=True))
        moves[name] = loop.vctrl - before
    # that tracked slot is cycle 13 after the reference came back
    assert moves["stopped"] / moves["settled"] == pytest.approx(p.pump_recovery[13], rel=1e-6)


def test_pump_share_at_start():
    p = tt_params()
    loop = Loop(p, ratio=16, band=8, phase=20e-12, pump=0.03)
    fresh = Loop(p, ratio=16, band=8, phase=20e-12)
    slow = run(loop, 1, track=True)[0].vctrl - 0.35
    full = run(fresh, 1, track=True)[0].vctrl - 0.35
    assert slow / full == pytest.approx(0.03, rel=0.01)


def test_rst_without_reference_stops_ring():
    p = tt_params()
    loop = Loop(p, ratio=16, band=8, phase=10e-12)
    slots = run(loop, 3, rst=True, ref=False, track=True)
    assert all(s.div_rises == [] and math.isnan(s.error) and not s.bound for s in slots)
    assert slots[-1].vctrl == p.vpreset
    restarted = run(loop, 2, track=True)
    assert restarted[0].error == pytest.approx(10e-12)


def test_random_controls_keep_slots_well_formed():
    p = tt_params()
    rng = np.random.default_rng(7)
    loop = Loop(p, ratio=16, band=8, phase=300e-12)
    for _ in range(3000):
        rst = rng.random() < 0.05
        release = float(rng.uniform(-100e-12, 1.5e-9)) if rst and rng.random() < 0.5 else None
        controls = Controls(ratio=int(rng.integers(12, 17)), band=int(rng.integers(0, 16)),
                            trim=int(rng.integers(-16, 16)), en=rng.random() > 0.03, rst=rst,
                            release=release, injen=rng.random() > 0.2,
                            track=rng.random() > 0.3, preset=rng.random() < 0.02,
                            ref=rng.random() > 0.05)
        slot = loop.step(controls)
        assert all(0 <= t < TREF for t in slot.div_rises)
        assert slot.div_rises == sorted(slot.div_rises)
        assert p.vrange[0] <= slot.vctrl <= p.vrange[1]


def test_start_phase_is_in_seconds():
    with pytest.raises(ValueError):
        Loop(tt_params(), phase=0.5)
    slot = Loop(tt_params(), phase=-40e-12).step(Controls(16, 8))
    assert slot.error == pytest.approx(-40e-12)


# comparison with transistors

def test_model_error_pct_known_answer():
    assert model.model_error_pct([-18, 10, 5], [-10, 8, 4]) == pytest.approx(25.0)
    # cycle 0 is left out, however far apart
    assert model.model_error_pct([-30, 8, 4], [-10, 8, 4]) == 0.0


def test_model_error_pct_takes_worse_of_errors_and_moves():
    errors = ([0, 10, 5], [0, 8, 4])            # 25 %
    moves = ([0, 1.0, 0.5], [0, 1.0, 0.25])     # 25 % of 1.0
    small = ([0, 1.0, 0.5], [0, 1.0, 0.45])     # 5 %
    large = ([0, 2.0, 0.5], [0, 1.0, 0.5])      # 100 %
    assert model.model_error_pct(*errors, *moves) == pytest.approx(25.0)
    assert model.model_error_pct(*errors, *small) == pytest.approx(25.0)
    assert model.model_error_pct(*errors, *large) == pytest.approx(100.0)
    assert model.model_error_pct([0, 8, 4.2], [0, 8, 4], *large) == pytest.approx(100.0)


@pytest.mark.parametrize("args", [
    ([1, 2, 3], [1, 2]),
    ([1, 2, 3], [1, float("nan"), 3]),
    ([], []),
    ([1], [1]),
    ([1, 0, 0], [1, 0, 0]),
    ([1, 2, 3], [1, 2, 3], [0, 1, 1], None),
    ([1, 2, 3], [1, 2, 3], [0, 1, 1], [0, 1]),
])
def test_model_error_pct_refuses_bad_input(args):
    with pytest.raises(ValueError):
        model.model_error_pct(*args)


def linear_response(g, step, cycles, offset=OFFSET):
    """Phase step of the linear loop with full injection, from its equations."""
    x = [-step, g * step]
    while len(x) < cycles:
        x.append((1 - g) * x[-1])
    x = np.array(x)
    return x + offset, ICP * x / CAP


def test_step_response_follows_linear_loop():
    p = tt_params()
    lock = vctrl_for(p, 8, 16 / (TREF + OFFSET))
    g, _ = model.loop_terms(p, 16, 8, lock)
    errors, moves = model.step_response(p, 16, 8, lock, 0, step=20e-12, cycles=8)
    expected_errors, expected_moves = linear_response(g, 20e-12, 8)
    assert np.allclose(errors, expected_errors, atol=0.05e-12)
    assert np.allclose(moves, expected_moves, rtol=0.01, atol=1e-6)
    assert errors[0] == pytest.approx(OFFSET - 20e-12, abs=0.01e-12)


@pytest.mark.parametrize("scale,passes", [(1.0, True), (0.5, False), (2.0, False)])
def test_pump_gain_off_by_two_fails_agreement(scale, passes):
    # the linear loop's own response takes the place of transistors here
    transistor_errors, transistor_moves = linear_response(G, 20e-12, 8)
    p = tt_params()
    p = tt_params(pump_charge=scale * p.pump_charge)
    lock = vctrl_for(p, 8, 16 / (TREF + OFFSET))
    errors, moves = model.step_response(p, 16, 8, lock, 0, step=20e-12, cycles=8)
    figure = model.model_error_pct(errors, transistor_errors, moves, transistor_moves)
    assert (figure <= 20) == passes, figure
    assert (model.model_error_pct(errors, transistor_errors) <= 20) == passes


RECORDED = json.loads((Path(__file__).parent / "cases" / "loop_step_tt.json").read_text())


def recorded_params(scale=1.0):
    """Linear Params from the figures that the tt run printed, for its step."""
    case = RECORDED
    offset = case["detector_offset_ps"] * 1e-12
    first = case["step_error_ps"][0] * 1e-12
    rate = case["step_first_charge_mv"] * 1e-3 / (first - offset)
    vlock = case["whole_lock_value_vctrl"]
    base = tt_params()
    vctrl = base.tuning_vctrl
    centres = base.tuning_freq[:, 0] / base.tuning_freq[10, 0] * case["ratio"] / (TREF + offset)
    curve = 1 + case["tuning_slope_per_v"] * (vctrl - vlock)
    return tt_params(tuning_freq=np.outer(centres, curve), pump_trim=case["trim"],
                     pump_charge=np.tile(scale * CAP * rate * (base.pump_error - offset), (3, 1)))


@pytest.mark.parametrize("scale,passes", [(1.0, True), (0.5, False), (2.0, False)])
def test_recorded_tt_step_catches_pump_gain_off_by_two(scale, passes):
    case = RECORDED
    errors, moves = model.step_response(recorded_params(scale), case["ratio"], case["band"],
                                        case["whole_lock_value_vctrl"], case["trim"],
                                        step=case["step_ps"] * 1e-12, cycles=8)
    figure = model.model_error_pct(errors, np.array(case["step_error_ps"]) * 1e-12,
                                   moves, np.array(case["vctrl_move_mv"]) * 1e-3)
    assert (figure <= 20) == passes, figure


# the loop bench's step fit

def step_params(params, fitted, **changes):
    """StepParams from a full Params: one band's row, the pump at one vctrl."""
    band = fitted
    lock = vctrl_for(params, band, 16 / (TREF + OFFSET))
    values = dict(
        corner=params.corner, source=params.source, vdd=params.vdd, tref=params.tref,
        band=band, tuning_vctrl=params.tuning_vctrl, band_freq=params.tuning_freq[band],
        cap=params.cap, vrange=params.vrange, pump_trim=params.pump_trim,
        pump_vctrl=[lock], pump_error=params.pump_error, pump_charge=params.pump_charge[:1],
        correction_error=params.correction_error,
        correction_residual=params.correction_residual,
        correction_lost=params.correction_lost, early_threshold=params.early_threshold,
        wide_early=params.wide_early, wide_late=params.wide_late, trim_lsb=params.trim_lsb,
        bound_delay=params.bound_delay)
    values.update(changes)
    return model.StepParams(**values), lock


def test_step_params_give_the_full_step_response():
    p = tt_params()
    step, lock = step_params(p, 8)
    full = model.step_response(p, 16, 8, lock, 0, step=20e-12, cycles=8)
    part = model.step_response(step, 16, 8, lock, 0, step=20e-12, cycles=8)
    assert np.allclose(part[0], full[0], atol=1e-16)
    assert np.allclose(part[1], full[1], atol=1e-12)
    g, _ = model.loop_terms(p, 16, 8, lock)
    expected, _ = linear_response(g, 20e-12, 8)
    assert np.allclose(part[0], expected, atol=0.05e-12)


def test_step_params_hold_their_band_only():
    p = tt_params()
    step, _ = step_params(p, 8)
    assert step.frequency(8, 0.35) == pytest.approx(p.frequency(8, 0.35))
    with pytest.raises(ValueError):
        step.frequency(9, 0.35)
    # a band's row that is another band's would move the lock frequency
    wrong, _ = step_params(p, 8, band_freq=p.tuning_freq[9])
    assert wrong.frequency(8, 0.35) != pytest.approx(p.frequency(8, 0.35))


def test_step_params_have_no_release_or_recovery():
    step, lock = step_params(tt_params(), 8)
    loop = Loop(step, ratio=16, band=8, vctrl=lock)
    with pytest.raises(AttributeError):
        run(loop, 1, release=0.0)


@pytest.mark.parametrize("change", [
    dict(band=16), dict(band=True), dict(cap=float("nan")), dict(band_freq=np.ones(3)),
    dict(pump_vctrl=[]), dict(pump_charge=np.zeros((2, 81))), dict(vrange=[0.6, 0.1]),
], ids=["band range", "band flag", "nan", "row shape", "no pump row", "charge shape",
        "vrange order"])
def test_bad_step_params_fail(change):
    with pytest.raises(ParamsError):
        step_params(tt_params(), 8, **change)


def test_step_params_round_trip_and_missing_key(tmp_path):
    step, _ = step_params(tt_params(), 8)
    path = tmp_path / "step.json"
    step.to_json(path)
    again = model.StepParams.from_json(path)
    assert again.band == 8 and np.array_equal(again.band_freq, step.band_freq)
    data = json.loads(path.read_text())
    data.pop("band_freq")
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        model.StepParams.from_json(path)
