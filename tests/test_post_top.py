"""The whole-converter post script on synthetic records of ideal stages timed as the macro's phases."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from armet import post_top, spectrum

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
FS = 20e6
T = 1 / FS
VREF = 0.8
SINE_RELEASE = 205e-9    # the sine decks release PD just after their fourth rising edge
WAKE_RELEASE = 510e-9    # top_wake's release, kept off a clock edge here


def wake_cycles() -> int:
    text = (ROOT / "rtl" / "armet_dec.sv").read_text()
    return int(re.search(r"parameter int WAKE_CYCLES = (\d+)", text).group(1))


def ideal_stage(v, thresholds, gain):
    bits = [1 if v > th else 0 for th in thresholds]
    res = gain * v - sum(2 * b - 1 for b in bits) * VREF / 2
    return bits, res


def synth_record(path: Path, vin_of_t, periods: int, pd_release=None, shift_t2=False, vdd_ramp=None,
                 reset_release=None):
    dt = 0.25e-9
    t = np.arange(0, periods * T, dt)
    ph = (t % T)
    clk = np.where(ph < T / 2, VDD, 0.0)
    bits = {n: np.zeros_like(t) for n in post_top.BITS}
    s1 = [-0.5, -0.3, -0.1, 0.1, 0.3, 0.5]
    s2 = [-0.2, 0.2]
    fl = [-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6]
    for k in range(periods):
        ts = (k + 0.5) * T                      # S1's sampling instant
        b1, r1 = ideal_stage(vin_of_t(ts), s1, 4)
        b2, r2 = ideal_stage(r1, s2, 2)
        b3, r3 = ideal_stage(r2, s2, 2)
        b4, r4 = ideal_stage(r3, s2, 2)
        b5 = [1 if r4 > th else 0 for th in fl]
        for name, word, tdec in (("t1", b1, ts), ("t2", b2, ts + 0.5 * T), ("t3", b3, ts + T),
                                 ("t4", b4, ts + 1.5 * T), ("t5", b5, ts + 2 * T)):
            if shift_t2 and name == "t2":
                tdec += 0.5 * T
            sel = (t >= tdec + 1e-9) & (t < tdec + T + 1e-9)
            for j, b in enumerate(word):
                bits[f"{name}_{j}"][sel] = b * VDD
    pds = np.zeros_like(t) if pd_release is None else np.where(t < pd_release, VDD, 0.0)
    cols = [("time", t), ("v(clk)", clk), ("v(pds)", pds), ("i(vdd)", np.full_like(t, -1e-3)),
            ("v(xtb.vrefp)", np.full_like(t, 1.3)), ("v(xtb.vrefn)", np.full_like(t, 0.5)),
            ("i(v.xtb.xrefp.vmp)", np.full_like(t, 50e-6)), ("i(v.xtb.xrefn.vmp)", np.full_like(t, -50e-6))]
    cols += [(f"v({n})", bits[n]) for n in post_top.BITS]
    if vdd_ramp is not None:
        cols.append(("v(vdd)", VDD * np.minimum(1.0, t / vdd_ramp)))
    if reset_release is not None:
        cols.append(("v(rstn)", np.where(t < reset_release, 0.0, VDD)))
    with path.open("w") as f:
        f.write(" ".join(c[0] for c in cols) + "\n")
        np.savetxt(f, np.column_stack([c[1] for c in cols]), fmt="%.6e")


def run_post(tmp_path: Path, bench: str):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, "-m", "armet.post_top", bench], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("note"):
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r.returncode, figs, r.stdout + r.stderr


def sine(n, m, dbfs=-0.5):
    a = VREF * 10 ** (dbfs / 20)
    fin = m / n * FS
    return lambda ts: a * np.sin(2 * np.pi * fin * ts + 0.4)


def test_ideal_pipeline_gives_ideal_sndr(tmp_path):
    synth_record(tmp_path / "top.dat", sine(32, 15), 52, pd_release=SINE_RELEASE)
    rc, figs, log = run_post(tmp_path, "top_sine")
    assert rc == 0, log
    ref = spectrum.measure(spectrum.ideal_codes(32, 15), 32, 15).sndr_db
    assert figs["sndr_db"] > 45 and abs(figs["sndr_db"] - ref) < 4, log
    # VDD 1 mA at 1.8 V plus 50 uA through 0.8 V of ladder: 1.84 mW
    assert figs["power_mw"] == pytest.approx(1.8 + 0.05 * 1.3 - 0.05 * 0.5, rel=1e-3)
    # ideal stages: the 32-sample fit itself leaves 3 codes one LSB off its ideal quantiser (0.306 LSB RMS),
    # the record's own floor for this figure
    assert figs["ideal_codes_differ"] == 3 and figs["ideal_rms_lsb"] == pytest.approx(0.306, abs=1e-3), log


def test_half_amplitude_is_seen(tmp_path):
    synth_record(tmp_path / "top.dat", sine(32, 15, dbfs=-6.52), 52, pd_release=SINE_RELEASE)
    rc, figs, log = run_post(tmp_path, "top_sine")
    assert rc == 0, log
    full = spectrum.measure(spectrum.ideal_codes(32, 15), 32, 15).sndr_db
    assert figs["sndr_db"] < full - 3


def test_word_captured_on_the_wrong_edge_breaks_the_record(tmp_path):
    """S2's word arriving half a period late (a swapped edge) must cost the record its SNDR."""
    synth_record(tmp_path / "top.dat", sine(32, 15), 52, pd_release=SINE_RELEASE, shift_t2=True)
    rc, figs, log = run_post(tmp_path, "top_sine")
    assert rc == 0, log
    assert figs["sndr_db"] < 35


def test_record_of_samples_not_valid_fails(tmp_path):
    """PD released late enough that the record's first sample is still inside the wake count."""
    late = (post_top.WARMUP - post_top.PD_PERIODS - wake_cycles() - 1) * T
    synth_record(tmp_path / "top.dat", sine(32, 15), 52, pd_release=SINE_RELEASE + late)
    rc, figs, log = run_post(tmp_path, "top_sine")
    assert rc != 0 and not figs
    assert "not VALID" in log


def wake_record(path: Path, good_from_cycle: int, periods: int = 40):
    """DC input of top_wake; samples of cycles before good_from_cycle (counted from the release) are wrong."""
    first_after = int(WAKE_RELEASE / T) + 1
    t_good = (first_after + good_from_cycle - 1 + 0.5) * T - 1e-12
    synth_record(path, lambda ts: 0.27 if ts >= t_good else -0.7, periods, pd_release=WAKE_RELEASE)


def edge_after_release_ns(j: int) -> float:
    """Time of the j-th rising edge after the release, from the release."""
    return ((int(WAKE_RELEASE / T) + j) * T - WAKE_RELEASE) * 1e9


def test_wake_on_ideal_stages(tmp_path):
    wake_record(tmp_path / "top.dat", 1)
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc == 0, log
    assert figs["code_err_lsb"] <= 1
    assert figs["valid_bad"] == 0
    assert figs["i_pd_ua"] == pytest.approx(1000, rel=1e-3)
    # VALID rises WAKE_CYCLES + 6 edges after the release, well after the ideal stages' DOUT
    w = wake_cycles()
    assert figs["valid_ns"] == pytest.approx(edge_after_release_ns(w + 6))
    assert figs["wake_ns"] == figs["valid_ns"]
    assert figs["first_good_cycle"] <= 2


def test_slow_wake_is_judged_by_dout(tmp_path):
    w = wake_cycles()
    good = w + 9
    wake_record(tmp_path / "top.dat", good)
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc == 0, log
    assert figs["first_good_cycle"] == good
    assert figs["wake_ns"] == pytest.approx(edge_after_release_ns(good + 4))
    assert figs["wake_ns"] > figs["valid_ns"]
    # the VALID samples of cycles w + 2 .. good - 1 are wrong
    assert figs["valid_bad"] == good - (w + 2)


def test_fast_wake_is_judged_by_valid(tmp_path):
    wake_record(tmp_path / "top.dat", 3)
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc == 0, log
    assert figs["first_good_cycle"] == 3
    assert figs["wake_ns"] == figs["valid_ns"] > edge_after_release_ns(3 + 4)
    assert figs["valid_bad"] == 0


def test_wake_from_power_up(tmp_path):
    """A supply ramp with PD low, then the system's reset: the wake counts from the reset's release."""
    first_after = int(WAKE_RELEASE / T) + 1
    t_good = (first_after + 3 - 1 + 0.5) * T - 1e-12
    synth_record(tmp_path / "top.dat", lambda ts: 0.27 if ts >= t_good else -0.7, 70,
                 vdd_ramp=WAKE_RELEASE / 2, reset_release=WAKE_RELEASE)
    rc, figs, log = run_post(tmp_path, "top_wake_pu")
    assert rc == 0, log
    assert "i_pd_ua" not in figs
    assert figs["first_good_cycle"] == 3
    assert figs["valid_ns"] == pytest.approx(edge_after_release_ns(wake_cycles() + 6), abs=0.3)
    assert figs["wake_ns"] == figs["valid_ns"]
    assert figs["valid_bad"] == 0
    assert figs["vref_err_mv"] == 0


def test_power_up_judged_against_the_settled_code(tmp_path):
    """A code that drifts by a few LSB after VALID: those samples are bad against the settled code."""
    first_after = int(WAKE_RELEASE / T) + 1
    t_flat = (first_after + 30) * T
    synth_record(tmp_path / "top.dat", lambda ts: 0.27 - 0.03 * max(0.0, 1 - ts / t_flat), 80,
                 vdd_ramp=WAKE_RELEASE / 2, reset_release=WAKE_RELEASE)
    rc, figs, log = run_post(tmp_path, "top_wake_pu")
    assert rc == 0, log
    assert figs["valid_bad"] > 0


@pytest.mark.parametrize("case", ["no_ramp", "pd_pulse", "no_reset", "drifting", "short"])
def test_broken_power_up_record_fails(tmp_path, case):
    path = tmp_path / "top.dat"
    ramp, reset = WAKE_RELEASE / 2, WAKE_RELEASE
    if case == "no_ramp":
        synth_record(path, lambda ts: 0.27, 70, reset_release=reset)
    elif case == "pd_pulse":
        synth_record(path, lambda ts: 0.27, 70, pd_release=WAKE_RELEASE, vdd_ramp=ramp, reset_release=reset)
    elif case == "no_reset":
        synth_record(path, lambda ts: 0.27, 70, vdd_ramp=ramp)
    elif case == "drifting":
        synth_record(path, lambda ts: 0.27 - 0.1 * ts / (70 * T), 70, vdd_ramp=ramp, reset_release=reset)
    else:
        synth_record(path, lambda ts: 0.27, 40, vdd_ramp=ramp, reset_release=reset)
    rc, figs, log = run_post(tmp_path, "top_wake_pu")
    assert rc != 0 and not figs, log


@pytest.mark.parametrize("case", ["no_release", "two_releases", "never_settles", "short"])
def test_broken_wake_record_fails(tmp_path, case):
    path = tmp_path / "top.dat"
    if case == "no_release":
        synth_record(path, lambda ts: 0.27, 40, pd_release=2e-6)
    elif case == "never_settles":
        synth_record(path, lambda ts: 0.27 + 0.3 * ((ts / T) % 3 - 1), 40, pd_release=WAKE_RELEASE)
    elif case == "short":
        synth_record(path, lambda ts: 0.27, 20, pd_release=WAKE_RELEASE)
    else:
        wake_record(path, 1)
        lines = path.read_text().splitlines()
        names = lines[0].split()
        col = names.index("v(pds)")
        rows = [r.split() for r in lines[1:]]
        for r in rows[len(rows) // 2:len(rows) // 2 + 40]:
            r[col] = f"{VDD:.6e}"
        path.write_text("\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n")
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc != 0 and not figs, log


@pytest.mark.parametrize("content", [None, "time v(clk)\n", "time v(clk)\n1 2\nx y\n"])
def test_missing_or_garbled_record_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "top.dat").write_text(content)
    rc, figs, log = run_post(tmp_path, "top_tt")
    assert rc != 0 and not figs


def test_vdd_must_be_given(tmp_path):
    synth_record(tmp_path / "top.dat", sine(32, 15), 52)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = subprocess.run([sys.executable, "-m", "armet.post_top", "top_sine"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
