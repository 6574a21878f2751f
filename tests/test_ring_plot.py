import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load():
    spec = importlib.util.spec_from_file_location("plot_tuning", ROOT / "benches" / "plot_tuning.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_read_groups_and_sorts_by_band(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,freq_hz\n1,0.500,5.0e9\n0,0.200,3.0e9\n1,0.200,4.0e9\n0,0.500,3.6e9\n")
    curves = load().read(path)
    assert list(curves) == [0, 1]
    assert curves[0] == [(0.2, 3.0e9), (0.5, 3.6e9)]
    assert curves[1] == [(0.2, 4.0e9), (0.5, 5.0e9)]


def test_read_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band;vctrl;freq\n0;0.2;3e9\n")
    with pytest.raises(SystemExit):
        load().read(path)


def test_read_rejects_an_empty_file(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,freq_hz\n")
    with pytest.raises(SystemExit):
        load().read(path)
