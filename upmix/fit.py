# ----------------------------------------------------------------------------
# fit.py    behavioural model parameters from block sweeps
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from upmix import measure

CYCLE_POINTS     = 256
TWO_TONE_BINS    = (9, 11)
TWO_TONE_POINTS  = 1024
GRID_POINTS      = 241
REFINE_STEPS     = 60
C3_CEILING       = 1.0 / 3.0

# The IF fit stops just past the 1 dB point, where the model's figures are
# judged. Deeper steps are set by the quad's saturation, which no smooth odd
# function follows, and they would pull the fit off near compression.
FIT_DROP_DB      = 1.5

# The LO slope is searched over this span around the drive amplitudes. Its
# edges are the hard switch and the linear multiplier, both members of the
# tanh family, so a fit may end there; it fails only when the gains stray
# further than LO_RMS_DB from the best member.
LO_SPAN          = 100.0
LO_RMS_DB        = 0.5


class Parameters(NamedTuple):
    gain: float
    vsat: float
    c3: float
    vlo: float
    kft: float
    rout: float
    cout: float

    def model_card(self, name="upmix"):
        values = " ".join(f"{field}={getattr(self, field):.9g}" for field in self._fields)
        return f".model {name} frieze_upmix_model {values}"


# ============================================================================
# Input checks
# ============================================================================

def _positive(name, value):
    value = measure._number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


def _positive_vector(name, values, length=None):
    values = measure._vector(name, values, length)
    if np.any(values <= 0):
        raise ValueError(f"{name} must hold positive values")
    return values


# ============================================================================
# Model functions
# ============================================================================

def if_function(x, vsat, c3):
    """The model's compressive odd IF function, as in the Verilog-A."""
    u = np.asarray(x, dtype=float) / vsat
    return vsat * np.tanh(u + c3 * u ** 3)


def fundamental(function, amplitude, points=CYCLE_POINTS):
    """Fundamental amplitude of function(amplitude cos theta)."""
    amplitude = _positive("amplitude", amplitude)
    theta = 2 * math.pi * np.arange(points) / points
    response = function(amplitude * np.cos(theta))
    return float(2 / points * np.sum(response * np.cos(theta)))


def two_tone(function, amplitude, bins=TWO_TONE_BINS, points=TWO_TONE_POINTS):
    """Tone and third-order product amplitudes for two equal tones.

    Returns the mean of the two tones and the mean of the two products at
    2 f1 - f2 and 2 f2 - f1.
    """
    amplitude = _positive("amplitude", amplitude)
    low, high = sorted(bins)
    n = np.arange(points)
    wave = amplitude * (np.cos(2 * math.pi * low * n / points)
                        + np.cos(2 * math.pi * high * n / points))
    spectrum = np.abs(np.fft.rfft(function(wave))) * 2 / points
    tone = (spectrum[low] + spectrum[high]) / 2
    product = (spectrum[2 * low - high] + spectrum[2 * high - low]) / 2
    return float(tone), float(product)


def lo_fundamental(drive):
    """Fundamental of tanh(drive cos theta), the LO switching function."""
    return fundamental(np.tanh, drive)


# ============================================================================
# Fits
# ============================================================================

def cubic_from_two_tone(amplitude, tone, product):
    """a3 of y = g (x - a3 x^3) from one equal-tone pair of amplitude per tone.

    For that cubic each tone comes out as g A (1 - 9/4 a3 A^2) and each
    third-order product as 3/4 g a3 A^3, whatever the gain g.
    """
    amplitude = _positive("amplitude", amplitude)
    tone = _positive("tone", tone)
    product = _positive("product", product)
    if product >= tone:
        raise ValueError(f"third-order product {product:.4g} is not below the tone {tone:.4g}")
    ratio = product / tone
    return ratio / (amplitude ** 2 * (0.75 + 2.25 * ratio))


def _golden(objective, low, high, steps=REFINE_STEPS):
    """Minimum of a unimodal objective of log(x) between low and high."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = objective(math.exp(c)), objective(math.exp(d))
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = objective(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = objective(math.exp(d))
    return math.exp((a + b) / 2)


def _grid_minimum(objective, low, high):
    """Grid search on a log scale, refined around the best point."""
    grid = np.geomspace(low, high, GRID_POINTS)
    values = np.array([objective(x) for x in grid])
    best = int(np.nanargmin(values))
    if not np.isfinite(values[best]):
        raise ValueError("the fit objective is not finite anywhere on its grid")
    inner = grid[max(best - 1, 0)], grid[min(best + 1, GRID_POINTS - 1)]
    return _golden(objective, *inner)


def _fit_steps(drive, output):
    gain_db = 20 * np.log10(output / drive)
    if np.any(np.diff(drive) <= 0):
        raise ValueError("drive amplitudes must rise strictly from step to step")
    drop = gain_db[0] - gain_db
    if drop.max() < 1.0:
        raise ValueError(f"the sweep compresses only {drop.max():.2f} dB, "
                         "so it holds no 1 dB compression point to fit")
    beyond = np.flatnonzero(drop > FIT_DROP_DB)
    last = beyond[0] if beyond.size else drive.size - 1
    return slice(0, last + 1), gain_db


def fit_if(drive, output, tone_amplitude, tone, product):
    """Gain g0, vsat and c3 of g0 f(x) from a drive sweep and a two-tone pair.

    drive and output are the fundamental amplitudes at the model's IF port and
    at its Thevenin source. For every vsat, c3 is set so that the model gives
    the measured two-tone products, and vsat then takes the compression
    sweep's shape in dB, up to FIT_DROP_DB of compression.
    Returns (g0, vsat, c3, rms_db).
    """
    drive = _positive_vector("drive", drive)
    output = _positive_vector("output", output, drive.size)
    if drive.size < 3:
        raise ValueError(f"a sweep needs at least 3 steps, not {drive.size}")
    steps, gain_db = _fit_steps(drive, output)

    a3 = cubic_from_two_tone(tone_amplitude, tone, product)
    widest = 1 / math.sqrt(3 * a3)
    ratio = product / tone

    def shape(vsat):
        c3 = c3_for_products(vsat, tone_amplitude, ratio)
        if c3 is None:
            return None
        model_db = np.array([20 * math.log10(fundamental(
            lambda x: if_function(x, vsat, c3), amplitude) / amplitude)
            for amplitude in drive[steps]])
        return gain_db[steps] - model_db

    def objective(vsat):
        residual = shape(vsat)
        if residual is None:
            return math.inf
        return float(np.mean((residual - residual.mean()) ** 2))

    vsat = _grid_minimum(objective, widest * 1e-2, widest * 2)
    residual = shape(vsat)
    if residual is None:
        raise ValueError(f"no c3 reproduces the two-tone products at vsat = {vsat:.4g} V")
    g0 = 10 ** (residual.mean() / 20)
    rms = float(np.sqrt(np.mean((residual - residual.mean()) ** 2)))
    return g0, vsat, c3_for_products(vsat, tone_amplitude, ratio), rms


def c3_for_products(vsat, amplitude, ratio, steps=REFINE_STEPS):
    """c3 at which the IF function gives product / tone = ratio, or None.

    The ratio falls as c3 rises towards C3_CEILING, where the cubic term
    vanishes, so c3 is bisected over [0, C3_CEILING].
    """
    def excess(c3):
        tone, product = two_tone(lambda x: if_function(x, vsat, c3), amplitude)
        return product / tone - ratio

    low, high = 0.0, C3_CEILING
    if excess(low) < 0 or excess(high) > 0:
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_lo(amplitudes, gains):
    """LO slope vlo of tanh(v / vlo) from the gain at several LO amplitudes.

    The gains are linear and may carry any common factor. Returns
    (vlo, rms_db).
    """
    amplitudes = _positive_vector("amplitudes", amplitudes)
    gains = _positive_vector("gains", gains, amplitudes.size)
    if amplitudes.size < 3:
        raise ValueError(f"the LO fit needs at least 3 drives, not {amplitudes.size}")
    if np.any(np.diff(amplitudes) <= 0):
        raise ValueError("LO amplitudes must rise strictly")
    gain_db = 20 * np.log10(gains)

    def residual(vlo):
        model_db = np.array([20 * math.log10(lo_fundamental(a / vlo)) for a in amplitudes])
        deviation = gain_db - model_db
        return deviation - deviation.mean()

    vlo = _grid_minimum(lambda vlo: float(np.mean(residual(vlo) ** 2)),
                        amplitudes[0] / LO_SPAN, amplitudes[-1] * LO_SPAN)
    rms = float(np.sqrt(np.mean(residual(vlo) ** 2)))
    if rms > LO_RMS_DB:
        raise ValueError(f"the LO fit leaves {rms:.2f} dB rms at vlo = {vlo:.3g} V; "
                         f"gains {np.round(gain_db - gain_db[0], 2).tolist()} dB follow no tanh")
    return vlo, rms


def thevenin(voltage, current, freq):
    """Series R and C of the output from port phasors at freq.

    current flows into the device. Returns (rout, cout).
    """
    freq = _positive("freq", freq)
    current = complex(current)
    if abs(current) == 0:
        raise ValueError("no current at the port")
    impedance = complex(voltage) / current
    if not impedance.real > 0:
        raise ValueError(f"output impedance {impedance:.4g} ohm has no positive real part")
    if not impedance.imag < 0:
        raise ValueError(f"output impedance {impedance:.4g} ohm is not capacitive, "
                         "so no series capacitor fits it")
    return impedance.real, -1 / (2 * math.pi * freq * impedance.imag)


def source_impedance(rout, cout, freq):
    """Impedance of the series rout and cout at freq."""
    return complex(rout, -1 / (2 * math.pi * freq * cout))


def to_source(load_amplitude, impedance, load=50.0):
    """Thevenin EMF that puts load_amplitude across load through impedance."""
    return load_amplitude * abs(impedance + load) / load
