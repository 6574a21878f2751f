import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_fits  # noqa: E402
from licspine import spice  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
RAMP = 10e-12


def pulses(t, rises, width):
    """Logic pulses with linear ramps, high for `width` after each rise."""
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((t - rise - width) / RAMP + 0.5, 0, 1)
        level += up - down
    return VDD * level


def write_run(folder, ring_start=1.85e-9, release=1.84e-9, vectors=5):
    """A correction run's waveform: reference edges at 1.8 and 5.0 ns, a window at 4.95 ns."""
    t = np.arange(0, 5.6e-9, 0.5e-12)
    fbi = pulses(t, ring_start + PERIOD * np.arange(18), PERIOD / 2)
    ref = pulses(t, [1.8e-9, 5.0e-9], 1.6e-9)
    sel = pulses(t, [4.95e-9], 150e-12)
    x = np.zeros_like(t)
    rst = VDD - pulses(t, [release], 10e-9)
    columns = [fbi, ref, sel, x, rst][:vectors]
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "correction.txt", np.column_stack([c for v in columns for c in (t, v)]))


def corner(tmp_path):
    return SimpleNamespace(workdir=tmp_path, vdd=VDD)


def test_correction_release_known_answer(tmp_path):
    write_run(tmp_path / "correction_early")
    delay, first, open_loop = model_fits.correction_release(corner(tmp_path), "correction_early")
    assert delay == pytest.approx(40e-12, abs=0.5e-12)
    assert first == pytest.approx(50e-12, abs=0.5e-12)
    assert open_loop == pytest.approx(16 * PERIOD - model_fits.TREF, abs=0.5e-12)

    # a later ring and an earlier release move each figure its own way
    write_run(tmp_path / "correction_late", ring_start=1.88e-9, release=1.79e-9)
    delay, first, _ = model_fits.correction_release(corner(tmp_path), "correction_late")
    assert delay == pytest.approx(-10e-12, abs=0.5e-12)
    assert first == pytest.approx(80e-12, abs=0.5e-12)


def test_correction_release_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(spice.SimError):
        model_fits.correction_release(corner(tmp_path), "correction_early")
    write_run(tmp_path / "correction_early", vectors=4)
    with pytest.raises(spice.SimError):
        model_fits.correction_release(corner(tmp_path), "correction_early")
    # rst that never falls
    write_run(tmp_path / "correction_late", release=9e-9)
    with pytest.raises(MeasureError):
        model_fits.correction_release(corner(tmp_path), "correction_late")


def test_release_fit_in_either_order():
    early = (39.4e-12, 22e-12, 14e-12)
    late = (1499.4e-12, 1464.6e-12, 14.1e-12)
    for points in ([early, late], [late, early]):
        table = model_fits.release_fit(points)
        assert table["release_delay"] == pytest.approx([39.4e-12, 1499.4e-12])
        assert table["release_error"] == pytest.approx([8e-12, 1450.5e-12])
    with pytest.raises(MeasureError):
        model_fits.release_fit([early])


def test_model_trim_codes_give_the_weights_and_lsb():
    import pdcp
    from licspine import fits

    # 0.9 ps a code, so the weights are 0.9, 1.8, ... ps and the sign bit 28.8 ps
    delay = {code: 80e-12 + 0.9e-12 * code for code in model_fits.TRIM_CODES}
    weights = pdcp.trim_weights(delay)
    assert weights == pytest.approx([0.9e-12 * (1 << k) for k in range(5)] + [28.8e-12])
    assert fits.trim_lsb(delay) == pytest.approx(0.9e-12)
    assert fits.trim_lsb({code: -d for code, d in delay.items()}) == pytest.approx(-0.9e-12)


def test_trim_run_without_the_lsb_codes_fails():
    import pdcp
    from licspine import fits

    delay = {code: 80e-12 + 0.9e-12 * code for code in model_fits.TRIM_CODES if code != 31}
    with pytest.raises(MeasureError):
        fits.trim_lsb(delay)
    with pytest.raises(MeasureError):
        pdcp.trim_weights({code: d for code, d in delay.items() if code != -32})


def test_trim_run_simulates_the_codes_it_is_given(monkeypatch):
    import pdcp

    decks = []

    def fake_run(deck, name, workdir, columns):
        decks.append(deck)
        t = np.linspace(0, deck.stop, 200001)
        ref = np.zeros_like(t)
        ckr = np.zeros_like(t)
        for when, cycle in zip(deck.times, deck.cycles):
            ref[(t > when) & (t < when + pdcp.TREF / 2)] = VDD
            later = when + 80e-12 + 0.9e-12 * cycle["code"]
            ckr[(t > later) & (t < later + pdcp.TREF / 2)] = VDD
        return t, ref, ckr

    monkeypatch.setattr(pdcp, "run", fake_run)
    corner = SimpleNamespace(vdd=VDD)
    cal = {"skew": 0.0, "lag": 0.0, "wire": None}
    delay, weights = pdcp.trim_run(corner, {}, cal, "unused", model_fits.TRIM_CODES)
    assert [cycle["code"] for cycle in decks[0].cycles] == list(model_fits.TRIM_CODES)
    assert sorted(delay) == sorted(model_fits.TRIM_CODES)
    assert delay[31] - delay[-32] == pytest.approx(63 * 0.9e-12, abs=0.3e-12)
    assert weights[0] == pytest.approx(0.9e-12, abs=0.2e-12)
