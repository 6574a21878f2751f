"""Integrated jitter of the MDLL, an estimate from impulse sensitivity and device noise."""

import math
from dataclasses import dataclass

import numpy as np

BAND = (10e3, 156e6)
GRID_POINTS = 2000

# The white part of a device's noise is read where its flicker has faded and gate
# noise has not yet risen.
WHITE_AT = 1e8

GROUPS = ("ring", "vbias", "refbuf", "pd", "cpump")


class JitterError(ValueError):
    pass


# kicks

def mean_period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise JitterError("only %d edges to time a period" % edges.size)
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def kick_phases(reference, kicks):
    """Time from the last reference rising edge before each kick."""
    reference = np.asarray(reference, dtype=float)
    phases = []
    for t in kicks:
        before = reference[reference < t]
        if before.size == 0:
            raise JitterError("no reference edge before the kick at %.4g s" % t)
        phases.append(t - before[-1])
    return np.array(phases)


def kick_shifts(reference, kicked, kicks):
    """Edge delay that each kick leaves, from the kicked run's edges against the
    kick-free run's. A kick's shift is read on the last edge before the next kick (or
    the run's last edge), less the delay already there before the kick."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kicks must be at least two and rise in time")
    count = min(reference.size, kicked.size)
    if count < 3 or abs(reference.size - kicked.size) > 1:
        raise JitterError("edge counts %d and %d do not match" % (reference.size, kicked.size))
    period = mean_period(reference)
    delay = kicked[:count] - reference[:count]
    if np.any(np.abs(delay) > period / 4):
        raise JitterError("the kicked run moved by more than a quarter period")
    shifts = []
    for k, t in enumerate(kicks):
        before = np.nonzero(reference[:count] < t)[0]
        end = kicks[k + 1] if k + 1 < kicks.size else np.inf
        after = np.nonzero(reference[:count] < end)[0]
        if before.size == 0 or after[-1] <= before[-1]:
            raise JitterError("no edge between the kick at %.4g s and the next" % t)
        shifts.append(delay[after[-1]] - delay[before[-1]])
    return np.array(shifts)


@dataclass
class Sensitivity:
    """Edge delay per unit charge (s/C) over one period, against time since the
    rising feedback edge."""
    phases: np.ndarray
    values: np.ndarray
    period: float

    def __post_init__(self):
        phases = np.asarray(self.phases, dtype=float) % self.period
        values = np.asarray(self.values, dtype=float)
        if phases.shape != values.shape or phases.size < 4:
            raise JitterError("a sensitivity needs at least four kicks")
        if not np.all(np.isfinite(values)):
            raise JitterError("a sensitivity holds a value that is not finite")
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]

    def at(self, times):
        return np.interp(np.asarray(times, dtype=float) % self.period, self.phases, self.values,
                         period=self.period)

    def rms(self):
        return float(np.sqrt(np.mean(self.values ** 2)))

    def mean(self):
        grid = np.linspace(0, self.period, 512, endpoint=False)
        return float(np.mean(self.at(grid)))


def linearity(single, double):
    """Largest change of the sensitivity between two kick sizes, in percent of its peak."""
    peak = np.max(np.abs(single.values))
    if peak == 0:
        raise JitterError("the sensitivity is zero everywhere")
    return float(100 * np.max(np.abs(double.at(single.phases) - single.values)) / peak)


def edge_delay(node_edges, kind_edges, period):
    """Median delay from each rising edge of the kicked node of a kind to the next
    rising edge of another node of that kind, within one period."""
    node_edges = np.asarray(node_edges, dtype=float)
    delays = []
    for t in kind_edges:
        later = node_edges[node_edges >= t]
        if later.size:
            delays.append((later[0] - t) % period)
    if not delays:
        raise JitterError("no rising edge to align with")
    return float(np.median(delays))


def edge_shifts(reference, moved, starts, period):
    """Delay of the kicked run's output edge against the kick-free run's, for the one
    edge that follows each start within a period."""
    reference = np.asarray(reference, dtype=float)
    moved = np.asarray(moved, dtype=float)
    shifts = []
    for start in starts:
        pair = []
        for edges in (reference, moved):
            inside = edges[(edges >= start) & (edges < start + period)]
            if inside.size != 1:
                raise JitterError("%d output edges in the period from %.4g s" % (inside.size, start))
            pair.append(inside[0])
        if abs(pair[1] - pair[0]) > period / 4:
            raise JitterError("the kick at %.4g s moved its edge by more than a quarter period" % start)
        shifts.append(pair[1] - pair[0])
    return np.array(shifts)


# device noise through the sensitivities

@dataclass
class Gathered:
    """Timing noise over one ring period or one edge: the white variance (s^2) and the
    flicker's spectrum (s^2/Hz) on the noise grid."""
    white: float
    frequency: np.ndarray
    flicker: np.ndarray


def white_level(frequency, spectrum):
    return float(np.exp(np.interp(math.log(WHITE_AT), np.log(frequency), np.log(np.maximum(spectrum, 1e-60)))))


def gathered(sensitivity, noise, dt, ohms):
    """Gather the device noise of every pinned node through its sensitivity.

    sensitivity: {node: h at each snapshot}, snapshots dt apart over a period or edge.
    noise: {node: [(frequency, {device: (total, flicker)}) per snapshot]}, in V^2/Hz
    across the pin resistance.

    White current noise S gives a timing variance of h^2 S / 2 per unit time, and slow
    flicker current moves each period by the sum of h times its modulated amplitude,
    so each device's flicker adds coherently over the cycle and the devices add in
    power.
    """
    white = 0.0
    frequency = None
    flicker = None
    for node, h in sensitivity.items():
        h = np.asarray(h, dtype=float)
        snaps = noise[node]
        if len(snaps) != h.size:
            raise JitterError("%s: %d snapshots for %d sensitivities" % (node, len(snaps), h.size))
        devices = set(snaps[0][1])
        for snap in snaps:
            if set(snap[1]) != devices:
                raise JitterError("%s: snapshots list different devices" % node)
        if frequency is None:
            frequency = snaps[0][0]
            flicker = np.zeros(frequency.size)
        for snap in snaps:
            if snap[0].shape != frequency.shape or np.any(snap[0] != frequency):
                raise JitterError("%s: snapshots on different frequency grids" % node)
        for device in devices:
            totals = np.array([snap[1][device][0] for snap in snaps]) / ohms ** 2
            flicks = np.array([snap[1][device][1] for snap in snaps]) / ohms ** 2
            whites = np.array([white_level(frequency, t - f) for t, f in zip(totals, flicks)])
            white += 0.5 * float(np.sum(h ** 2 * whites)) * dt
            drift = np.sum(h[:, None] * np.sqrt(np.maximum(flicks, 0)), axis=0) * dt
            flicker += drift ** 2
    if frequency is None:
        raise JitterError("no pinned node")
    return Gathered(white=white, frequency=frequency, flicker=flicker)


# steady blocks

def referred(frequency, devices, gain):
    """Each device's spectra divided by a power gain, on the same grid."""
    return {name: (total / gain, flicker / gain) for name, (total, flicker) in devices.items()}


def split(frequency, devices, grid):
    """White and flicker parts summed over the devices, interpolated onto grid."""
    white = sum(white_level(frequency, t - f) for t, f in devices.values())
    flicker = sum(np.maximum(f, 0) for _, f in devices.values())
    return np.full(grid.size, white), loglog(frequency, flicker, grid)


def loglog(frequency, spectrum, grid):
    """Interpolation of a spectrum in log-log, carried on at its end slopes."""
    x, y = np.log(frequency), np.log(np.maximum(spectrum, 1e-60))
    g = np.log(grid)
    inside = np.interp(g, x, y)
    low = y[0] + (g - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (g - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(g < x[0], low, np.where(g > x[-1], high, inside)))


# loop

def grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def denominator(z, g, beta):
    return z * z - (2 - beta - g) * z + (1 - beta)


def ring_transfer(f, fref, g, beta):
    """Edge error from the ring's own timing noise gathered over a reference cycle."""
    z = np.exp(2j * np.pi * np.asarray(f) / fref)
    return np.abs((z - 1) / denominator(z, g, beta)) ** 2


def reference_transfer(f, fref, g, beta):
    """Edge error from timing noise of the reference edge at the mux. The injection
    passes beta of it at once and the pump the rest."""
    z = np.exp(2j * np.pi * np.asarray(f) / fref)
    return np.abs((beta * (z - 1) + g * z) / denominator(z, g, beta)) ** 2


def pump_transfer(f, fref, g, beta):
    """Edge error from noise that reads as a detector error, through the pump alone."""
    z = np.exp(2j * np.pi * np.asarray(f) / fref)
    return np.abs(g * z / denominator(z, g, beta)) ** 2


def integrate(f, psd, band=BAND):
    """rms of a one-sided spectrum (s^2/Hz) over the band, s."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise JitterError("a spectrum needs a rising frequency grid of its own size")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise JitterError("the spectrum covers %.3g to %.3g Hz, not the band" % (f[0], f[-1]))
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise JitterError("a spectrum holds a negative or non-finite density")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(float(np.trapezoid(psd[inside], f[inside])))


def ring_increments(f, white, flicker_frequency, flicker, ratio, fref):
    """Spectrum of the ring's timing gathered over one reference cycle (s^2/Hz):
    N independent white periods and N periods that the slow flicker moves alike."""
    return (np.full(np.size(f), 2 * ratio * white / fref),
            ratio ** 2 * loglog(flicker_frequency, flicker, f))


def bias_increments(f, white, flicker, ratio, slope, fref):
    """The ring's timing gathered over a reference cycle from vctrl-referred noise
    (V^2/Hz), through the tuning slope (s/V a period).

    The cycle averages the noise with a sinc^2 weight, but its aliases fold back into
    the band and add up to exactly the white level, so no weight is applied. The
    flicker lies far below fref, where the weight is 1 anyway.
    """
    gain = (ratio * slope) ** 2 * np.ones(np.size(f))
    return gain * np.asarray(white), gain * np.asarray(flicker)


def pump_errors(f, white, flicker, on_time, icp, fref):
    """Detector-referred error (s^2/Hz) from pump current noise (A^2/Hz) gathered over
    on_time a cycle, icp being the charge a second of error."""
    return (np.full(np.size(f), white * on_time / (icp ** 2 * fref)),
            np.asarray(flicker, dtype=float) * (on_time / icp) ** 2)


def edge_errors(f, white_variance, flicker, fref):
    """Timing noise of an edge once a reference cycle: white variance (s^2) and a slow
    part (s^2/Hz)."""
    return np.full(np.size(f), 2 * white_variance / fref), np.asarray(flicker, dtype=float)


def phase_noise_dbc(psd, fout):
    """Single-sideband phase noise (dBc/Hz) at the output for a timing spectrum (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * fout) ** 2 * np.asarray(psd) / 2)


def derivative(function, x, dx):
    return (function(x + dx) - function(x - dx)) / (2 * dx)


def worst(values):
    """Key of the largest value."""
    if not values:
        raise JitterError("no value to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise JitterError("%s is %r" % (key, value))
    return max(values, key=lambda key: values[key])
