# ----------------------------------------------------------------------------
# measure.py    tone, wave and margin measurements
# ----------------------------------------------------------------------------

import math

import numpy as np

COHERENCE_TOLERANCE = 1e-6
SAMPLES_PER_PERIOD  = 8
TAIL_FRACTION       = 0.1
STEP_RESOLUTION     = 1e-9
ZETA_NO_PEAKING     = 1 / math.sqrt(2)
ZETA_NO_OVERSHOOT   = 1.0

# A phasor ratio below this is beneath the resolution of the tone extraction,
# so it is refused rather than reported as a very deep match.
REFLECTION_FLOOR    = 1e-6


# ============================================================================
# Input checks
# ============================================================================

def _number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _vector(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if length is not None and values.size != length:
        raise ValueError(f"{name} has {values.size} samples, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def _waveform(t, v):
    t = _vector("t", t)
    v = _vector("v", v, t.size)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t must hold at least 2 strictly increasing samples")
    return t, v


# ============================================================================
# Tones and power
# ============================================================================

def resample_uniform(t, v, t_start, t_stop, points):
    """Interpolate v(t) linearly onto points samples over [t_start, t_stop)."""
    t, v = _waveform(t, v)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t_start < t_stop:
        raise ValueError(f"window [{t_start}, {t_stop}) is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start}, {t_stop}) exceeds the record "
                         f"[{t[0]}, {t[-1]}]")
    if int(points) != points or points < 2:
        raise ValueError(f"points must be an integer of at least 2, not {points}")
    grid = t_start + (t_stop - t_start) * np.arange(int(points)) / int(points)
    return grid, np.interp(grid, t, v)


def tone(t, v, freq, t_start, t_stop, points=None):
    """Phasor of the tone at freq over a coherent window [t_start, t_stop).

    The result P gives v = |P| cos(2 pi freq t + angle(P)) with t measured
    from time zero, not from t_start. By default the resampled grid is the
    smallest power of two that holds both 8 samples a period and every
    simulator point inside the window, so no resolution is thrown away.
    """
    t, v = _waveform(t, v)
    freq = _number("freq", freq)
    if freq <= 0:
        raise ValueError(f"freq must be positive, not {freq}")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    cycles = (t_stop - t_start) * freq
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE_TOLERANCE * cycles:
        raise ValueError(f"window holds {cycles:.9g} periods of {freq:g} Hz, "
                         "not a whole number")

    # grid size
    if points is None:
        inside = np.count_nonzero((t >= t_start) & (t < t_stop))
        points = 1 << math.ceil(math.log2(max(SAMPLES_PER_PERIOD * whole, inside)))
    if points < SAMPLES_PER_PERIOD * whole:
        raise ValueError(f"{points} points give fewer than {SAMPLES_PER_PERIOD} "
                         f"samples a period over {whole} periods")

    _, uniform = resample_uniform(t, v, t_start, t_stop, points)
    spectrum = np.fft.rfft(uniform)
    return 2 * spectrum[whole] / points * np.exp(-2j * math.pi * freq * t_start)


def dbm(peak_volts, ohms=50.0):
    """Power in dBm of a sine of peak_volts across ohms."""
    peak_volts = _number("peak_volts", peak_volts)
    ohms = _number("ohms", ohms)
    if peak_volts <= 0 or ohms <= 0:
        raise ValueError(f"amplitude {peak_volts} V and resistance {ohms} ohm "
                         "must be positive")
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


def sideband_suppression_db(wanted, image):
    """Wanted sideband over the image, in dB, from their phasors."""
    wanted = abs(complex(wanted))
    image = abs(complex(image))
    if not (np.isfinite(wanted) and np.isfinite(image)) or wanted <= 0 or image <= 0:
        raise ValueError(f"sideband amplitudes {wanted} and {image} must be positive")
    return 20 * math.log10(wanted / image)


def available_dbm_to_emf(dbm, ohms):
    """Peak EMF of a source of ohms that delivers dbm into a matched load."""
    power = 1e-3 * 10 ** (_number("dbm", dbm) / 10)
    ohms = _number("ohms", ohms)
    if ohms <= 0:
        raise ValueError(f"source resistance must be positive, not {ohms}")
    return math.sqrt(8 * ohms * power)


# ============================================================================
# Port waves
# ============================================================================

def port_waves(v, i, z0=50.0):
    """Incident and reflected power waves (a, b) from port phasors.

    i is the current flowing into the device at the port.
    """
    v = complex(v)
    i = complex(i)
    z0 = _number("z0", z0)
    if z0 <= 0:
        raise ValueError(f"z0 must be positive, not {z0}")
    if not (math.isfinite(abs(v)) and math.isfinite(abs(i))):
        raise ValueError(f"port phasors v = {v}, i = {i} are not finite")
    scale = 2 * math.sqrt(z0)
    return (v + z0 * i) / scale, (v - z0 * i) / scale


def reflection_db(v, i, z0=50.0):
    """Reflection |b|/|a| in dB at a port, i flowing into the device."""
    a, b = port_waves(v, i, z0)
    if abs(a) == 0:
        raise ValueError("no incident wave at the port")
    ratio = abs(b) / abs(a)
    if ratio < REFLECTION_FLOOR:
        raise ValueError(f"reflection {ratio:.3g} is below the measurable "
                         f"floor of {REFLECTION_FLOOR:g}")
    return 20 * math.log10(ratio)


# ============================================================================
# Loop stability
# ============================================================================

def _phase_margin(zeta):
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


def phase_margin_from_peaking(peak_db):
    """Phase margin in degrees of a second-order loop from its peaking.

    Without peaking (peak_db <= 0) the damping is 0.707 or more and the
    margin is not unique. The margin at zeta = 0.707 (65.5 degrees) is then
    returned as a lower bound, to be reported as "at least".
    """
    peak_db = _number("peak_db", peak_db)
    if peak_db <= 0:
        return _phase_margin(ZETA_NO_PEAKING)
    peak = 10 ** (peak_db / 20)
    zeta = math.sqrt((1 - math.sqrt(1 - 1 / peak ** 2)) / 2)
    return _phase_margin(zeta)


def phase_margin_from_overshoot(fraction):
    """Phase margin in degrees of a second-order loop from step overshoot.

    Without overshoot (fraction = 0) the damping is 1 or more and the margin
    is not unique. The margin at zeta = 1 (76.3 degrees) is then returned as
    a lower bound, to be reported as "at least".
    """
    fraction = _number("fraction", fraction)
    if not 0 <= fraction < 1:
        raise ValueError(f"overshoot {fraction} is outside [0, 1)")
    if fraction == 0:
        return _phase_margin(ZETA_NO_OVERSHOOT)
    log = math.log(fraction)
    return _phase_margin(-log / math.sqrt(math.pi ** 2 + log ** 2))


def peaking_db(freq, magnitude):
    """Peak of a linear AC magnitude above its lowest-frequency value, in dB."""
    freq, magnitude = _waveform(freq, magnitude)
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive")
    return max(0.0, 20 * math.log10(magnitude.max() / magnitude[0]))


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break point.

    voltage_ratio is -v(return side) / v(forward side) with a series source
    in the loop, current_ratio is i(into return side) / i(into forward side)
    with a shunt source at the same node. The pair removes the loading of
    either probe alone: T = (Tv Ti + 1) / (Tv + Ti).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.ndim != 1 or tv.size == 0 or tv.shape != ti.shape:
        raise ValueError("the two ratios must be non-empty 1-D arrays of one length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("an injection ratio holds NaN or inf")
    denominator = tv + ti
    if np.any(denominator == 0):
        raise ValueError("the injection ratios cancel, so the loop gain is undefined")
    return (tv * ti + 1) / denominator


def phase_margin(freq, loop):
    """Phase margin in degrees and crossover frequency of a loop gain.

    The loop must be negative feedback with a gain above one at the first
    point, where its phase may have fallen by up to 150 degrees (an
    integrating loop starts near -90), and must cross unity on the way
    down; the crossover is interpolated on a log frequency axis.
    """
    freq = _vector("freq", freq)
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != freq.shape or not np.all(np.isfinite(loop)):
        raise ValueError("loop gain must be finite and match the frequencies")
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rise strictly")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at the first point is not above one")
    if not -150 < phase[0] < 30:
        raise ValueError(f"loop phase {phase[0]:.1f} deg at the first point: "
                         "not a negative feedback loop")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError("the loop gain never falls below one")
    step = below[0]
    low, high = np.log(magnitude[step - 1]), np.log(magnitude[step])
    fraction = low / (low - high)
    log_f = np.log(freq[step - 1]) + fraction * (np.log(freq[step]) - np.log(freq[step - 1]))
    crossing_phase = phase[step - 1] + fraction * (phase[step] - phase[step - 1])
    return float(180 + crossing_phase), float(np.exp(log_f))


# ============================================================================
# Step response
# ============================================================================

def _step(t, v, t_step):
    """Normalized step y = (v - initial) / (final - initial) and the tail start."""
    t, v = _waveform(t, v)
    t_step = _number("t_step", t_step)
    tail_start = t[-1] - TAIL_FRACTION * (t[-1] - t[0])
    if not t[0] < t_step < tail_start:
        raise ValueError(f"step at {t_step} s needs samples before it and the "
                         f"record to run past {tail_start} s")

    # initial and final levels
    initial = v[t < t_step][-1]
    tail = t >= tail_start
    if np.count_nonzero(tail) < 2:
        raise ValueError("the final part of the record holds fewer than 2 samples")
    final = np.trapezoid(v[tail], t[tail]) / (t[-1] - t[tail][0])
    if abs(final - initial) <= STEP_RESOLUTION * max(abs(initial), abs(final)):
        raise ValueError(f"step from {initial} to {final} is too small to measure")
    return t, (v - initial) / (final - initial), tail_start


def overshoot(t, v, t_step):
    """Fractional overshoot of a step response after t_step."""
    t, y, _ = _step(t, v, t_step)
    return float(y[t >= t_step].max() - 1)


def settling_time(t, v, t_step, tolerance=0.01):
    """Time after t_step at which v enters and stays within tolerance of final."""
    tolerance = _number("tolerance", tolerance)
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance {tolerance} is outside (0, 1)")
    t, y, tail_start = _step(t, v, t_step)
    after = np.flatnonzero(t >= t_step)
    outside = after[np.abs(y[after] - 1) > tolerance]
    if outside.size == 0:
        raise ValueError("no sample after the step lies outside the band, "
                         "so the step is not resolved")
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("the response never settles")

    # interpolate the band crossing on the side where it leaves
    side = math.copysign(1.0, y[last] - 1)
    before = side * (y[last] - 1) - tolerance
    inside = side * (y[last + 1] - 1) - tolerance
    crossing = t[last] + (t[last + 1] - t[last]) * before / (before - inside)
    if crossing >= tail_start:
        raise ValueError(f"the response settles at {crossing} s, inside the "
                         f"final {TAIL_FRACTION:.0%} of the record")
    return float(crossing - t_step)


# ============================================================================
# Device stress
# ============================================================================

def largest(values):
    """Largest value of a dict name -> number, returned as (value, name)."""
    if not values:
        raise ValueError("no values to compare")
    checked = {name: _number(name, value) for name, value in values.items()}
    name = max(checked, key=checked.get)
    return checked[name], name


def vce_max(collectors, emitters):
    """Largest Vce over every unit and time as (volts, unit, unit count)."""
    if not collectors:
        raise ValueError("no units given")
    if set(collectors) != set(emitters):
        raise ValueError(f"collector and emitter units differ: "
                         f"{sorted(set(collectors) ^ set(emitters))}")
    length = len(np.atleast_1d(next(iter(collectors.values()))))
    peaks = {}
    for unit in collectors:
        collector = _vector(f"{unit} collector", collectors[unit], length)
        emitter = _vector(f"{unit} emitter", emitters[unit], length)
        peaks[unit] = (collector - emitter).max()
    volts, unit = largest(peaks)
    return volts, unit, len(peaks)


# ============================================================================
# Compression and intercept
# ============================================================================

def _sweep(drive_dbm, output_dbm):
    drive = _vector("drive_dbm", drive_dbm)
    output = _vector("output_dbm", output_dbm, drive.size)
    if drive.size < 3:
        raise ValueError(f"a sweep needs at least 3 steps, not {drive.size}")
    if np.any(np.diff(drive) <= 0):
        raise ValueError("drive levels must rise strictly from step to step")
    return drive, output


def compression_point(drive_dbm, output_dbm, drop_db=1.0):
    """Input and output power at which the gain has fallen by drop_db.

    The gain of the first (lowest) step is taken as the small-signal gain.
    The crossing is interpolated linearly in drive between the two steps
    that bracket it. Returns (input_dbm, output_dbm, small_signal_gain_db).
    """
    drive, output = _sweep(drive_dbm, output_dbm)
    drop_db = _number("drop_db", drop_db)
    if drop_db <= 0:
        raise ValueError(f"drop_db must be positive, not {drop_db}")
    gain = output - drive
    target = gain[0] - drop_db

    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError(f"the gain never falls {drop_db} dB below its first "
                         f"step; the sweep ends at {drive[-1]} dBm")
    step = below[0]
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    drive_at = drive[step - 1] + fraction * (drive[step] - drive[step - 1])
    return float(drive_at), float(drive_at + target), float(gain[0])


def at_output(output_dbm, values, target_dbm):
    """A per-step value interpolated at the output power target_dbm.

    The first two steps whose outputs bracket the target are used, so the
    output must reach the target before it compresses back under it.
    """
    output = _vector("output_dbm", output_dbm)
    values = _vector("values", values, output.size)
    target_dbm = _number("target_dbm", target_dbm)
    for step in range(1, output.size):
        low, high = output[step - 1], output[step]
        if low <= target_dbm <= high and high > low:
            fraction = (target_dbm - low) / (high - low)
            return float(values[step - 1] + fraction * (values[step] - values[step - 1]))
    raise ValueError(f"no two steps bracket {target_dbm} dBm of output "
                     f"(outputs {output.min():.2f} to {output.max():.2f} dBm)")


def first_crossing(drive_dbm, values, limit):
    """Drive at which a per-step value first reaches limit, interpolated.

    The drives must rise step by step, and the first step must lie under
    the limit, so the crossing is bracketed.
    """
    drive = _vector("drive_dbm", drive_dbm)
    values = _vector("values", values, drive.size)
    limit = _number("limit", limit)
    if np.any(np.diff(drive) <= 0):
        raise ValueError("drives do not rise step by step")
    if values[0] >= limit:
        raise ValueError(f"the first step already reaches {limit} ({values[0]:.3f})")
    for step in range(1, drive.size):
        if values[step] >= limit:
            fraction = (limit - values[step - 1]) / (values[step] - values[step - 1])
            return float(drive[step - 1] + fraction * (drive[step] - drive[step - 1]))
    raise ValueError(f"no step reaches {limit} (largest {values.max():.3f} at "
                     f"{drive[int(values.argmax())]:.2f} dBm)")


def intercept_dbm(fundamental_dbm, product_dbm, order=3):
    """Output intercept of a product of the given order from one tone pair."""
    fundamental_dbm = _number("fundamental_dbm", fundamental_dbm)
    product_dbm = _number("product_dbm", product_dbm)
    if order < 2 or int(order) != order:
        raise ValueError(f"order must be an integer of at least 2, not {order}")
    if product_dbm >= fundamental_dbm:
        raise ValueError(f"product at {product_dbm} dBm is not below the "
                         f"fundamental at {fundamental_dbm} dBm")
    return fundamental_dbm + (fundamental_dbm - product_dbm) / (order - 1)


def two_tone_oip3(lower_dbm, upper_dbm, lower_im3_dbm, upper_im3_dbm):
    """Worse output IP3 of the two sides of a two-tone test.

    Each third-order product is referred to the tone beside it: the product
    at 2 f1 - f2 to the tone at f1, the one at 2 f2 - f1 to f2. Returns
    (oip3_dbm, side), side being 'lower' or 'upper'.
    """
    sides = {"lower": intercept_dbm(lower_dbm, lower_im3_dbm),
             "upper": intercept_dbm(upper_dbm, upper_im3_dbm)}
    worst, side = largest({name: -value for name, value in sides.items()})
    return -worst, side
