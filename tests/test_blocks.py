import math
import os
from pathlib import Path

import numpy as np
import pytest

from armet import blocks, kit, model_params

ROOT = Path(__file__).resolve().parent.parent

PDK = kit.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous"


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
    text = blocks.compose(blocks.ROOT / "benches" / "mdac2_step.sp", header, netlist)
    assert f".include {blocks.ROOT / 'spice' / 'mdac2.sp'}" in text.splitlines()
    assert f".include {blocks.ROOT / 'spice' / 'ota3.sp'}" in text.splitlines()


def test_residue_runs_are_the_stage_benches(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("")
    netlist = tmp_path / "n.spice"
    netlist.write_text("")
    for stage in (1, 2, 3):
        text = blocks.compose(blocks.ROOT / "benches" / f"mdac{stage}_step.sp", header, netlist)
        assert f"mdac{stage}_step:" in text.splitlines()[0]
    with pytest.raises(blocks.BlockError):
        blocks.residue_run(4, header, netlist, tmp_path)


def test_mismatch_header_sets_the_switch_and_seed(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = blocks.mismatch_header(header, 7, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "seed=1" not in text
    bad = tmp_path / "bad.spice"
    bad.write_text("* no switch\n")
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(bad, 7, tmp_path)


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


# ---------------------------------------------------------------- timing of the sub-ADCs

def clkgen_lines(after, before):
    return ["strobe_after_off_ps = 300",
            '"info: after off, ps (S1 S2 S3 S4 per cycle) ' + " ".join(str(v) for v in after) + '"',
            '"info: before px, ps (S1 S2 S3 S4 flash per cycle) ' + " ".join(str(v) for v in before) + '"']


AFTER = [330, 331, 340, 332, 350, 332, 338, 333, 333, 334, 338, 335, 332, 330, 338, 331]
BEFORE = [122, 130, 121, 130, 125] * 4


@pytest.mark.parametrize("order", [1, -1])
def test_strobe_delays_take_each_stage_latest_cycle(order):
    cycles = [AFTER[4 * k:4 * k + 4] for k in range(4)][::order]
    after = [v for c in cycles for v in c]
    got = blocks.strobe_delays(clkgen_lines(after, BEFORE))
    assert got == {"s1": 350, "s2": 334, "s3": 340, "s4": 335, "flash": pytest.approx(340 + 121 - 125)}


def test_strobe_delays_of_one_cycle():
    got = blocks.strobe_delays(clkgen_lines(AFTER[:4], BEFORE[:5]))
    assert got == {"s1": 330, "s2": 331, "s3": 340, "s4": 332, "flash": pytest.approx(340 + 121 - 125)}
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(clkgen_lines(AFTER[:4], BEFORE[:10]))


def test_short_runs_fail_when_their_text_is_gone(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\nlet whole = 1\n")
    netlist = tmp_path / "n.sp"
    netlist.write_text("")
    assert "let whole = 0" in blocks.compose(deck, tmp_path / "h.sp", netlist, {"let whole = 1": "let whole = 0"})
    with pytest.raises(blocks.BlockError, match="no text"):
        blocks.compose(deck, tmp_path / "h.sp", netlist, {"let all = 1": "let all = 0"})
    for name, subst in (("clkgen_phases", blocks.STROBE_RUN), ("sampler_hd3", {"let whole = 1": "x"})):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert all(text.count(key) == 1 for key in subst)


def test_flash_strobe_is_taken_behind_s3s_switch():
    # STBF 20 ps earlier before P1's fall than STB3: 20 ps later after the switch than STB3
    before = [122, 130, 100, 130, 80] * 4
    assert blocks.strobe_delays(clkgen_lines(AFTER, before))["flash"] == pytest.approx(340 + 20)


@pytest.mark.parametrize("lines", [
    clkgen_lines(AFTER, BEFORE)[:2],                                        # no line before px
    clkgen_lines(AFTER[:15], BEFORE),                                       # a value short
    clkgen_lines(AFTER, BEFORE) + clkgen_lines(AFTER, BEFORE)[1:2],         # twice
    [line.replace(" 350 ", " nan ") for line in clkgen_lines(AFTER, BEFORE)],
    [line.replace(" 350 ", " x ") for line in clkgen_lines(AFTER, BEFORE)],
])
def test_strobe_delays_fail_on_a_missing_or_garbled_line(lines):
    with pytest.raises(blocks.BlockError):
        blocks.strobe_delays(lines)


def fake_deck(monkeypatch, figures):
    monkeypatch.setattr(blocks, "compose", lambda deck, header, netlist, subst=None: "")
    monkeypatch.setattr(blocks, "run_deck", lambda text, work, name, timeout_s=3600: (dict(figures), []))


def test_sampler_tracking_is_the_mean_of_the_levels(monkeypatch, tmp_path):
    fake_deck(monkeypatch, {"tau_p_05": 0.36, "tau_p_07": 0.37, "tau_p_09": 0.38, "tau_p_11": 0.39,
                            "tau_p_13": 0.40, "hd3_below_db": 109.0})
    got = blocks.sampler_tracking(tmp_path, tmp_path, tmp_path)
    assert got["tau_s"] == pytest.approx(0.38e-9) and got["spread_s"] == pytest.approx(0.04e-9)


@pytest.mark.parametrize("figures", [
    {"tau_p_05": 0.36, "tau_p_07": 0.37, "tau_p_09": 0.38, "tau_p_11": 0.39},
    {"tau_p_05": 0.36, "tau_p_07": 0.37, "tau_p_09": -0.38, "tau_p_11": 0.39, "tau_p_13": 0.4},
    {"tau_p_05": 0.36, "tau_p_07": 0.37, "tau_p_09": math.nan, "tau_p_11": 0.39, "tau_p_13": 0.4},
])
def test_sampler_tracking_fails_on_a_missing_or_bad_level(monkeypatch, tmp_path, figures):
    fake_deck(monkeypatch, figures)
    with pytest.raises(blocks.BlockError):
        blocks.sampler_tracking(tmp_path, tmp_path, tmp_path)


def test_comparator_aperture_needs_both_figures(monkeypatch, tmp_path):
    fake_deck(monkeypatch, {"aperture_ps": 108.4, "decide_ps": 639.5})
    assert blocks.comparator_aperture(tmp_path, tmp_path, tmp_path) == {"aperture_ps": 108.4, "decide_ps": 639.5}
    fake_deck(monkeypatch, {"aperture_ps": 108.4})
    with pytest.raises(blocks.BlockError):
        blocks.comparator_aperture(tmp_path, tmp_path, tmp_path)
