"""Spectrum measurement and its plot: known answers, a factor of 2, a swapped sign, worst-of ordering, bad
records."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from armet import plot_spectrum, spectrum

ROOT = Path(__file__).resolve().parent.parent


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


# ---- the spectrum plot


def _png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")


def test_plotted_bins_are_the_known_spectrum():
    # carrier in bin 49, a spur 40 dB under it in bin 7 and one 60 dB under it in bin 23
    x = 128 + _tone_record(100, 49, [(7, 1.0), (23, 0.1)])
    freq, dbc = plot_spectrum.bins(x, 100, 49)
    assert len(freq) == 50
    assert freq[0] == pytest.approx(0.2) and freq[-1] == pytest.approx(10.0)
    assert dbc[48] == pytest.approx(0.0, abs=1e-9)
    assert dbc[6] == pytest.approx(-40.0, abs=0.01)
    assert dbc[22] == pytest.approx(-60.0, abs=0.01)
    assert np.all(dbc[[k for k in range(50) if k not in (6, 22, 48)]] < -200)


def test_plot_of_a_record_is_readable(tmp_path):
    run = tmp_path / "spec" / "top_tt" / "tt"
    run.mkdir(parents=True)
    codes = spectrum.ideal_codes(100, 49)
    np.savetxt(run / "codes.txt", codes, fmt="%d")
    out = tmp_path / "spectrum.png"
    r = subprocess.run([sys.executable, "-m", "armet.plot_spectrum", str(run / "codes.txt"), str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert f"sndr_db = {spectrum.measure(codes, 100, 49).sndr_db:.2f}" in r.stdout
    width, height = _png_size(out)
    assert width >= 1000 and height >= 500
    assert out.stat().st_size < 150_000


@pytest.mark.parametrize("text, words", [
    ("256", "code 256 is outside 0..255"),
    ("-1", "code -1 is outside 0..255"),
    ("abc", "'abc' is not a code"),
    ("12.5", "'12.5' is not a code"),
])
def test_plot_refuses_a_bad_code_in_one_line(tmp_path, text, words):
    lines = [str(int(c)) for c in spectrum.ideal_codes(100, 49)]
    lines[37] = text
    src = tmp_path / "codes.txt"
    src.write_text("\n".join(lines) + "\n")
    out = tmp_path / "spectrum.png"
    r = subprocess.run([sys.executable, "-m", "armet.plot_spectrum", str(src), str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert r.stderr.count("\n") == 1 and "Traceback" not in r.stderr
    assert "line 38" in r.stderr and words in r.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", ["missing", "short", "empty"])
def test_plot_refuses_a_missing_or_short_record(tmp_path, case):
    src = tmp_path / "codes.txt"
    if case == "short":
        np.savetxt(src, spectrum.ideal_codes(100, 49)[:99], fmt="%d")
    elif case == "empty":
        src.write_text("")
    out = tmp_path / "spectrum.png"
    assert plot_spectrum.main([str(src), str(out)]) == 1
    assert not out.exists()


def test_plot_is_titled_by_bench_and_corner(tmp_path, monkeypatch):
    run = tmp_path / "spec" / "top_tt" / "ff_hot"
    run.mkdir(parents=True)
    np.savetxt(run / "codes.txt", spectrum.ideal_codes(100, 49), fmt="%d")
    titles = []
    monkeypatch.setattr(plot_spectrum, "plot", lambda codes, n, m, out, title: titles.append(title) or
                        spectrum.measure(codes, n, m))
    assert plot_spectrum.main([str(run / "codes.txt"), str(tmp_path / "a.png")]) == 0
    assert plot_spectrum.main([str(run / "codes.txt"), str(tmp_path / "b.png"), "--bench", "top_sine",
                               "--corner", "tt"]) == 0
    assert titles == ["top_tt at ff_hot", "top_sine at tt"]
