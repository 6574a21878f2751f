import numpy as np
import pytest

from licspine import loop
from licspine.measure import MeasureError


def pulses(t, starts, width):
    v = np.zeros_like(t)
    for s in starts:
        v[(t >= s) & (t < s + width)] = 1.0
    return v


def test_reference_pwl_shifts_edges():
    plan = loop.Schedule(lead_cycles=2, settle_cycles=3, spur_cycles=2, step_cycles=2,
                         phase_error=30e-12)
    edges = loop.reference_edges(plan)
    assert edges[2] - edges[1] == pytest.approx(loop.TREF)
    assert edges[3] - edges[2] == pytest.approx(loop.TREF + 30e-12)
    assert edges[8] - edges[7] == pytest.approx(loop.TREF + 20e-12)
    text = loop.reference_pwl(plan, 0.7)
    times = [float(x) for x in text.split()[::2]]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_cycle_errors_sign_and_missing_edge():
    t = np.arange(0, 20e-9, 0.5e-12)
    ref_edges = np.array([1e-9, 4.2e-9, 7.4e-9, 10.6e-9])
    ref = pulses(t, ref_edges, 1.6e-9)
    fb_edges = ref_edges + np.array([12e-12, -7e-12, 0.0, 3e-12])
    fb_edges[2] = 8.0e-9   # falls outside its window
    fb = pulses(t, fb_edges, 0.1e-9)
    sel = pulses(t, ref_edges - 50e-12, 100e-12)
    times, errors = loop.cycle_errors(t, fb, ref, sel, 0.5)
    assert np.allclose(times, ref_edges, atol=1e-12)
    assert errors[0] == pytest.approx(12e-12, abs=0.6e-12)
    assert errors[1] == pytest.approx(-7e-12, abs=0.6e-12)
    assert np.isnan(errors[2])
    assert errors[3] == pytest.approx(3e-12, abs=0.6e-12)


def test_cycle_errors_need_windows():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop.cycle_errors(t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), 0.5)


def plan_small():
    return loop.Schedule(lead_cycles=2, settle_cycles=10, spur_cycles=8, step_cycles=6)


def test_lock_decision():
    plan = plan_small()
    good = np.full(plan.cycles + 2, 2e-12)
    assert loop.is_locked(good, plan)
    assert loop.is_locked(np.full(plan.cycles + 2, -14e-12), plan)
    late = good.copy()
    late[plan.window("spur")[0]] = 16e-12
    assert not loop.is_locked(late, plan)
    early = good.copy()
    early[plan.window("step")[1]] = -16e-12
    assert not loop.is_locked(early, plan)
    missing = good.copy()
    missing[plan.window("settle")[1]] = np.nan
    assert not loop.is_locked(missing, plan)
    # the step's first cycles may be large
    kicked = good.copy()
    kicked[plan.window("step")[0]] = 20e-12
    assert loop.is_locked(kicked, plan)
    # without a step the tail adds nothing
    short = loop.Schedule(lead_cycles=2, settle_cycles=10, spur_cycles=8, step_cycles=0)
    flat = np.full(short.cycles + 2, 1e-12)
    assert loop.is_locked(flat, short)
    flat[short.window("settle")[1] - 7] = 30e-12
    assert not loop.is_locked(flat, short)


def test_spur_from_output_static_offset():
    plan = plan_small()
    period = loop.TREF / plan.ratio
    edges = []
    for k in range(plan.cycles + 2):
        base = plan.delay + k * loop.TREF
        offsets = np.arange(plan.ratio) * (period - 3e-12 / plan.ratio)
        offsets[1:] += 3e-12
        edges.extend(base + offsets)
    edges = np.array(edges)
    t = np.arange(0, edges[-1] + 1e-9, 0.25e-12)
    out = pulses(t, edges, period / 2)
    spur = loop.spur_from_output(t, out, 0.5, plan)
    assert spur == pytest.approx(20 * np.log10(3e-12 / period), abs=0.7)
    with pytest.raises(MeasureError):
        loop.spur_from_output(t, np.zeros_like(t), 0.5, plan)


def test_mean_power():
    t = np.linspace(0, 1e-9, 1001)
    current = np.full_like(t, -2e-3)
    assert loop.mean_power(t, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(MeasureError):
        loop.mean_power(t, current, 0.7, 2e-9, 3e-9)


def test_open_loop_error_sign_and_size():
    # 2% fast at N = 16 gathers 2% of a reference period early
    fast = loop.open_loop_error(5.0e9 * 1.02, 16)
    assert fast == pytest.approx(16 / 5.1e9 - loop.TREF)
    assert fast == pytest.approx(-62.7e-12, abs=0.2e-12)
    assert loop.open_loop_error(5.0e9 / 1.02, 16) == pytest.approx(64e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        loop.open_loop_error(0.0, 16)


def test_vctrl_for_picks_root_in_range():
    # f = 4e9 + 4e9*v, so 5e9 at 0.25 V
    assert loop.vctrl_for([4e9, 4e9], 5e9, 0.3) == pytest.approx(0.25)
    # a parabola with roots at 0.2 and 0.4 V for its target; the nearer one wins
    fit = np.polyfit([0.2, 0.3, 0.4], [5e9, 4.9e9, 5e9], 2)
    assert loop.vctrl_for(fit, 5e9, 0.38) == pytest.approx(0.4, abs=1e-6)
    assert loop.vctrl_for(fit, 5e9, 0.22) == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(MeasureError):
        loop.vctrl_for([4e9, 4e9], 9e9, 0.3)


def test_vctrl_travel():
    assert loop.vctrl_travel(0.30, 0.33, 0.34) == pytest.approx(0.75)
    assert loop.vctrl_travel(0.38, 0.35, 0.34) == pytest.approx(0.75)
    # moving away from the lock value is negative travel
    assert loop.vctrl_travel(0.38, 0.39, 0.34) == pytest.approx(-0.25)
    with pytest.raises(MeasureError):
        loop.vctrl_travel(0.34, 0.35, 0.34)


def test_lock_verdict_fails_a_dead_pump():
    plan = plan_small()
    settled = np.full(plan.cycles + 2, -4e-12)
    good = loop.lock_verdict(settled, plan, 0.30, 0.339, 0.34, -4.5e-12)
    assert good["locked"] and good["held"] and good["moved"] and good["on_offset"]
    assert good["settled"] == pytest.approx(-4e-12)
    # vctrl never moved, though the error sits inside the window
    dead = loop.lock_verdict(settled, plan, 0.30, 0.301, 0.34, -4.5e-12)
    assert dead["held"] and not dead["moved"] and not dead["locked"]
    # settled away from the detector's zero-charge offset
    off = loop.lock_verdict(np.full(plan.cycles + 2, 8e-12), plan, 0.30, 0.339, 0.34, 2e-12)
    assert off["held"] and off["moved"] and not off["on_offset"] and not off["locked"]
    # the same offset on the other side
    off = loop.lock_verdict(np.full(plan.cycles + 2, -4e-12), plan, 0.30, 0.339, 0.34, 2e-12)
    assert not off["on_offset"]
    # a missing comparison in the spur window fails
    gap = settled.copy()
    gap[plan.window("spur")[0]] = np.nan
    assert not loop.lock_verdict(gap, plan, 0.30, 0.339, 0.34, -4.5e-12)["locked"]


def test_step_response_window():
    plan = plan_small()
    values = np.arange(plan.cycles + 2, dtype=float)
    step = loop.step_response(values, plan)
    first, last = plan.window("step")
    assert step[0] == first and step[-1] == last and step.size == plan.step_cycles


def test_held_after_step():
    plan = loop.Schedule(lead_cycles=2, settle_cycles=6, spur_cycles=0, step_cycles=8)
    values = np.full(plan.cycles + 2, 1e-12)
    first, last = plan.window("step")
    values[first] = 21e-12
    assert loop.held_after_step(values, plan)
    values[last] = -16e-12
    assert not loop.held_after_step(values, plan)
    values[last] = np.nan
    assert not loop.held_after_step(values, plan)
    short = loop.Schedule(lead_cycles=2, settle_cycles=6, spur_cycles=0, step_cycles=2)
    with pytest.raises(MeasureError):
        loop.held_after_step(np.zeros(short.cycles + 2), short)


def test_free_frequency_counts_rising_edges_after_start():
    t = np.linspace(0, 3e-9, 30001)
    wave = (np.sin(2 * np.pi * 5e9 * t) > 0).astype(float)
    assert loop.free_frequency(t, wave, 0.5, 1e-9) == pytest.approx(5e9, rel=1e-3)
    slower = (np.sin(2 * np.pi * 2.5e9 * t) > 0).astype(float)
    assert loop.free_frequency(t, slower, 0.5, 0.1e-9) == pytest.approx(2.5e9, rel=1e-3)
    with pytest.raises(MeasureError):
        loop.free_frequency(t, wave, 0.5, 2.5e-9)
    with pytest.raises(MeasureError):
        loop.free_frequency(t, np.zeros_like(t), 0.5, 0)


def test_start_errors_need_both_signs_and_size():
    assert loop.start_errors_hold(-56e-12, 57e-12, 45e-12)
    assert not loop.start_errors_hold(56e-12, -57e-12, 45e-12)
    assert not loop.start_errors_hold(-44e-12, 57e-12, 45e-12)
    assert not loop.start_errors_hold(-56e-12, 44e-12, 45e-12)
    assert not loop.start_errors_hold(-56e-12, float("nan"), 45e-12)
    assert not loop.start_errors_hold(float("nan"), 57e-12, 45e-12)


def test_release_lateness():
    # a ring 1% slow at N = 16 gathers 32 ps, and the first comparison read 40 ps
    freq = 5.0e9 / 1.01
    assert loop.release_lateness(40e-12, freq, 16) == pytest.approx(8.0e-12, abs=0.05e-12)
    # 2% fast gathers -62.7 ps, so -55 ps read is 7.7 ps late, not early
    assert loop.release_lateness(-55e-12, 5.0e9 * 1.02, 16) == pytest.approx(7.7e-12, abs=0.1e-12)
    with pytest.raises(MeasureError):
        loop.release_lateness(float("nan"), freq, 16)
    with pytest.raises(MeasureError):
        loop.release_lateness(40e-12, 0.0, 16)


def test_start_frequency_takes_off_the_lateness():
    # a 56 ps aim with 8 ps of lateness needs 48 ps a cycle, slow of 5.0 GHz
    slow = loop.start_frequency(56e-12, 8e-12, 16, 45e-12)
    assert loop.open_loop_error(slow, 16) == pytest.approx(48e-12, rel=1e-9)
    assert slow < 5.0e9
    # the early aim needs 64 ps a cycle, fast
    fast = loop.start_frequency(-56e-12, 8e-12, 16, 45e-12)
    assert loop.open_loop_error(fast, 16) == pytest.approx(-64e-12, rel=1e-9)
    assert fast > 5.0e9
    # an early release helps the slow start the other way
    assert loop.open_loop_error(loop.start_frequency(56e-12, -5e-12, 16, 45e-12), 16) == \
        pytest.approx(61e-12, rel=1e-9)


def test_start_frequency_keeps_the_least_error():
    # 12 ps of lateness would leave 44 ps a cycle, so the start gathers 45 ps
    slow = loop.start_frequency(56e-12, 12e-12, 16, 45e-12)
    assert loop.open_loop_error(slow, 16) == pytest.approx(45e-12, rel=1e-9)
    early = loop.start_frequency(-56e-12, -12e-12, 16, 45e-12)
    assert loop.open_loop_error(early, 16) == pytest.approx(-45e-12, rel=1e-9)
    # a lateness past the aim would flip the sign, and the floor keeps it
    flipped = loop.start_frequency(20e-12, 80e-12, 16, 45e-12)
    assert loop.open_loop_error(flipped, 16) == pytest.approx(45e-12, rel=1e-9)


def test_start_frequency_refuses_garbled_input():
    with pytest.raises(MeasureError):
        loop.start_frequency(56e-12, float("nan"), 16, 45e-12)
    with pytest.raises(MeasureError):
        loop.start_frequency(float("nan"), 8e-12, 16, 45e-12)
    with pytest.raises(MeasureError):
        loop.start_frequency(0.0, 8e-12, 16, 45e-12)
    with pytest.raises(MeasureError):
        loop.start_frequency(56e-12, 8e-12, 16, 0.0)


def test_start_kick_reads_the_node_against_its_initial_condition():
    t = np.linspace(0, 10e-9, 1001)
    vctrl = np.where(t < 0.1e-9, 0.340, 0.3444)
    vctrl[t > 8e-9] = 0.36
    assert loop.start_kick(t, vctrl, 0.340, 6.6e-9) == pytest.approx(4.4e-3)
    assert loop.start_kick(t, vctrl, 0.350, 6.6e-9) == pytest.approx(-5.6e-3)
    # the kick moves the start and the lock value alike, so travel is kept
    kick = loop.start_kick(t, vctrl, 0.340, 6.6e-9)
    assert loop.vctrl_travel(0.340 + kick, 0.3644, 0.360 + kick) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        loop.start_kick(t, vctrl, 0.340, 12e-9)
    with pytest.raises(MeasureError):
        loop.start_kick(t, vctrl, float("nan"), 6.6e-9)
    with pytest.raises(MeasureError):
        loop.start_kick(t, np.full_like(t, np.nan), 0.340, 6.6e-9)
    with pytest.raises(MeasureError):
        loop.start_kick([], [], 0.340, 6.6e-9)


LINE = """* a short ladder
.subckt spine_line near far vss
.param rdcsec=1.4 csec=4e-14 rgsec=86637.1
C0 near vss {csec*cap_scale/2}
Rg0 near g0 {2*rgsec/cap_scale}
Cg0 g0 vss {csec*cap_scale/20}
Rdc1 near a1 {rdcsec*res_scale}
C1 n1 vss {csec*cap_scale}
Cg1 g1 vss {csec*cap_scale/10}
C2 far vss {csec*cap_scale/2}
Cg2 g2 vss {csec*cap_scale/20}
.ends spine_line
.subckt other a b
C9 a b {csec*cap_scale}
.ends other
"""


def test_line_capacitance_sums_the_ladder_shunts():
    # 1/2 + 1/20 + 1 + 1/10 + 1/2 + 1/20 sections of 40 fF
    assert loop.line_capacitance(LINE) == pytest.approx(2.2 * 4e-14)


def test_line_capacitance_refuses_a_netlist_without_the_line():
    with pytest.raises(MeasureError):
        loop.line_capacitance(LINE.replace("spine_line", "spine_wire"))
    with pytest.raises(MeasureError):
        loop.line_capacitance(LINE.replace("csec=4e-14", "cs=4e-14"))
    # a shunt in another form must not drop out of the sum
    with pytest.raises(MeasureError):
        loop.line_capacitance(LINE.replace("C1 n1 vss {csec*cap_scale}", "C1 n1 vss {cap_scale*csec}"))


def window_wave(counts, ratio=4, period=100e-12):
    """Mux output edges and select windows for cycles holding the given edge counts."""
    t = np.arange(0, (sum(counts) + 3) * period, 1e-12)
    rises, opens, when = [], [], 50e-12
    for n in counts:
        opens.append(when + 0.5 * period)
        rises += [when + period * (k + 1) for k in range(n)]
        when += n * period
    opens.append(when + 0.5 * period)
    return t, pulses(t, rises, period / 2), pulses(t, opens, 30e-12), when


def test_window_counts_finds_each_cycle_and_a_lost_edge():
    t, x, sel, _ = window_wave([4, 4, 4])
    counts, missing = loop.window_counts(t, x, sel, 0.5, 0.0, t[-1] - 1e-12, 400e-12)
    assert counts == [4, 4, 4] and not missing
    t, x, sel, _ = window_wave([4, 3, 4])
    counts, missing = loop.window_counts(t, x, sel, 0.5, 0.0, t[-1] - 1e-12, 400e-12)
    assert counts == [4, 3, 4]


def test_window_counts_refuses_a_run_without_windows():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        loop.window_counts(t, np.zeros_like(t), np.zeros_like(t), 0.5, 0.0, 2e-9, 400e-12)


def test_step_correction_wants_an_early_ring_charged_down():
    t = np.linspace(0, 10e-9, 10001)
    edge = 5e-9
    down = np.where(t < edge, 0.350, 0.3484)
    up = np.where(t < edge, 0.350, 0.3516)
    right, move = loop.step_correction(t, down, edge, -20e-12, 0.25e-3)
    assert right and move == pytest.approx(-1.6e-3)
    assert not loop.step_correction(t, up, edge, -20e-12, 0.25e-3)[0]
    assert loop.step_correction(t, up, edge, 20e-12, 0.25e-3)[0]
    # a charge below the floor is no correction at all
    flat = np.where(t < edge, 0.350, 0.3499)
    assert not loop.step_correction(t, flat, edge, -20e-12, 0.25e-3)[0]
    with pytest.raises(MeasureError):
        loop.step_correction(t, down, 9.9e-9, -20e-12, 0.25e-3)
    with pytest.raises(MeasureError):
        loop.step_correction(t, down, edge, float("nan"), 0.25e-3)


def test_window_counts_merges_cycles_across_a_lost_window():
    t, x, sel, _ = window_wave([4, 4, 4])
    opens = np.flatnonzero(np.diff(sel) > 0.5)
    sel[opens[2] - 5:opens[2] + 40] = 0.0
    counts, missing = loop.window_counts(t, x, sel, 0.5, 0.0, t[-1] - 1e-12, 400e-12)
    assert counts == [4, 8]
    from licspine.acquire_measure import count_errors
    assert count_errors(counts, 4, missing) == 1


def test_scaled_fit_known_answer():
    # the settling deck's tt fit scaled by the whole deck's run at 0.35 V
    fit = np.polyfit([0.31, 0.35, 0.39], [4.8507e9, 5.0377e9, 5.2180e9], 2)
    scaled = loop.scaled_fit(fit, 0.35, 5.0461e9)
    assert np.polyval(scaled, 0.35) == pytest.approx(5.0461e9, rel=1e-9)
    assert np.polyval(scaled, 0.31) == pytest.approx(4.8507e9 * 5.0461 / 5.0377, rel=1e-6)
    # a faster ring moves the lock value down, a slower one up
    target = 16 / 3.2e-9
    base = loop.vctrl_for(fit, target, 0.34)
    assert loop.vctrl_for(scaled, target, 0.34) < base
    assert loop.vctrl_for(loop.scaled_fit(fit, 0.35, 5.0e9), target, 0.34) > base


@pytest.mark.parametrize("freq", [0.0, -5e9, float("nan")])
def test_scaled_fit_bad_frequency_fails(freq):
    fit = np.polyfit([0.31, 0.35, 0.39], [4.8507e9, 5.0377e9, 5.2180e9], 2)
    with pytest.raises(MeasureError):
        loop.scaled_fit(fit, 0.35, freq)
