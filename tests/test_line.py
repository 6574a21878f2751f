import math

import pytest

from licspine import line

UM = 1e-6
EPS0 = line.EPS0


# field solver on cases with exact answers

def test_parallel_plate():
    top = (-5.0, 5.0, 1.2, 1.4)
    bottom = (-5.0, 5.0, 0.0, 0.2)
    c = line.field_capacitance(top, [bottom], 4.0, (-5.0, 5.0, -1.0, 2.5), fine=0.1)
    assert c == pytest.approx(EPS0 * 4.0 * 10.0 / 1.0, rel=1e-3)


def test_two_dielectric_layers_in_series():
    top = (-5.0, 5.0, 1.2, 1.4)
    bottom = (-5.0, 5.0, 0.0, 0.2)
    c = line.field_capacitance(top, [bottom], 4.0, (-5.0, 5.0, -1.0, 2.5), fine=0.1,
                               layers=[(0.2, 0.6, 1.0)])
    expected = EPS0 * 10.0 / (0.4 / 1.0 + 0.6 / 4.0)
    assert c == pytest.approx(expected, rel=1e-3)


def test_thin_coplanar_against_conformal_mapping():
    section = line.CrossSection()
    signal = (-1.5, 1.5, 0.0, 0.0)
    rails = [(-12.8, -2.8, 0.0, 0.0), (2.8, 12.8, 0.0, 0.0)]
    c = line.field_capacitance(signal, rails, 4.0, (-28.0, 28.0, -15.0, 15.0), fine=0.1)
    exact = line.coplanar_thin(4.0, section.width, section.gap, section.rail_width)
    assert c == pytest.approx(exact, rel=0.04)


def test_thick_line_against_closed_form():
    section = line.CrossSection()
    c = line.section_capacitance(section, fine=0.1)
    assert c == pytest.approx(line.closed_form_capacitance(section), rel=0.06)
    # the sidewalls matter: without them the closed form is far below
    thin = line.coplanar_thin(4.0, section.width, section.gap, section.rail_width)
    assert c > 1.3 * thin


def test_vacuum_and_dielectric():
    section = line.CrossSection()
    c = line.section_capacitance(section, fine=0.1)
    c0 = line.section_capacitance(section, eps_r=1.0, fine=0.1)
    assert c / c0 == pytest.approx(4.0, rel=1e-6)


# resistance

def test_dc_resistance_exact():
    section = line.CrossSection()
    r, _ = line.loop_impedance(section, 0.0, size=0.2)
    rho = section.resistivity
    signal = rho / (section.width * section.thickness * UM ** 2)
    rails = rho / (2 * section.rail_width * section.thickness * UM ** 2)
    assert r == pytest.approx(signal + rails, rel=1e-9)


def test_skin_effect_raises_resistance():
    section = line.CrossSection()
    assert line.skin_depth(section.resistivity, 5e9) == pytest.approx(1.06e-6, rel=0.01)
    r_dc, _ = line.loop_impedance(section, 0.0, size=0.2)
    r_ac, l_ac = line.loop_impedance(section, 5e9, size=0.2)
    assert 1.1 * r_dc < r_ac < 1.5 * r_dc
    assert l_ac > 0


# derived line

@pytest.fixture(scope="module")
def params():
    return line.derive(line.CrossSection(), fine=0.1, filament=0.2)


def test_derived_values(params):
    assert params.velocity == pytest.approx(line.LIGHT / 2, rel=1e-3)
    assert 0.17e-9 < params.c < 0.19e-9
    assert 0.23e-6 < params.l < 0.26e-6
    assert 34 < params.z0 < 39
    assert params.g == pytest.approx(2 * math.pi * 5e9 * params.c * 0.01, rel=1e-9)


def test_corner_scaling(params):
    slow = params.scaled(1.2, 1.1, 1.05)
    assert slow.r == pytest.approx(1.2 * params.r)
    assert slow.g == pytest.approx(1.1 * params.g)
    assert slow.z0 == pytest.approx(params.z0 * math.sqrt(1.05 / 1.1))
    assert slow.velocity == pytest.approx(params.velocity / math.sqrt(1.05 * 1.1))


def test_ladder_totals(params):
    text = line.ladder(params, 4.1)
    values = dict(item.split("=") for item in
                  next(l for l in text.splitlines() if l.startswith(".param")).split()[1:])
    sections = sum(1 for l in text.splitlines() if l.startswith("L"))
    assert sections == 21
    assert float(values["rsec"]) * sections == pytest.approx(params.r * 4.1e-3, rel=1e-4)
    assert float(values["lsec"]) * sections == pytest.approx(params.l * 4.1e-3, rel=1e-4)
    assert float(values["csec"]) * sections == pytest.approx(params.c * 4.1e-3, rel=1e-4)
    assert "{rsec*res_scale}" in text and "{lsec*ind_scale}" in text
    assert "{csec*cap_scale}" in text and "{rgsec/cap_scale}" in text
    assert text.count(" far ") + text.count(" far\n") >= 1


# garbled cross-sections

@pytest.mark.parametrize("change", [
    {"gap": 0.0}, {"gap": -1.3}, {"width": float("nan")}, {"thickness": 0},
    {"eps_r": 0.5}, {"tan_delta": -0.01}, {"clearance": 1.0}, {"resistivity": None},
])
def test_garbled_section_raises(change):
    section = line.CrossSection(**change)
    with pytest.raises(ValueError):
        line.section_capacitance(section, fine=0.2)
    with pytest.raises(ValueError):
        line.closed_form_capacitance(section)


def test_touching_conductors_raise():
    with pytest.raises(ValueError):
        line.field_capacitance((0, 2, 0, 1), [(1, 3, 0, 1)], 4.0, (-5, 5, -5, 5), fine=0.2)
    with pytest.raises(ValueError):
        line.field_capacitance((0, 2, 0, 1), [(2, 3, 0, 1)], 4.0, (-5, 5, -5, 5), fine=0.2)
    with pytest.raises(ValueError):
        line.field_capacitance((0, 2, 0, 1), [(3, 9, 0, 1)], 4.0, (-5, 5, -5, 5), fine=0.2)


def test_ladder_rejects_bad_length(params):
    with pytest.raises(ValueError):
        line.ladder(params, 0.0)
