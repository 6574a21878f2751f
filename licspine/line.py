"""Per-length R, L, C and G of the spine line, derived from its cross-section."""

import argparse
import itertools
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
from scipy import optimize
from scipy.special import ellipk

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
UM = 1e-6


@dataclass(frozen=True)
class CrossSection:
    """Coplanar line in a thick redistribution layer, all lengths in µm.

    The conductor and spaces are those of "A 5GHz Duty-Cycle Correcting Clock
    Distribution Network for the POWER6 Microprocessor" (ISSCC paper 21.3).
    The signal sits between two supply rails on the same layer. The dielectric
    fills the whole cross-section (the layer below and the passivation above
    have the same εr), and nothing else conducts within `clearance` above or
    below. The ASAP7 stack is taken to lie beyond that, so it is left out.
    """
    width: float = 3.0
    thickness: float = 1.2
    gap: float = 1.3
    rail_width: float = 10.0
    clearance: float = 15.0
    eps_r: float = 4.0
    tan_delta: float = 0.01
    resistivity: float = 2.2e-8

    def check(self):
        for name in ("width", "thickness", "gap", "rail_width", "clearance", "eps_r",
                     "resistivity"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError("cross-section: %s must be a positive number, not %r"
                                 % (name, value))
        if not (0 <= self.tan_delta < 1):
            raise ValueError("cross-section: tan_delta %r out of range" % self.tan_delta)
        if self.eps_r < 1:
            raise ValueError("cross-section: eps_r %r below vacuum" % self.eps_r)
        if self.clearance < 2 * (self.gap + self.thickness):
            raise ValueError("cross-section: clearance %.3g um leaves no room for the field"
                             % self.clearance)
        return self

    def conductors(self):
        """Rectangles (x0, x1, y0, y1) of the signal and the two rails, centred on x = 0."""
        half = self.width / 2
        rail = half + self.gap
        signal = (-half, half, 0.0, self.thickness)
        left = (-rail - self.rail_width, -rail, 0.0, self.thickness)
        right = (rail, rail + self.rail_width, 0.0, self.thickness)
        return signal, [left, right]


@dataclass(frozen=True)
class SkinLadder:
    """Series impedance per metre as R_dc + jωL_inf + a sum of parallel R-L pairs.

    This is the Kim-Neikirk form of a skin-effect model. Each pair acts as an
    inductor well below its corner frequency R/(2πL) and as a resistor well
    above it, so current crowding raises R and lowers L as it does in the
    conductor.
    """
    r_dc: float
    l_inf: float
    branches: tuple

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        z = self.r_dc + 1j * omega * self.l_inf
        for r, l in self.branches:
            z = z + r * 1j * omega * l / (r + 1j * omega * l)
        return z

    def resistance(self, frequency):
        return np.real(self.impedance(frequency))

    def inductance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return np.imag(self.impedance(frequency)) / (2 * np.pi * frequency)

    def scaled(self, res_scale=1.0, ind_scale=1.0):
        return SkinLadder(r_dc=self.r_dc * res_scale, l_inf=self.l_inf * ind_scale,
                          branches=tuple((r * res_scale, l * ind_scale) for r, l in self.branches))


@dataclass(frozen=True)
class LineParameters:
    """Per-metre values at one frequency, with the skin-effect fit the ladder uses."""
    r: float
    l: float
    c: float
    g: float
    r_dc: float
    l_external: float
    c_vacuum: float
    frequency: float
    skin: SkinLadder = None

    @property
    def z0(self):
        return math.sqrt(self.l / self.c)

    @property
    def velocity(self):
        return 1.0 / math.sqrt(self.l * self.c)

    def propagation(self):
        """Complex Z0, phase velocity in m/s and loss in dB/m, with R and G included."""
        omega = 2 * math.pi * self.frequency
        series = self.r + 1j * omega * self.l
        shunt = self.g + 1j * omega * self.c
        gamma = np.sqrt(series * shunt)
        return np.sqrt(series / shunt), omega / gamma.imag, 20 * math.log10(math.e) * gamma.real

    def scaled(self, res_scale=1.0, cap_scale=1.0, ind_scale=1.0):
        skin = self.skin.scaled(res_scale, ind_scale) if self.skin else None
        return replace(self, r=self.r * res_scale, r_dc=self.r_dc * res_scale,
                       c=self.c * cap_scale, g=self.g * cap_scale, c_vacuum=self.c_vacuum * cap_scale,
                       l=self.l * ind_scale, l_external=self.l_external * ind_scale, skin=skin)


# Grid

def _axis(keys, fine, outer, growth=1.2):
    """Grid lines through every key coordinate, `fine` between them, growing outside."""
    keys = sorted(set(round(k, 9) for k in keys))
    lines = [keys[0]]
    for start, stop in zip(keys[:-1], keys[1:]):
        count = max(1, math.ceil((stop - start) / fine - 1e-9))
        lines.extend(np.linspace(start, stop, count + 1)[1:])
    low, high = [], []
    step, position = fine, keys[0]
    while position > outer[0] + 1e-9:
        step *= growth
        position = max(outer[0], position - step)
        low.append(position)
    step, position = fine, keys[-1]
    while position < outer[1] - 1e-9:
        step *= growth
        position = min(outer[1], position + step)
        high.append(position)
    return np.array(low[::-1] + lines + high)


def _inside(x, y, box):
    x0, x1, y0, y1 = box
    tol = 1e-9
    return (x >= x0 - tol) & (x <= x1 + tol) & (y >= y0 - tol) & (y <= y1 + tol)


def _overlap(a, b):
    return a[0] < b[1] and b[0] < a[1] and a[2] < b[3] and b[2] < a[3]


def field_capacitance(signal, grounds, eps_r, bounds, fine=0.05, layers=()):
    """Capacitance per metre of `signal` to `grounds` from a finite-difference solve.

    Rectangles are (x0, x1, y0, y1) in µm and may be flat (a zero-thickness
    strip). `bounds` is the outer box with zero-flux walls, and `layers` is a
    list of (y0, y1, eps_r) that override `eps_r` in horizontal bands. The
    charge is taken from the field energy, which is exact for the discrete
    problem.
    """
    boxes = [signal] + list(grounds)
    for box in boxes:
        if not (box[1] >= box[0] and box[3] >= box[2]) or max(box[1] - box[0], box[3] - box[2]) <= 0:
            raise ValueError("conductor %r is empty or inverted" % (box,))
        if box[0] < bounds[0] or box[1] > bounds[1] or box[2] < bounds[2] or box[3] > bounds[3]:
            raise ValueError("conductor %r lies outside the boundary" % (box,))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if _overlap(a, b) or (a[1] >= b[0] and b[1] >= a[0] and a[3] >= b[2] and b[3] >= a[2]):
                raise ValueError("conductors %r and %r touch" % (a, b))

    x = _axis([v for box in boxes for v in box[:2]], fine, bounds[:2])
    interfaces = [v for y0, y1, _ in layers for v in (y0, y1) if bounds[2] < v < bounds[3]]
    y = _axis([v for box in boxes for v in box[2:]] + interfaces, fine, bounds[2:])
    nx, ny = x.size, y.size
    xx, yy = np.meshgrid(x, y, indexing="ij")

    # cell permittivity
    xc = 0.5 * (x[:-1] + x[1:])
    yc = 0.5 * (y[:-1] + y[1:])
    eps_cell = np.full((nx - 1, ny - 1), float(eps_r))
    for y0, y1, value in layers:
        eps_cell[:, (yc > y0) & (yc < y1)] = value
    dx = np.diff(x)
    dy = np.diff(y)

    # edge conductances, each cell giving half its width to the edges on its sides
    pad_y = np.zeros((nx - 1, ny + 1))
    pad_y[:, 1:-1] = eps_cell * dy[None, :] / 2
    kx = (pad_y[:, :-1] + pad_y[:, 1:]) / dx[:, None]
    pad_x = np.zeros((nx + 1, ny - 1))
    pad_x[1:-1, :] = eps_cell * dx[:, None] / 2
    ky = (pad_x[:-1, :] + pad_x[1:, :]) / dy[None, :]

    index = np.arange(nx * ny).reshape(nx, ny)
    rows = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    cols = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weight = np.concatenate([kx.ravel(), ky.ravel()])
    off = sparse.coo_matrix((weight, (rows, cols)), shape=(nx * ny, nx * ny))
    off = off + off.T
    matrix = (sparse.diags(np.asarray(off.sum(axis=1)).ravel()) - off).tocsr()

    # conductors held at 1 V and 0 V
    potential = np.zeros(nx * ny)
    fixed = np.zeros(nx * ny, dtype=bool)
    on_signal = _inside(xx, yy, signal).ravel()
    potential[on_signal] = 1.0
    fixed |= on_signal
    for box in grounds:
        fixed |= _inside(xx, yy, box).ravel()
    free = ~fixed
    rhs = -matrix[free][:, fixed] @ potential[fixed]
    potential[free] = sparse_linalg.spsolve(matrix[free][:, free].tocsc(), rhs)

    volts = potential.reshape(nx, ny)
    energy = np.sum(kx * np.diff(volts, axis=0) ** 2) + np.sum(ky * np.diff(volts, axis=1) ** 2)
    return EPS0 * energy


def coplanar_thin(eps_r, width, gap, rail_width):
    """Zero-thickness coplanar line with rails of finite width in a homogeneous medium, per metre.

    Conformal mapping gives 4 ε K(k)/K(k'), with k for rails of finite width.
    """
    a = width / 2
    b = a + gap
    c = b + rail_width
    k = (a / b) * math.sqrt((1 - (b / c) ** 2) / (1 - (a / c) ** 2))
    return 4 * EPS0 * eps_r * ellipk(k ** 2) / ellipk(1 - k ** 2)


def closed_form_capacitance(section):
    """Thin-line conformal mapping plus the parallel-plate field of the two gap sidewalls.

    The sidewall term 2 ε t/s is the usual first-order thickness correction.
    For t close to s it is an estimate, good to several percent.
    """
    section.check()
    sidewall = 2 * EPS0 * section.eps_r * section.thickness / section.gap
    return coplanar_thin(section.eps_r, section.width, section.gap, section.rail_width) + sidewall


def section_capacitance(section, eps_r=None, fine=0.05):
    section.check()
    signal, rails = section.conductors()
    span = section.width / 2 + section.gap + section.rail_width + section.clearance
    bounds = (-span, span, -section.clearance, section.thickness + section.clearance)
    return field_capacitance(signal, rails, section.eps_r if eps_r is None else eps_r,
                             bounds, fine=fine)


# Resistance and loop inductance

def _filaments(box, size):
    x0, x1, y0, y1 = box
    nx = max(1, math.ceil((x1 - x0) / size - 1e-9))
    ny = max(1, math.ceil((y1 - y0) / size - 1e-9))
    wx = (x1 - x0) / nx
    wy = (y1 - y0) / ny
    cx = x0 + wx * (np.arange(nx) + 0.5)
    cy = y0 + wy * (np.arange(ny) + 0.5)
    gx, gy = np.meshgrid(cx, cy, indexing="ij")
    return gx.ravel(), gy.ravel(), np.full(gx.size, wx), np.full(gx.size, wy)


def loop_impedance(section, frequency, size=0.1):
    """Series R and L per metre of the signal with both rails as return, from current filaments.

    Each conductor is cut into rectangular filaments that carry uniform current.
    Filaments of one conductor share its voltage drop, the rails are tied
    together, and the partial inductances are the 2-D logarithmic ones (the
    self term from the geometric mean distance of a rectangle). At zero
    frequency this returns the DC resistance exactly.
    """
    section.check()
    signal, rails = section.conductors()
    parts = [_filaments(signal, size)] + [_filaments(rail, size) for rail in rails]
    x = np.concatenate([p[0] for p in parts]) * UM
    y = np.concatenate([p[1] for p in parts]) * UM
    wx = np.concatenate([p[2] for p in parts]) * UM
    wy = np.concatenate([p[3] for p in parts]) * UM
    on_signal = np.zeros(x.size, dtype=bool)
    on_signal[: parts[0][0].size] = True

    count = x.size
    distance = np.hypot(x[:, None] - x[None, :], y[:, None] - y[None, :])
    np.fill_diagonal(distance, 1.0)
    log_distance = np.log(distance)
    np.fill_diagonal(log_distance, np.log(0.2235 * (wx + wy)))
    inductance = -MU0 / (2 * math.pi) * log_distance
    resistance = section.resistivity / (wx * wy)

    # unknowns: filament currents, then the signal and return drops
    omega = 2 * math.pi * frequency
    system = np.zeros((count + 2, count + 2), dtype=complex)
    system[:count, :count] = 1j * omega * inductance + np.diag(resistance)
    signal_row = on_signal.astype(float)
    system[:count, count] = -signal_row
    system[:count, count + 1] = -(1 - signal_row)
    system[count, :count] = signal_row
    system[count + 1, :count] = 1 - signal_row
    rhs = np.zeros(count + 2, dtype=complex)
    rhs[count] = 1.0
    rhs[count + 1] = -1.0
    solution = np.linalg.solve(system, rhs)
    impedance = solution[count] - solution[count + 1]
    return impedance.real, impedance.imag / omega if omega else float("nan")


# Skin-effect fit

FIT_FREQUENCIES = (0.01e9, 0.1e9, 0.3e9, 0.6e9, 1e9, 2e9, 3e9, 4e9, 5e9, 7e9, 10e9, 15e9, 20e9, 25e9)
FIT_TOLERANCE = 0.02


def impedance_sweep(section, frequencies=FIT_FREQUENCIES, filament=0.2):
    """Filament-solve R and L per metre at each frequency, as two arrays."""
    pairs = [loop_impedance(section, f, size=filament) for f in frequencies]
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


def _fit_poles(omega, r, l, r_dc, poles):
    """Non-negative least squares for L_inf and each pair's L, with the corners fixed."""
    columns_r = [np.zeros_like(omega)]
    columns_l = [np.ones_like(omega)]
    for pole in poles:
        x = (omega / pole) ** 2
        columns_r.append(pole * x / (1 + x))
        columns_l.append(1 / (1 + x))
    matrix = np.vstack([np.column_stack(columns_r) / r[:, None], np.column_stack(columns_l) / l[:, None]])
    target = np.concatenate([(r - r_dc) / r, np.ones_like(l)])
    return optimize.nnls(matrix, target)


def fit_skin_ladder(frequencies, r, l, r_dc, branches=2, tolerance=FIT_TOLERANCE):
    """Fit R_dc + jωL_inf + `branches` parallel R-L pairs to R(f) and L(f) per metre.

    The corner frequencies are searched on a log grid from 0.3 to 300 GHz, and
    the inductances for each choice come from a non-negative solve, so every
    element is passive. The fit fails if R or L misses a point by more than
    `tolerance`.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    r = np.asarray(r, dtype=float)
    l = np.asarray(l, dtype=float)
    if frequencies.ndim != 1 or r.shape != frequencies.shape or l.shape != frequencies.shape:
        raise ValueError("fit: frequency, R and L must be 1-D arrays of equal length")
    if frequencies.size < 2 * branches + 2:
        raise ValueError("fit: %d points are too few for %d branches" % (frequencies.size, branches))
    for name, values in (("frequency", frequencies), ("R", r), ("L", l)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError("fit: %s holds a value that is not a positive number" % name)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("fit: frequencies must increase")
    if not (math.isfinite(r_dc) and 0 < r_dc <= r.min() * (1 + 1e-6)):
        raise ValueError("fit: DC resistance %r must be positive and below R at every frequency" % r_dc)

    omega = 2 * math.pi * frequencies
    grid = 2 * math.pi * np.logspace(8.5, 11.5, 40)
    best = None
    for poles in itertools.combinations(grid, branches):
        values, residual = _fit_poles(omega, r, l, r_dc, poles)
        if best is None or residual < best[0]:
            best = (residual, poles, values)
    _, poles, values = best
    ladder = SkinLadder(r_dc=float(r_dc), l_inf=float(values[0]),
                        branches=tuple((float(v * p), float(v)) for p, v in zip(poles, values[1:]) if v > 0))
    error = max(np.max(np.abs(ladder.resistance(frequencies) / r - 1)),
                np.max(np.abs(ladder.inductance(frequencies) / l - 1)))
    if error > tolerance:
        raise ValueError("fit: worst point is %.1f %% off, beyond %.1f %%" % (100 * error, 100 * tolerance))
    return ladder


# Line parameters

def derive(section=None, frequency=5e9, fine=0.05, filament=0.2):
    section = (section or CrossSection()).check()
    c = section_capacitance(section, fine=fine)
    c_vacuum = section_capacitance(section, eps_r=1.0, fine=fine)
    r, l = loop_impedance(section, frequency, size=filament)
    r_dc, _ = loop_impedance(section, 0.0, size=filament)
    r_sweep, l_sweep = impedance_sweep(section, FIT_FREQUENCIES, filament)
    skin = fit_skin_ladder(FIT_FREQUENCIES, r_sweep, l_sweep, r_dc)
    return LineParameters(r=r, l=l, c=c, g=2 * math.pi * frequency * c * section.tan_delta,
                          r_dc=r_dc, l_external=1.0 / (LIGHT ** 2 * c_vacuum), c_vacuum=c_vacuum,
                          frequency=frequency, skin=skin)


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


# Ladder netlist

def section_count(length_mm, section_mm=None, sections=None):
    """Sections of at most `section_mm` each, or exactly `sections`; give one of the two."""
    if (section_mm is None) == (sections is None):
        raise ValueError("give either the section length or the section count")
    if not (isinstance(length_mm, (int, float)) and math.isfinite(length_mm) and length_mm > 0):
        raise ValueError("length %r must be a positive number" % (length_mm,))
    if sections is not None:
        if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
            raise ValueError("section count %r must be a whole number from 1" % (sections,))
        return sections
    if not (isinstance(section_mm, (int, float)) and math.isfinite(section_mm) and section_mm > 0):
        raise ValueError("section length %r must be a positive number" % (section_mm,))
    return math.ceil(length_mm / section_mm - 1e-9)


def ladder(params, length_mm, section_mm=None, name="spine_line", command=None, sections=None):
    """RLGC ladder subcircuit text for one segment, with the skin-effect fit in every section.

    Sections are 0.2 mm at most unless a section length or count is given.
    """
    if section_mm is None and sections is None:
        section_mm = 0.2
    sections = section_count(length_mm, section_mm, sections)
    if params.skin is None:
        raise ValueError("line parameters carry no skin-effect fit")
    step = length_mm / sections * 1e-3
    skin = params.skin
    c = params.c * step
    rg = 1.0 / (params.g * step)
    values = [("rdcsec", skin.r_dc * step), ("linfsec", skin.l_inf * step)]
    for j, (r, l) in enumerate(skin.branches, 1):
        values += [("r%dsec" % j, r * step), ("l%dsec" % j, l * step)]
    values += [("csec", c), ("rgsec", rg)]

    ghz = params.frequency / 1e9
    z0, phase_velocity, loss = params.propagation()
    lines = ["* %s: %.3g mm copper segment, %d RLGC sections of %.3g mm" % (name, length_mm, sections, step * 1e3)]
    if command:
        lines.append("* generated by %s" % command)
    lines += [
        "* per mm at %.3g GHz: R %.3f ohm (DC %.3f), L %.4f nH (external %.4f), C %.4f pF, G %.2f uS"
        % (ghz, params.r * 1e-3, params.r_dc * 1e-3, params.l * 1e6, params.l_external * 1e6,
           params.c * 1e9, params.g * 1e-3 * 1e6),
        "* Z0 %.2f ohm and velocity %.1f mm/ns from L and C at %.3g GHz, typical"
        % (params.z0, params.velocity * 1e-6, ghz),
        "* with R and G: |Z0| %.2f ohm, phase velocity %.1f mm/ns, loss %.3f dB/mm"
        % (abs(z0), phase_velocity * 1e-6, loss * 1e-3),
        "* series skin-effect fit per mm: R_dc %.3f ohm, L_inf %.4f nH, %s"
        % (skin.r_dc * 1e-3, skin.l_inf * 1e6,
           ", ".join("%.3f ohm || %.4f nH" % (r * 1e-3, l * 1e6) for r, l in skin.branches)),
        "* fit at %.3g GHz: R %.3f ohm, L %.4f nH per mm"
        % (ghz, skin.resistance(params.frequency) * 1e-3, skin.inductance(params.frequency) * 1e6),
        "* The shunt loss sits in series with a tenth of the section capacitance, so it conducts",
        "* only above about %.1f GHz as dielectric loss does. A bare resistor would leak to vss"
        % (1 / (2 * math.pi * rg * c / 10) / 1e9),
        "* and pull the clock's mean level down.",
        "* Both ends carry half a section's shunt, so the ladder is symmetric and its error falls",
        "* with the square of the section length. A whole section's shunt at the far end would",
        "* load the receiver with half a section of line that is not there.",
        "",
        ".subckt %s near far vss" % name,
        ".param " + " ".join("%s=%.6g" % item for item in values),
    ]

    def shunt(k, node, half):
        if half:
            lines.append("C%d %s vss {csec*cap_scale/2}" % (k, node))
            lines.append("Rg%d %s g%d {2*rgsec/cap_scale}" % (k, node, k))
            lines.append("Cg%d g%d vss {csec*cap_scale/20}" % (k, k))
        else:
            lines.append("C%d %s vss {csec*cap_scale}" % (k, node))
            lines.append("Rg%d %s g%d {rgsec/cap_scale}" % (k, node, k))
            lines.append("Cg%d g%d vss {csec*cap_scale/10}" % (k, k))

    shunt(0, "near", True)
    node = "near"
    for k in range(1, sections + 1):
        out = "far" if k == sections else "n%d" % k
        lines.append("Rdc%d %s a%d {rdcsec*res_scale}" % (k, node, k))
        inner = "a%d" % k
        for j in range(1, len(skin.branches) + 1):
            after = "b%d_%d" % (k, j)
            lines.append("Rs%d_%d %s %s {r%dsec*res_scale}" % (k, j, inner, after, j))
            lines.append("Ls%d_%d %s %s {l%dsec*ind_scale}" % (k, j, inner, after, j))
            inner = after
        lines.append("L%d %s %s {linfsec*ind_scale}" % (k, inner, out))
        shunt(k, out, k == sections)
        node = out
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


LADDER_TITLE = re.compile(r"^\* (\w+): ([\d.]+) mm copper segment, (\d+) RLGC sections of ([\d.]+) mm$")


def ladder_shape(text):
    """Name, segment length in mm and section count from a generated ladder's title line."""
    title = text.splitlines()[0] if text else ""
    match = LADDER_TITLE.match(title)
    if not match:
        raise ValueError("not a generated ladder: first line is %r" % title[:80])
    name, length, sections = match.group(1), float(match.group(2)), int(match.group(3))
    found = len(re.findall(r"(?m)^L\d+ ", text))
    if found != sections:
        raise ValueError("ladder %s: title gives %d sections, netlist holds %d" % (name, sections, found))
    if not re.search(r"(?m)^\.subckt %s near far vss\s*$" % re.escape(name), text):
        raise ValueError("ladder %s: no subcircuit of that name" % name)
    return name, length, sections


def report(params, section, scales=(1.0, 1.0, 1.0)):
    p = params.scaled(*scales)
    ghz = p.frequency / 1e9
    z0, phase_velocity, loss = p.propagation()
    rows = [
        ("R at %.3g GHz" % ghz, p.r * 1e-3, "ohm/mm"),
        ("R at DC", p.r_dc * 1e-3, "ohm/mm"),
        ("L at %.3g GHz" % ghz, p.l * 1e6, "nH/mm"),
        ("L external only", p.l_external * 1e6, "nH/mm"),
        ("C", p.c * 1e9, "pF/mm"),
        ("G at %.3g GHz" % ghz, p.g * 1e-3 * 1e6, "uS/mm"),
        ("Z0 from L and C", p.z0, "ohm"),
        ("velocity from L and C", p.velocity * 1e-6, "mm/ns"),
        ("|Z0| with R and G", abs(z0), "ohm"),
        ("phase velocity", phase_velocity * 1e-6, "mm/ns"),
        ("loss", loss * 1e-3, "dB/mm"),
        ("skin depth", skin_depth(section.resistivity, p.frequency) / UM, "um"),
    ]
    lines = ["%-24s %10.4f %s" % row for row in rows]
    lines.append("Z0 against 50 ohm: %+.1f %%" % (100 * (p.z0 / 50 - 1)))
    lines.append("velocity against 150 mm/ns: %+.1f %%" % (100 * (p.velocity * 1e-6 / 150 - 1)))
    lines.append("quarter wave at %.3g GHz: %.2f mm from L and C, %.2f mm at the phase velocity"
                 % (ghz, p.velocity / (4 * p.frequency) * 1e3, phase_velocity / (4 * p.frequency) * 1e3))
    if p.skin:
        lines.append("skin-effect fit per mm: R_dc %.3f ohm, L_inf %.4f nH, pairs %s"
                     % (p.skin.r_dc * 1e-3, p.skin.l_inf * 1e6,
                        ", ".join("%.3f ohm || %.4f nH (%.1f GHz)" % (r * 1e-3, l * 1e6, r / l / (2e9 * math.pi))
                                  for r, l in p.skin.branches)))
    return "\n".join(lines)


def fit_table(params, section, frequencies=(1e9, 5e9, 15e9, 25e9), filament=0.2):
    """Solve against fit at a few frequencies, per mm."""
    lines = ["%8s %10s %10s %10s %10s" % ("GHz", "R solve", "R fit", "L solve", "L fit")]
    for f in frequencies:
        r, l = loop_impedance(section, f, size=filament)
        lines.append("%8.3g %10.3f %10.3f %10.4f %10.4f"
                     % (f / 1e9, r * 1e-3, params.skin.resistance(f) * 1e-3, l * 1e6,
                        params.skin.inductance(f) * 1e6))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, help="write the ladder for this length in mm")
    parser.add_argument("--netlist", type=Path, help="ladder output file")
    size = parser.add_mutually_exclusive_group()
    size.add_argument("--section", type=float, help="longest section in mm (default 0.2)")
    size.add_argument("--sections", type=int, help="number of sections")
    parser.add_argument("--name", default="spine_line", help="subcircuit name")
    parser.add_argument("--fine", type=float, default=0.05, help="field grid step in um")
    args = parser.parse_args()
    if args.netlist and not args.length:
        parser.error("--netlist needs --length")
    section = CrossSection()
    params = derive(section, fine=args.fine)
    print(report(params, section))
    print(fit_table(params, section))
    print("closed form C: %.4f pF/mm (field solve %.4f)"
          % (closed_form_capacitance(section) * 1e9, params.c * 1e9))
    if args.netlist:
        command = "python3 -m licspine.line --length %g" % args.length
        if args.sections is not None:
            command += " --sections %d" % args.sections
        elif args.section is not None:
            command += " --section %g" % args.section
        if args.name != "spine_line":
            command += " --name %s" % args.name
        command += " --netlist %s" % args.netlist
        text = ladder(params, args.length, section_mm=args.section, sections=args.sections,
                      name=args.name, command=command)
        args.netlist.write_text(text)

if __name__ == "__main__":
    main()
