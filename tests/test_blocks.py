import math
import os
from pathlib import Path

import numpy as np
import pytest

from armet import blocks, model_params

PDK = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"


def residues(g, dac_error, offset, step, points):
    return [(v, d, g * v - g * (1 + dac_error) * step * d + offset) for v, d in points]


S1_POINTS = [(-0.8, -6), (0.8, 6), (0.5, 6), (-0.3, -4), (0.301, 4), (-0.501, -6), (0.0, 0)]
S2_POINTS = [(-0.6, -2), (0.6, 2), (-0.35, -2), (0.35, 2), (-0.1, 0), (0.1, 0)]


# ---------------------------------------------------------------- residue fit

@pytest.mark.parametrize("g, dac_error, offset", [(3.983, -0.0016, 1e-4), (4.1, 0.02, -3e-3)])
def test_fit_recovers_stage_one(g, dac_error, offset):
    fit = blocks.fit_residue(residues(g, dac_error, offset, 0.1, S1_POINTS), 0.1)
    assert fit[0] == pytest.approx(g, rel=1e-9)
    assert fit[1] == pytest.approx(dac_error, abs=1e-9)
    assert fit[2] == pytest.approx(offset, abs=1e-12)
    assert fit[3] < 1e-12


def test_fit_tells_input_gain_from_reference_gain():
    # the same residue at full scale, opposite errors mid-range: the fit must not swap the two
    up = blocks.fit_residue(residues(2.0, 0.01, 0.0, 0.2, S2_POINTS), 0.2)
    down = blocks.fit_residue(residues(2.0, -0.01, 0.0, 0.2, S2_POINTS), 0.2)
    assert up[1] == pytest.approx(0.01) and down[1] == pytest.approx(-0.01)
    assert up[0] == pytest.approx(2.0) and down[0] == pytest.approx(2.0)


def test_fit_reports_a_misfit():
    samples = residues(2.0, 0.0, 0.0, 0.2, S2_POINTS)
    samples[0] = (samples[0][0], samples[0][1], samples[0][2] + 0.01)
    assert blocks.fit_residue(samples, 0.2)[3] > 0.003


def test_fit_needs_samples_that_span_the_range():
    with pytest.raises(blocks.BlockError):
        blocks.fit_residue(residues(2.0, 0.0, 0.0, 0.2, S2_POINTS[:3]), 0.2)
    with pytest.raises(blocks.BlockError):
        blocks.fit_residue([(0.01 * k, 0, 0.02 * k) for k in range(6)], 0.2)


def test_residue_lines_are_read():
    lines = ["noise", "sample 1: vin = -0.8 D = -6 residue = -0.800984 ideal = -0.8 err_lsb = -0.05",
             "sample 2: vin = 6.5E-11 D = 2 residue = 0.400349"]
    assert blocks.residue_samples(lines) == [(-0.8, -6.0, -0.800984), (6.5e-11, 2.0, 0.400349)]


# ---------------------------------------------------------------- gain terms

def test_gain_other_is_zero_for_a_stage_that_finite_gain_explains():
    a_db, beta, gbw = 60.0, 0.25, 1e9
    measured = 4 * (1 - 1 / (10 ** 3 * beta))
    assert model_params.gain_other(measured, 4.0, a_db, beta, gbw) == pytest.approx(0.0, abs=1e-12)
    assert model_params.gain_other(measured * 1.01, 4.0, a_db, beta, gbw) == pytest.approx(0.01, rel=1e-9)


def test_settling_enters_gain_other():
    # 2 pi GBW beta t = 3: 5 % short of settled
    gbw = 3 / (2 * math.pi * 0.25 * model_params.SETTLE_S)
    settled = 1 - math.exp(-3)
    assert model_params.gain_other(2 * settled, 2.0, 200.0, 0.25, gbw) == pytest.approx(0.0, abs=1e-9)


def test_nominal_drops_mismatch_and_noise():
    p = {"s1_cap_sigma": 1e-3, "s1_cmp_sigma_v": 0.02, "flash_cmp_sigma_v": 0.02, "noise_in_vrms": 3e-4,
         "s1_offset_v": 1e-3}
    n = model_params.nominal(p)
    assert n == {"s1_cap_sigma": 0.0, "s1_cmp_sigma_v": 0.0, "flash_cmp_sigma_v": 0.0, "noise_in_vrms": 0.0,
                 "s1_offset_v": 1e-3}


# ---------------------------------------------------------------- decks and the kit

def test_compose_puts_the_corner_in_place_of_the_decks_own_kit_and_cells(tmp_path):
    root = blocks.ROOT
    deck = root / "benches" / "cmp_offset.sp"
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp VDD VSS INP INN THP THN CK Q QB RDY\n.ends\n")
    text = blocks.compose(deck, header, netlist)
    lines = text.splitlines()
    assert lines[0] == deck.read_text().splitlines()[0]
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert not any(l.lower().startswith(".lib") for l in lines)
    assert not any(l.lower().startswith(".param vdd") for l in lines)
    assert not any("spice/cmp.sp" in l for l in lines)


def test_compose_keeps_unlisted_cells_by_absolute_path(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("")
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt cmp A\n.ends\n")
    text = blocks.compose(blocks.ROOT / "model" / "blocks" / "res_s2.sp", header, netlist)
    assert f".include {blocks.ROOT / 'spice' / 'mdac2.sp'}" in text.splitlines()
    assert f".include {blocks.ROOT / 'spice' / 'ota3.sp'}" in text.splitlines()


def test_mismatch_header_sets_the_switch_and_seed(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = blocks.mismatch_header(header, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "seed=1" not in text
    bad = tmp_path / "bad.spice"
    bad.write_text("* no switch\n")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(bad, 7, tmp_path)


@pytest.mark.skipif(not PDK.is_dir(), reason="needs the sky130A kit")
def test_kit_matching_coefficient_and_corner_shift(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(f".include {PDK / 'models_global.spice'}\n.include {PDK / 'parameters_cap_high.spice'}\n")
    assert blocks.kit_param("sw_mm_cmim", header) == pytest.approx(4.7e-3)
    assert blocks.kit_param("sw_cap_mim_dw", header) == pytest.approx(1.5e-7 + 9.5e-8)
    with pytest.raises(blocks.BlockError):
        blocks.kit_param("no_such_parameter", header)


def test_run_deck_reads_figures_and_fails_on_errors(tmp_path):
    ok = "figures: a title with the word error in it\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"x_mv = 1.5\"\n.endc\n.end\n"
    figures, _ = blocks.run_deck(ok, tmp_path, "ok")
    assert figures["x_mv"] == 1.5
    bad = "figures\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"error: no edge\"\n.endc\n.end\n"
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(bad, tmp_path, "bad")


def test_signoff_env_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.signoff_env()
