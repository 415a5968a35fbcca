"""The real-number model against its equations: ideal codes, each gain and offset term with its sign,
redundancy, seeds, the wake-up, the two simulators, and bad parameter files."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from armet import model, spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"
BUDGET = CASES / "model_budget.params"
VREF = 0.8
LSB = 2 * VREF / 256
N, M = 4096, 2039


@pytest.fixture(scope="module", autouse=True)
def binary():
    return model.build()


@pytest.fixture(scope="module")
def record():
    return model.sine(N, M)


def ideal(params=None, **changes):
    p = model.read_params(params or IDEAL)
    p.update(changes)
    return p


def quantiser(v):
    return np.clip(np.floor(np.asarray(v) / LSB + 128), 0, 255).astype(int)


def wake_cycles() -> int:
    text = (ROOT / "rtl" / "armet_dec.sv").read_text()
    return int(re.search(r"parameter int WAKE_CYCLES = (\d+)", text).group(1))


# ---------------------------------------------------------------- the equations, without mismatch

def stage_gain(p, i, sign=1.0):
    a = 10 ** (p[f"s{i}_ota_gain_db"] / 20)
    b = p[f"s{i}_beta"]
    settled = 1 - sign * math.exp(-2 * math.pi * p[f"s{i}_gbw_hz"] * b * p[f"s{i}_settle_s"])
    return (1 - sign / (a * b)) * settled * (1 + sign * p[f"s{i}_gain_other"])


def reference_codes(p, v, sign=1.0):
    """Codes of the interface's residue equations with nominal capacitors (sign -1 turns every term's sign
    over); the closest approach of a comparator input to its threshold comes back too, so that exact ties
    can be told apart."""
    vref = p["vref_v"]
    thresholds = {1: [(2 * j - 5) * vref / 8 for j in range(6)], 2: [-vref / 4, vref / 4],
                  5: [(j - 3) * vref / 4 for j in range(7)]}
    thresholds[3] = thresholds[4] = thresholds[2]
    closest = np.full(len(v), np.inf)

    def count(i, x):
        nonlocal closest
        off = sign * p["flash_cmp_offset_v" if i == 5 else f"s{i}_cmp_offset_v"]
        n = np.zeros(len(x), dtype=int)
        for th in thresholds[i]:
            n += (x + off > th)
            closest = np.minimum(closest, np.abs(x + off - th))
        return n

    x = np.asarray(v, dtype=float)
    n1 = count(1, x)
    x = (4 * x - (n1 - 3) * vref * (1 + sign * p["s1_dac_error"])) * stage_gain(p, 1, sign) + sign * p["s1_offset_v"]
    code = 32 * n1
    for i, weight in ((2, 16), (3, 8), (4, 4)):
        n = count(i, x)
        x = ((2 * x - (n - 1) * vref * (1 + sign * p[f"s{i}_dac_error"])) * stage_gain(p, i, sign)
             + sign * p[f"s{i}_offset_v"])
        code = code + weight * n
    return code + count(5, x), closest


# ---------------------------------------------------------------- ideal converter

def test_ideal_codes_are_the_ideal_quantiser(record):
    codes = model.run(IDEAL, record, seed=1)
    assert np.array_equal(codes, quantiser(record))
    f = spectrum.measure(codes, N, M)
    assert f.sndr_db == pytest.approx(spectrum.measure(spectrum.ideal_codes(N, M), N, M).sndr_db, abs=1e-9)
    assert f.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)


def test_ideal_ramp_hits_every_code_and_clips():
    # a third of an LSB off the code edges, past both ends of the range
    v = (np.arange(-130, 130) + 0.37) * LSB
    codes = model.run(IDEAL, v, seed=1)
    assert np.array_equal(codes, quantiser(v))
    assert set(range(256)) <= set(codes.tolist())
    assert codes[0] == 0 and codes[-1] == 255


# ---------------------------------------------------------------- gain and offset terms

GAIN_CASES = {
    "s1_finite_gain": {"s1_ota_gain_db": 40.0},
    "s2_finite_gain": {"s2_ota_gain_db": 30.0},
    "s1_settling": {"s1_gbw_hz": 140e6},                 # 2 pi GBW beta t = 3.5: 3 % short
    "s3_settling": {"s3_gbw_hz": 60e6},
    "s1_gain_other_up": {"s1_gain_other": 0.02},
    "s1_gain_other_down": {"s1_gain_other": -0.02},
    "s4_gain_other": {"s4_gain_other": -0.06},
    "s1_dac_error": {"s1_dac_error": 0.01},
    "s3_dac_error": {"s3_dac_error": -0.02},
    "s1_offset": {"s1_offset_v": 0.05},
    "s2_offset": {"s2_offset_v": -0.07},
    "s4_offset": {"s4_offset_v": 0.09},
    "flash_offset": {"flash_cmp_offset_v": -0.06},
    "everything": {"s1_ota_gain_db": 50.0, "s2_gbw_hz": 100e6, "s3_gain_other": 0.03, "s1_offset_v": -0.02,
                   "s4_offset_v": 0.03, "s2_cmp_offset_v": 0.05, "flash_cmp_offset_v": 0.02},
}


@pytest.mark.parametrize("case", list(GAIN_CASES))
def test_gain_and_offset_terms_follow_the_equation(case, record):
    p = ideal(**GAIN_CASES[case])
    codes = model.run(p, record, seed=1)
    expect, closest = reference_codes(p, record)
    assert closest.min() > 1e-9, "a sample sits on a threshold: pick another record"
    assert np.array_equal(codes, expect)
    # the term shows, and its sign matters
    assert np.count_nonzero(codes != quantiser(record)) > 20
    other, _ = reference_codes(p, record, sign=-1.0)
    assert np.count_nonzero(codes != other) > 20


@pytest.mark.parametrize("stage, gain_before", [(1, 4), (2, 8), (3, 16), (4, 32)])
@pytest.mark.parametrize("sign", [1, -1])
def test_residue_offset_is_divided_by_the_gain_in_front(stage, gain_before, sign, record):
    offset = sign * 0.1
    codes = model.run(ideal(**{f"s{stage}_offset_v": offset}), record, seed=1)
    assert np.array_equal(codes, quantiser(record + offset / gain_before))


def test_gain_error_on_a_dc_input():
    # v = 0.099 V stays in S1's middle segment: code 128 + floor((1 + g) v / LSB); 15.84 LSB -> 16.16 and 15.52
    v = np.full(8, 0.099)
    assert np.all(model.run(ideal(s1_gain_other=0.02), v) == 128 + 16)
    assert np.all(model.run(ideal(s1_gain_other=-0.02), v) == 128 + 15)
    assert np.all(model.run(IDEAL, v) == 128 + 15)


# ---------------------------------------------------------------- comparators and redundancy

@pytest.mark.parametrize("sign", [1, -1])
def test_comparator_offsets_within_redundancy_leave_the_codes(sign, record):
    p = ideal(s1_cmp_offset_v=sign * 0.095, s2_cmp_offset_v=sign * 0.19, s3_cmp_offset_v=-sign * 0.19,
              s4_cmp_offset_v=sign * 0.19)
    assert np.array_equal(model.run(p, record, seed=1), quantiser(record))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_comparator_offsets_within_redundancy_leave_the_codes(seed, record):
    # 5 sigma inside the 100 mV and 200 mV that the stages' redundancy absorbs
    p = ideal(s1_cmp_sigma_v=0.02, s2_cmp_sigma_v=0.04, s3_cmp_sigma_v=0.04, s4_cmp_sigma_v=0.04)
    assert np.array_equal(model.run(p, record, seed=seed), quantiser(record))


def test_comparator_offset_beyond_redundancy_moves_codes(record):
    codes = model.run(ideal(s1_cmp_offset_v=0.15), record, seed=1)
    assert np.count_nonzero(codes != quantiser(record)) > 100


@pytest.mark.parametrize("offset", [0.1, -0.1, 0.05])
def test_flash_offset_moves_codes(offset, record):
    # the flash sits behind a gain of 32: its offset moves the input by offset / 32
    codes = model.run(ideal(flash_cmp_offset_v=offset), record, seed=1)
    assert np.array_equal(codes, quantiser(record + offset / 32))
    assert np.count_nonzero(codes != quantiser(record)) > N // 10


def test_random_flash_offset_moves_codes(record):
    codes = model.run(ideal(flash_cmp_sigma_v=0.02), record, seed=1)
    assert np.count_nonzero(codes != quantiser(record)) > 20


# ---------------------------------------------------------------- seeds and noise

def test_one_seed_repeats_and_two_seeds_differ(record):
    a = model.run(BUDGET, record, seed=5)
    b = model.run(BUDGET, record, seed=5)
    c = model.run(BUDGET, record, seed=6)
    assert np.array_equal(a, b)
    assert np.count_nonzero(a != c) > 20


def test_noise_alone_differs_by_seed_and_scales(record):
    quiet = model.run(ideal(noise_in_vrms=100e-6), record, seed=1)
    loud = model.run(ideal(noise_in_vrms=2e-3), record, seed=1)
    other = model.run(ideal(noise_in_vrms=2e-3), record, seed=2)
    assert np.count_nonzero(loud != other) > 100
    # 2 mV of noise on 1.8 mV of quantisation noise: about 3.1 dB lower SNDR
    s_ideal = spectrum.measure(quantiser(record), N, M).sndr_db
    s_loud = spectrum.measure(loud, N, M).sndr_db
    assert s_ideal - s_loud == pytest.approx(10 * math.log10(1 + (2e-3 / (LSB / math.sqrt(12))) ** 2), abs=0.6)
    assert s_ideal - spectrum.measure(quiet, N, M).sndr_db < 0.3


def test_capacitor_mismatch_is_drawn_per_seed(record):
    p = ideal(s1_cap_sigma=0.01)
    a = model.run(p, record, seed=1)
    b = model.run(p, record, seed=2)
    assert np.count_nonzero(a != quantiser(record)) > 20
    assert np.count_nonzero(a != b) > 20


def test_icarus_and_verilator_agree_on_a_seed(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed to compare the two simulators"
    hd = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    vvp = tmp_path / "top.vvp"
    subprocess.run([iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "armet_model_top", "-o", str(vvp),
                    str(hd / "primitives.v"), str(hd / "sky130_fd_sc_hd.v"), str(ROOT / "rtl/armet_dec.sv"),
                    str(ROOT / "model/armet_model.sv"), str(ROOT / "model/armet_model_top.sv")],
                   check=True, capture_output=True)
    v = model.sine(100, 49)
    np.savetxt(tmp_path / "vin.txt", v, fmt="%.17g")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={BUDGET}", "+seed=7", f"+vin={tmp_path / 'vin.txt'}",
                           f"+out={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    icarus = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    assert np.array_equal(icarus, model.run(BUDGET, v, seed=7))
    assert not np.array_equal(icarus, model.run(BUDGET, v, seed=8))


# ---------------------------------------------------------------- wake-up

@pytest.mark.parametrize("extra", [0, 1, 3])
def test_samples_before_the_good_cycle_are_broken(extra):
    # VALID's first sample is from cycle WAKE_CYCLES + 2; a later wake_good_cycle breaks the ones before it
    first = wake_cycles() + 2
    v = np.full(8, 0.27)
    codes = model.run(ideal(wake_good_cycle=first + extra), v)
    broken = codes != quantiser(v)
    assert np.count_nonzero(broken) == extra
    assert np.all(broken[:extra])


# ---------------------------------------------------------------- long records

def test_long_record_gives_each_seed_its_own_figures(record):
    figs = model.long_record(BUDGET, [3, 1, 2])
    assert [f.seed for f in figs] == [3, 1, 2]
    for f in figs:
        own = spectrum.measure(model.run(BUDGET, record, seed=f.seed), N, M)
        assert (f.sndr_db, f.sfdr_db) == (own.sndr_db, own.sfdr_db)
    assert len({round(f.sndr_db, 9) for f in figs}) == 3
    with pytest.raises(model.ModelError):
        model.long_record(BUDGET, [])


# ---------------------------------------------------------------- parameter files and failures

def test_params_round_trip(tmp_path):
    p = model.read_params(BUDGET)
    assert p["s1_gbw_hz"] == 350e6 and p["noise_in_vrms"] == 330e-6 and p["wake_good_cycle"] == 11
    path = model.write_params(p, tmp_path / "copy.params")
    assert model.read_params(path) == p


@pytest.mark.parametrize("path", [CASES / "model_garbled.params", CASES / "model_missing.params",
                                  CASES / "no_such.params"])
def test_bad_params_file_fails_in_python_and_in_the_model(path):
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.run(path, np.zeros(4))


@pytest.mark.parametrize("edit", [
    ("s1_beta             0.222", "s1_beta             0.222 0.3"),      # three words
    ("s1_beta             0.222", "s1_beta"),                            # no value
    ("s1_beta             0.222", "s1_beta             nan"),
    ("s1_beta             0.222", "s1_beta             1e999"),
    ("s1_beta             0.222", "s1_beta             1.5"),            # beyond (0, 1]
    ("s1_beta             0.222", "s1_beta             0.222\ns1_beta 0.3"),   # twice
    ("s1_beta             0.222", "s1_beta             0.222\ns5_beta 0.3"),   # unknown name
    ("wake_good_cycle     0", "wake_good_cycle     2.5"),
])
def test_garbled_lines_fail(edit, tmp_path):
    old, new = edit
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(old, new))
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="armet_model"):
        model.run(path, np.zeros(4))


def test_missing_name_in_a_mapping_fails():
    p = model.read_params(IDEAL)
    del p["s2_offset_v"]
    with pytest.raises(model.ModelError, match="s2_offset_v"):
        model.run(p, np.zeros(4))


def test_missing_binary_and_short_output_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "absent")
    with pytest.raises(model.ModelError, match="not built"):
        model.run(IDEAL, np.zeros(4))
    short = tmp_path / "short"
    short.write_text("#!/bin/sh\nfor a; do case $a in +out=*) echo 128 > ${a#+out=};; esac; done\n")
    short.chmod(0o755)
    monkeypatch.setattr(model, "BINARY", short)
    with pytest.raises(model.ModelError, match="1 codes for 4 samples"):
        model.run(IDEAL, np.zeros(4))
    failing = tmp_path / "failing"
    failing.write_text("#!/bin/sh\nexit 3\n")
    failing.chmod(0o755)
    monkeypatch.setattr(model, "BINARY", failing)
    with pytest.raises(model.ModelError, match="failed"):
        model.run(IDEAL, np.zeros(4))


def test_bad_records_and_seeds_fail():
    with pytest.raises(model.ModelError):
        model.run(IDEAL, [])
    with pytest.raises(model.ModelError):
        model.run(IDEAL, [0.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.run(IDEAL, np.zeros(4), seed=-1)
