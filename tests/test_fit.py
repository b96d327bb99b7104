# ----------------------------------------------------------------------------
# test_fit.py    tests of the behavioural model fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from upmix import fit, measure

A3   = 2.0
GAIN = 1.7


def cubic(x, a3=A3):
    return x - a3 * np.asarray(x) ** 3


def cubic_sweep(gain=GAIN, a3=A3):
    """Drive and fundamental of gain (x - a3 x^3), from 20 dB under IP1dB."""
    ip1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * a3))
    steps_db = np.array([-20, -14, -10, -8, -6, -5, -4, -3, -2, -1, 0, 1, 2])
    drive = ip1db * 10 ** (steps_db / 20)
    return drive, gain * (drive - 0.75 * a3 * drive ** 3)


def cubic_two_tone(amplitude, gain=GAIN, a3=A3):
    return gain * (amplitude - 2.25 * a3 * amplitude ** 3), gain * 0.75 * a3 * amplitude ** 3


def to_dbm(amplitudes):
    return [measure.dbm(a, 50.0) for a in amplitudes]


# ============================================================================
# Model functions
# ============================================================================

def test_fundamental_of_linear_and_cube():
    assert fit.fundamental(lambda x: 3 * x, 0.2) == pytest.approx(0.6, rel=1e-12)
    assert fit.fundamental(lambda x: x ** 3, 0.2) == pytest.approx(0.75 * 0.2 ** 3, rel=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.nan])
def test_fundamental_bad_amplitude_fails(amplitude):
    with pytest.raises(ValueError):
        fit.fundamental(np.tanh, amplitude)


@pytest.mark.parametrize("bins", [(9, 11), (11, 9)])
def test_two_tone_of_cubic_in_both_orders(bins):
    tone, product = fit.two_tone(cubic, 0.1, bins=bins)
    expected_tone, expected_product = cubic_two_tone(0.1, gain=1.0)
    assert tone == pytest.approx(expected_tone, rel=1e-9)
    assert product == pytest.approx(expected_product, rel=1e-9)


def test_if_function_is_odd_and_bounded():
    x = np.linspace(-5, 5, 101)
    y = fit.if_function(x, 0.3, 0.2)
    assert np.allclose(y, -y[::-1])
    assert np.all(np.abs(y) <= 0.3)
    assert np.all(np.diff(y) >= 0)
    assert np.all(np.diff(fit.if_function(np.linspace(-1, 1, 101), 0.3, 0.2)) > 0)


def test_lo_fundamental_limits():
    assert fit.lo_fundamental(1e-4) == pytest.approx(1e-4, rel=1e-6)
    assert fit.lo_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)


# ============================================================================
# Cubic term
# ============================================================================

def test_cubic_from_two_tone_exact():
    tone, product = cubic_two_tone(0.05)
    assert fit.cubic_from_two_tone(0.05, tone, product) == pytest.approx(A3, rel=1e-9)


def test_cubic_from_two_tone_catches_factor_two():
    tone, product = cubic_two_tone(0.05)
    assert fit.cubic_from_two_tone(0.05, tone, 2 * product) > 1.9 * A3


@pytest.mark.parametrize("tone, product", [
    (1e-4, 1e-2),
    (1e-2, 1e-2),
    (1e-2, -1e-4),
    (-1e-2, 1e-4),
    (math.nan, 1e-4),
])
def test_cubic_from_two_tone_bad_input_fails(tone, product):
    with pytest.raises(ValueError):
        fit.cubic_from_two_tone(0.05, tone, product)


# ============================================================================
# IF fit against a known cubic
# ============================================================================

def fitted_cubic(gain=GAIN):
    drive, output = cubic_sweep(gain)
    amplitude = drive[0] / 2
    return fit.fit_if(drive, output, amplitude, *cubic_two_tone(amplitude, gain)), drive


def test_fit_if_reproduces_cubic_intercept():
    (g0, vsat, c3, _), drive = fitted_cubic()
    amplitude = drive[0] / 2
    tone, product = fit.two_tone(lambda x: g0 * fit.if_function(x, vsat, c3), amplitude)
    oip3 = measure.intercept_dbm(*to_dbm([tone, product]))

    # Closed form: OIP3 amplitude g sqrt(4 / (3 a3))
    assert oip3 == pytest.approx(measure.dbm(GAIN * math.sqrt(4 / (3 * A3))), abs=0.1)


def test_fit_if_reproduces_cubic_compression():
    (g0, vsat, c3, rms), drive = fitted_cubic()
    model = [g0 * fit.fundamental(lambda x: fit.if_function(x, vsat, c3), a) for a in drive]
    drive_dbm = to_dbm(drive)
    _, op1db, small = measure.compression_point(drive_dbm, to_dbm(model))

    # Closed form: 1 dB down at A^2 = (1 - 10^(-1/20)) 4 / (3 a3)
    ip1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * A3))
    assert op1db == pytest.approx(measure.dbm(GAIN * ip1db) - 1, abs=0.25)
    assert small == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    assert rms < 0.1
    assert 0 <= c3 < fit.C3_CEILING


def test_fit_if_gain_follows_factor_two():
    (g1, vsat1, c31, _), _ = fitted_cubic(GAIN)
    (g2, vsat2, c32, _), _ = fitted_cubic(2 * GAIN)
    assert g2 / g1 == pytest.approx(2.0, rel=1e-6)
    assert vsat2 == pytest.approx(vsat1, rel=1e-6)
    assert c32 == pytest.approx(c31, rel=1e-6)


def test_fit_if_refuses_swapped_sign():
    drive, output = cubic_sweep()
    amplitude = drive[0] / 2
    with pytest.raises(ValueError):
        fit.fit_if(drive, -output, amplitude, *cubic_two_tone(amplitude))


def test_fit_if_refuses_swapped_tone_and_product():
    drive, output = cubic_sweep()
    amplitude = drive[0] / 2
    tone, product = cubic_two_tone(amplitude)
    with pytest.raises(ValueError):
        fit.fit_if(drive, output, amplitude, product, tone)


def garbled_sweeps():
    drive, output = cubic_sweep()
    nan = output.copy()
    nan[4] = math.nan
    return [
        (drive, nan),
        (drive, output[:-1]),
        (drive[::-1], output[::-1]),
        (drive[:2], output[:2]),
        ([], []),
        (drive[:5], GAIN * drive[:5]),
    ]


@pytest.mark.parametrize("drive, output", garbled_sweeps())
def test_fit_if_garbled_sweep_fails(drive, output):
    amplitude = 0.01
    with pytest.raises(ValueError):
        fit.fit_if(drive, output, amplitude, *cubic_two_tone(amplitude))


# ============================================================================
# LO fit
# ============================================================================

LO_AMPLITUDES = [0.112, 0.133, 0.158, 0.188, 0.224]


@pytest.mark.parametrize("vlo", [0.05, 0.15, 0.4])
def test_fit_lo_recovers_slope(vlo):
    gains = [3.0 * fit.lo_fundamental(a / vlo) for a in LO_AMPLITUDES]
    found, rms = fit.fit_lo(LO_AMPLITUDES, gains)
    assert found == pytest.approx(vlo, rel=0.01)
    assert rms < 1e-3


def test_fit_lo_refuses_falling_gain():
    gains = [1.0, 0.9, 0.8, 0.7, 0.6]
    with pytest.raises(ValueError, match="rms"):
        fit.fit_lo(LO_AMPLITUDES, gains)


def test_fit_lo_takes_linear_and_flat_gain_at_the_edges():
    linear, rms = fit.fit_lo(LO_AMPLITUDES, [2.0 * a for a in LO_AMPLITUDES])
    assert linear > 10 * LO_AMPLITUDES[-1] and rms < 0.01
    flat, rms = fit.fit_lo(LO_AMPLITUDES, [1.0] * len(LO_AMPLITUDES))
    assert flat < LO_AMPLITUDES[0] / 10 and rms < 0.01


def test_fit_lo_refuses_gain_steeper_than_linear():
    gains = [a ** 2 for a in LO_AMPLITUDES]
    with pytest.raises(ValueError, match="rms"):
        fit.fit_lo(LO_AMPLITUDES, gains)


@pytest.mark.parametrize("amplitudes, gains", [
    (LO_AMPLITUDES[::-1], [1, 2, 3, 4, 5]),
    (LO_AMPLITUDES[:2], [1, 2]),
    (LO_AMPLITUDES, [1, 2, math.nan, 4, 5]),
    (LO_AMPLITUDES, [1, 2, 3, 4]),
])
def test_fit_lo_garbled_input_fails(amplitudes, gains):
    with pytest.raises(ValueError):
        fit.fit_lo(amplitudes, gains)


# ============================================================================
# Output impedance
# ============================================================================

def test_thevenin_of_series_rc():
    impedance = complex(32.0, -8.7)
    current = complex(1e-4, -2e-4)
    rout, cout = fit.thevenin(impedance * current, current, 1.9e9)
    assert rout == pytest.approx(32.0, rel=1e-9)
    assert cout == pytest.approx(1 / (2 * math.pi * 1.9e9 * 8.7), rel=1e-9)
    assert fit.source_impedance(rout, cout, 1.9e9) == pytest.approx(impedance, rel=1e-9)


@pytest.mark.parametrize("impedance, current", [
    (complex(32.0, 8.7), 1e-4),
    (complex(32.0, -8.7), -1e-4),
    (complex(32.0, -8.7), 0.0),
])
def test_thevenin_bad_port_fails(impedance, current):
    with pytest.raises(ValueError):
        fit.thevenin(impedance * 1e-4, current, 1.9e9)


def test_to_source_of_matched_output():
    assert fit.to_source(0.1, complex(50.0, 0.0)) == pytest.approx(0.2, rel=1e-12)


def test_model_card_names_every_parameter():
    card = fit.Parameters(1.0, 0.3, 0.2, 0.15, 0.007, 32.0, 9.4e-12).model_card()
    assert card.startswith(".model upmix frieze_upmix_model ")
    for name in ("gain=1 ", "vsat=0.3 ", "c3=0.2 ", "vlo=0.15 ", "kft=0.007 ",
                 "rout=32 ", "cout=9.4e-12"):
        assert name in card
