"""Sine fit: known sines, planted code errors, bad records, and the model's offset sweep."""
import math
from pathlib import Path

import numpy as np
import pytest

from armet import model, sinefit, spectrum

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"
LSB = 1.6 / 256


@pytest.mark.parametrize("start", [0.1093, 0.1089, 0.1097])
def test_fit_recovers_a_known_sine(start):
    t = np.arange(64)
    y = 3.0 * np.cos(2 * np.pi * 0.1093 * t + 0.7) + 1.25
    f = sinefit.fit(y, start)
    assert f.amplitude == pytest.approx(3.0, abs=1e-9)
    assert f.phase == pytest.approx(0.7, abs=1e-9)
    assert f.offset == pytest.approx(1.25, abs=1e-9)
    assert f.cycles_per_sample == pytest.approx(0.1093, abs=1e-12)
    assert f.rms_residual < 1e-9


def test_fit_of_an_ideal_quantiser_lies_half_an_lsb_low():
    n, m = 4096, 2039
    codes = spectrum.ideal_codes(n, m)
    f = sinefit.fit(codes, m / n * (1 + 1e-4))
    assert f.amplitude == pytest.approx(128 * 10 ** (-0.5 / 20), abs=0.05)
    assert f.offset == pytest.approx(127.5, abs=0.01)
    assert f.cycles_per_sample * n == pytest.approx(m, abs=1e-3)
    assert f.rms_residual == pytest.approx(1 / math.sqrt(12), rel=0.02)
    errors = sinefit.code_errors(codes, m / n)
    # only codes within the fit's own error of an edge may differ
    assert errors.count < n // 50
    assert errors.rms_lsb < 0.15


def _quarter_record(n=64):
    # samples at 0, 90, 180 and 270 degrees of a sine 100 codes high about 127: codes the fit meets exactly
    return np.tile([227, 127, 27, 127], n // 4)


def test_code_errors_count_planted_errors():
    codes = _quarter_record()
    clean = sinefit.code_errors(codes, 0.2501)
    assert clean.count == 0 and clean.rms_lsb == 0.0
    assert np.array_equal(clean.ideal, codes)

    one = codes.copy()
    one[9] += 1
    e = sinefit.code_errors(one, 0.25)
    assert e.count == 1
    assert e.rms_lsb == pytest.approx(1 / 8, abs=1e-12)
    assert np.array_equal(e.ideal, codes)

    two = codes.copy()
    two[9] -= 2
    two[30] += 2
    e = sinefit.code_errors(two, 0.25)
    assert e.count == 2
    assert e.rms_lsb == pytest.approx(math.sqrt(8 / 64), abs=1e-12)


def test_ideal_codes_clip_to_the_range():
    f = sinefit.SineFit(200.0, 0.0, 127.5, 0.125, 0.0, 1)
    ideal = sinefit.ideal_codes(f, 8)
    assert ideal.min() == 0 and ideal.max() == 255


@pytest.mark.parametrize("bad", [[1.0] * 4, np.zeros((8, 2)), [0.0, 1.0, float("nan")] * 4, "abcdefgh"])
def test_bad_records_fail(bad):
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(bad, 0.1)


def test_bad_codes_and_frequencies_fail():
    with pytest.raises(sinefit.SineFitError):
        sinefit.code_errors(_quarter_record() + 0.5, 0.25)
    with pytest.raises(sinefit.SineFitError):
        sinefit.code_errors(_quarter_record() + 200, 0.25)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(_quarter_record(), 0.6)
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit(np.full(16, 3.0), 0.1)


def test_offset_sweep_matches_the_ideal_quantiser():
    model.build()
    n, m = 100, 49
    v = model.sine(n, m)
    sweep = sinefit.offset_sweep_sndr(IDEAL, v, m, steps=5)
    assert np.allclose(sweep.offsets_lsb, [-0.5, -0.25, 0.0, 0.25, 0.5])
    for off, got in zip(sweep.offsets_lsb, sweep.sndr_db):
        codes = np.floor((v + off * LSB) / LSB + 128)
        assert got == pytest.approx(spectrum.measure(codes, n, m).sndr_db, abs=1e-9)
    # a 100-sample record cannot resolve its SNDR finer than this spread
    assert sweep.high - sweep.low > 0.2
    assert sweep.low <= spectrum.measure(np.floor(v / LSB + 128), n, m).sndr_db <= sweep.high
