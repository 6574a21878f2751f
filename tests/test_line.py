import math
import re

import numpy as np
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
    assert 1.0 / math.sqrt(params.l_external * params.c) == pytest.approx(line.LIGHT / 2, rel=1e-3)
    assert 0.17e-9 < params.c < 0.19e-9
    assert 0.23e-6 < params.l_external < 0.26e-6
    # internal inductance of a conductor about one skin depth thick
    assert 0.35e-6 < params.l < 0.40e-6
    assert 42 < params.z0 < 48
    assert 115e6 < params.velocity < 127e6
    assert params.g == pytest.approx(2 * math.pi * 5e9 * params.c * 0.01, rel=1e-9)


def test_corner_scaling(params):
    slow = params.scaled(1.2, 1.1, 1.05)
    assert slow.r == pytest.approx(1.2 * params.r)
    assert slow.g == pytest.approx(1.1 * params.g)
    assert slow.z0 == pytest.approx(params.z0 * math.sqrt(1.05 / 1.1))
    assert slow.velocity == pytest.approx(params.velocity / math.sqrt(1.05 * 1.1))
    assert slow.skin.r_dc == pytest.approx(1.2 * params.skin.r_dc)
    assert slow.skin.l_inf == pytest.approx(1.05 * params.skin.l_inf)
    assert slow.skin.resistance(5e9) == pytest.approx(1.2 * params.skin.resistance(5e9), rel=0.03)
    assert slow.skin.inductance(5e9) == pytest.approx(1.05 * params.skin.inductance(5e9), rel=0.03)


# skin-effect fit

@pytest.mark.parametrize("frequency", [1e9, 5e9, 15e9])
def test_fit_matches_solve(params, frequency):
    section = line.CrossSection()
    r, l = line.loop_impedance(section, frequency, size=0.2)
    assert params.skin.resistance(frequency) == pytest.approx(r, rel=0.02)
    assert params.skin.inductance(frequency) == pytest.approx(l, rel=0.02)


def test_fit_at_5ghz_is_the_derived_value(params):
    assert params.skin.resistance(5e9) == pytest.approx(params.r, rel=0.02)
    assert params.skin.inductance(5e9) == pytest.approx(params.l, rel=0.02)
    assert params.skin.resistance(1e3) == pytest.approx(params.r_dc, rel=1e-6)


def test_fit_recovers_known_ladder():
    known = line.SkinLadder(r_dc=7.0e3, l_inf=0.30e-6, branches=((2.0e3, 0.1e-6), (10.0e3, 0.05e-6)))
    f = np.array(line.FIT_FREQUENCIES)
    fitted = line.fit_skin_ladder(f, known.resistance(f), known.inductance(f), known.r_dc)
    assert fitted.resistance(5e9) == pytest.approx(known.resistance(5e9), rel=0.01)
    assert fitted.inductance(5e9) == pytest.approx(known.inductance(5e9), rel=0.01)
    assert fitted.resistance(25e9) == pytest.approx(known.resistance(25e9), rel=0.01)
    assert fitted.inductance(1e7) == pytest.approx(0.45e-6, rel=0.01)
    assert fitted.l_inf == pytest.approx(0.30e-6, rel=0.02)


def test_fit_elements_are_passive(params):
    assert params.skin.r_dc > 0 and params.skin.l_inf > 0
    assert params.skin.branches
    for r, l in params.skin.branches:
        assert r > 0 and l > 0


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "unsorted", "dc_above", "shape"])
def test_fit_garbled_input_raises(garble):
    known = line.SkinLadder(r_dc=7.0e3, l_inf=0.30e-6, branches=((2.0e3, 0.1e-6),))
    f = np.array(line.FIT_FREQUENCIES)
    r, l, r_dc = known.resistance(f), known.inductance(f), known.r_dc
    if garble == "nan":
        r[3] = float("nan")
    elif garble == "negative":
        l[5] = -l[5]
    elif garble == "short":
        f, r, l = f[:3], r[:3], l[:3]
    elif garble == "unsorted":
        f = f[::-1].copy()
    elif garble == "dc_above":
        r_dc = 2 * r.max()
    elif garble == "shape":
        l = l[:-1]
    with pytest.raises(ValueError):
        line.fit_skin_ladder(f, r, l, r_dc)


def test_fit_that_misses_raises():
    f = np.array(line.FIT_FREQUENCIES)
    # resistance that falls back with frequency can't come from positive pairs
    r = 7.0e3 * (1 + 0.5 * np.sin(f / 3e9) ** 2)
    l = np.full(f.size, 0.3e-6)
    with pytest.raises(ValueError):
        line.fit_skin_ladder(f, r, l, 7.0e3)


def _ladder_values(text):
    row = next(l for l in text.splitlines() if l.startswith(".param"))
    return {k: float(v) for k, v in (item.split("=") for item in row.split()[1:])}


def test_ladder_totals(params):
    text = line.ladder(params, 4.1)
    values = _ladder_values(text)
    rows = text.splitlines()
    sections = sum(1 for l in rows if re.match(r"L\d+ ", l))
    assert sections == 21
    # half a section's shunt at each end
    assert sum(1 for l in rows if re.match(r"C\d+ ", l)) == sections + 1
    assert "C0 near vss {csec*cap_scale/2}" in rows
    assert "C21 far vss {csec*cap_scale/2}" in rows
    step = 4.1e-3 / 21
    assert values["rdcsec"] == pytest.approx(params.skin.r_dc * step, rel=1e-4)
    assert values["linfsec"] == pytest.approx(params.skin.l_inf * step, rel=1e-4)
    assert values["csec"] * sections == pytest.approx(params.c * 4.1e-3, rel=1e-4)
    assert sum(1 for l in rows if l.startswith("Rs")) == sections * len(params.skin.branches)
    assert "{rdcsec*res_scale}" in text and "{linfsec*ind_scale}" in text
    assert "{r1sec*res_scale}" in text and "{l1sec*ind_scale}" in text
    assert "{csec*cap_scale}" in text and "{rgsec/cap_scale}" in text
    assert text.count(" far ") + text.count(" far\n") >= 1


def test_ladder_section_impedance_at_5ghz(params):
    """One section's series branch, read back from the netlist, against the solve's R and L."""
    values = _ladder_values(line.ladder(params, 4.0))
    omega = 2 * math.pi * 5e9
    z = values["rdcsec"] + 1j * omega * values["linfsec"]
    j = 1
    while "r%dsec" % j in values:
        r, l = values["r%dsec" % j], values["l%dsec" % j]
        z += r * 1j * omega * l / (r + 1j * omega * l)
        j += 1
    step = 0.2e-3
    assert z.real / step == pytest.approx(params.r, rel=0.02)
    assert z.imag / omega / step == pytest.approx(params.l, rel=0.02)


def test_ladder_series_path_is_connected(params):
    text = line.ladder(params, 1.0)
    group = {}

    def root(node):
        while group.get(node, node) != node:
            node = group[node]
        return node

    nodes = set()
    for row in text.splitlines():
        if row[:1] and row[0] in "RL" and not row.startswith("Rg"):
            a, b = row.split()[1:3]
            nodes.update((a, b))
            group[root(a)] = root(b)
    assert "near" in nodes and "far" in nodes
    assert len({root(node) for node in nodes}) == 1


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


def test_ladder_needs_the_fit(params):
    with pytest.raises(ValueError):
        line.ladder(line.replace(params, skin=None), 4.0)


# section length and count

def _ladder_totals(text, frequency=5e9):
    """Series impedance and shunt capacitance of a whole ladder, summed from its netlist."""
    values = _ladder_values(text)
    omega = 2 * math.pi * frequency
    name, length, sections = line.ladder_shape(text)
    series = values["rdcsec"] + 1j * omega * values["linfsec"]
    j = 1
    while "r%dsec" % j in values:
        r, l = values["r%dsec" % j], values["l%dsec" % j]
        series += r * 1j * omega * l / (r + 1j * omega * l)
        j += 1
    shunt = 0.0
    for row in text.splitlines():
        match = re.match(r"^C\d+ \S+ vss \{csec\*cap_scale(?:/(\d+))?\}$", row)
        if match:
            shunt += values["csec"] / int(match.group(1) or 1)
    return sections * series, shunt


@pytest.mark.parametrize("sections", [1, 3, 4, 7, 21])
def test_ladder_totals_do_not_depend_on_section_count(params, sections):
    series, shunt = _ladder_totals(line.ladder(params, 4.2, sections=sections))
    assert series.real == pytest.approx(params.skin.resistance(5e9) * 4.2e-3, rel=1e-4)
    assert series.imag / (2 * math.pi * 5e9) == pytest.approx(params.skin.inductance(5e9) * 4.2e-3, rel=1e-4)
    assert shunt == pytest.approx(params.c * 4.2e-3, rel=1e-4)
    assert line.ladder_shape(line.ladder(params, 4.2, sections=sections))[2] == sections


def test_section_length_gives_count(params):
    assert line.section_count(4.2, section_mm=0.2) == 21
    assert line.section_count(4.2, section_mm=0.6) == 7
    assert line.section_count(4.2, section_mm=1.0) == 5
    assert line.section_count(4.2, sections=3) == 3
    text = line.ladder(params, 4.2, section_mm=0.84, name="line_5")
    assert line.ladder_shape(text) == ("line_5", 4.2, 5)
    assert re.search(r"(?m)^\.ends line_5$", text)


@pytest.mark.parametrize("size", [{}, {"section_mm": 0.2, "sections": 5}, {"sections": 0},
                                  {"sections": 2.5}, {"section_mm": -0.1}, {"section_mm": float("nan")}])
def test_bad_section_choice_raises(size):
    with pytest.raises(ValueError):
        line.section_count(4.2, **size)


@pytest.mark.parametrize("garble", ["title", "count", "name"])
def test_ladder_shape_of_garbled_text_raises(params, garble):
    text = line.ladder(params, 4.2, sections=4)
    if garble == "title":
        text = "* a line\n" + text
    elif garble == "count":
        text = text.replace("4 RLGC sections", "5 RLGC sections")
    else:
        text = text.replace(".subckt spine_line", ".subckt other_line")
    with pytest.raises(ValueError):
        line.ladder_shape(text)
    with pytest.raises(ValueError):
        line.ladder_shape("")
