"""Budget checks: the four properties the specification names, on armet/budget.py's equations."""
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from armet import budget

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def inp():
    return budget.load_inputs(budget.DEFAULT_INPUTS)


def test_ideal_converter_gives_6_02n_plus_1_76(inp):
    n = inp["converter"]["bits"]
    got = budget.sndr_db(inp["converter"]["vfs_vpp"], n, p_dstr=0.0, p_noise=0.0)
    assert got == pytest.approx(6.02 * n + 1.76, abs=0.01)
    # zero mismatch and zero gain error: the distortion sum is zero too
    m = inp["stages"]["m"]
    zeros = [0.0] * len(m)
    assert budget.distortion_power(1.6, m, zeros, zeros) == 0.0
    assert budget.sfdr_db(n, inp["converter"]["c_quant_db"], m, zeros, zeros) == 9 * n - inp["converter"]["c_quant_db"]


def test_doubling_every_capacitor_halves_noise_power(inp):
    m = inp["stages"]["m"]
    cf = [50e-15, 25e-15, 12.5e-15, 12.5e-15]
    cl = [230e-15, 115e-15, 95e-15, 70e-15]
    p1 = sum(budget.noise_power(85, m, cf, cl, 2.0, 1.0))
    p2 = sum(budget.noise_power(85, m, [2 * c for c in cf], [2 * c for c in cl], 2.0, 1.0))
    assert p2 == pytest.approx(p1 / 2, rel=1e-12)
    # a factor of 2 in the wrong direction would fail this
    assert not math.isclose(p2, 2 * p1, rel_tol=0.1)


def test_quadrupled_mismatch_variance_costs_6_db_sfdr(inp):
    m = inp["stages"]["m"]
    sc = [1e-3, 1.4e-3, 2e-3, 2e-3]
    sg = [0.0] * 4
    # c = 40 keeps the quantisation bound out of the way
    base = budget.sfdr_db(8, -40, m, sc, sg)
    quad = budget.sfdr_db(8, -40, m, [2 * s for s in sc], sg)   # variance x4
    assert base - quad == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert base - quad == pytest.approx(6.02, abs=0.01)


def test_missing_input_fails_clearly():
    with pytest.raises(budget.BudgetError, match="vfs_vpp is missing"):
        budget.load_inputs("tests/cases/budget_missing.toml")


def test_garbled_input_fails_clearly():
    with pytest.raises(budget.BudgetError, match="bits is not a number"):
        budget.load_inputs("tests/cases/budget_garbled.toml")


def test_absent_file_and_bad_toml_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.load_inputs(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[converter\nbits = 8\n")
    with pytest.raises(budget.BudgetError, match="not valid TOML"):
        budget.load_inputs(bad)


def test_picked_capacitors_are_the_netlists(inp):
    """The netlists cite these half units (fF per side): S1 50, S2 25, S3 and S4 12.5."""
    b = budget.pick(inp)
    assert [s.half_ff for s in b.stages] == [50.0, 25.0, 12.5, 12.5]
    assert b.noise_total_uv <= inp["converter"]["noise_target_uv"]
    # R6: each later stage carries its own residue line, smaller than S1's
    assert all(s.residue_err_lsb < b.stages[0].residue_err_lsb for s in b.stages[1:])


def test_sign_choice_is_conservative(inp):
    b = budget.pick(inp)
    assert b.sfdr_db <= b.sfdr_minus_db


def test_comparator_offset_limit(inp):
    """Without skew the flash (100 mV) and S1 (100 mV) bind once 2.05 x 20 mV of common-mode error is taken off."""
    still = {**inp, "timing": {**inp["timing"], "track_delay_ps": 0, "aperture_ps": 0,
                               "strobe_after_off_ps": [0] * 5}}
    b = budget.pick(still)
    assert [a.redundancy_mv - a.cm_mv for a in b.allowances] == pytest.approx([59.0, 159.0, 159.0, 159.0, 59.0])
    assert b.cmp_offset_mv == pytest.approx(100 - 2.05 * 20)
    # a stage with less redundancy than the flash's tolerance becomes the limit
    tight = {**still, "comparator": {**still["comparator"], "redundancy_mv": [100, 200, 50, 200]}}
    assert budget.pick(tight).cmp_offset_mv == pytest.approx(50 - 41)
    # without common-mode error the whole tolerance is left
    clean = {**still, "comparator": {**still["comparator"], "cm_error_mv": 0}}
    assert budget.pick(clean).cmp_offset_mv == pytest.approx(100)


# ---------------------------------------------------------------- the sub-ADCs' skew

PEAK = 0.8 * 10 ** (-0.5 / 20)
F_IN = 2039 / 4096 * 20e6


def test_sine_slope_known_answers():
    # 46.8 mV/ns at 0.1 V, 35.4 mV/ns at 0.5 V, the peak slope 2 pi f A at zero
    assert budget.sine_slope(PEAK, F_IN, 0.0) * 1e-6 == pytest.approx(2 * math.pi * F_IN * PEAK * 1e-6)
    assert budget.sine_slope(PEAK, F_IN, 0.1) * 1e-6 == pytest.approx(46.83, abs=0.01)
    assert budget.sine_slope(PEAK, F_IN, 0.5) * 1e-6 == pytest.approx(35.41, abs=0.01)
    assert budget.sine_slope(PEAK, F_IN, -0.5) == budget.sine_slope(PEAK, F_IN, 0.5)


def test_settling_slope_known_answer():
    # tau = 1 ns (beta GBW = 1 / 2 pi GHz): 0.8 V after one tau leaves 0.8 e^-1 V/ns
    slope = budget.settling_slope(0.8, 0.5, 1e9 / math.pi, 1e-9)
    assert slope * 1e-9 == pytest.approx(0.8 * math.exp(-1), rel=1e-12)
    assert budget.settling_slope(0.8, 0.5, 1e9 / math.pi, 2e-9) == pytest.approx(slope / math.e, rel=1e-12)


def timing(inp, **changes):
    return {**inp, "timing": {**inp["timing"], **changes}}


def test_s1_skew_is_tracking_strobe_and_aperture_at_the_worst_threshold(inp):
    case = timing(inp, track_delay_ps=400.0, strobe_after_off_ps=[300.0, 1.0, 2.0, 3.0, 4.0], aperture_ps=100.0)
    s1 = budget.pick(case).allowances[0]
    assert s1.skew_ps == pytest.approx(800.0)
    assert s1.slope_mv_ns == pytest.approx(46.83, abs=0.01)
    assert s1.skew_mv == pytest.approx(46.83 * 0.8, abs=0.01)
    # the worst threshold in either order
    for order in ([0.5, 0.1], [0.1, 0.5]):
        assert budget.pick(timing(case, s1_thresholds_v=order)).allowances[0].skew_mv == pytest.approx(s1.skew_mv)
    assert budget.pick(timing(case, s1_thresholds_v=[0.5])).allowances[0].slope_mv_ns == pytest.approx(35.41, abs=0.01)


def test_later_stages_read_the_previous_stage_settling(inp):
    b = budget.pick(inp)
    t_lin = (0.5 / 20e6 - 2e-9) * (1 - 0.15)
    for i in (1, 2, 3, 4):
        before = b.stages[i - 1]
        expect = budget.settling_slope(0.8, before.beta, inp["ota"]["gbw_mhz"][i - 1] * 1e6, t_lin) * 1e-6
        assert b.allowances[i].slope_mv_ns == pytest.approx(expect, rel=1e-12)
        # the tracking delay is S1's alone; the others: their own strobe and the aperture
        assert b.allowances[i].skew_ps == pytest.approx(inp["timing"]["strobe_after_off_ps"][i]
                                                        + inp["timing"]["aperture_ps"])
    assert b.allowances[4].name == "flash" and b.allowances[4].redundancy_mv == 100


def test_allowance_terms_overflow_known_answer(inp):
    """S1 with 59 mV of offset, 2.05 x 10 mV of common mode and 0.6 ns at 46.83 mV/ns: 100 - 59 - 20.5 - 28.10
    leaves -7.60 mV; half the skew fits with 6.45 mV to spare."""
    case = {**timing(inp, track_delay_ps=0.0, strobe_after_off_ps=[500.0, 0.0, 0.0, 0.0, 0.0], aperture_ps=100.0),
            "comparator": {**inp["comparator"], "cm_error_mv": 10}}
    s1 = budget.pick(case).allowances[0]
    assert s1.margin_mv == pytest.approx(100 - 59 - 20.5 - 46.83 * 0.6, abs=0.01)
    assert budget.shortfalls(budget.pick(case).allowances) == [("S1", pytest.approx(7.60, abs=0.01))]
    half = timing(case, strobe_after_off_ps=[200.0, 0.0, 0.0, 0.0, 0.0])
    assert budget.pick(half).allowances[0].margin_mv == pytest.approx(6.45, abs=0.01)
    assert budget.shortfalls(budget.pick(half).allowances) == []
    # the flash has no redundancy beyond its half step: 59 + 41 mV already fill it
    flash = budget.pick(timing(inp, aperture_ps=0.0, strobe_after_off_ps=[0.0] * 5)).allowances[4]
    assert flash.margin_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: S1's offset, common-mode share and skew overflow its 100 mV "
                                      "by about 38 mV, and the flash's by the skew alone (doc/design-notes.md, Model)")
def test_allowances_add_up_within_the_redundancy(inp):
    b = budget.pick(inp)
    assert budget.shortfalls(b.allowances) == []


def test_report_names_the_shortfall(inp):
    text = budget.report(budget.pick(inp), inp)
    assert "margin_mV" in text and "cmp_shortfall: S1" in text


# ---------------------------------------------------------------- the command on bad inputs

BAD = tomllib.loads((ROOT / "tests" / "cases" / "budget_bad_inputs.toml").read_text())["case"]


@pytest.mark.parametrize("case", BAD, ids=[case["new"].split("#")[0].strip() for case in BAD])
def test_command_rejects_bad_inputs_in_one_line(case, tmp_path):
    old, new, message = case["old"], case["new"], case["error"]
    text = budget.DEFAULT_INPUTS.read_text()
    assert old in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new, 1))
    done = subprocess.run([sys.executable, "-m", "armet.budget", str(path)], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "Traceback" not in done.stderr
    assert done.stderr.startswith("budget: error: ") and message in done.stderr


def test_command_accepts_the_inputs_and_a_whole_float(tmp_path):
    done = subprocess.run([sys.executable, "-m", "armet.budget"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and "margin_mV" in done.stdout
    path = tmp_path / "float.toml"
    path.write_text(budget.DEFAULT_INPUTS.read_text().replace("bits = 8 ", "bits = 8.0 ", 1))
    assert budget.load_inputs(path)["converter"]["bits"] == 8
