import json
import math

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
    """Small linear Params from the plan's figures at tt."""
    vctrl = np.linspace(0.1, 0.6, 11)
    centres = 2.97e9 * (7.67 / 2.97) ** (np.arange(16) / 15)
    errors = np.linspace(-400e-12, 400e-12, 81)
    recovery_cycles = np.arange(20)
    values = dict(
        corner="tt_0p70v_25c",
        source="made in tests from the plan's figures",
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
        pump_recovery=np.interp(recovery_cycles, [0, 9, 12.5, 15.6, 19], [0.013, 0.03, 0.28, 0.83, 1.0]),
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
], ids=["key", "list key", "nan", "nan in table", "bands", "charge shape", "lost shape",
        "vrange order", "descending", "text"])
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
    # a stand-in for the transistors until the recorded tt run is typed in
    transistor_errors, transistor_moves = linear_response(G, 20e-12, 8)
    p = tt_params()
    p = tt_params(pump_charge=scale * p.pump_charge)
    lock = vctrl_for(p, 8, 16 / (TREF + OFFSET))
    errors, moves = model.step_response(p, 16, 8, lock, 0, step=20e-12, cycles=8)
    figure = model.model_error_pct(errors, transistor_errors, moves, transistor_moves)
    assert (figure <= 20) == passes, figure
    assert (model.model_error_pct(errors, transistor_errors) <= 20) == passes


def test_rst_without_reference_stops_ring():
    p = tt_params()
    loop = Loop(p, ratio=16, band=8, phase=10e-12)
    slots = run(loop, 3, rst=True, ref=False, track=True)
    assert all(s.div_rises == [] and math.isnan(s.error) and not s.bound for s in slots)
    assert slots[-1].vctrl == p.vpreset
    restarted = run(loop, 2, track=True)
    assert restarted[0].error == pytest.approx(10e-12)
