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

from armet import model, plot_model, spectrum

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

def stage_gain(p, i, sign=1.0, late=0.0):
    a = 10 ** (p[f"s{i}_ota_gain_db"] / 20)
    b = p[f"s{i}_beta"]
    settled = 1 - sign * math.exp(-2 * math.pi * p[f"s{i}_gbw_hz"] * b * (p[f"s{i}_settle_s"] + late))
    return (1 - sign / (a * b)) * settled * (1 + sign * p[f"s{i}_gain_other"])


def reference_codes(p, v, sign=1.0, v_cmp=None):
    """Codes of the interface's residue equations with nominal capacitors (sign -1 turns every term's sign
    over); S1's comparators read v_cmp (v without it), and each later stage's comparators the stage before
    it settled for their own delay longer. The closest approach of a comparator input to its threshold
    comes back too, so that exact ties can be told apart."""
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

    def delay(i):
        return p["flash_cmp_delay_s" if i == 5 else f"s{i}_cmp_delay_s"]

    x = np.asarray(v, dtype=float)
    n1 = count(1, x if v_cmp is None else np.asarray(v_cmp, dtype=float))
    ideal = 4 * x - (n1 - 3) * vref * (1 + sign * p["s1_dac_error"])
    x = ideal * stage_gain(p, 1, sign) + sign * p["s1_offset_v"]
    read = ideal * stage_gain(p, 1, sign, delay(2)) + sign * p["s1_offset_v"]
    code = 32 * n1
    for i, weight in ((2, 16), (3, 8), (4, 4)):
        n = count(i, read)
        ideal = 2 * x - (n - 1) * vref * (1 + sign * p[f"s{i}_dac_error"])
        x = ideal * stage_gain(p, i, sign) + sign * p[f"s{i}_offset_v"]
        read = ideal * stage_gain(p, i, sign, delay(i + 1)) + sign * p[f"s{i}_offset_v"]
        code = code + weight * n
    return code + count(5, read), closest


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


# ---------------------------------------------------------------- timing of the sub-ADCs

def test_zero_delay_and_infinite_bandwidth_give_the_untimed_codes():
    """model_budget.params has no timing terms: its codes on the long record equal those that the model
    gave before it had them (tests/cases/model_budget_codes.txt)."""
    stored = {}
    for line in (CASES / "model_budget_codes.txt").read_text().splitlines():
        if line.startswith("seed "):
            words = line.split()
            stored[int(words[1])] = np.array([int(w) for w in words[2:]])
    assert sorted(stored) == [1, 7] and all(len(c) == N for c in stored.values())
    vin, vin_cmp = model.sine_inputs(BUDGET, N, M)
    assert np.array_equal(vin, vin_cmp)
    assert np.max(np.abs(vin - model.sine(N, M))) < 1e-9
    for seed, codes in stored.items():
        assert np.array_equal(model.run(BUDGET, vin, seed=seed, vin_cmp=vin_cmp), codes)


def test_tracking_is_a_one_pole_lag_of_a_sine():
    """A one-pole track holds A / sqrt(1 + (w tau)^2) sin(w t + phi - atan(w tau)) of A sin(w t + phi)."""
    f, tau, a, phi = 9.956e6, 0.4e-9, 0.755, 0.3
    w = 2 * math.pi * f
    t = np.linspace(0, 1e-6, 257)
    got = model.tracked(lambda x: a * np.sin(w * x + phi), t, tau)
    expect = a / math.hypot(1, w * tau) * np.sin(w * t + phi - math.atan(w * tau))
    assert np.max(np.abs(got - expect)) < 1e-9
    # a ramp lags by tau exactly
    ramp = model.tracked(lambda x: 2e7 * x, t, tau)
    assert np.max(np.abs(ramp - 2e7 * (t - tau))) < 1e-9
    assert np.array_equal(model.tracked(np.sin, t, 0.0), np.sin(t))


def test_s1_inputs_hold_the_delays():
    p = ideal(s1_track_tau_s=0.4e-9, s1_cmp_delay_s=0.5e-9)
    wave = lambda x: 3e7 * np.asarray(x)              # 30 mV/ns
    t = np.array([0.0, 50e-9, 100e-9])
    vin, vin_cmp = model.inputs(p, wave, t)
    assert vin == pytest.approx(3e7 * (t - 0.4e-9), abs=1e-12)
    assert vin_cmp == pytest.approx(3e7 * (t + 0.5e-9), abs=1e-12)


def skewed(delay_s, m=M, **changes):
    p = ideal(s1_cmp_delay_s=delay_s, **changes)
    vin, vin_cmp = model.sine_inputs(p, N, m)
    return p, vin, vin_cmp, model.run(p, vin, seed=1, vin_cmp=vin_cmp)


def test_s1_skew_within_redundancy_leaves_the_codes():
    """At 9.956 MHz and -0.5 dBFS the input moves 46.8 mV/ns at S1's +-0.1 V thresholds: 2.0 ns reads it
    94 mV away, inside the 100 mV that S1's redundancy takes."""
    p, vin, vin_cmp, codes = skewed(2.0e-9)
    assert np.array_equal(codes, quantiser(vin))
    assert np.max(np.abs(vin_cmp - vin)) > 0.09


def test_s1_skew_beyond_redundancy_loses_sndr_as_the_formula_says():
    """2.4 ns reads the input 112 mV away at +-0.1 V, past the redundancy and the 6 mV that the back end's
    last code spans beyond it, so codes go; 2.6 ns (122 mV) costs over 3 dB. At 2.04 MHz (9.6 mV/ns) the
    same 2.6 ns stays inside the redundancy."""
    p, vin, vin_cmp, codes = skewed(2.4e-9)
    expect, closest = reference_codes(p, vin, v_cmp=vin_cmp)
    assert closest.min() > 1e-9
    assert np.array_equal(codes, expect)
    assert np.count_nonzero(codes != quantiser(vin)) > 10
    ideal_sndr = spectrum.measure(quantiser(vin), N, M).sndr_db
    p, vin, vin_cmp, codes = skewed(2.6e-9)
    assert spectrum.measure(codes, N, M).sndr_db < ideal_sndr - 3
    p, vin, vin_cmp, codes = skewed(2.6e-9, m=417)
    assert np.array_equal(codes, quantiser(vin))


def test_tracking_delay_adds_to_the_skew():
    """1.2 ns of tracking and 1.2 ns of comparator delay read the input 2.4 ns apart: past the redundancy,
    where either alone stays inside it."""
    lost = []
    for tau, delay in ((1.2e-9, 0.0), (0.0, 1.2e-9), (1.2e-9, 1.2e-9)):
        p = ideal(s1_track_tau_s=tau, s1_cmp_delay_s=delay)
        vin, vin_cmp = model.sine_inputs(p, N, M)
        codes = model.run(p, vin, seed=1, vin_cmp=vin_cmp)
        lost.append(np.count_nonzero(codes != quantiser(vin)))
    assert lost[0] == 0 and lost[1] == 0 and lost[2] > 20


@pytest.mark.parametrize("stage", [2, 3, 4, 5])
def test_later_comparators_read_the_stage_before_settled_longer(stage, record):
    """A slow stage before them: the comparators read its output settled for their own delay longer,
    as the equations say, and the codes move with the delay."""
    before = stage - 1
    name = "flash_cmp_delay_s" if stage == 5 else f"s{stage}_cmp_delay_s"
    slow = {f"s{before}_gbw_hz": 20e6}
    p0 = ideal(**slow)
    p = ideal(**slow, **{name: 10e-9})
    codes = model.run(p, record, seed=1)
    expect, closest = reference_codes(p, record)
    assert closest.min() > 1e-9
    assert np.array_equal(codes, expect)
    if stage == 5:
        # no redundancy behind the flash: reading a more settled S4 moves codes
        assert np.count_nonzero(codes != model.run(p0, record, seed=1)) > 20
    else:
        # decisions move, and the redundancy behind them takes it
        assert np.array_equal(reference_codes(p0, record)[0], model.run(p0, record, seed=1))


# ---------------------------------------------------------------- the model against input frequency


def test_frequency_sweep_follows_the_skew(tmp_path):
    """The ideal converter is flat at the ideal quantiser's SNDR; with S1's comparators 2.6 ns late it
    keeps that at 2 MHz and loses over 3 dB at 9.956 MHz."""
    ideal = model.read_params(CASES / "model_ideal.params")
    late = {**ideal, "s1_cmp_delay_s": 2.6e-9}
    data = plot_model.frequency_sweep({"ideal": ideal, "late": late}, [2, 1], tmp_path, cycles=[409, 2039])
    assert data["f_mhz"] == pytest.approx([1.997, 9.956], abs=1e-3)
    flat = data["corners"]["ideal"]["sndr"]
    assert flat.shape == (2, 2) and np.ptp(flat) < 0.2 and flat.min() > 49.0
    skew = data["corners"]["late"]["sndr"]
    assert skew[0].min() == pytest.approx(flat[0].min(), abs=1e-9)
    assert skew[1].max() < flat[1].min() - 3
    assert plot_model.main(["frequency", str(tmp_path / "f.png"), f"ideal={CASES / 'model_ideal.params'}",
                            "--seeds", "1"]) == 0
    assert (tmp_path / "f.png").stat().st_size > 1000


def test_untimed_converter_has_no_timing_terms(tmp_path):
    p = {**model.read_params(CASES / "model_ideal.params"), "s1_cmp_delay_s": 2.6e-9, "s1_track_tau_s": 0.4e-9,
         "flash_cmp_delay_s": 0.3e-9}
    flat = plot_model.untimed(p)
    timing = {k for k in p if k.endswith("_cmp_delay_s")} | {"s1_track_tau_s"}
    assert len(timing) == 6 and all(flat[k] == 0 for k in timing)
    assert all(flat[k] == p[k] for k in p if k not in timing) and flat.keys() == p.keys()
    assert plot_model.main(["frequency", str(tmp_path / "f.png"), f"ideal={CASES / 'model_ideal.params'}",
                            "--seeds", "1", "--untimed"]) == 0


def test_frequency_plot_rejects_bad_corner_arguments(tmp_path):
    assert plot_model.main(["frequency", str(tmp_path / "f.png"), "tt"]) == 1
    assert plot_model.main(["frequency", str(tmp_path / "f.png"), f"tt={tmp_path / 'none.params'}"]) == 1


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
    late = model.sine(100, 49, phase=0.32)
    np.savetxt(tmp_path / "vin.txt", np.column_stack([v, late]), fmt="%.17g")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={BUDGET}", "+seed=7", f"+vin={tmp_path / 'vin.txt'}",
                           f"+out={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    icarus = np.loadtxt(tmp_path / "codes.txt", dtype=int)
    assert np.array_equal(icarus, model.run(BUDGET, v, seed=7, vin_cmp=late))
    assert not np.array_equal(icarus, model.run(BUDGET, v, seed=8, vin_cmp=late))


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
    ("s2_cmp_delay_s      0", "s2_cmp_delay_s      -1e-10"),
    ("flash_cmp_delay_s   0", "flash_cmp_delay_s   13e-9"),      # past a quarter period
    ("s1_track_tau_s      0", "s1_track_tau_s      -1e-12"),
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


def test_harness_needs_two_values_a_line(tmp_path):
    for text in ("0.1\n", "0.1 0.1 0.1\n", "0.1 x\n"):
        (tmp_path / "vin.txt").write_text(text)
        done = subprocess.run([str(model.BINARY), f"+params={IDEAL}", f"+vin={tmp_path / 'vin.txt'}",
                               f"+out={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
        assert done.returncode != 0 and "not two values" in done.stdout + done.stderr
    with pytest.raises(model.ModelError, match="vin_cmp"):
        model.run(IDEAL, np.zeros(4), vin_cmp=np.zeros(3))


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
