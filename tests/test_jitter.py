"""The jitter estimate's measurements and its loop transfer."""

import math
import sys
from pathlib import Path

import numpy as np
import functools

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from licspine import jitter, spice  # noqa: E402
from licspine.measure import crossings  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

PERIOD = 200e-12
FREF = 312.5e6


# kicked waveforms

def waveform(kicks, shifts, periods=80, step=0.25e-12):
    """A sine ring whose phase moves by shifts[k] (s of delay) at each kick time."""
    t = np.arange(0, periods * PERIOD, step)
    delay = np.zeros_like(t)
    for when, shift in zip(kicks, shifts):
        delay[t >= when] += shift
    return t, 0.35 + 0.3 * np.sin(2 * np.pi * (t - delay) / PERIOD)


def rising(t, v):
    return crossings(t, v, 0.35, "rise")


def test_kick_shifts_read_the_known_delay_and_its_sign():
    kicks = 1e-9 + np.arange(8) * 3.1 * PERIOD
    known = np.array([0.4, -0.3, 0.8, 0.0, -0.6, 0.2, 1.0, -1.0]) * 1e-12
    t, free = waveform(kicks, np.zeros(8))
    _, kicked = waveform(kicks, known)
    shifts = jitter.kick_shifts(rising(t, free), rising(t, kicked), kicks)
    assert shifts == approx(known, abs=0.01e-12)


def test_sensitivity_from_a_kicked_sine():
    # shift = h(phase) * charge with a known h, so a factor of 2 or a sign shows
    # kicks clear of the rising edge, where a jump of the synthetic sine would cross twice
    kicks = 1e-9 + 0.03 * PERIOD + np.arange(16) * (3 + 1 / 16) * PERIOD
    charge = 0.05e-15
    reference = rising(*waveform(kicks, np.zeros(16)))
    phases = jitter.kick_phases(reference, kicks)
    h = 8e-12 / 1e-15 * np.sin(2 * np.pi * phases / PERIOD)
    t, kicked = waveform(kicks, h * charge)
    shifts = jitter.kick_shifts(reference, rising(t, kicked), kicks)
    isf = jitter.Sensitivity(phases, shifts / charge, jitter.mean_period(reference))
    order = np.argsort(phases % PERIOD)
    assert isf.values == approx(h[order], abs=0.02 * 8e3)
    assert isf.rms() == approx(8e3 / math.sqrt(2), rel=0.05)
    assert isf.at(PERIOD / 4) == approx(8e3, rel=0.05)


def test_kick_phases_from_the_last_edge():
    reference = np.arange(10) * PERIOD
    assert jitter.kick_phases(reference, [3.25 * PERIOD, 5.9 * PERIOD]) == approx(
        [0.25 * PERIOD, 0.9 * PERIOD])
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases(reference, [-1e-12])


def test_kick_shifts_refuse_bad_runs():
    reference = np.arange(40) * PERIOD
    kicks = [2.5 * PERIOD, 10.5 * PERIOD]
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, reference[:20], kicks)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, reference + 0.3 * PERIOD, kicks)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(reference, reference, kicks[::-1])


def test_edge_shifts_one_edge_a_period():
    starts = np.arange(4) * 1e-9
    reference = starts + 50e-12
    moved = reference + np.array([1, -2, 0, 3]) * 1e-13
    assert jitter.edge_shifts(reference, moved, starts, 1e-9) == approx(
        np.array([1, -2, 0, 3]) * 1e-13)
    with pytest.raises(jitter.JitterError):
        jitter.edge_shifts(np.sort(np.r_[reference, 0.5e-9]), moved, starts, 1e-9)


def test_linearity_percent():
    phases = np.linspace(0, PERIOD, 8, endpoint=False)
    single = jitter.Sensitivity(phases, np.sin(2 * np.pi * phases / PERIOD), PERIOD)
    double = jitter.Sensitivity(phases, 1.1 * np.sin(2 * np.pi * phases / PERIOD), PERIOD)
    assert jitter.linearity(single, single) == 0
    assert jitter.linearity(single, double) == approx(10)


def test_edge_delay_within_a_period():
    kind = np.arange(10) * PERIOD
    assert jitter.edge_delay(kind + 30e-12, kind, PERIOD) == approx(30e-12)
    assert jitter.edge_delay(kind, kind, PERIOD) == 0


# gathering device noise

def snapshots(count, white, flicker_at_1hz, frequency):
    devices = {"n.x0.nm1": (np.full(frequency.size, white) + flicker_at_1hz / frequency,
                            flicker_at_1hz / frequency)}
    return [(frequency, devices, None)] * count


def test_gathered_white_and_flicker():
    frequency = np.geomspace(1e4, 1e10, 19)
    count, dt, h0, ohms = 16, PERIOD / 16, 5e3, 2.0
    noise = snapshots(count, 4e-24 * ohms ** 2, 1e-18 * ohms ** 2, frequency)
    flat = jitter.gathered({"a": np.full(count, h0)}, {"a": noise}, dt, ohms)
    assert flat.white == approx(0.5 * h0 ** 2 * 4e-24 * PERIOD, rel=1e-3)
    assert flat.flicker == approx((h0 * PERIOD) ** 2 * 1e-18 / frequency, rel=1e-6)

    # a sensitivity whose mean is zero lets no slow noise through
    swing = jitter.gathered({"a": h0 * np.r_[np.ones(8), -np.ones(8)]}, {"a": noise}, dt, ohms)
    assert np.all(swing.flicker < 1e-12 * flat.flicker)
    assert swing.white == approx(flat.white)


def test_gathered_refuses_mismatched_snapshots():
    frequency = np.geomspace(1e4, 1e10, 19)
    noise = snapshots(8, 1e-24, 1e-18, frequency)
    with pytest.raises(jitter.JitterError):
        jitter.gathered({"a": np.ones(16)}, {"a": noise}, 1e-12, 1.0)


# the loop

def test_transfers_at_their_limits():
    f = np.geomspace(1e4, 156e6, 50)
    # a full reset with no pump hands each cycle's ring noise straight to the edge
    assert jitter.ring_transfer(f, FREF, 0.0, 1.0) == approx(1.0)
    assert jitter.pump_transfer(f, FREF, 0.0, 1.0) == approx(0.0)
    assert jitter.reference_transfer(f, FREF, 0.0, 1.0) == approx(1.0)
    # with the pump on, the loop follows the reference and removes the ring's drift
    low = np.array([1e3])
    assert jitter.reference_transfer(low, FREF, 0.2, 0.5)[0] == approx(1.0, rel=1e-3)
    assert jitter.ring_transfer(low, FREF, 0.2, 0.5)[0] < 1e-6
    # a free ring with no injection gathers without bound
    assert jitter.ring_transfer(low, FREF, 0.0, 0.0)[0] > 1e8
    # weaker injection lets more of the ring through
    mid = np.array([50e6])
    assert jitter.ring_transfer(mid, FREF, 0.2, 0.3)[0] > jitter.ring_transfer(mid, FREF, 0.2, 0.9)[0]


def test_ring_increments_scale_with_the_ratio():
    f = jitter.grid()
    w16, fl16 = jitter.ring_increments(f, 1e-26, np.array([1e3, 1e9]), np.array([1e-30, 1e-36]), 16, FREF)
    w12, fl12 = jitter.ring_increments(f, 1e-26, np.array([1e3, 1e9]), np.array([1e-30, 1e-36]), 12, FREF)
    assert w16 == approx(w12 * 16 / 12)
    assert fl16 == approx(fl12 * (16 / 12) ** 2)
    # a full reset: each cycle carries N white periods
    assert jitter.integrate(f, w16 * jitter.ring_transfer(f, FREF, 0, 1)) == approx(
        math.sqrt(16e-26 * (156e6 - 10e3) / (FREF / 2)), rel=1e-3)


def test_integrate_a_flat_spectrum():
    f = jitter.grid()
    assert jitter.integrate(f, np.full(f.size, 1e-30)) == approx(
        math.sqrt(1e-30 * (156e6 - 10e3)), rel=1e-4)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f[10:], np.full(f.size - 10, 1e-30))
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, np.r_[-1.0, np.zeros(f.size - 1)])
    with pytest.raises(jitter.JitterError):
        jitter.integrate(f, np.full(f.size, np.nan))


def test_pump_and_edge_errors():
    f = jitter.grid()
    white, flicker = jitter.pump_errors(f, 1e-24, np.full(f.size, 1e-26), 30e-12, 20e-6, FREF)
    assert white[0] == approx(1e-24 * 30e-12 / (20e-6 ** 2 * FREF))
    assert flicker[0] == approx(1e-26 * (30e-12 / 20e-6) ** 2)
    white, _ = jitter.edge_errors(f, (0.3e-12) ** 2, np.zeros(f.size), FREF)
    assert jitter.integrate(f, white) == approx(0.3e-12 * math.sqrt((156e6 - 10e3) / (FREF / 2)),
                                                       rel=1e-4)


def test_bias_increments_through_the_slope():
    f = np.array([1e4])
    white, flicker = jitter.bias_increments(f, np.array([1e-14]), np.array([2e-14]), 16, 140e-12, FREF)
    assert white[0] == approx((16 * 140e-12) ** 2 * 1e-14, rel=1e-6)
    assert flicker[0] == approx(2 * white[0])
    # the cycle's average and its aliases leave the white level flat up to fref / 2
    edge, _ = jitter.bias_increments(np.array([FREF / 2]), np.array([1e-14]), np.array([0.0]), 16, 140e-12, FREF)
    assert edge[0] == approx(white[0])


def test_bias_referred_averages_the_two_rails():
    import jitter_decks
    frequency = np.geomspace(1e3, 1e10, 8)
    ones = np.ones(frequency.size)
    # gain^2 of 4 on vbn and 1 on vbp; Ndn moves vbn only
    spectra = {"vbn": (frequency, {"n.xb.ndp": (4 * ones, 0 * ones), "n.xb.ndn": (4 * ones, 0 * ones)},
                       2 * ones),
               "vbp": (frequency, {"n.xb.ndp": (1 * ones, 0 * ones)}, 1 * ones)}
    _, devices = jitter_decks.bias_referred(spectra)
    assert devices["n.xb.ndp"][0] == approx((math.sqrt(1) + math.sqrt(1)) ** 2 / 4 * ones)
    assert devices["n.xb.ndn"][0] == approx(0.25 * ones)
    spectra["vbn"] = (frequency, spectra["vbn"][1], None)
    with pytest.raises(spice.SimError):
        jitter_decks.bias_referred(spectra)


def test_worst_in_both_orders():
    assert jitter.worst({16: 1.2e-12, 12: 1.5e-12}) == 12
    assert jitter.worst({12: 1.2e-12, 16: 1.5e-12}) == 16
    with pytest.raises(jitter.JitterError):
        jitter.worst({16: math.nan, 12: 1e-12})
    with pytest.raises(jitter.JitterError):
        jitter.worst({})


def test_phase_noise_of_a_known_timing_spectrum():
    # 1e-30 s^2/Hz at 5 GHz is (2 pi 5e9)^2 * 1e-30 / 2 rad^2/Hz
    assert jitter.phase_noise_dbc(1e-30, 5e9) == approx(
        10 * math.log10((2 * math.pi * 5e9) ** 2 * 1e-30 / 2))


# noise files

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_n.x0.nm1\tvoltage^2-density
\t3\tonoise_n.x0.nm1_1overf\tvoltage^2-density
\t4\tonoise_n.x0.nm1_id\tvoltage^2-density
Values:
 0\t1.0e+04
\t2.0e-14
\t3.0e-16
\t2.0e-16
\t1.0e-16

 1\t1.0e+05
\t1.0e-14
\t1.2e-16
\t2.0e-17
\t1.0e-16
"""


def test_read_noise_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    frequency, devices, inoise = spice.read_noise_raw(path)
    assert frequency == approx([1e4, 1e5])
    assert list(devices) == ["n.x0.nm1"]
    assert devices["n.x0.nm1"][0] == approx([3e-16, 1.2e-16])
    assert devices["n.x0.nm1"][1] == approx([2e-16, 2e-17])
    assert inoise == approx([2e-14, 1e-14])


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("\t2.0e-17\n", "\tgarbage\n"),
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("_1overf", "_other"),
    lambda text: text.replace("\t1.0e-16\n\n", "\tnan\n\n"),
    lambda text: text.split("Values:")[0],
])
def test_read_noise_raw_refuses_broken_files(tmp_path, broken):
    path = tmp_path / "noise.raw"
    path.write_text(broken(RAW))
    with pytest.raises(spice.SimError):
        spice.read_noise_raw(path)


def test_read_noise_raw_missing(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read_noise_raw(tmp_path / "absent.raw")


def test_model_bench_prints_the_estimate(tmp_path, monkeypatch, capsys):
    import jitter_decks
    import loop as loop_bench
    f = jitter.grid()
    flat = np.full(f.size, 1e-33)

    def fake(c, params):
        results = {}
        for ratio, scale in ((16, 1.0), (12, 2.0)):
            noise = jitter.Gathered(white=(0.3e-12) ** 2, frequency=f, flicker=flat)
            isf = jitter.Sensitivity(np.linspace(0, PERIOD, 8, endpoint=False), np.ones(8), PERIOD)
            spectra = {g: (scale * flat, flat) for g in jitter.GROUPS}
            shares = {g: (jitter.integrate(f, w), jitter.integrate(f, fl)) for g, (w, fl) in spectra.items()}
            results[ratio] = {"band": 13, "vctrl": 0.34, "g": 0.2, "beta": 1.0, "slope": 1e-10, "icp": 2e-5,
                              "ring": {"noise": noise, "isf": {"stage": isf}, "linearity": 5.0, "current": 1e-4},
                              "spectra": spectra, "shares": shares,
                              "total": math.sqrt(sum(w ** 2 + fl ** 2 for w, fl in shares.values())),
                              "fout": ratio * FREF}
        return results, 60.0

    class Corner:
        name = jitter_decks.CORNER
        workdir = tmp_path

    monkeypatch.setattr(jitter_decks, "estimate", fake)
    loop_bench.jitter_part(Corner(), None)
    printed = dict(spice.parse(capsys.readouterr().out + "\nlicspine_done\n").values)
    worse = math.sqrt(5 * (2 + 1) * 1e-33 * (156e6 - 10e3))
    assert printed["jitter_ratio"] == 12
    assert printed["jitter_ps"] == approx(worse * 1e12, rel=1e-3)
    assert printed["jitter_ring_ps"] == approx(math.sqrt(3e-33 * (156e6 - 10e3)) * 1e12, rel=1e-3)
    assert (tmp_path / "jitter_spectra.csv").is_file()

    class Other:
        name = "tt_0p70v_25c"
        workdir = tmp_path

    loop_bench.jitter_part(Other(), None)
    assert "not run at tt_0p70v_25c" in capsys.readouterr().out


def test_phase_noise_plot(tmp_path):
    import plot_phase_noise
    path = tmp_path / "spectra.csv"
    rows = ["ratio,fout_hz,source,freq_hz,timing_psd"]
    for source in jitter.GROUPS:
        rows += ["16,5e9,%s,%g,1e-30" % (source, f) for f in (1e4, 1e6, 1.56e8)]
    path.write_text("\n".join(rows) + "\n")
    fout, curves = plot_phase_noise.read(path)
    assert fout == {16: 5e9}
    assert curves[(16, "ring")][:, 1] == approx([1e-30] * 3)
    path.write_text("ratio,source,freq_hz\n16,ring,1e4\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)
    path.write_text("ratio,fout_hz,source,freq_hz,timing_psd\n")
    with pytest.raises(SystemExit):
        plot_phase_noise.read(path)


def test_transfers_at_half_the_reference_rate():
    # z = -1 puts every transfer on a value worked out by hand
    f = np.array([FREF / 2])
    assert jitter.ring_transfer(f, FREF, 0.2, 0.5)[0] == approx((2 / 2.8) ** 2)
    assert jitter.reference_transfer(f, FREF, 0.2, 0.5)[0] == approx((1.2 / 2.8) ** 2)
    assert jitter.pump_transfer(f, FREF, 0.2, 0.5)[0] == approx((0.2 / 2.8) ** 2)


def test_mean_period_of_even_edges():
    assert jitter.mean_period([0.0, 200e-12, 400e-12, 600e-12]) == approx(200e-12)
    with pytest.raises(jitter.JitterError):
        jitter.mean_period([0.0, 200e-12])
