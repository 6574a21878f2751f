import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import functools

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pdcp  # noqa: E402
from licspine import pdcp_measure as pm  # noqa: E402
from licspine import spice  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

# every figure of a run at wire_scale 1, in the order printed
FULL = ["icp_ua", "icp_up_min_ua", "icp_dn_min_ua", "icp_per_cap_v_per_us", "dead_zone_ps",
        "up_dn_mismatch_pct", "select_lead_ps", "select_close_ps", "offset_code0_ps",
        "early_threshold_ps", "nominal_trim_code", "nominal_trim_offset_ps", "static_phase_ps",
        "trim_code_min", "trim_code_max", "trim_lsb_ps", "trim_step_min_ps", "trim_range_low_ps",
        "trim_range_high_ps", "trim_sign_step_ps", "trim_sign_step_added_ps", "trim_settle_ps", "ref_to_clock_ps", "seed_bias_drift_mv", "seed_run_bias_drift_mv",
        "trim_need_mean_ps", "trim_need_sigma_ps", "trim_cover_margin_ps", "seed_count",
        "seed_threshold_mean_ps", "seed_threshold_sigma_ps", "seed_threshold_min_ps",
        "seed_threshold_max_ps", "seed_static_phase_mean_ps", "seed_static_phase_sigma_ps",
        "mux_offset_nominal_ps", "mux_mismatch_max_ps", "static_offset_budget_ps",
        "spur_over_seeds_dbc", "window_late_ps",
        "window_early_ps", "window_late_min_ps", "window_late_max_ps", "window_early_min_ps",
        "window_early_max_ps", "lor_vctrl_drift_mv", "lor_hold_drift_mv", "lor_pump_on_windows",
        "lor_bound_early", "lor_bound_rise_window", "lor_bound_drops", "lor_bound_clear_window",
        "end_low_vctrl",
        "end_low_offset_code0_ps", "end_low_threshold_ps", "end_low_trim_code",
        "end_low_static_phase_ps", "end_high_vctrl", "end_high_offset_code0_ps",
        "end_high_threshold_ps", "end_high_trim_code", "end_high_static_phase_ps", "pd_power_mw",
        "cpump_power_mw", "bench_cpu_s", "bench_cpu_minutes", "select_lead_wire2_ps",
        "select_close_wire2_ps", "offset_wire2_ps", "offset_wire2_move_ps", "offset_wire2_settled"]


def stub_bench(monkeypatch, tmp_path, wire_scale, fail_seed=None):
    """Replace every simulation of the bench with a known answer and log the calls."""
    calls = []
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, cap_scale=1.0, wire_scale=wire_scale, workdir=tmp_path)
    monkeypatch.setattr(spice.Corner, "from_env", classmethod(lambda cls: corner))

    def curve(c, v, bias, cal, workdir):
        calls.append(("curve", v))
        e = np.array(pdcp.CURVE_E[v], dtype=float)
        charge = 0.02e-15 * (e - 2.0)
        votes = [int(x < 1.0) for x in e]
        return e * 1e-12, charge, votes, [0] * e.size, [2e-5, 4e-5]

    def settled(c, bias, cal, guess, settings, workdir, name, strict=True):
        calls.append((name, len(settings)))
        window = {"lead": 45e-12, "close": 60e-12} if cal["wire"] is None else {"lead": 30e-12, "close": 90e-12}
        return [2.0 + 0.1 * n for n in range(len(settings))], window

    def seed(c, s, bias, cal, delay0, weights, nominal, workdir, mismatch=True, window=None,
             settled=None):
        calls.append(("seed", s, mismatch, window is not None))
        if s == fail_seed:
            raise spice.SimError("seed%d: timestep too small" % s)
        found = {"codes": (s - 5, s - 4), "zeros": (-0.1 * s, 0.05 * s), "threshold": 0.5,
                 "need": 3 * (s - 4.5), "bias_drift": 1e-6, "run_drift": 2e-3}
        if window:
            found.update(early=-12.0 - 0.1 * s, late=14.0 + 0.1 * s)
        return found

    def trim(c, bias, cal, workdir, codes=pdcp.TRIM_CODES):
        calls.append(("trim", tuple(codes)))
        delay = {}
        for code in codes:
            if code in delay:
                delay["repeat"] = delay[code] + 0.05e-12
            else:
                delay[code] = 80e-12 + 0.6e-12 * code
        return delay, [0.6e-12 * (1 << k) for k in range(5)] + [19.2e-12]

    def settle(c, workdir, vctrls=pdcp.CURVE_VCTRL):
        calls.append(("settle", tuple(vctrls)))
        return {v: {"x": v} for v in vctrls}

    stubs = {
        "settle_bias": settle,
        "calibrate": lambda c, bias, workdir, wire=None: {
            "skew": 0.0, "lag": 30e-12, "wire": wire, "start": {"xcp.p": 0.35}, "select": "loop"},
        "seed_bias": lambda c, s, bias, workdir: ({"x": 0.3}, 1e-6),
        "curve_run": curve,
        "trim_run": trim,
        "window_run": lambda c, bias, cal, workdir: (calls.append(("window",))
                                                     or {"early": -12.0, "late": 14.0}),
        "settled_points": settled,
        "lor_run": lambda c, bias, cal, e_lock, workdir: (calls.append(("lor",)) or {
            "drift": 3e-5, "hold": 4e-5, "pump_on": 0, "bound_early": 0, "rise_window": 1,
            "drops": 0, "clear_window": 1}),
        "seed_run": seed,
        "range_end": lambda c, v, cal, delay, weights, workdir: (
            calls.append(("end", v)) or {"vctrl": v, "offset0": 10 * v, "threshold": 0.5,
                                         "codes": (-3, -2), "code": -2, "zeros": (0.2, 0.9),
                                         "static": 0.9 + v}),
    }
    for name, stub in stubs.items():
        monkeypatch.setattr(pdcp, name, stub)

    def mux(c, band, name, seed=None, mismatch=False, cells=()):
        calls.append(("mux", seed, mismatch))
        return 1.0e-12 if seed is None else 1.0e-12 + 0.05e-12 * seed * (-1) ** seed

    monkeypatch.setattr(pdcp.ring, "mux_offset", mux)
    return calls


def printed(text):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in text.splitlines() if " = " in line))


def test_full_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    calls = stub_bench(monkeypatch, tmp_path, 1.0)
    pdcp.main()
    figures = printed(capsys.readouterr().out)
    assert list(figures) == FULL
    assert figures["static_phase_ps"] == approx(0.8)
    assert figures["offset_code0_ps"] == approx(2.0)
    assert figures["select_lead_ps"] == approx(45.0)
    assert figures["select_close_wire2_ps"] == approx(90.0)
    # worst seed 0.8 ps, half of the stub's 0.6 ps LSB and seed 8's mux move of 0.4 ps
    assert figures["mux_offset_nominal_ps"] == approx(1.0)
    assert figures["mux_mismatch_max_ps"] == approx(0.4)
    assert figures["static_offset_budget_ps"] == approx(1.5)
    assert figures["spur_over_seeds_dbc"] == approx(20 * np.log10(1.5e-12 * 5e9))
    assert sorted(call[1] for call in calls if call[0] == "mux" and call[2]) == list(pdcp.SEEDS)
    assert ("mux", None, False) in calls
    assert figures["bench_cpu_minutes"] == approx(figures["bench_cpu_s"] / 60, rel=1e-4)
    assert sorted(call[1] for call in calls if call[0] == "curve") == pdcp.CURVE_VCTRL
    assert ("settle", tuple(pdcp.CURVE_VCTRL)) in calls and ("trim", tuple(pdcp.TRIM_CODES)) in calls
    assert figures["trim_settle_ps"] == approx(0.05)
    assert ("offset", 1) in calls and ("wire2", 1) in calls
    assert ("window",) in calls and ("lor",) in calls
    assert ("seed", 1, False, False) in calls
    assert all(call[3] for call in calls if call[0] == "seed" and call[2])
    assert [call[1] for call in calls if call[0] == "end"] == list(pdcp.RANGE_ENDS)
    assert figures["end_low_static_phase_ps"] == approx(0.9 + pdcp.RANGE_ENDS[0])
    assert figures["end_high_offset_code0_ps"] == approx(10 * pdcp.RANGE_ENDS[1])


def test_doubled_wire_runs_what_static_phase_and_the_window_search_need(monkeypatch, tmp_path, capsys):
    calls = stub_bench(monkeypatch, tmp_path, 2.0)
    pdcp.main()
    figures = printed(capsys.readouterr().out)
    assert figures["static_phase_ps"] == approx(0.8)
    assert figures["trim_cover_margin_ps"] < 0
    assert figures["window_late_ps"] == approx(14.0)
    assert figures["window_early_min_ps"] == approx(-12.8)
    assert figures["window_late_max_ps"] == approx(14.8)
    assert "offset_wire2_settled" not in figures and "select_lead_wire2_ps" not in figures
    assert "static_offset_budget_ps" not in figures and not any(call[0] == "mux" for call in calls)
    assert [call[1] for call in calls if call[0] == "curve"] == [0.35]
    assert ("settle", (0.35,)) in calls
    assert ("trim", (0, 1, 2, 4, 8, 16, -32, 31)) in calls
    assert "trim_sign_step_ps" not in figures and "trim_settle_ps" not in figures
    assert ("offset", 1) in calls and ("window",) in calls and ("lor",) not in calls
    assert not any(call[0] == "end" for call in calls) and "end_low_vctrl" not in figures
    seeds = [call for call in calls if call[0] == "seed"]
    assert sorted(call[1] for call in seeds) == list(pdcp.SEEDS)
    assert all(call[3] and call[2] for call in seeds)


def test_further_seeds_from_the_environment(monkeypatch, tmp_path, capsys):
    calls = stub_bench(monkeypatch, tmp_path, 1.0)
    monkeypatch.setenv("PDCP_SEEDS", "9-12")
    pdcp.main()
    figures = printed(capsys.readouterr().out)
    assert sorted(call[1] for call in calls if call[0] == "seed" and call[2]) == [9, 10, 11, 12]
    assert figures["seed_count"] == 4


def test_failed_seed_stops_the_bench(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, 1.0, fail_seed=3)
    with pytest.raises(spice.SimError):
        pdcp.main()
    assert "static_phase_ps" not in capsys.readouterr().out


def test_cpu_log_holds_every_run(monkeypatch, tmp_path):
    monkeypatch.setattr(pdcp, "CPU_LOG", [])
    results = iter([SimpleNamespace(cpu=12.5), spice.SimError("seed2_1: timestep too small")])

    def fake_run(deck, name, workdir):
        result = next(results)
        if isinstance(result, Exception):
            result.cpu = 7.25
            raise result
        return result

    monkeypatch.setattr(spice, "run", fake_run)
    pdcp.simulate("deck", "curve_350", tmp_path / "curve1")
    with pytest.raises(spice.SimError):
        pdcp.simulate("deck", "seed2_1", tmp_path / "seed2")
    pdcp.write_cpu_log(tmp_path / "cpu_runs.csv")
    lines = (tmp_path / "cpu_runs.csv").read_text().splitlines()
    assert lines == ["folder,run,cpu_s", "curve1,curve_350,12.50", "seed2,seed2_1 failed,7.25"]


def test_cpu_log_written_when_the_bench_fails(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, 1.0, fail_seed=5)
    monkeypatch.setattr(pdcp, "CPU_LOG", [("skew", "skew", 6.5)])
    with pytest.raises(spice.SimError):
        pdcp.main()
    assert "skew,skew,6.50" in (tmp_path / "cpu_runs.csv").read_text()


def linear_trim(offset0, lsb=0.64):
    """A trim whose zero-charge offset moves one LSB a code, and the codes it was asked for."""
    asked = []

    def measure(codes):
        asked.append(list(codes))
        return {k: offset0 + lsb * k for k in codes}

    return measure, asked


def test_walk_trim_settles_on_the_pair_that_straddles_the_threshold():
    measure, asked = linear_trim(-5.0)
    codes, zeros = pdcp.walk_trim(measure, lambda k: -5.0 + 0.64 * k, 1.0, -16, 15)
    # -5 + 0.64 k crosses 1.0 between codes 9 (0.76) and 10 (1.40)
    assert codes == (9, 10)
    assert zeros == approx((0.76, 1.40))
    assert asked == [[9, 10]]


def test_walk_trim_recovers_from_a_poor_guess_either_way():
    for guess_shift in (-3.0, 3.0):
        measure, asked = linear_trim(-5.0)
        codes, _ = pdcp.walk_trim(measure, lambda k: -5.0 + guess_shift + 0.64 * k, 1.0, -16, 15)
        assert codes == (9, 10)
        assert len(asked) == 2 and asked[-1] == [9, 10]


def test_walk_trim_stops_at_either_end_of_the_range():
    measure, _ = linear_trim(-20.0)
    assert pdcp.walk_trim(measure, lambda k: -20.0 + 0.64 * k, 1.0, -16, 15) == ((15, 15), (approx(-10.4),) * 2)
    measure, _ = linear_trim(20.0)
    assert pdcp.walk_trim(measure, lambda k: 20.0 + 0.64 * k, 1.0, -16, 15) == ((-16, -16), (approx(9.76),) * 2)


def test_walk_trim_refuses_a_trim_that_moves_the_wrong_way_or_garbled_figures():
    backwards = lambda codes: {k: -0.64 * k for k in codes}
    with pytest.raises(ValueError):
        pdcp.walk_trim(backwards, lambda k: 0.64 * k, 1.0, -16, 15)
    # backwards beside the top end stop, which would otherwise be taken as pinned there
    with pytest.raises(ValueError):
        pdcp.walk_trim(lambda codes: {k: -20.0 - 0.64 * k for k in codes}, lambda k: -20.0 + 0.64 * k, 1.0, -16, 15)
    with pytest.raises(ValueError):
        pdcp.walk_trim(lambda codes: {k: float("nan") for k in codes}, lambda k: 0.64 * k, 1.0, -16, 15)
    with pytest.raises(ValueError):
        pdcp.walk_trim(lambda codes: {}, lambda k: 0.64 * k, 1.0, -16, 15)
    with pytest.raises(ValueError):
        pdcp.walk_trim(linear_trim(0.0)[0], lambda k: 0.64 * k, float("nan"), -16, 15)
    # a walk that cannot reach the threshold within its steps fails rather than guessing
    with pytest.raises(ValueError):
        pdcp.walk_trim(linear_trim(-5.0)[0], lambda k: -15.0 + 0.64 * k, 1.0, -16, 15, steps=1)


def test_worst_offset_takes_the_larger_magnitude_in_either_order():
    assert pdcp.worst_offset([1.0, -3.0]) == approx(3.0)
    assert pdcp.worst_offset([-3.0, 1.0]) == approx(3.0)
    assert pdcp.worst_offset([2.5, 0.5]) == approx(2.5)
    assert pdcp.worst_offset([0.5, 2.5]) == approx(2.5)
    for bad in ([], [1.0, float("nan")], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            pdcp.worst_offset(bad)


def window_stub(monkeypatch, early, late, lag=0.0):
    """wide on beyond the given edges (ps); every run's targets are logged."""
    runs = []

    def fake_run(deck, name, workdir, columns):
        runs.append((name, [cyc["e"] for cyc in deck.cycles[1:]]))
        return [deck.cycles] * columns

    def fake_results(deck, wave, level):
        e = np.array([cyc["e"] for cyc in deck.cycles]) + lag
        wides = [int(x < early or x > late) for x in e]
        return e * 1e-12, np.zeros(e.size), [0] * e.size, wides

    monkeypatch.setattr(pdcp, "run", fake_run)
    monkeypatch.setattr(pdcp, "cycle_results", fake_results)
    return runs


def window_edges(tmp_path):
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "")
    return pdcp.window_run(corner, {}, {"skew": 0.0, "lag": 30e-12, "wire": None}, tmp_path)


@pytest.mark.parametrize("early, late", [(-12.3, 14.6), (-17.1, 21.6), (-9.5, 11.9)])
def test_window_edges_near(monkeypatch, tmp_path, early, late):
    runs = window_stub(monkeypatch, early, late, lag=0.05)
    edges = window_edges(tmp_path)
    assert edges["early"] == approx(early, abs=1.0)
    assert edges["late"] == approx(late, abs=1.0)
    assert [name for name, _ in runs] == ["window_coarse", "window_fine"]
    assert len(runs[0][1]) == 10


def test_window_edge_beyond_the_near_grid(monkeypatch, tmp_path):
    runs = window_stub(monkeypatch, -12.3, 31.2)
    edges = window_edges(tmp_path)
    assert edges["late"] == approx(31.2, abs=1.0)
    assert edges["early"] == approx(-12.3, abs=1.0)
    assert runs[1] == ("window_coarse_far", [26.0, 30.0, 34.0, 38.0])

    runs = window_stub(monkeypatch, -29.0, 14.6)
    edges = window_edges(tmp_path)
    assert edges["early"] == approx(-29.0, abs=1.0)
    assert runs[1] == ("window_coarse_far", [-38.0, -34.0, -30.0, -26.0])


def test_window_without_an_edge_fails(monkeypatch, tmp_path):
    window_stub(monkeypatch, -12.3, 45.0)
    with pytest.raises(pdcp.pm.MeasureError):
        window_edges(tmp_path)
    window_stub(monkeypatch, -3.0, 14.6)
    with pytest.raises(pdcp.pm.MeasureError):
        window_edges(tmp_path)


def test_seed_range_reads_first_to_last_and_refuses_garbage():
    assert pdcp.seed_range(None) == pdcp.SEEDS
    assert list(pdcp.seed_range("9-24")) == list(range(9, 25))
    for bad in ("9", "24-9", "0-3", "nine-24", "9-24-30", ""):
        with pytest.raises(pdcp.spice.SimError):
            pdcp.seed_range(bad)


def test_seed_spread_of_thresholds_and_static_phase():
    chosen = {9: {"threshold": 1.0, "zeros": (-4.0, 0.5)},
              10: {"threshold": 3.0, "zeros": (1.0, 2.0)}}
    spread = pdcp.seed_spread(chosen)
    assert spread["seed_count"] == 2
    assert spread["seed_threshold_mean_ps"] == approx(2.0)
    assert spread["seed_threshold_sigma_ps"] == approx(2 ** 0.5)
    assert (spread["seed_threshold_min_ps"], spread["seed_threshold_max_ps"]) == (1.0, 3.0)
    # static phase takes the larger magnitude of the two codes, so -4 counts as 4
    assert spread["seed_static_phase_mean_ps"] == approx(3.0)
    assert spread["seed_static_phase_sigma_ps"] == approx(2 ** 0.5)
    with pytest.raises(ValueError):
        pdcp.seed_spread({9: chosen[9]})
    with pytest.raises(ValueError):
        pdcp.seed_spread({9: chosen[9], 10: {"threshold": float("nan"), "zeros": (1.0, 2.0)}})


def binary_delays(sign_units, minus_one):
    delay = {0: 100e-12, -32: 100e-12 - sign_units * 1e-12, -1: 100e-12 + minus_one * 1e-12}
    delay.update({1 << k: 100e-12 + (1 << k) * 1e-12 for k in range(5)})
    return delay


def test_sign_step_from_code_minus_one_and_from_the_weights():
    step, added = pdcp.sign_step(binary_delays(33, -1.5))
    assert step == approx(1.5e-12) and added == approx(2e-12)
    assert pdcp.trim_weights(binary_delays(33, -1.5)) == approx([1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 33e-12])
    # a code -1 that lands after code 0 steps back
    assert pdcp.sign_step(binary_delays(29, 0.8))[0] == approx(-0.8e-12)
    assert pdcp.sign_step(binary_delays(29, 0.8))[1] == approx(-2e-12)


def test_sign_step_refuses_a_trim_run_without_its_codes():
    for code in (-1, -32, 16, 0):
        delay = binary_delays(32, -1.0)
        del delay[code]
        with pytest.raises(pm.MeasureError):
            pdcp.sign_step(delay)


def test_deck_starts_from_an_operating_point_guessed_from_the_start_point():
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")
    start = {"xpd.ua": 0.61, "xcp.p": 0.123, "xcp.vbp": 0.9, "refsrc": 0.5, "vctrl": 0.1, "trim3": 0.7}
    deck = pdcp.Deck(corner, [{"e": 0.0, "code": 0}], vhold=0.35, bias={"vbp": 0.367}, start=start)
    text = deck.text()
    held = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(held) == 2 and held[1] == ".ic v(xcp.p)=0.123 v(xpd.ua)=0.61"
    assert "v(xcp.vbp)=0.367" in text and "v(vctrl)=0.35" in text
    control = deck.control("data.txt", "5p")
    assert "tran 1p" in control and "uic" not in control and "wrnodev" not in control
    deck.state = "idle.ic"
    assert "wrnodev idle.ic" in deck.control("data.txt", "5p")
    deck.uic = True
    assert "tran 1p %.6e 0 5p uic\n" % deck.stop in deck.control("data.txt", "5p")


def test_deck_without_a_start_point_holds_only_the_pump_and_detector_outputs():
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")
    text = pdcp.Deck(corner, [{"e": 0.0}], vhold=0.35).text()
    assert len([line for line in text.splitlines() if line.startswith(".ic ")]) == 1


def test_first_code_arrives_after_the_operating_point():
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")
    deck = pdcp.Deck(corner, [{"e": 0.0, "code": -5}, {"e": 1.0, "code": 6}], vhold=0.35)
    sources = {line.split()[0]: line for line in deck.sources() if line.startswith("Vtrim")}
    # -5 is 111011 and 6 is 000110, trim0 first
    for k, (first, second) in enumerate(zip([1, 1, 0, 1, 1, 1], [0, 1, 1, 0, 0, 0])):
        values = [float(x) for x in sources["Vtrim%d" % k].split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert levels[0] == 0.0 and times[0] == 0.0
        assert np.interp(pdcp.FIRST - 0.2e-9, times, levels) == approx(0.7 * first)
        assert np.interp(pdcp.FIRST + pdcp.TREF - 0.2e-9, times, levels) == approx(0.7 * second)
        if first:
            rise = times[levels.index(0.7)]
            assert pdcp.FIRST - pdcp.TREF / 4 - pdcp.EDGE <= rise <= pdcp.FIRST - pdcp.TREF / 4 + pdcp.EDGE


def ramp(t, edges, vdd=0.7, width=10e-12):
    """A wave that rises through vdd/2 at each time in edges and falls 1 ns later."""
    wave = np.zeros_like(t)
    for edge in edges:
        wave += vdd * (np.clip((t - edge) / width + 0.5, 0, 1) - np.clip((t - edge - 1e-9) / width + 0.5, 0, 1))
    return wave


def detector(monkeypatch, threshold, zero, lsb=0.9, shift=0.0, calls=None):
    """A simulated detector whose port offset lands shift ps from each target, whose pump
    charge is linear in the offset with zero charge at zero + lsb * code, and whose early
    votes 1 below threshold."""
    def fake_run(deck, name, workdir, columns):
        if calls is not None:
            calls.append((name, [cyc["e"] for cyc in deck.cycles]))
        t = np.arange(0.0, deck.stop, 1e-12)
        offsets = [(cyc["e"] + shift) * 1e-12 for cyc in deck.cycles]
        ref = ramp(t, deck.times)
        fbi = ramp(t, [start + e for start, e in zip(deck.times, offsets)])
        if columns == 2:
            return t, ref, fbi
        current = np.zeros_like(t)
        early = np.zeros_like(t)
        for start, e, cyc in zip(deck.times, offsets, deck.cycles):
            charge = 0.02e-15 * (e * 1e12 - zero - lsb * cyc.get("code", 0))
            inside = (t >= start) & (t < start + 100e-12)
            current[inside] = charge / 100e-12
            if e * 1e12 < threshold:
                early[(t > start + 0.5e-9) & (t < start + 1.5e-9)] = 0.7
        flat = np.full_like(t, 0.4)
        return (t, ref, fbi, current, early, np.zeros_like(t), flat, flat)[:columns + 1]

    monkeypatch.setattr(pdcp, "run", fake_run)


CAL = {"skew": 0.0, "lag": 30e-12, "wire": None, "start": {}}
CORNER = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")


@pytest.mark.parametrize("shift", [8.2, -9.0])
def test_port_shift_reads_the_seeds_offset_from_its_target(monkeypatch, tmp_path, shift):
    detector(monkeypatch, 0.0, 0.0, shift=shift)
    assert pdcp.port_shift(CORNER, 3, {}, CAL, 2.5, tmp_path) == approx(shift, abs=0.01)


def test_port_shift_without_a_feedback_edge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pdcp, "run", lambda deck, name, workdir, columns: (
        np.arange(0.0, deck.stop, 1e-12), ramp(np.arange(0.0, deck.stop, 1e-12), deck.times),
        np.zeros(np.arange(0.0, deck.stop, 1e-12).size)))
    with pytest.raises(pm.MeasureError):
        pdcp.port_shift(CORNER, 3, {}, CAL, 2.5, tmp_path)


def test_end_fill_splits_the_step_where_early_changes():
    grid = pdcp.END_GRID
    votes = [int(x < 1.8) for x in grid]
    assert pdcp.end_fill(grid, votes) == [1.5, 2.0, 2.5]
    # the same scan given in another order
    assert pdcp.end_fill(grid[::-1], votes[::-1]) == [1.5, 2.0, 2.5]
    assert pdcp.end_fill(grid, [int(x < -0.2) for x in grid]) == [-0.5, 0.0, 0.5]


def test_end_fill_leaves_a_step_outside_its_span_or_a_garbled_scan():
    grid = pdcp.END_GRID
    assert pdcp.end_fill(grid, [int(x < -4.0) for x in grid]) == []
    assert pdcp.end_fill(grid, [int(x < 5.5) for x in grid]) == []
    assert pdcp.end_fill(grid, [1, 1, 0, 1, 0, 0, 0, 0, 0]) == []
    assert pdcp.end_fill(grid, [1] * len(grid)) == []
    with pytest.raises(pm.MeasureError):
        pdcp.end_fill(grid, [1, 0])


@pytest.mark.parametrize("threshold, expected", [(1.8, 1.75), (-2.2, -2.25), (4.1, 4.25)])
def test_range_end_reads_the_threshold_to_half_a_ps(monkeypatch, tmp_path, threshold, expected):
    calls = []
    detector(monkeypatch, threshold, 9.0, calls=calls)
    monkeypatch.setattr(pdcp, "end_bias", lambda c, vhold, workdir: {})
    delay = {0: 80e-12}
    weights = [0.9e-12 * (1 << k) for k in range(5)] + [28.8e-12]
    end = pdcp.range_end(CORNER, 0.24, CAL, delay, weights, tmp_path)
    assert end["threshold"] == approx(expected, abs=0.01)
    assert end["offset0"] == approx(9.0, abs=0.01)
    # zero charge at 9 + 0.9 code straddles the threshold as read
    low, high = end["codes"]
    assert high == low + 1 and 9.0 + 0.9 * low < end["threshold"] <= 9.0 + 0.9 * high
    assert end["static"] == approx(max(abs(9.0 + 0.9 * k) for k in (low, high)), abs=0.02)
    scans = [targets for name, targets in calls if name.startswith("scan")]
    assert len(scans) == 2 and len(scans[1]) == 4


@pytest.mark.parametrize("shift", [8.2, -9.0])
def test_seed_run_aims_its_first_run_at_the_threshold(monkeypatch, tmp_path, shift):
    calls = []
    detector(monkeypatch, -0.4, 8.5, shift=shift, calls=calls)
    delay = {0: 80e-12}
    weights = [0.9e-12 * (1 << k) for k in range(5)] + [28.8e-12]
    nominal = {"e0": 2.5, "threshold": 1.0}
    found = pdcp.seed_run(CORNER, 1, {}, CAL, delay[0], weights, nominal, tmp_path,
                          settled=({}, 0.0))
    names = [name for name, _ in calls]
    assert names[0] == "seed1_aim" and len(names) <= 4
    # the first run's probes about the nominal threshold land about it, not shift ps away
    first = [e + shift for e in calls[1][1]]
    assert min(first) < -0.4 < max(first)
    low, high = found["codes"]
    assert 8.5 + 0.9 * low < found["threshold"] <= 8.5 + 0.9 * high
    assert found["threshold"] == approx(-0.4, abs=1.3)


def test_renamed_moves_terminals_only():
    line = "Nmfp3 pf en vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; en input"
    assert pdcp.renamed(line, {"en": "vdd"}) == (
        "Nmfp3 pf vdd vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; en input")
    assert pdcp.renamed("Cw_fbd fbd vss {0.15f}", {"fbd": "x", "vss": "0"}) == "Cw_fbd x 0 {0.15f}"
    # a node name that also appears among the parameters keeps them
    assert pdcp.renamed("Nfd1p fbdn rfb vdd vdd pmos_slvt nfin=2 ; rfb", {"rfb": "fb"}).endswith("; rfb")


def test_select_path_is_copied_from_the_cells():
    lines = pdcp.select_path()
    assert lines[0] == ".subckt selpath " + pdcp.SELECT_PORTS and lines[-1] == ".ends selpath"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert len(devices) == len(lines) - 2
    # the divider's fb copy takes the detector's fb, and the select driver clk and fbd
    assert devices["Nfd1p"][1:5] == ["fbdn", "fb", "vdd", "vdd"]
    assert devices["Nspk"][2] == "clk" and devices["Nspf"][2] == "fbd" and devices["Nsne"][2] == "enb"
    # the mux's handover and enable inputs are held on, and the spine receiver loads clk
    assert devices["Nmrh1"][2] == "vdd" and devices["Nmrn3"][2] == "vdd" and devices["Nmfn3"][2] == "vdd"
    assert devices["Nsnr"][2] == "vdd" and "Nspr" not in devices and "Neip" not in devices
    assert devices["Nmp1"][1:3] == ["spine_rx", "clk"]
    # every copied wire load keeps the cell's wire_scale term
    assert all("wire_scale" in " ".join(words[3:]) for name, words in devices.items() if name.startswith("Cw_"))
    ring = (pdcp.ROOT / "circuits" / "ring.sp").read_text()
    assert "Nsdp seld selb vdd vdd" in ring and devices["Nsdp"][1:5] == ["seld", "selb", "vdd", "vdd"]


def test_select_path_fails_on_a_missing_cell_line(monkeypatch):
    monkeypatch.setattr(pdcp, "SELECT_DIVIDER", (["Nspk", "Nnowhere"], [], {}))
    with pytest.raises(spice.SimError):
        pdcp.select_path()


def test_loop_select_deck_draws_its_path_last_and_drives_no_sel():
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")
    deck = pdcp.Deck(corner, [{"e": 0.0}, {"e": -20.0}, {"e": 5.0, "ref": False, "open": pdcp.LOR_OPEN}],
                     vhold=0.35)
    lines = deck.text().splitlines()
    devices = [line for line in lines if line[:1] in ("N", "X", "C") and not line.startswith(".")]
    assert devices[-1] == "Xsel " + pdcp.SELECT_PORTS + " selpath"
    assert lines.index("Xfilter vctrl preset vdd 0 filter") < lines.index(devices[-1])
    assert not any(line.startswith(("Vselsrc", "Nmuxrp")) for line in lines)
    sources = {line.split()[0]: line for line in deck.sources()}

    def wave(name):
        values = [float(x) for x in sources[name].split("pwl(")[1].rstrip(")").split()]
        return np.array(values[0::2]), np.array(values[1::2])

    # win falls at each cycle's fbi edge and rises half a reference period later
    times, levels = wave("Vwinsrc")
    for t, cyc in zip(deck.times, deck.cycles):
        port = t + cyc["e"] * 1e-12
        assert np.interp(port - 20e-12, times, levels) == approx(0.7)
        assert np.interp(port + 20e-12, times, levels) == approx(0.0)
        assert np.interp(port + pdcp.TREF / 2 + 20e-12, times, levels) == approx(0.7)
    # setb clears only the window without a reference, at the bound
    times, levels = wave("Vsetbsrc")
    shut = deck.closes()
    assert np.all(np.interp(shut[:2], times, levels) == approx(0.7))
    assert np.interp(shut[2] + 30e-12, times, levels) == approx(0.0)
    assert np.interp(shut[2] + pdcp.BOUND_PULSE + 20e-12, times, levels) == approx(0.7)
    # fb falls half a period after the later of its edge and ref's
    times, levels = wave("Vfbsrc")
    for t, cyc, hold in zip(deck.times, deck.cycles, (0.0, 20e-12, 0.0)):
        edge = t + cyc["e"] * 1e-12
        assert np.interp(edge + hold + pdcp.HALF - 8e-12, times, levels) == approx(0.7)
        assert np.interp(edge + hold + pdcp.HALF + 8e-12, times, levels) == approx(0.0)


def test_ideal_select_deck_keeps_the_ideal_source():
    corner = SimpleNamespace(name="tt_0p70v_25c", vdd=0.7, wire_scale=1.0, preamble=lambda **kw: "* tt")
    deck = pdcp.Deck(corner, [{"e": -20.0}], vhold=0.35, select="ideal")
    lines = deck.text().splitlines()
    assert any(line.startswith("Vselsrc") for line in lines) and any(line.startswith("Nmuxrp") for line in lines)
    assert not any(line.startswith(("Xsel", ".subckt selpath", "Vwinsrc")) for line in lines)
    with pytest.raises(spice.SimError):
        pdcp.Deck(corner, [{"e": 0.0}], select="behavioural")


def square(t, rises, falls, vdd=0.7, width=4e-12):
    wave = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        wave += vdd * (np.clip((t - rise) / width + 0.5, 0, 1) - np.clip((t - fall) / width + 0.5, 0, 1))
    return wave


def test_select_window_against_the_mux_edges():
    t = np.linspace(0, 2e-9, 20001)
    ref = square(t, [1.000e-9], [1.8e-9])
    fbi = square(t, [0.990e-9], [1.09e-9])
    sel = square(t, [0.930e-9], [1.070e-9])
    found = pdcp.select_window(t, ref, fbi, sel, 0.35, 0.5e-9, 1.5e-9)
    # lead 60 ps before fbi, close 70 ps after the later edge, ref
    assert found["lead"] == approx(60e-12, abs=0.2e-12)
    assert found["close"] == approx(70e-12, abs=0.2e-12)
    # fbi later than ref: the close counts from fbi
    late = square(t, [1.020e-9], [1.12e-9])
    found = pdcp.select_window(t, ref, late, sel, 0.35, 0.5e-9, 1.5e-9)
    assert found["lead"] == approx(90e-12, abs=0.2e-12)
    assert found["close"] == approx(50e-12, abs=0.2e-12)


def test_select_window_refuses_a_second_window_none_or_garbled_input():
    t = np.linspace(0, 2e-9, 20001)
    ref = square(t, [1.000e-9], [1.8e-9])
    fbi = square(t, [0.990e-9], [1.09e-9])
    twice = square(t, [0.930e-9, 1.150e-9], [1.070e-9, 1.250e-9])
    with pytest.raises(pm.MeasureError):
        pdcp.select_window(t, ref, fbi, twice, 0.35, 0.5e-9, 1.5e-9)
    with pytest.raises(pm.MeasureError):
        pdcp.select_window(t, ref, fbi, np.zeros_like(t), 0.35, 0.5e-9, 1.5e-9)
    sel = square(t, [0.930e-9], [1.070e-9])
    sel[100] = np.nan
    with pytest.raises(pm.MeasureError):
        pdcp.select_window(t, ref, fbi, sel, 0.35, 0.5e-9, 1.5e-9)
