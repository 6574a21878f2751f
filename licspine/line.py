"""Per-length R, L, C and G of the spine line, derived from its cross-section."""

import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg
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
class LineParameters:
    """Per-metre values at one frequency."""
    r: float
    l: float
    c: float
    g: float
    r_dc: float
    l_loop: float
    c_vacuum: float
    frequency: float

    @property
    def z0(self):
        return math.sqrt(self.l / self.c)

    @property
    def velocity(self):
        return 1.0 / math.sqrt(self.l * self.c)

    def scaled(self, res_scale=1.0, cap_scale=1.0, ind_scale=1.0):
        return replace(self, r=self.r * res_scale, r_dc=self.r_dc * res_scale,
                       c=self.c * cap_scale, g=self.g * cap_scale, c_vacuum=self.c_vacuum * cap_scale,
                       l=self.l * ind_scale, l_loop=self.l_loop * ind_scale)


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


# Line parameters

def derive(section=None, frequency=5e9, fine=0.05, filament=0.2):
    section = (section or CrossSection()).check()
    c = section_capacitance(section, fine=fine)
    c_vacuum = section_capacitance(section, eps_r=1.0, fine=fine)
    r, l_loop = loop_impedance(section, frequency, size=filament)
    r_dc, _ = loop_impedance(section, 0.0, size=filament)
    return LineParameters(r=r, l=1.0 / (LIGHT ** 2 * c_vacuum), c=c,
                          g=2 * math.pi * frequency * c * section.tan_delta,
                          r_dc=r_dc, l_loop=l_loop, c_vacuum=c_vacuum, frequency=frequency)


def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


# Ladder netlist

def ladder(params, length_mm, section_mm=0.2, name="spine_line", command=None):
    """RLGC ladder subcircuit text for one segment, values per section scaled by the corner."""
    if not (length_mm > 0 and section_mm > 0):
        raise ValueError("length and section must be positive")
    sections = math.ceil(length_mm / section_mm - 1e-9)
    step = length_mm / sections * 1e-3
    r = params.r * step
    l = params.l * step
    c = params.c * step
    rg = 1.0 / (params.g * step)
    lines = ["* %s: %.3g mm copper segment, %d RLGC sections of %.3g mm" % (name, length_mm, sections, step * 1e3)]
    if command:
        lines.append("* generated by %s" % command)
    lines += [
        "* per mm at %.3g GHz: R %.3f ohm (DC %.3f), L %.4f nH, C %.4f pF, G %.2f uS"
        % (params.frequency / 1e9, params.r * 1e-3, params.r_dc * 1e-3, params.l * 1e6,
           params.c * 1e9, params.g * 1e-3 * 1e6),
        "* Z0 %.2f ohm, velocity %.1f mm/ns at typical" % (params.z0, params.velocity * 1e-6),
        "* per section: R %.4f ohm, L %.4f pH, C %.3f fF, G as %.4g kohm" % (r, l * 1e12, c * 1e15, rg / 1e3),
        "* The shunt loss sits in series with a tenth of the section capacitance, so it conducts",
        "* only above about %.1f GHz as dielectric loss does. A bare resistor would leak to vss" % (1 / (2 * math.pi * rg * c / 10) / 1e9),
        "* and pull the clock's mean level down.",
        "",
        ".subckt %s near far vss" % name,
        ".param rsec=%.6g lsec=%.6g csec=%.6g rgsec=%.6g" % (r, l, c, rg),
    ]
    node = "near"
    for k in range(1, sections + 1):
        mid = "m%d" % k
        out = "far" if k == sections else "n%d" % k
        lines.append("R%d %s %s {rsec*res_scale}" % (k, node, mid))
        lines.append("L%d %s %s {lsec*ind_scale}" % (k, mid, out))
        lines.append("C%d %s vss {csec*cap_scale}" % (k, out))
        lines.append("Rg%d %s g%d {rgsec/cap_scale}" % (k, out, k))
        lines.append("Cg%d g%d vss {csec*cap_scale/10}" % (k, k))
        node = out
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def report(params, section, scales=(1.0, 1.0, 1.0)):
    p = params.scaled(*scales)
    rows = [
        ("R at %.3g GHz" % (p.frequency / 1e9), p.r * 1e-3, "ohm/mm"),
        ("R at DC", p.r_dc * 1e-3, "ohm/mm"),
        ("L", p.l * 1e6, "nH/mm"),
        ("L loop incl. internal", p.l_loop * 1e6, "nH/mm"),
        ("C", p.c * 1e9, "pF/mm"),
        ("G", p.g * 1e-3 * 1e6, "uS/mm"),
        ("Z0", p.z0, "ohm"),
        ("velocity", p.velocity * 1e-6, "mm/ns"),
        ("skin depth", skin_depth(section.resistivity, p.frequency) / UM, "um"),
    ]
    lines = ["%-24s %10.4f %s" % row for row in rows]
    lines.append("Z0 against 50 ohm: %+.1f %%" % (100 * (p.z0 / 50 - 1)))
    lines.append("velocity against 150 mm/ns: %+.2f %%" % (100 * (p.velocity * 1e-6 / 150 - 1)))
    lines.append("quarter wave at %.3g GHz: %.2f mm" % (p.frequency / 1e9, p.velocity / (4 * p.frequency) * 1e3))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, help="write the ladder for this length in mm")
    parser.add_argument("--netlist", type=Path, help="ladder output file")
    parser.add_argument("--fine", type=float, default=0.05, help="field grid step in um")
    args = parser.parse_args()
    section = CrossSection()
    params = derive(section, fine=args.fine)
    print(report(params, section))
    print("closed form C: %.4f pF/mm (field solve %.4f)"
          % (closed_form_capacitance(section) * 1e9, params.c * 1e9))
    if args.netlist:
        if not args.length:
            parser.error("--netlist needs --length")
        command = "python3 -m licspine.line --length %g --netlist %s" % (args.length, args.netlist)
        args.netlist.write_text(ladder(params, args.length, command=command))


if __name__ == "__main__":
    main()
