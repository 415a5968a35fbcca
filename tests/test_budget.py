"""Budget checks: the four properties the specification names, on armet/budget.py's equations."""
import math

import pytest

from armet import budget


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
    """The flash (100 mV) and S1 (100 mV) bind once 2.05 x 20 mV of common-mode error is taken off."""
    limit, allowance = budget.comparator_offset(inp)
    assert limit == pytest.approx(100 - 2.05 * 20)
    assert allowance == pytest.approx([59.0, 159.0, 159.0, 159.0, 59.0])
    assert budget.pick(inp).cmp_offset_mv == limit
    # a stage with less redundancy than the flash's tolerance becomes the limit
    tight = {**inp, "comparator": {**inp["comparator"], "redundancy_mv": [100, 200, 50, 200]}}
    assert budget.comparator_offset(tight)[0] == pytest.approx(50 - 41)
    # without common-mode error the whole tolerance is left
    clean = {**inp, "comparator": {**inp["comparator"], "cm_error_mv": 0}}
    assert budget.comparator_offset(clean)[0] == pytest.approx(100)


def test_comparator_offset_without_room_fails(inp):
    wide = {**inp, "comparator": {**inp["comparator"], "cm_error_mv": 60}}
    with pytest.raises(budget.BudgetError, match="no room"):
        budget.comparator_offset(wide)
