"""Spectrum measurement: known answers, a factor of 2, a swapped sign, worst-of ordering, bad records."""
import math

import numpy as np
import pytest

from armet import spectrum


def test_ideal_8bit_sine_known_answer():
    # -0.5 dBFS ideal 8-bit quantiser: about 6.02*8 + 1.76 - 0.5 dB; a short record scatters it by ~1 dB
    f = spectrum.measure(spectrum.ideal_codes(100, 49), 100, 49)
    assert 47.5 < f.sndr_db < 51.0
    assert f.amplitude == pytest.approx(128 * 10 ** (-0.5 / 20), rel=0.01)
    f4096 = spectrum.measure(spectrum.ideal_codes(4096, 2039), 4096, 2039)
    assert f4096.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)


def test_factor_of_two_in_amplitude_is_seen():
    full = spectrum.measure(spectrum.ideal_codes(4096, 2039, dbfs=-0.5), 4096, 2039)
    half = spectrum.measure(spectrum.ideal_codes(4096, 2039, dbfs=-0.5 - 6.02), 4096, 2039)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.0, abs=0.5)
    assert full.amplitude / half.amplitude == pytest.approx(2.0, rel=0.01)


def test_sign_of_the_ratio():
    """More noise must lower SNDR: a swapped ratio or sign in the dB conversion fails here."""
    rng = np.random.default_rng(1)
    base = spectrum.ideal_codes(100, 49).astype(float)
    quiet = spectrum.measure(base + rng.normal(0, 0.5, 100), 100, 49)
    loud = spectrum.measure(base + rng.normal(0, 2.0, 100), 100, 49)
    assert quiet.sndr_db > 0 and loud.sndr_db > 0
    assert quiet.sndr_db - loud.sndr_db > 6.0
    assert quiet.sfdr_db >= quiet.sndr_db


def _tone_record(n, m, spurs):
    t = np.arange(n)
    x = 100 * np.sin(2 * np.pi * m * t / n)
    for k, a in spurs:
        x = x + a * np.sin(2 * np.pi * k * t / n)
    return x


@pytest.mark.parametrize("order", [((3, 1.0), (5, 0.1)), ((5, 0.1), (3, 1.0))])
def test_sfdr_picks_the_larger_spur_in_either_order(order):
    f = spectrum.measure(_tone_record(64, 7, order), 64, 7)
    assert f.spur_bin == 3
    assert f.sfdr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("order", [((3, 0.1), (5, 1.0)), ((5, 1.0), (3, 0.1))])
def test_sfdr_picks_the_larger_spur_other_way(order):
    f = spectrum.measure(_tone_record(64, 7, order), 64, 7)
    assert f.spur_bin == 5


def test_hd3_alias():
    # 3*49 = 147 -> aliases to bin 47 in a 100-point record
    assert spectrum.alias(147, 100) == 47
    t = np.arange(100)
    x = 100 * np.sin(2 * np.pi * 49 * t / 100) + 1.0 * np.sin(2 * np.pi * 47 * t / 100)
    assert spectrum.measure(x, 100, 49).hd3_dbc == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("bad", [None, [], "abc", [1.0, float("nan")] * 50, [[1, 2]] * 50, list(range(99))])
def test_missing_or_garbled_record_fails(bad):
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(bad, 100, 49)


def test_incoherent_setup_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.measure(spectrum.ideal_codes(100, 50), 100, 50)
