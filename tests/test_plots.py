"""The datasheet's plot scripts on synthetic runs with known answers, and on broken ones."""
from pathlib import Path

import numpy as np
import pytest

from armet import plot_residue, plot_wake
from test_post_top import edge_after_release_ns, run_post, wake_cycles, wake_record

LSB_V = 0.8 / 128


# ---- wake-up plot
def test_wake_trace_follows_the_post_script(tmp_path):
    wake_record(tmp_path / "top.dat", 3)
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc == 0, log
    t, dout, valid, settled = plot_wake.wake_trace(tmp_path, 1.8)
    assert t[0] > 0 and np.all(np.diff(t) > 0)
    assert t[np.nonzero(valid)[0][0]] == pytest.approx(figs["valid_ns"])
    assert t[np.nonzero(valid)[0][0]] == pytest.approx(edge_after_release_ns(wake_cycles() + 6))
    assert abs(settled - 171.2) <= 1
    assert plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")]) == 0
    assert (tmp_path / "wake.png").stat().st_size < 100_000


@pytest.mark.parametrize("case", ["no_codes", "short_codes", "no_record"])
def test_broken_wake_run_fails(tmp_path, case):
    wake_record(tmp_path / "top.dat", 3)
    rc, figs, log = run_post(tmp_path, "top_wake")
    assert rc == 0, log
    codes = tmp_path / "codes.txt"
    if case == "no_codes":
        codes.unlink()
    elif case == "short_codes":
        codes.write_text("\n".join(codes.read_text().splitlines()[:-3]) + "\n")
    else:
        (tmp_path / "top.dat").unlink()
    assert plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")]) == 1
    assert not (tmp_path / "wake.png").exists()


# ---- residue settling plot
T = 50e-9
EDGE = 0.5e-9
VOFF = 1.19


def clock(t, fall_at, high_for):
    """1.8 V pulses that fall at fall_at + k T after being high for high_for, with linear edges."""
    ph = (t - fall_at) % T
    rise = T - high_for
    v = np.where(ph < EDGE, 1 - ph / EDGE, np.where(ph < rise, 0.0, np.minimum(1.0, (ph - rise) / EDGE)))
    return 1.8 * v


def residue_run(path: Path, err_lsb: float, offset_mv: float, printed_shift: float = 0.0):
    """mdac1_step's ten samples on a stage that settles with a 2 ns time constant to the ideal residue
    plus its offset plus err_lsb (input-referred); the log is written as the deck prints it."""
    t = np.arange(0, 1005e-9, 0.1e-9)
    p1e = clock(t, 24.5e-9, 22e-9)
    p2e = np.where(t < 2e-9, 1.8, clock(t, 49e-9, 22e-9))
    vins = [0, -0.8, 0.8, -0.8, 0.8, 0.5, -0.3, 0.301, -0.501, 0]
    vod = np.full_like(t, -1.3)
    lines = [f"info: S2's top-plate switch is off below {VOFF} V on P2E"]
    offset_v = 4 * offset_mv * 1e-3
    for n, vin in enumerate(vins):
        d = sum(1 if vin > th else -1 for th in (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5))
        ideal = 4 * vin - 0.4 * d
        target = ideal + offset_v + (err_lsb * 4 * LSB_V if n else 0.0)
        t_amp = (10 + n) * T + 25e-9
        sel = (t >= t_amp) & (t < t_amp + 24.5e-9)
        vod[sel] = target - (target + 1.3) * np.exp(-(t[sel] - t_amp) / 2e-9)
        if n:
            lines.append(f"sample {n}: vin = {vin} D = {d} residue = {target + printed_shift:.6g} "
                         f"ideal = {ideal:.6g} err_lsb = {err_lsb:.6g}")
    lines.append(f"residue_err_lsb = {abs(err_lsb)}")
    lines.append(f"offset_mv = {offset_mv}")
    (path / "run.log").write_text("\n".join(lines) + "\n")
    cols = {"time": t, "v(s1p)": 0.9 + vod / 2, "v(s1n)": 0.9 - vod / 2, "v(vinp)": np.full_like(t, 0.9),
            "v(vinn)": np.full_like(t, 0.9), "v(p1e)": p1e, "v(p2e)": p2e, "v(p2)": p2e}
    with (path / "mdac1_step.dat").open("w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(list(cols.values())), fmt="%.9e")


@pytest.mark.parametrize("err_lsb, offset_mv", [(0.25, 2.0), (-0.4, -3.0)])
def test_residue_error_at_the_read(tmp_path, err_lsb, offset_mv):
    residue_run(tmp_path, err_lsb, offset_mv)
    s = plot_residue.settling(tmp_path, 2)
    assert s["ideal"] == pytest.approx(0.8)
    assert s["previous"] == pytest.approx(-0.8)
    # P1E through 0.9 V at 24.75 ns, P2E through the switch's off level at 49 ns plus part of its edge
    assert (s["t_read"] - s["t_sample"]) * 1e9 == pytest.approx(49 + 0.5 * (1.8 - VOFF) / 1.8 - 24.75, abs=0.02)
    assert np.interp(s["t_read"], s["t"], s["error"]) == pytest.approx(err_lsb, abs=1e-3)
    assert plot_residue.main([str(tmp_path), str(tmp_path / "res.png"), "5"]) == 0
    assert (tmp_path / "res.png").stat().st_size < 100_000


@pytest.mark.parametrize("case", ["residue_off", "no_sample", "garbled_log", "no_waveforms"])
def test_broken_residue_run_fails(tmp_path, case):
    residue_run(tmp_path, 0.1, 1.0, printed_shift=5e-3 if case == "residue_off" else 0.0)
    sample = 12 if case == "no_sample" else 2
    if case == "garbled_log":
        (tmp_path / "run.log").write_text("sample 2: vin = 0.8\n")
    elif case == "no_waveforms":
        (tmp_path / "mdac1_step.dat").unlink()
    assert plot_residue.main([str(tmp_path), str(tmp_path / "res.png"), str(sample)]) == 1
    assert not (tmp_path / "res.png").exists()
