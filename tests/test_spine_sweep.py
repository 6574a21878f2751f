import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("spine_sweep", ROOT / "benches" / "spine_sweep.py")
sweep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep)

DRIVER = (ROOT / "circuits" / "spine_driver.sp").read_text()


def devices(text):
    found = {}
    for row in text.splitlines():
        match = re.match(r"^(N\w+) .*l=(\d+)n nfin=(\d+) delvtrand=\{mismatch\*agauss\(0,([\d.]+),1\)\}", row)
        if match:
            found[match.group(1)] = (int(match.group(3)), float(match.group(4)), int(match.group(2)))
    return found


@pytest.mark.parametrize("name", ["spine_driver", "spine"])
def test_cell_sigmas_follow_fins_and_length(name):
    found = devices((ROOT / "circuits" / (name + ".sp")).read_text())
    assert found
    for device, (fins, sigma, length) in found.items():
        assert sigma == pytest.approx(0.032 / math.sqrt(fins * length / 20), rel=0.02), device


def test_scaled_driver_keeps_receiver():
    base = devices(DRIVER)
    text = sweep.scaled_driver(DRIVER, 1.5, "driver_1p5")
    scaled = devices(text)
    assert scaled["Nmp1"] == base["Nmp1"] and scaled["Nmn1"] == base["Nmn1"]
    for name in sweep.SCALED:
        fins, _, length = scaled[name]
        assert fins == round(1.5 * base[name][0])
        assert scaled[name][1] == pytest.approx(0.032 / math.sqrt(fins * length / 20), rel=1e-3)
    assert ".subckt driver_1p5 in out vdd vss" in text
    assert re.search(r"(?m)^\.ends driver_1p5\s*$", text)
    assert not re.search(r"(?m)^\.(subckt|ends)\s+spine_driver", text)


def test_half_driver_is_weaker():
    base = devices(DRIVER)
    scaled = devices(sweep.scaled_driver(DRIVER, 0.5, "driver_0p5"))
    assert scaled["Nmn5"][0] == base["Nmn5"][0] // 2


def test_spine_variant_names():
    text = sweep.spine_variant("spine_5_1", "driver_1", "line_5")
    assert ".subckt spine_5_1 in out vdd vss" in text
    instances = [row.split()[-1] for row in text.splitlines() if row.startswith("X")]
    assert instances == ["driver_1", "line_5"] * 3
    assert re.search(r"(?m)^\.ends spine_5_1\s*$", text)


def test_missing_subckt_fails():
    with pytest.raises(SystemExit):
        sweep.subckt(DRIVER, "spine_line")
