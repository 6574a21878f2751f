import json
import math

import numpy as np
import pytest

from licspine import fits
from licspine.measure import MeasureError

PERIOD = 200e-12
LEAD = 50e-12
RATIO = 16


def linear_table(vctrl):
    return np.array([[(3e9 + 0.3e9 * b) * (1 + (v - 0.35)) for v in vctrl] for b in range(16)])


# tuning surface

def test_band_for_finds_band_and_vctrl():
    vctrl = [0.15, 0.35, 0.55]
    table = linear_table(vctrl)
    band, v = fits.band_for(vctrl, table, 5.1e9)
    assert band == 7
    assert v == pytest.approx(0.35, abs=1e-3)
    band, v = fits.band_for(vctrl, table, 5.1e9 * 1.1)
    assert band == 9
    assert v < 0.35


def test_tuning_table_refuses_bad_tables():
    vctrl = [0.15, 0.35, 0.55]
    table = linear_table(vctrl)
    with pytest.raises(MeasureError):
        fits.tuning_table(vctrl, table[:15])
    falling = table.copy()
    falling[3] = falling[3][::-1]
    with pytest.raises(MeasureError):
        fits.tuning_table(vctrl, falling)
    broken = table.copy()
    broken[0, 0] = np.nan
    with pytest.raises(MeasureError):
        fits.tuning_table(vctrl, broken)


# correction curve

def synthetic_run(errors, residuals, drop=None):
    """Edges of a ring injected once a reference cycle.

    Window k's own edge comes `errors[k]` after its reference edge, and the ring
    leaves the window `residuals[k]` after the reference edge.
    """
    fbi, ref, sel_rise, sel_fall = [], [], [], []
    start = 1e-9
    phase = start
    for k in range(RATIO):
        fbi.append(phase + k * PERIOD)
    launch = phase
    for k, (error, residual) in enumerate(zip(errors, residuals)):
        own = launch + RATIO * PERIOD
        reference = own - error
        ref.append(reference)
        sel_rise.append(own - LEAD)
        sel_fall.append(max(own, reference) + 40e-12)
        launch = reference + residual
        fbi += [launch + j * PERIOD for j in range(RATIO)]
    x = sorted(fbi)
    if drop is not None:
        x.pop(drop)
    return dict(fbi_rise=sorted(fbi), ref_rise=ref, sel_rise=sel_rise, sel_fall=sel_fall, x_rise=x,
                release=start - 0.1e-9, stop=fbi[-1] + 0.1e-9, ratio=RATIO)


def test_correction_windows_known_errors_and_residuals():
    errors = [20e-12, -60e-12, 40e-12, 0.0]
    residuals = [6e-12, 2e-12, 12e-12, 0.0]
    windows = fits.correction_windows(**synthetic_run(errors, residuals))
    assert [w["error"] for w in windows] == pytest.approx(errors, abs=0.01e-12)
    assert [w["residual"] for w in windows[:-1]] == pytest.approx(residuals[:-1], abs=0.01e-12)
    assert windows[-1]["residual"] is None
    assert not any(w["lost"] for w in windows)


def test_correction_windows_marks_a_lost_edge():
    run = synthetic_run([20e-12, 30e-12, 0.0], [6e-12, 9e-12, 0.0], drop=20)
    windows = fits.correction_windows(**run)
    assert [w["lost"] for w in windows] == [True, False, False]


def test_correction_windows_refuses_garbled_edges():
    run = synthetic_run([20e-12, 30e-12, 0.0], [6e-12, 9e-12, 0.0])
    run["fbi_rise"] = run["fbi_rise"][::-1]
    with pytest.raises(MeasureError):
        fits.correction_windows(**run)
    run = synthetic_run([20e-12, 30e-12, 0.0], [6e-12, 9e-12, 0.0])
    run["sel_rise"] = run["sel_rise"][:1]
    with pytest.raises(MeasureError):
        fits.correction_windows(**run)


def test_correction_table_sorts_and_keeps_lost_duplicate():
    rows = [{"error": e, "residual": r, "lost": lost} for e, r, lost in
            [(30e-12, 9e-12, False), (-60e-12, 2e-12, False), (10e-12, 3e-12, False),
             (30.01e-12, 50e-12, True), (0.0, 0.0, False)]]
    table = fits.correction_table(rows)
    assert table["correction_error"] == pytest.approx([-60e-12, 0.0, 10e-12, 30.01e-12])
    assert table["correction_lost"] == [0, 0, 0, 1]
    with pytest.raises(MeasureError):
        fits.correction_table(rows[:3])


def test_window_bound_takes_the_longest_window_without_reference():
    windows = [{"ref": 1e-9, "open": 0.9e-9, "close": 1.1e-9},
               {"ref": None, "open": 4e-9, "close": 4.57e-9},
               {"ref": None, "open": 8e-9, "close": 8.5e-9}]
    assert fits.window_bound(windows) == pytest.approx(0.57e-9)
    assert fits.window_bound(windows[::-1]) == pytest.approx(0.57e-9)
    with pytest.raises(MeasureError):
        fits.window_bound(windows[:1])


# release sweep

def release_run(release, shift):
    """A ring that starts `shift` after the reference edge at 1 ns and runs 1 % slow."""
    period = TREF_PERIOD * 1.01
    ring = [1e-9 + shift + k * period for k in range(1, 20)]
    own = 1e-9 + shift + RATIO * period
    return dict(fbi_rise=ring, ref_rise=[1e-9, 1e-9 + fits.TREF], sel_rise=[own - LEAD],
                rst_fall=[1e-9 + release], ratio=RATIO), period


TREF_PERIOD = fits.TREF / RATIO


def test_release_point_known_answer():
    run, period = release_run(150e-12, 90e-12)
    delay, first, open_loop = fits.release_point(**run)
    assert delay == pytest.approx(150e-12)
    assert open_loop == pytest.approx(RATIO * period - fits.TREF)
    assert first - open_loop == pytest.approx(90e-12)
    run, _ = release_run(-100e-12, -4e-12)
    delay, first, open_loop = fits.release_point(**run)
    assert delay == pytest.approx(-100e-12)
    assert first - open_loop == pytest.approx(-4e-12)


def test_release_table_and_refusals():
    table = fits.release_table([(150e-12, 40e-12, 30e-12), (30e-12, 32e-12, 30e-12)])
    assert table["release_delay"] == pytest.approx([30e-12, 150e-12])
    assert table["release_error"] == pytest.approx([2e-12, 10e-12])
    with pytest.raises(MeasureError):
        fits.release_table([(30e-12, 1e-12, 0.0)])
    run, _ = release_run(150e-12, 90e-12)
    run["rst_fall"] = [1e-9, 2e-9]
    with pytest.raises(MeasureError):
        fits.release_point(**run)


# pump

def test_charge_table_on_a_common_grid():
    grid = np.array([-20e-12, 0.0, 20e-12])
    # 20 uA, so 20 ps carries 0.4 fC, and a curve measured 0.5 ps short of the grid
    measured = np.array([19.5e-12, -19.5e-12, 0.5e-12, 10e-12])
    curve = (measured, 20e-6 * (measured - 1e-12))
    errors, rows = fits.charge_table(grid, [curve, (measured, -curve[1])])
    assert errors == pytest.approx(grid.tolist())
    assert rows[0] == pytest.approx([-0.42e-15, -0.02e-15, 0.38e-15], abs=1e-20)
    assert rows[1][2] < 0


def test_charge_table_refusals():
    grid = [-20e-12, 0.0, 20e-12]
    with pytest.raises(MeasureError):
        fits.charge_table(grid, [([-10e-12, 0.0, 10e-12], [1, 0, -1])])
    with pytest.raises(MeasureError):
        fits.charge_table(grid, [([-20e-12, 0.0, 20e-12], [1, np.nan, -1])])
    with pytest.raises(MeasureError):
        fits.charge_table(grid, [([-20e-12, 0.0], [1, 0])])


def test_trim_lsb_sign_and_refusal():
    assert fits.trim_lsb({-32: 40e-12, 0: 50e-12, 31: 60e-12}) == pytest.approx(20e-12 / 63)
    assert fits.trim_lsb({-32: 60e-12, 0: 50e-12, 31: 40e-12}) == pytest.approx(-20e-12 / 63)
    with pytest.raises(MeasureError):
        fits.trim_lsb({0: 50e-12, 31: 60e-12})
    with pytest.raises(MeasureError):
        fits.trim_lsb({-16: 40e-12, 0: 50e-12, 15: 60e-12})


def test_cycle_means_and_recovery_shares():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(t < 5e-9, 20e-6, 10e-6)
    means = fits.cycle_means(t, current, 0.0, 4, 2.5e-9)
    assert means == pytest.approx([20e-6, 20e-6, 10e-6, 10e-6], rel=1e-3)
    assert fits.recovery_shares(means[2:], 20e-6) == pytest.approx([0.5, 0.5], rel=1e-3)
    with pytest.raises(MeasureError):
        fits.recovery_shares(means, 0.0)
    with pytest.raises(MeasureError):
        fits.cycle_means(t, current, 0.0, 5, 2.5e-9)


def test_pump_range_half_slew():
    t = np.linspace(0, 80e-9, 8001)
    up = 0.65 - 0.3 * np.exp(-t / 10e-9)
    assert fits.pump_range(t, up, 0.0) == pytest.approx(0.50, abs=0.012)
    down = 0.35 * np.exp(-t / 10e-9) + 0.03
    assert fits.pump_range(t, down, 0.0) == pytest.approx(0.03 + 0.35 / 2, abs=0.012)
    with pytest.raises(MeasureError):
        fits.pump_range(t, np.full_like(t, 0.35), 0.0)


# netlist

CELLS = """.subckt filter vctrl preset vdd vss
Cf vctrl vss {0.25p*cap_scale}
Rm1 dt vm {40k*res_scale}
.ends filter
"""
TOP = """.subckt licspine refin
Cw_vctrl vctrl vss {0.15f + wire_scale*(0.4f + 20*0.2f)} ; bias gate, pump, filter; 20 um
.ends licspine
"""


def test_filter_capacitance_from_netlist():
    assert fits.filter_capacitance(CELLS, TOP, 1.0, 1.0) == pytest.approx(0.25e-12 + 4.55e-15)
    assert fits.filter_capacitance(CELLS, TOP, 1.1, 2.0) == pytest.approx(0.275e-12 + 8.95e-15)


def test_filter_capacitance_refuses_what_it_cannot_read():
    with pytest.raises(MeasureError):
        fits.filter_capacitance(CELLS.replace("{0.25p*cap_scale}", "{agauss(0.25p,0.01p,1)}"), TOP, 1, 1)
    with pytest.raises(MeasureError):
        fits.filter_capacitance(CELLS.replace("Cf ", "Cfilter "), TOP, 1, 1)
    with pytest.raises(MeasureError):
        fits.filter_capacitance(CELLS.replace("Cf vctrl", "Cf vctrl vss 1p\nCf vctrl"), TOP, 1, 1)


# parameters

def test_worst_in_both_orders():
    assert fits.worst({"a": 1.0, "b": 3.0}) == (3.0, "b")
    assert fits.worst({"b": 3.0, "a": 1.0}) == (3.0, "b")
    assert fits.worst({"a": math.inf, "b": 3.0}) == (math.inf, "a")
    with pytest.raises(MeasureError):
        fits.worst({"a": float("nan"), "b": 3.0})


def good_params():
    vctrl = [0.15, 0.35, 0.55]
    return {
        "corner": "tt_0p70v_25c", "source": "test", "vdd": 0.7, "tref": fits.TREF,
        "tuning_vctrl": vctrl, "tuning_freq": linear_table(vctrl).tolist(),
        "cap": 0.2545e-12, "vpreset": 0.35, "vrange": [0.03, 0.65], "pump_trim": 0,
        "pump_vctrl": [0.22, 0.35, 0.48], "pump_error": [-20e-12, 0.0, 20e-12],
        "pump_charge": [[-0.4e-15, 0.0, 0.4e-15]] * 3, "pump_recovery": [0.1, 0.5, 1.0],
        "correction_error": [-60e-12, 0.0, 30e-12], "correction_residual": [2e-12, 0.0, 9e-12],
        "correction_lost": [0, 0, 1], "release_delay": [-100e-12, 40e-12, 1.5e-9],
        "release_error": [0.0, 0.0, 1.4e-9], "early_threshold": 0.5e-12, "wide_early": -15e-12,
        "wide_late": 15e-12, "trim_lsb": 0.65e-12, "bound_delay": 0.57e-9,
    }


def test_check_params_refuses_missing_nan_and_shape(tmp_path):
    fits.write_params(good_params(), tmp_path / "p.json")
    assert json.loads((tmp_path / "p.json").read_text())["corner"] == "tt_0p70v_25c"
    for change in ({"cap": float("nan")}, {"tuning_freq": [[1.0]]}, {"correction_lost": [0, 1]},
                   {"pump_error": [0.0, -20e-12, 20e-12]}, {"vrange": [0.6, 0.1]}):
        params = good_params()
        params.update(change)
        with pytest.raises(MeasureError):
            fits.check_params(params)
    params = good_params()
    del params["bound_delay"]
    with pytest.raises(MeasureError):
        fits.check_params(params)


def test_model_reads_what_the_fits_write(tmp_path):
    from licspine import model
    fits.write_params(good_params(), tmp_path / "p.json")
    params = model.Params.from_json(tmp_path / "p.json")
    assert params.cap == pytest.approx(0.2545e-12)


def test_stuck_time_reads_the_abort():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.73725e-08, timestep = 2.5e-24: trouble with node "x"'
    assert fits.stuck_time(log) == pytest.approx(1.73725e-08)
    assert fits.stuck_time("No. of Data Rows : 8766\nlicspine_done") is None


def test_step_volts_from_the_cycles_file(tmp_path):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import loop as bench
    from licspine import loop
    plan = loop.Schedule(ratio=16, settle_cycles=6, spur_cycles=8, step_cycles=8)
    first, last = plan.window("step")
    spur_first, _ = plan.window("spur")
    rows = ["cycle,error_ps,vctrl_v"]
    rows += ["%d,1.0,0.3426" % k for k in range(spur_first, first)]
    rows += ["%d,1.0,%.5f" % (k, 0.3426 - 0.0016 * (k == first + 1)) for k in range(first, last)]
    path = tmp_path / "step.csv"
    path.write_text("\n".join(rows) + "\n")
    volts, vlock = bench.step_volts(path, plan)
    assert vlock == pytest.approx(0.3426)
    assert np.diff(volts)[:2] == pytest.approx([-0.0016, 0.0016])
    path.write_text("\n".join(row for row in rows if not row.startswith("%d," % (first + 2))) + "\n")
    with pytest.raises(MeasureError):
        bench.step_volts(path, plan)
