"""The benches' own measurement code, run in ngspice on made-up vectors with known answers: the residue
error of mdac1-3_step and the worse of ota3_loop's two loop cases."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LSB_V = 0.8 / 128
NGSPICE = shutil.which("ngspice")

# gain from the converter input to each stage's output, and the stage's own DAC step a decision
STAGES = {1: (4, 0.4, "benches/mdac1_step.sp"), 2: (8, 0.4, "benches/mdac2_step.sp"),
          3: (16, 0.4, "benches/mdac3_step.sp")}


def fragment(deck: str, start: str) -> str:
    text = (ROOT / deck).read_text()
    i = text.index(start)
    j = text.index(".endc", i)
    return text[i:j]


def run(tmp_path: Path, control: str) -> tuple[dict, list]:
    assert NGSPICE is not None, "ngspice is not on PATH"
    deck = tmp_path / "t.sp"
    deck.write_text("measure test\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n" + control + ".endc\n.end\n")
    proc = subprocess.run([NGSPICE, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    lines = (proc.stdout + proc.stderr).splitlines()
    figures = {}
    for line in lines:
        m = re.match(r"^\s*([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, lines


def residue_control(stage: int, errors_v: list, offset_v: float, ok: int = 1, errors4_v: list | None = None,
                    offset4_v: float = 0.0) -> str:
    """Ten samples as the decks take them: sample 0 at zero input, the residue the ideal stage's with the
    comparators' decisions, plus an offset, plus errors_v[n] at the stage output. mdac3_step also reads S4's
    output on that residue, with its own offset and errors4_v[n], and a made-up dip of n mV (2n mV a side)."""
    gain, step, deck = STAGES[stage]
    stage_gain = 4 if stage == 1 else 2
    vins = [0, -0.8, 0.8, -0.8, 0.8, 0.5, -0.1, 0.201, -0.201, 0]
    ths = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5) if stage == 1 else (-0.2, 0.2)
    lines = ["let nsmp = 10", "let vin = vector(10)", "let res = vector(10)", "let dsum = vector(10)",
             "let kick = vector(10)", "let res4 = vector(10)", "let dsum4 = vector(10)", "let dip = vector(10)",
             "let dipcm = vector(10)", f"let ok = {ok}"]
    errors4 = errors4_v or [0.0] * 10
    for n, v in enumerate(vins):
        d = sum(1 if v > th else -1 for th in ths)
        res = stage_gain * v - step * d + offset_v + errors_v[n]
        d4 = sum(1 if res > th else -1 for th in (-0.2, 0.2))
        res4 = 2 * res - 0.4 * d4 + offset4_v + errors4[n]
        lines += [f"let vin[{n}] = {v}", f"let dsum[{n}] = {d}", f"let res[{n}] = {res:.9g}",
                  f"let kick[{n}] = 0.001", f"let dsum4[{n}] = {d4}", f"let res4[{n}] = {res4:.9g}",
                  f"let dip[{n}] = {0.001 * n:.9g}", f"let dipcm[{n}] = {0.002 * n:.9g}"]
    return "\n".join(lines) + "\n" + fragment(deck, "* residue error against the ideal stage")


@pytest.mark.parametrize("stage", [1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_residue_error_is_referred_through_the_gain_in_front(tmp_path, stage, sign):
    gain = STAGES[stage][0]
    errors = [0.0] * 10
    errors[5] = sign * 0.02
    errors[2] = -sign * 0.01
    figures, lines = run(tmp_path, residue_control(stage, errors, 0.003))
    assert figures["residue_err_lsb"] == pytest.approx(0.02 / gain / LSB_V, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(3.0 / gain, rel=1e-4)
    samples = [l for l in lines if l.startswith("sample ")]
    assert len(samples) == 9
    assert re.search(r"err_lsb = ([-0-9.e]+)", samples[4]).group(1).startswith("-" if sign < 0 else "")


@pytest.mark.parametrize("stage", [2, 3])
def test_residue_error_picks_the_worst_sample_in_either_order(tmp_path, stage):
    gain = STAGES[stage][0]
    for first, second in ((0.016, -0.008), (-0.008, 0.016)):
        errors = [0.0] * 10
        errors[1], errors[8] = first, second
        figures, _ = run(tmp_path, residue_control(stage, errors, 0.0))
        assert figures["residue_err_lsb"] == pytest.approx(0.016 / gain / LSB_V, rel=1e-4)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_residue_error_is_not_printed_without_its_clock_edges(tmp_path, stage):
    figures, lines = run(tmp_path, residue_control(stage, [0.0] * 10, 0.0, ok=0))
    assert "residue_err_lsb" not in figures
    assert any(l.startswith("error:") for l in lines)


def test_mdac3_step_refers_stage_4_through_32_and_takes_the_worst_dip(tmp_path):
    errors4 = [0.0] * 10
    errors4[3] = -0.03
    errors4[6] = 0.01
    figures, lines = run(tmp_path, residue_control(3, [0.0] * 10, 0.002, errors4_v=errors4, offset4_v=0.005))
    assert figures["s4_err_lsb"] == pytest.approx(0.03 / 32 / LSB_V, rel=1e-4)
    assert figures["flash_dip_mv"] == pytest.approx(9.0, rel=1e-6)
    assert figures["flash_dip_side_mv"] == pytest.approx(18.0, rel=1e-6)
    assert figures["residue_err_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert len([l for l in lines if l.startswith("stage 4, sample ")]) == 9


# ---- ota3_loop: the rows judge the worse of its S3 and S4 cases

def margin_control(pm3, cm3, pm4, cm4, opbad=0) -> str:
    return (f'set pm_s3 = "{pm3}"\nset cmpm_s3 = "{cm3}"\nset pm_s4 = "{pm4}"\nset cmpm_s4 = "{cm4}"\n'
            f'set opbad = "{opbad}"\n'
            + fragment("benches/ota3_loop.sp", "* the rows judge the heavier of the two loads"))


@pytest.mark.parametrize("pm3, cm3, pm4, cm4", [(78.9, 69.1, 62.5, 71.0), (62.5, 71.0, 78.9, 69.1)])
def test_ota3_margins_are_the_worse_case(tmp_path, pm3, cm3, pm4, cm4):
    figures, _ = run(tmp_path, margin_control(pm3, cm3, pm4, cm4))
    assert figures["pm_deg"] == pytest.approx(62.5)
    assert figures["cm_pm_deg"] == pytest.approx(69.1)
    assert figures["pm_deg_s4"] == pytest.approx(pm4)
    assert figures["cm_pm_deg_s3"] == pytest.approx(cm3)


def test_ota3_margins_are_not_printed_from_a_bad_operating_point(tmp_path):
    figures, _ = run(tmp_path, margin_control(78.9, 69.1, 82.3, 72.1, opbad=1))
    assert "pm_deg" not in figures and "cm_pm_deg" not in figures
