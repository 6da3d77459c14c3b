"""Phase-noise budget of the loop: transfer functions, source spectra and integrals."""

import os
from dataclasses import dataclass, replace
from fractions import Fraction

import numpy as np

from model import modulator_reference

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Integration band and carrier of the jitter rows
F_LOW = 10e3
F_HIGH = 25e6
F_CARRIER = 1.0e9


class NoiseError(ValueError):
    """A noise figure that cannot be formed from its inputs."""


# Integrals

def frequency_grid(points_per_decade=60, start=1e3, stop=100e6):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * points_per_decade)) + 1)


def integrate_psd(f, psd, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a one-sided density over [f_low, f_high], piecewise power law between points."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or psd.shape != f.shape or f.size < 2:
        raise NoiseError("frequency and density must be 1-D of one length")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must increase")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("density must be finite and not negative")
    if f_low < f[0] or f_high > f[-1]:
        raise NoiseError(f"band {f_low:g} to {f_high:g} Hz lies outside the grid")

    # Band edges by log-log interpolation
    log_f, log_s = np.log(f), np.log(np.maximum(psd, 1e-300))
    inside = (f > f_low) & (f < f_high)
    edges = np.log([f_low, f_high])
    points = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    values = np.interp(points, log_f, log_s)

    total = 0.0
    for k in range(points.size - 1):
        x0, x1 = np.exp(points[k]), np.exp(points[k + 1])
        y0, y1 = np.exp(values[k]), np.exp(values[k + 1])
        if y0 == 0 or y1 == 0:
            total += 0.5 * (y0 + y1) * (x1 - x0)
            continue
        slope = (values[k + 1] - values[k]) / (points[k + 1] - points[k])
        if abs(slope + 1) < 1e-9:
            total += y0 * x0 * np.log(x1 / x0)
        else:
            total += y0 * x0 / (slope + 1) * ((x1 / x0) ** (slope + 1) - 1)
    return total


def jitter_seconds(f, phase_psd, carrier=F_CARRIER, f_low=F_LOW, f_high=F_HIGH):
    """Rms jitter from a one-sided phase density S_phi in rad^2/Hz."""
    return np.sqrt(integrate_psd(f, phase_psd, f_low, f_high)) / (2 * np.pi * carrier)


def dbc_per_hz(phase_psd):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(phase_psd) / 2)


def phase_psd_from_dbc(level_dbc):
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10)


def thermal_density(resistance, temperature_c=27.0):
    """4kTR in V^2/Hz."""
    if resistance <= 0:
        raise NoiseError("resistance must be positive")
    return 4 * BOLTZMANN * (temperature_c + KELVIN) * resistance


# Loop

@dataclass(frozen=True)
class LoopValues:
    """The loop at its lock point: pump, filter, oscillator gain and divider."""

    icp: float
    kvco: float
    n: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    r4: float
    c4: float
    fref: float = 50e6
    delay: float = None
    temperature_c: float = 27.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r1", "c1", "c2", "r3", "c3", "r4", "c4", "fref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise NoiseError(f"loop value {name} = {value} must be positive")
        if self.delay is None:
            # The sampled detector acts about half a reference period late
            object.__setattr__(self, "delay", 0.5 / self.fref)

    def with_n(self, n):
        return replace(self, n=n)


# Filter nodes: the pump's node IN, C1's top plate, the ladder's middle and OUT (VCTRL)
IN, C1TOP, MID, OUT = range(4)
RESISTORS = {"R1": (IN, C1TOP, "r1"), "R3": (IN, MID, "r3"), "R4": (MID, OUT, "r4")}


def filter_impedances(loop, f):
    """Transimpedance matrices Z[f, node_out, node_in] of the filter, the pump an open circuit."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = np.zeros((s.size, 4, 4), dtype=complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    branch(IN, C1TOP, 1 / loop.r1)
    branch(C1TOP, None, s * loop.c1)
    branch(IN, None, s * loop.c2)
    branch(IN, MID, 1 / loop.r3)
    branch(MID, None, s * loop.c3)
    branch(MID, OUT, 1 / loop.r4)
    branch(OUT, None, s * loop.c4)
    return np.linalg.inv(y)


def open_loop(loop, f):
    """G(f): reference phase in to divided phase out, detector delay included."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z = filter_impedances(loop, f)[:, OUT, IN]
    return loop.icp / (2 * np.pi) * z * (2 * np.pi * loop.kvco / s) / loop.n * np.exp(-s * loop.delay)


def crossover(loop):
    """Unity-gain frequency and phase margin (deg) of G."""
    f = np.logspace(4, 8, 4001)
    gain = open_loop(loop, f)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise NoiseError("open loop has no unity-gain crossing between 10 kHz and 100 MHz")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    ugf = np.exp(np.log(f[k - 1]) + fraction * (np.log(f[k]) - np.log(f[k - 1])))
    phase = np.angle(open_loop(loop, [ugf])[0], deg=True)
    return float(ugf), float(180 + phase if phase < 0 else phase - 180)


def transfers(loop, f):
    """Magnitude-squared transfers to the oscillator's output phase.

    vco: phase added at the oscillator; vctrl: volts at VCTRL; reference: rad at REF;
    pump: amperes into the filter's input.
    """
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    gain = open_loop(loop, f)
    high_pass = 1 / (1 + gain)
    z = filter_impedances(loop, f)[:, OUT, IN]
    oscillator = 2 * np.pi * loop.kvco / s
    return {
        "vco": np.abs(high_pass) ** 2,
        "vctrl": np.abs(oscillator * high_pass) ** 2,
        "reference": np.abs(loop.n * gain * high_pass) ** 2,
        "pump": np.abs(z * oscillator * high_pass) ** 2,
    }


def resistor_vctrl_density(loop, f):
    """VCTRL noise density (V^2/Hz) from each filter resistor's 4kTR, added by hand."""
    z = filter_impedances(loop, f)
    out = {}
    for name, (a, b, attribute) in RESISTORS.items():
        resistance = getattr(loop, attribute)
        current = thermal_density(resistance, loop.temperature_c) / resistance ** 2
        out[name] = current * np.abs(z[:, OUT, a] - z[:, OUT, b]) ** 2
    return out


# Oscillator sensitivity

def kick_shifts(edges, reference_edges, kick_times):
    """Edge delay caused by each charge kick, against a run without kicks.

    Both runs are noiseless and start alike, so their n-th edges pair up, and the
    difference holds each kick's step on top of the same slow drift. A kick's delay
    is the difference at the last edge before the next kick (or the end) less the
    one at the last edge before it, so the amplitude has settled for several cycles.
    Returns (delays, mean period, phase of each kick in cycles after the previous edge).
    """
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    for name, values in (("edges", edges), ("reference edges", reference_edges)):
        if values.ndim != 1 or values.size < 4 or np.any(np.diff(values) <= 0):
            raise NoiseError(f"kick_shifts needs increasing {name}")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must increase")
    count = min(edges.size, reference_edges.size)
    edges, reference_edges = edges[:count], reference_edges[:count]
    if kick_times[0] <= edges[1] or kick_times[-1] >= edges[-4]:
        raise NoiseError("every kick needs edges before it and settled edges after it")
    early = edges[edges < kick_times[0]]
    if np.max(np.abs(early - reference_edges[:early.size])) > 1e-3 * np.mean(np.diff(early)):
        raise NoiseError("the runs differ before the first kick")

    difference = edges - reference_edges
    before = np.searchsorted(edges, kick_times) - 1
    ends = np.append(before[1:], count - 1)
    if np.any(ends - before < 4):
        raise NoiseError("kicks too close together for their edges to settle")
    delays = difference[ends] - difference[before]
    period = float(np.mean(np.diff(reference_edges)))
    phases = (kick_times - edges[before]) / period
    return delays, period, phases


def wander_rate(wander, period, lags=None):
    """Growth of a timing wander's variance per second, from its slope over lags of 1 to lags cycles.

    A part that does not accumulate (an amplitude transient, the simulator's own
    noise) adds the same to every lag and drops out of the slope. Lags longer than
    a twentieth of the record have too few independent steps, so by default the
    fit stops there (at 4 to 16 cycles).
    """
    wander = np.asarray(wander, dtype=float)
    if lags is None:
        lags = max(4, min(16, wander.size // 20))
    if wander.size < 4 * lags:
        raise NoiseError(f"{wander.size} cycles are too few for lags up to {lags}")
    steps = np.arange(1, lags + 1)
    variances = [np.var(wander[k:] - wander[:-k]) for k in steps]
    return float(np.polyfit(steps, variances, 1)[0] / period)


def fourier_fit(phases, values, harmonics=6):
    """Coefficients of a periodic fit in the cycle phase (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * h * phases), np.sin(2 * np.pi * h * phases)]
    coefficients, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for h in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * h - 1] * np.cos(2 * np.pi * h * phases)
        value += coefficients[2 * h] * np.sin(2 * np.pi * h * phases)
    return value


def split_white_flicker(f, density):
    """Fit S(f) = white + flicker / f by least squares on relative error."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.size < 2 or density.shape != f.shape or np.any(density < 0):
        raise NoiseError("split_white_flicker needs a density on at least two frequencies")
    weight = 1 / np.maximum(density, 1e-300)
    matrix = np.stack([np.ones_like(f), 1 / f], axis=1) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density * weight, rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def cyclostationary(fractions, weights, white, flicker):
    """White and flicker coefficients of one noise source seen through a periodic weight.

    The source's density at point x of the cycle is white[x] + flicker[x] / f, the
    point stands for a fraction of the cycle's time, and weights[x] scales what the
    source does there (an edge delay per charge, or one over a gain). The white part
    adds in power over the cycle. The flicker part is slow against the period, so
    the same sample of it acts at every point and it adds in amplitude.
    """
    fractions = np.asarray(fractions, dtype=float)
    weights = np.asarray(weights, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (fractions.shape == weights.shape == white.shape == flicker.shape) or fractions.ndim != 1:
        raise NoiseError("fractions, weights and noise need the same points")
    if np.any(fractions < 0) or not np.isclose(fractions.sum(), 1.0):
        raise NoiseError("the fractions of the cycle must add up to one")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise coefficients must not be negative")
    return (float(np.sum(fractions * weights ** 2 * white)),
            float(np.sum(fractions * weights * np.sqrt(flicker)) ** 2))


def timing_to_phase(f, carrier, white, flicker):
    """S_phi of an oscillator whose edge timing takes white + flicker / f (s^2/s per Hz)."""
    f = np.asarray(f, dtype=float)
    return (2 * np.pi * carrier) ** 2 * (white + flicker / f) / (2 * np.pi * f) ** 2


# Modulator

def modulator_sequence(mean, edges, skip=64):
    """Division ratios from the modulator reference at a constant word, start-up dropped."""
    integer, fraction = modulator_reference.word_for_mean(mean)
    sequence = modulator_reference.Modulator().run(fraction, integer, edges + skip + 2)
    exact = Fraction(integer) + Fraction(fraction, 1 << modulator_reference.WORD_BITS)
    return np.asarray(sequence[skip + 2:], dtype=float), exact


def divider_phase(sequence, exact_mean):
    """Phase of the DIV edge in oscillator radians, one sample per reference cycle."""
    mean = float(exact_mean)
    offsets = np.asarray(sequence, dtype=float) - mean
    phase = 2 * np.pi * np.cumsum(offsets)
    return phase - phase.mean()


def sequence_psd(samples, rate, segment=1 << 14):
    """One-sided density of a sampled sequence, Welch with Hann windows and half overlap."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise NoiseError(f"sequence of {samples.size} samples is shorter than one segment")
    window = np.hanning(segment)
    scale = rate * np.sum(window ** 2)
    step = segment // 2
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, samples.size - segment + 1, step):
        chunk = samples[start:start + segment]
        chunk = chunk - chunk.mean()
        total += np.abs(np.fft.rfft(chunk * window)) ** 2
        count += 1
    psd = 2 * total / (count * scale)
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), psd


def quantisation_psd_formula(f, fref):
    """Divider phase density (2 pi)^2 / (12 fref) |NTF|^2 / |1 - z^-1|^2, made one-sided."""
    numerator, denominator = modulator_reference.noise_transfer()
    z_inverse = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / fref)
    ntf = np.polyval([float(c) for c in numerator[::-1]], z_inverse)
    ntf /= np.polyval([float(c) for c in denominator[::-1]], z_inverse)
    return 2 * (2 * np.pi) ** 2 / (12 * fref) * np.abs(ntf) ** 2 / np.abs(1 - z_inverse) ** 2


def line_spectrum(samples, rate, weight=None):
    """Peak deviation (rad) of each bin of a phase sequence, Blackman-Harris windowed.

    The window keeps leakage 92 dB down. weight(f) multiplies the deviation's
    square (a loop transfer).
    """
    samples = np.asarray(samples, dtype=float)
    samples = samples - samples.mean()
    count = samples.size
    k = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / count) + 0.14128 * np.cos(4 * np.pi * k / count)
              - 0.01168 * np.cos(6 * np.pi * k / count))
    spectrum = np.abs(np.fft.rfft(samples * window)) * 2 / np.sum(window)
    f = np.fft.rfftfreq(count, 1 / rate)
    if weight is not None:
        spectrum = spectrum * np.sqrt(weight(np.maximum(f, f[1])))
    return f, spectrum


def largest_line(samples, rate, f_low, f_high, weight=None, neighbours=256):
    """Largest bin of a phase sequence as (frequency, dBc of one sideband, dB over its neighbours).

    A line of peak deviation A rad gives sidebands of (A/2)^2. Where the sequence is
    noise-like the largest bin is noise, so the level is an upper bound on any line
    there, and the third figure (the bin over the median of its neighbours) tells
    a line (well over 13 dB) from the largest of many noise bins (about 12 dB).
    """
    f, spectrum = line_spectrum(samples, rate, weight)
    band = (f >= f_low) & (f <= f_high)
    if not np.any(band):
        raise NoiseError("no spectral bin inside the spur band")
    best = int(np.argmax(np.where(band, spectrum, 0)))
    around = np.concatenate((spectrum[max(best - neighbours, 1):max(best - 3, 1)],
                             spectrum[best + 4:best + neighbours]))
    excess = 20 * np.log10(spectrum[best] / np.median(around)) if around.size else float("inf")
    return float(f[best]), float(20 * np.log10(spectrum[best] / 2)), float(excess)


# The duty corrector's trim, frozen after settling, moved CLK_OUT's mean rising edge by up to 0.027 ps
# peak to peak over nine decisions in the duty bench (fast, 600 MHz from 42%; 0.014 ps in mismatch
# sample 9 at tt), so the budget takes 0.03
CORRECTOR_MOVEMENT_PS = 0.03


def with_corrector(jitter_ps, movement_ps=CORRECTOR_MOVEMENT_PS):
    """Jitter with the corrector's periodic edge movement added in quadrature, and that term alone.

    The corrector sits after the loop, so its movement reaches CLK_OUT unfiltered. A periodic error
    of a given peak to peak has at most half of it as rms about its mean (a square wave), which is
    the term taken.
    """
    if movement_ps < 0:
        raise NoiseError(f"edge movement of {movement_ps} ps peak to peak")
    term = movement_ps / 2
    return float(np.hypot(jitter_ps, term)), term


def noise_figures(blocks, workdir=None):
    """The noise budget at this corner from its measured blocks (benches/noise.py runs the simulations)."""
    from benches.noise import noise_budget

    return noise_budget(blocks, workdir or os.environ.get("SIGNOFF_DIR", "."))


def edge_model_quantisation(blocks, band, code, mean, cycles, settle=800, segment=1 << 12):
    """Output phase of the edge-by-edge model at a constant word, sampled at DIV edges.

    The oscillator's phase at the k-th DIV edge is the sum of the ratios so far, so
    2 pi (sum - f0 t_k) is its error against a clean carrier at mean times fref.
    Returns (f, one-sided density of that error, the divider phase of the same
    ratios) after settle cycles, for comparison with the linear loop.
    """
    from model.loop import LoopModel

    sequence, exact = modulator_sequence(mean, cycles + settle)
    carrier = float(exact) * blocks.fref
    model = LoopModel(blocks)
    vctrl = model.oscillator.voltage_for(band, carrier)
    if vctrl is None:
        raise NoiseError(f"band {band} does not reach {carrier / 1e9:.4f} GHz in the measured curves")
    model.preset(vctrl)
    model.set_controls(band, code, True)
    model.start_divider(at=0.0)
    times = np.array([model.next_div_edge(int(n)) for n in sequence])
    counts = np.cumsum(sequence)
    error = 2 * np.pi * (counts[settle:] - carrier * (times[settle:] - times[settle - 1])
                         - counts[settle - 1])
    drift = np.polyfit(np.arange(error.size), error, 1)[0]
    if abs(drift) * error.size > 2 * np.pi:
        raise NoiseError(f"the edge model drifts {drift:.3e} rad a cycle; it is not locked at {mean}")
    f, psd = sequence_psd(error - error.mean(), blocks.fref, segment)
    return f, psd, divider_phase(sequence[settle:], exact)
